# dco_core: floating plate of an off bank unit

## 1. Failure

The bank was first built with the MIM top plate on the ring node and the
NMOS switch from the bottom plate to vss. With the switch off, the plate
followed the node through the MIM and swung from about -0.6 V to +0.6 V.
Below about -0.4 V the off switch conducted in reverse (its plate side became
the source with Vgs near 0.5 V), so the units stayed partly connected. Band 0
ran at about 300 MHz at vring = 1.1 V (typical) instead of the intended
700 MHz or more.

## 2. Attempts

| Attempt                                               | Result                                       |
|-------------------------------------------------------|----------------------------------------------|
| Plate to its own node through res_xhigh_po_0p35, L = 40 (295 kOhm) | Plates settle correctly, band 0 1078 MHz at 1.6 mA (typical) |
| Same, run time                                        | 40 s against 7.6 s without the resistors for one 24 ns run |

The resistors fixed the bias but cost five times the simulation time (the
kit resistor has a voltage-dependent body) and added about 5 % of load, which
the transistor-level loop cannot afford.

## 3. Fix

The switch now sits on the node side: node to nfet_01v8_lvt switch to the
MIM top plate, with the bottom plate on vss. An off unit leaves only the
switch drain junction on the node, and the floating plate is held near vss
by switch leakage, so nothing is driven below ground. The lvt switch keeps
conducting up to about 1.2 V on the node with its gate at 1.8 V, which
covers most of the swing. The unit still clips slightly near the top of a
1.3 V swing, so the tuning ratio falls from 3.0 at 1.4 mA to 2.7 at 2.2 mA
(typical).
