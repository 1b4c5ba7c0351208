# bbpd: hysteresis from the SR latch load

## 1. Failure

The flip point moved with the previous decision: 17.5 ps after an early = 0
cycle and 24.3 ps after an early = 1 cycle (typical, inverters L = 0.15 um),
so the detector had 6.9 ps of hysteresis. Each StrongARM output drove the
upper NMOS of a NAND stack. Whether that device has a channel depends on the
held state of the SR latch, so the gate capacitance on setb and resetb
differed by about 1 fF, always in favour of repeating the last decision.

## 2. Fix

setb and resetb now drive the lower NMOS of each NAND stack, whose source is
at vss. Its channel is formed whenever the gate is high, whatever the latch
holds. The hysteresis fell to 0.6 ps in the same run and is 0.2 ps in the
final cell at typical. The latch is slower to set, which does not matter with
10 ns before the falling edge.
