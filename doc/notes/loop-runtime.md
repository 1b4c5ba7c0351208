# Run time of the transistor loop

The lock run simulates about 250 reference cycles (5 us) of the whole PLL,
about 420 transistors, with the logic in d_cosim. The first build ran at about
1.2 s of CPU per simulated ns, which would have taken 100 minutes a corner.
The figures below were measured on the DCO level (spice/dco.spice with div2)
or on the whole loop deck at the typical corner, one ngspice thread.

## Cost of the kit's devices

| Device | CPU per device and Newton iteration |
|---|---|
| nfet_01v8, pfet_01v8, any W, nf or mult | 2 to 5 us |
| cap_mim_m3_1 | 0.06 us |
| res_xhigh_po_0p35, L = 40 | 27 us |

A first ring core had 40 poly resistors to bias the band bank's plates. They
cost more than the 72 transistors of the core, and were dropped when the
switches moved to the node side (doc/notes/dco_core-bank-plate.md).

## Step and tolerances

XSPICE devices make ngspice cut trtol from 7 to 1, which doubles the number of
time points. The option xtrtol=7 keeps it. Numerical period jitter of a
free-running DCO at a fixed code (60 ns, 30 periods of clk0):

| Options | Max step | Time points | CPU (s) | Period jitter pp (ps) |
|---|---|---|---|---|
| defaults, trtol cut to 1 | 10 ps | 7559 | 72 | 0.28 |
| reltol 2e-3, vntol 1e-4, abstol 1e-10 | 10 ps | 6095 | 54 | 0.29 |
| the same and bypass=1 | 10 ps | 6154 | 47 | 3.93 |
| reltol 1e-3 and bypass=1 | 10 ps | 7577 | 63 | 2.40 |
| reltol 2e-3, vntol 1e-4, abstol 1e-10, xtrtol 7 | 20 ps | 3009 | 29 | 0.48 |
| the same | 25 ps | 2586 | 24 | 0.47 |
| gear, reltol 2e-3 | 20 ps | 9234 | 77 | 0.51 |

Device bypass adds 2.4 to 3.9 ps of numerical jitter and stays off. The
benches use trap, xtrtol=7, the looser tolerances and a 25 ps maximum step.
Changing options with stop and resume inside one run had no effect.

## Result

The whole loop runs at about 0.58 s of CPU per simulated ns, so a lock run is
about 50 minutes a corner. The run stops 33 cycles after the lock flag rises.

## Sign-off time limit

The first sign-off run on a clean clone gave the lock runs 60 minutes. With the
other benches sharing the machine for the first 20 minutes, the runs reached
only cycles 203 to 221 of 340 by then and were stopped, so the run printed no
loop figures. The loop bench now has 110 minutes, and its deck stops 33 cycles
after a loss event as well as after the lock flag, because a loss already
decides that the run is not locked.

## KLU

The whole loop deck at the typical corner (band 3, code 600, zero gains,
100 ns, one thread) took 97.2 s of CPU with ngspice's default sparse solver
and 57.0 s with `.options klu`. Both gave 84 rising edges of clk0 at
847.410 and 847.409 MHz, period jitter of 1.30 and 1.26 ps peak to peak over
the same edges (the first 6 ns of start-up left out), vring at 1.2311 V at
the end in both, and no edge differed by more than 0.32 ps. Every transient
deck now uses KLU. It is never used for `.noise`, which it breaks.

## The lock run in CI

The choices below bring the full run at the typical corner under the CI
run's 60 minutes. Each was measured on the schematic at the typical corner.

| Choice | Effect |
|---|---|
| KLU | 1.7 times less CPU, clock edges within 0.32 ps |
| DCO operating point from two sweep runs (six bands at code 512, then three bands at codes 256 and 768) | about 4 minutes, where the band search took up to nine runs |
| acquisition Kp K / f of 0.25 % for the 0.5 ns start | seven gears to tracking where 1 % needs nine |
| dwell 16, lock window 32 | lock flag near cycle 145 where dwell 14 and window 64 gave 163 (loop-attempts.md) |
| stop 33 cycles after the lock flag or a loss, at most 200 cycles | a run of about 180 cycles |

With the current-steering DAC (about 575 transistors in the loop) a
reference cycle costs about 16 s of CPU on an idle machine and 17 s with
seven other runs beside it, so the run takes about 50 minutes with its sweeps.
At slow and fast the two-run form takes about 17 minutes: the two sweep runs,
about 2 minutes for the settling run with the behavioural oscillator, about
2 minutes for the zero-gain run that finds the code offset, and about 4.5
minutes for each short transistor run with its alignment run.

## Two-run form at every corner

The full run at the typical corner took 53 minutes of the clean-clone CI run
on commit 1e289ad (the closed run alone, 17 s of CPU a reference cycle beside
seven other runs), and the CI run reached 59.6 minutes. The specification lets
the two-run form stand wherever a full run takes over 30 minutes a corner, and
the model and ring benches add their own time, so sign-off now takes the
two-run form at every corner. The full run is the bench `lockfull`, which no
row reads, so `signoff run` leaves it out. `make lock-full` runs it at the
typical corner and writes its figures and lock transient under
`runs/lock-full/`.

