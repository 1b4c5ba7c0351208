# Lock runs on transistors

Each closed-loop run on transistors at the typical corner is listed with what
it showed.

## Attempt 1: first transistor loop

Cells as first built, with the DAC at 1.95 mA base current and gate-switched
elements. The DCO runs put 800 MHz in band 11 at code 823.5 with a gain of
74 kHz/LSB.

The open-loop part of the run (zero gains, the sigma-delta dithering the code
between 823 and 824) showed clk0 creeping up from 799.2 to 799.6 MHz over
100 ns without settling. In the closed loop the acquisition gear's limit cycle
had runs of 5 to 8 equal decisions instead of 3 or 4, and from cycle 51 every
decision was early with the code near 785. The DCO in the loop therefore ran
at least 40 LSB (0.4 %) faster than the static sweep at the same code, and the
halving Ki could not follow. The run was stopped at cycle 99 in gear 6.

Cause: the gate-switched DAC elements kick the switched rail and vbp on every
code change, and vbp recovers through the bias filter's resistor and the base
mirror's gate capacitance with a time constant near 1 us. The DCO frequency
then depends on the switching history. A separate step test of the DCO level
(code 512 to 768 every 100 ns, band 14) also showed a 5 to 10 ns delay before
the new frequency and a creep of 0.15 % after it.

Fix: the DAC and bias are reworked so that the element sources' gates stay on
a quiet rail and a code step settles within a few ns.

## Attempt 2: retuned DAC and bias, 18 pF on vbp

DAC base current cut to 134 units and span to about 20 % of current, bias
current rising 36 % from -40 to 125 C, and the bias output filter at 12 kOhm
with 18 pF (doc/notes/bias-vbp-kick.md). Dwell 16, balanced window at most 16
of 64. Run as part of a whole sign-off run of the working tree at all three
corners.

The acquisition was now symmetric about the preset: at typical the integrator
swung between 547 and 575 around the preset 569.4 during the first 17 cycles,
and the runs of equal decisions were 4 to 5 long. Through the shift the
integrator walked down steadily (typical 569.4 to 561.4 by cycle 146, slow
611.1 to 601.8, fast 584.2 to 578.4), and once in the tracking gear every
corner showed long runs of early decisions (typical 42 in a row by cycle 182,
slow more than 60). The DCO therefore kept speeding up by a few LSB a
microsecond well after the start, which the tracking integrator (Ki of 26
units, 0.0016 LSB a cycle) cannot follow. The run was stopped at cycle 182
(typical), 203 (slow) and 162 (fast); no lock flag had risen.

The drift is the same mechanism as in attempt 1 at a smaller size: each code
step kicks vbp through the base mirror's gate-drain capacitance, and vbp
relaxes over about a microsecond. A zero-gain run with 72 pF on vbp was flat
to 0.01 % over 300 ns, but that capacitor made the bias miss its 10 us start
in the bias bench (5.1 of 10.2 uA). Next step: take the kick away at its cause
rather than filter it, for example a cascode on the DAC's base source (its
headroom at the slow corner is about 0.4 V), a separate low-impedance gate
line for the base mirror, or a current-steering DAC whose load on vring does
not step; then repeat the zero-gain 1 us run at every corner before the next
lock run.

## Attempt 3, partial: 72 pF on vbp

