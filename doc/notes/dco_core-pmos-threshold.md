# dco_core: PMOS threshold against the vring headroom

## 1. Failure

The first ring used pfet_01v8 (L = 0.3) in every inverter. Its threshold is
close to 1 V, while vring must stay at or below vdd - 0.35 V (1.36 V at the
slow corner). The ring barely conducted at that voltage.

The attempts are listed in the table below (typical corner, band 0).

| Attempt                                         | Result                                   |
|-------------------------------------------------|------------------------------------------|
| pfet_01v8 W = 4, nfet_01v8 W = 2, L = 0.3, 2 mA | vring rose to 3.18 V                     |
| pfet_01v8 W = 1, L = 0.3, drain current at 1.1 V | 6.3 uA (tt), 3.4 uA (ff at -40 C)        |
| pfet_01v8_lvt W = 1, L = 0.35, same bias          | 48 uA (tt), 59 uA (ff at -40 C)          |

## 2. Fix

Every ring PMOS is pfet_01v8_lvt at its minimum length of 0.35 um.
