# dco_core: channel length against speed

## 1. Failure

Twice the minimum length is preferred in a ring for flicker noise. With it,
band 0 could not reach 840 MHz at the slow corner with vring at or below
1.36 V.

## 2. Attempts

| Attempt (first bank, vring forced)                        | Band 0 frequency            |
|-----------------------------------------------------------|-----------------------------|
| nfet_01v8 L = 0.3, pfet_01v8_lvt L = 0.35, typical, 1.3 V | 800 MHz                     |
| nfet_01v8 L = 0.15, same widths, typical, 1.3 V           | 1033 MHz                    |
| pfet_01v8_lvt L = 0.5 instead of 0.35, typical, 1.3 V     | 644 MHz against 943 MHz     |
| nfet_01v8_lvt L = 0.3 in place of nfet_01v8, ss, 1.2 V    | 674 MHz against 821 MHz (nfet_01v8 L = 0.15) |
| main NMOS W = 4 instead of 6 (final bank), ss, 1.4 mA     | 828 MHz at vring 1.42 V against 850 MHz at 1.32 V |

## 3. Fix

The NMOS devices use L = 0.15 and the PMOS devices the lvt minimum of 0.35.
The PMOS devices, whose flicker noise is lower, are therefore at more than
twice the NMOS length. Ring flicker noise must be taken from .noise with
these lengths.
