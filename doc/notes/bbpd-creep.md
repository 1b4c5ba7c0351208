# bbpd: slow resolution near exact alignment

## 1. Failure

At a divider skew within 0.02 ps of the flip point (typical), the SR latch
changed 9.8 ns after the clk edge, only 0.2 ns before the falling edge that
retimes it. The late input edge turned the losing input device off after its
output had already fallen to about 0.8 V. That drain node then floated, so
the losing output had no pull-down, and the winning output sat near 1.4 V
with the PMOS across from it only in subthreshold. The latch crept out of this
state on leakage and subthreshold current instead of regenerating.

## 2. Fix

A long-channel bleeder NMOS (0.42/1 um, gate clk) joins each drain node to the
tail. During evaluation both sides draw the same extra current, so the
comparison is unchanged, and a drain node can no longer float when its input
turns off. At the same flip point setb and resetb now split within about 0.5 ns, and
early is at a rail at the falling edge. The bleeders cost two devices and add
about 6 fF of clk load.
