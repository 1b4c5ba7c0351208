# Bias: false operating point with a short R1

## 1. Failure

R1 was first cut to res_xhigh_po W = 1, L = 5 (10.6 kOhm) for a steeper
temperature slope. The operating point at typical then came out at 2.2 uA
instead of 9 uA, with the node between M2 and R1 at about 740 kV and the
start-up device MS3 still injecting 1 uA. A 20 us transient started from
that point stayed there.

The kit's res_xhigh_po body resistance grows with the voltage across it, and
the growth is steeper for a shorter body. At large voltage the resistance
rises in proportion, so the current through it levels off and the solver can
balance the core at an absurd node voltage. The DAC bench and the DCO level
would start from the same false point.

## 2. Fix

R1 is now W = 2.85, L = 14.7, which has the same resistance with a body
three times longer. The operating point is 9.06 uA at typical and lands on the
real solution at every corner and crossing. The 1 us ramp start-up bench
settles to within 2 % of it at typical, slow and fast.
