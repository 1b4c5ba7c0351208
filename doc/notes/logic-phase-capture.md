# Logic: false lock after calibration, and the phase capture

## Failure

The first cocotb run of the calibrating logic (typical DCO table, 4 ps rms
at the detector) calibrated correctly at every rate, with the measured gain
within 0.02 % and Kp K / f within 0.01 % of 2.4e-5, but the cold starts at
N = 14 and 16 never locked within 12,000 cycles and each flagged a loss
event. The slow-like and fast-like tables happened to lock at cycle 6,933.

## Cause

After calibration the divider's phase against the reference is arbitrary,
up to half a cycle. The loop pulled that error in with the acquisition
gains, Ki = Kp/16, and a phase error of e cycles pulled in that way charges
the integrator by e/16 of the frequency whatever Kp is: 3 % for half a
cycle. The halving gears cannot unwind that without cycle slips. The model
(`mikstrobeclock/model`) at 800 MHz, band 4, with the integrator preset
exactly on the target code and 20 start phases spread over the cycle, gave
the results below (3,000 cycles each, dwell 16, window 64, loss run 256).

| Start | Locked | Lock cycle | Loss events | Ended slipping |
|---|---|---|---|---|
| plain gears | 20 of 20 flags | 209 to 593 | 4 starts | 8 starts (false lock) |
| integrator held to the first sign change | 20 of 20 | 214 to 372 | none | none |

A false lock here is a lock flag raised while the loop slips a cycle every
hundred or so: the decisions come in balanced runs, so the lock window is
balanced, and no 256-cycle count moves by two edges.

## Fix

`gear_shift` holds Ki at zero after every load until the decisions first
change sign, or for 256 decisions at most, and starts the dwell schedule
then. The capture bound is needed because a frequency error equal to the
acquisition Kp parks the phase (found in the model, and by the review as
LOGIC-2 in `doc/design_review.rst`). The loss rule became a slip count over
back-to-back windows (LOGIC-1), which sees a slipping loop within a few
hundred cycles. With both, every cold start of the `logic` bench locks at
6,950 to 6,990 cycles from reset, of which about 6,700 are settle time,
search and calibration.

## Parked capture at slow

With the resized ring and the repaired DAC the transistor loop's preset at
slow lay 31 LSB above its own DCO line, about one acquisition Kp. The
proportional step then held the frequency on one side, the phase stayed
0.5 ns off and the capture ended on its bound of 256 decisions. From there
the phase was pulled in with the integrator running, the gears handed over
with it 10 LSB low, and the tracking Ki could not recover before the
bench's loss run of 96 (loop bench, slow, CI run on ef7112e: loss at cycle
400, no lock).

Kp alone pulls in half a reference cycle within 1 / (2 Kp) decisions, 50
at the acquisition gain, so 256 equal decisions mean a parked phase, whose
frequency error is about Kp in the decisions' direction. The integrator
now takes that step itself at the 256th equal decision (Ki = Kp for that
one decision) and the capture goes on with the frequency on target. Up to
three steps are taken, so a capture ends after 1,024 decisions at most. The
loop bench at slow then locked at cycle 469 (schematic, commit f3eef38). A
loop held beyond its range now reaches the tracking gear and its loss rules
about 770 cycles later than before.
