# dco_core: start-up from the latched state

## 1. Failure

An even loop of eight inverters has a DC solution in which each pair is
equal and neighbours are opposite (p0 = p4 high, p1 = p5 low). Only the
cross-coupled inverters act against it. With weak cross-coupled inverters
the ring stays in that state.

## 2. Attempts

The ratio below is the cross-coupled inverter width over the main inverter
width. ringstart.spice starts from the latched state with no differential
kick, at 1.0 mA in band 31 and 2.0 mA in band 0.

| Ratio | Bank and bench                                | Result                                                     |
|------:|-----------------------------------------------|------------------------------------------------------------|
| 0.31  | first bank, vring forced to 1.3 V, typical    | stays latched (p0 = p4 = 1.15 V, p1 = p5 = 0.09 V)         |
| 0.40  | first bank, vring forced to 1.3 V, typical    | stays latched                                              |
| 0.75  | first bank, vring forced to 0.8 V, band 31    | no oscillation, each stage held as a latch                 |
| 0.40  | final bank, ringstart.spice, typical          | ring_start_low = 0, ring_start_high = 0                    |
| 0.50  | final bank, ringstart.spice, all corners      | starts, but leaves the latched state only after 17 to 37 ns at ss |
| 0.60  | final bank, ringstart.spice, all corners      | starts after 3 to 22 ns everywhere (chosen)                |

## 3. Fix

The cross-coupled inverters are 0.6 of the main inverters. This costs about
8 % of frequency at a given current against 0.5 (850 against 921 MHz in band 0
at 1.4 mA, ss). A ratio near 0.75 must be avoided because the stages then
latch differentially at low vring.

## 4. Ratio with the lvt NMOS

With the floorplan's wire loads the NMOS devices became lvt and the
cross-coupled PMOS was narrowed to 0.45 of the main PMOS, while the
cross-coupled NMOS stays at 0.6 of the main NMOS (the dco_core design note,
section 5.1). An lvt main NMOS against a regular cross-coupled NMOS held the
latched state at typical in band 31, and a wider lvt main NMOS (8 to 10 um)
held it at typical and slow. With both NMOS devices lvt the ring left the
latched state after 11 to 14 ns at typical. The cross-coupled PMOS was then
narrowed as far as the slow escape allowed: 24.4 ns at 8 um, 28.1 ns at
7.2 um (chosen) and 37.3 ns at 8 um with a 3 um NMOS. The ringstart bench
with the chosen sizes gives escapes of 4.9 to 14.4 ns at typical, 7.9 to
27.5 ns at slow and 3.0 to 8.2 ns at fast (commit 5394da6, schematic).