The same run at typical with the bias filter capacitor at 72 pF (which fails
the bias bench's 10 us start, so it was only an experiment) was stopped at
cycle 107 for want of time, in gear 6. Up to there the decisions stayed
balanced through the shift (runs of 3 to 7) and the integrator sat between
562.5 and 565.6 from cycle 40 on, where attempt 2 had walked down by 8 LSB. A
stiff vbp therefore looks like the right direction, provided the bias can still
start in time.

## Attempt 4: the start state repaired, first DAC

The loop deck now starts from the preset state (loop-start-state.md), uses
KLU, an acquisition gain Kp K / f of 0.25 %, a dwell of 14 and a lock window
of 64, and stops at 200 cycles. The first DAC was still in place. Run as
`signoff sim signoff/mikstrobeclock.toml loop --corner typical` (schematic):
band 4, preset code 563.23, K = 91.4 kHz/LSB.

The acquisition took the 0.5 ns start out within 11 cycles, and the phase
error (reference against divider at half supply) settled at about +48 ps,
which is the detector's own skew in that frame, and stayed flat from cycle 75
to 200. The creep of attempts 1 and 2 was gone. The decisions however stayed
biased towards early (about 70 % over most 16-cycle stretches in tracking,
runs of up to 13), with the integrator walking down from 561.35 to 560.98,
so no 64-cycle window was balanced and no lock flag rose by cycle 200. Power
over the last 32 cycles was 6.93 mW.

The same settings with the behavioural oscillator and dividers, fitted to the
same corner's sweep, locked at cycle 163 at typical, slow and fast. The
difference is the DCO: at the loop's tolerances the simulated ring frequency
wanders by about 0.15 LSB from one 100 ns window to the next
(loop-start-state.md), which is close to the tracking Kp of 0.21 LSB, and the
first DAC's dithered transfer is not monotonic.

## Attempt 5: the current-steering DAC

The same settings as attempt 4 (dwell 14, lock window 64, 200-cycle bound)
with the current-steering DAC (dac-design.md). Run as `signoff sim
signoff/mikstrobeclock.toml loop --corner typical` (schematic): band 4,
preset code 563.74, K = 91.25 kHz/LSB.

The loop locked. Tracking began at cycle 99, the decisions of the first
64-cycle window summed to within the limit, and the lock flag rose at cycle
163 and held with no loss through the 32 cycles after it. The integrator
settled at 564.37. Over those 32 cycles clk0 ran at 800.000 MHz with a
period jitter of 0.877 ps peak to peak, and the supplies delivered 7.10 mW.
The simulation cost about 17 s of CPU a reference cycle with six other runs
on the machine, against 15 s with the first DAC, because the DAC went from
113 to 267 transistors.

## Settings of the CI run

The 64-cycle window puts the lock flag at cycle 163 and the end of the run at
cycle 196, about 55 minutes, which with the other benches leaves the CI run
over its 60 minutes. The CI run therefore uses the lock window register at
32 (lock when at most 8 of 32 decisions lean one way) and the architecture's
dwell of 16. A cycle-by-cycle replay of the RTL's rules (sign detector, one
cycle of loop delay, first-order sigma-delta, K = 93 kHz/LSB, a 6 ns lag of
the DCO) over starts of +-0.5 and 0.2 ns and preset codes 0, +-2 and +-4 LSB
off gave the lock cycle in the table.

| Acquisition Kp K / f | Dwell | Window | Lock cycle over the starts | Starts with a loss event |
|---|---|---|---|---|
| 0.25 % | 8 | 64 | none in 6 of 9 starts | 6 |
| 0.25 % | 14 | 64 | 163 in all 9 | 0 |
| 0.25 % | 14 | 32 | 131 in 13, 163 in 2 | 0 |
| 0.25 % | 16 | 32 | 145 in all 15 | 0 |
| 0.125 % | 16 | 32 | 129, loss in 3 | 3 |

The first 32 tracking cycles of attempt 5 summed to about -8, at that
window's limit, so dwell 14 with a window of 32 was not taken. The settling
runs of the two-run form (behavioural oscillator and dividers, receiver and
detector on transistors) locked at cycle 163 at typical, slow and fast with
dwell 14 and window 64, as the replay gave.

## Attempt 6: the CI settings

Dwell 16 and lock window 32, otherwise as attempt 5, in the clean-clone run
of `.ci/run` (commit c872d4a, schematic): band 4, preset code 564.03,
K = 91.70 kHz/LSB. Tracking began at cycle 113 and the lock flag rose at
cycle 145, the end of the first 32-cycle window, and held with no loss. Over
the next 32 cycles clk0 ran at 799.997 MHz with 0.887 ps of period jitter
peak to peak, and the supplies delivered 7.10 mW. The closed run took about
48 minutes beside the other benches.
