# Lock flag near the ends of the DAC

## Failure

After the tracking step went to 2.0e-5, the model bench at fast raised one
lock flag at N = 12 and one at N = 16 on the slipping case that holds the
DAC at code 1023 with the target 1e-5 beyond it (`lock_false_lock` 1,
model bench, commit b308584).

## Cause

At N = 12 the integrator sat between codes 1022.7 and 1024 for the first
2,000 cycles of that record. The ring's drift carried the DCO above the
target for that long, so the loop really tracked, the edge sum stayed
still and the window passed at cycle 1,481 with the integrator off code
1023 for more than the hold of 128 cycles. The drift then turned, the
integrator reached its end and the loop slipped. With the old step of
2.8e-5 the same case slipped early enough to break every window.

## Fix

The lock flag waits for the integrator to stay 16 codes or more off both
ends (codes 16 to 1007) for the hold of 128 cycles, and a window breaks
while it is closer. Once locked, only the ends themselves drop the flag, so
a loop that drifts into the guard keeps its flag until it runs out of
range. The band search picks the band whose count lies nearest the target
at mid-code, and the overlap of at least 4.6 % leaves the calibrated code
hundreds of codes from either end, so the guard costs no real lock. In the
RTL the guard is the integrator's top six integer bits all set or all
clear.

With the guard the clean-clone CI run on commit a1e9ae1 gave no false flag
at N = 12, 14 and 16 at any corner over 22 slipping records each (model
bench, `lock_false_flags`), and the missed-lock rates stayed at 16 to 20 %.