Three smaller savings stay in the bench.

| Change | Effect |
|---|---|
| The scan runs as two band groups and the gain sweep as one process for each band (or each rate in the model bench) | 2.1 of 3.4 minutes of sweeps saved at typical, with the same settings and figures |
| The zero-gain alignment run stops 8 ns after the third reference edge | 90 ns of simulated time becomes 58 ns |
| In the two-run form the settling run and the transistor step run, and then the two short runs, run side by side | about 23 minutes a corner with the machine loaded, against 17 minutes for the form without the step run |

A shorter dwell was tried to shorten the full run. A replay of the model from
the run's own start (typical sweep, no detector noise, 6 ns DCO lag) put the
lock flag at cycles 124 to 130 with a dwell of 12 and 152 to 159 with 16 over
preset codes up to 3 LSB off, with a miss of the first lock window (32 more
cycles) at the largest offsets. On transistors at the typical corner the dwell
of 12 reached tracking at cycle 97 but missed the first window (8 of 32
decisions early after a run of 13 late ones, the integrator still behind), so
the flag could not rise before cycle 161, later than the 157 of a dwell of 16.
The run was stopped there and the dwell stays at 16.

## CI time with the model and ring benches

The clean-clone run of `.ci/run` on commit 04f6f32 (started 10:33 UTC on
2026-12-21, with two other simulations of a design run on the machine for its
first half hour) did not finish within the 60 minutes. signoff dispatches the
runs in the order of the rows, the locked rows first, so the DCO, model and
ring runs (30 mismatch samples) took the eight workers first. The model
benches took 13.6 to 15.8 minutes each beside them, because each one runs
up to four ngspice processes and five model processes of its own. The loop
benches started at 16 minutes and the startup bench's runs at 16.5, 18 and
later than 28 minutes, and the startup run at fast alone took 48 minutes in
the previous CI run. A count of the CPU time of the spec phase (DCO 45,
model about 50, ring 14, loop about 120, startup about 90, the DCO dither
and cell benches about 90, logic 5 minutes) gives at least 58 minutes on
eight cores even with perfect packing, and each planted fault that runs the
model bench adds about 50 CPU minutes. Bringing the CI run back under
60 minutes needs less CPU in the loop, startup and model benches, not a
different order.

## Loop bench with the model's own runs

The two-run form now takes the model's DCO line, the detector's balance
point and the runs' timing from zero-gain runs of the whole loop deck
(`doc/notes/loop-two-run.md`, `doc/notes/model-agreement.md`). Those runs
replace the three zero-gain alignment runs (58 ns each) and the offset run
(130 ns), because the divider's edge times and the loop's own code for
800 MHz are read from them. The step run stops after its 24 edges (it ran
27) and each short run after its ten cycles (it ran 13). The table gives the
simulated time of the whole loop deck at the typical corner, read from the
decks of the runs on commits 7d1bc59 and 4fba952 below.

| Run | Before (ns) | Now (ns) |
|---|---:|---:|
| Zero-gain runs at the preset code -32 and +32 LSB | | 472 |
| Balance run | | 340 |
| Alignment runs | 174 | |
| Offset run | 130 | |
| Step run | 558 | 481 |
| Short runs | 555 | 441 |
| Total | 1416 | 1734 |

The CPU time of the bench, children included, was measured with
`/usr/bin/time -v` around `signoff sim signoff/mikstrobeclock.toml loop
--corner <corner> --out build/<folder>` in this worktree, with other
simulations sharing the 8 cores. The load changes the CPU time of the same
run, so the one-minute load average is given where it was read during the
run.

| Corner | Commit | Bench | CPU (min) | Wall (min) | Load average |
|---|---|---|---:|---:|---|
| typical | 7d1bc59 | before | 16.9 | 12.3 | 3.3 to 6.8 |
| typical | f4daec8 | zero-gain runs, balance from every run | 14.8 | 9.4 | not read |
| slow | dcb0fc6 | the same | 12.9 | 8.6 | not read |
| typical | acebf81 | with the balance run | 21.9 | 14.3 | 8.1 |
| slow | acebf81 | with the balance run | 14.8 | 9.0 | 8.5 |
| fast | 36cd2e3 | the same | 17.8 | 10.0 | not read |
| typical | 4fba952 | balance run of 17 edges (the bench as it stands) | 16.7 | 9.3 | 1.3 at its end |
| slow | 6e3ac5f | the same | 12.0 | 6.5 | 2.2 at its end |
| fast | 6e3ac5f | the same | 17.9 | 9.7 | 0.4 at its end |

The bench as it stands takes 15 to 18 CPU minutes a corner, against the
earlier bench's 16.9 at typical, with the model's zero-gain and balance runs
included. The zero-gain runs could stop about 13 ns earlier, because their
reading starts at the divider edge near 18 ns at every corner.
