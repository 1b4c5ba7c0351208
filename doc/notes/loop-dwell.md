# Lock run: dwell 16 rather than 8

The lock run was first planned with a dwell of 8 cycles, to shorten it to about
220 reference cycles. With behavioural blocks at the typical corner (the
loop bench with every cell replaced by its model in benches/models) the loop
reached the tracking gear at cycle 76, but the integrator then sat 0.12 LSB
below the code for 800 MHz. That is more than half of the tracking Kp
(0.205 LSB), so about 80 % of the decisions had one sign, no 64-cycle window
was balanced (|sum of decisions| at most 8), and the run ended at 200 cycles
without lock.

The cause is the geometric fall of Ki during the shift. With 8 cycles a gear
the integrator has too little time at the last acquisition gears to settle, and
the tracking Ki (Kp/128) then needs more than 100 cycles to remove the rest.

A cycle-by-cycle replay of the RTL's rules (sign detector, one cycle of loop
delay, first-order sigma-delta, K = 93.4 kHz/LSB) gave the lock cycle for
starts of +-0.5 ns and 0.2 ns:

| Dwell | Balance limit | Lock cycle |
|---|---|---|
| 8 | 8 | 327, 327, 199 |
| 16 | 8 | 207, 207, 207 |

A second behavioural run at dwell 16 preset the integrator 1 LSB away from
the code that the loop settled at. Its first tracking window summed to -10,
so lock waited for the next window. With the preset off by 1 LSB either way
the replay gave:

| Dwell | Balance limit | Lock cycle (+0.5 ns, -0.5 ns; preset right, +1, -1 LSB) |
|---|---|---|
| 8 | 8 | 327, 327, 327, 327, 391, 327 |
| 16 | 8 | 207, 271, 207, 207, 271, 207 |
| 8 | 16 | 263, 199, 263, 263, 263, 199 |
| 16 | 16 | 207, 207, 207, 207, 207, 207 |

The lock rule therefore takes a window as balanced when its sum is at most
lock_window/4 (16 of 64), and the lock run uses the register's default dwell
of 16 and runs 250 cycles, which leaves the 32-cycle window after a lock at
cycle 207. Note that a slip of more than the tracking Kp gives runs of one sign
far longer than a window, so the wider limit still rejects it.

The balance rule has since been replaced by a window with a run bound, a
number of sign changes and a divider slip check, because a balance rule
passes a loop that slips with a period that divides its window and fails
about half its windows in steady lock with the ring's flicker noise (note
"Lock rule: plan").
