# Bias: slow start at ss, -40 C

## 1. Failure

With MS2 at W = 4, L = 0.5 the start-up let go when vgn reached 0.61 V. At ss
and -40 C, M1 still carries almost nothing at that voltage, so the core took
until about 9 us to regenerate on its own. The 1 us ramp bench read 7.62 uA at
10 us against 9.55 uA from the operating point (bias_start = 0, 95 % settling
at 9.6 us).

## 2. Fix

MS2 was made weaker (W = 0.42, L = 1), so that it overcomes the MS1 pull-up
only about 100 mV higher on vgn, where the core is well into regeneration.
Settling to 95 % is then 5.3 us at typical and 7.2 us at ss, -40 C, with the
gate load of the DAC (210 units) on vbp.
