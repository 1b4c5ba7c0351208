# Bias: placing the CTAT term

## 1. Failure

The first temperature term was a resistor R2 from vgn to vss, in parallel
with the diode M1, so that M3 supplied Vgs(M1)/R2 on top of the core current
(core PMOS still regular Vt at that stage).
The core then had two stable states. With K = 4 and R2 near 130 kOhm the
current collapsed to about 3 uA, set by R2 alone and independent of R1. With
K = 8 and K = 16 the temperature sweep jumped between a state near 3 to 8 uA
and one near 30 to 90 uA. The start-up cannot tell the low state from the
operating one, because vgn is already high in both.

The table lists the attempts (typical corner, output mirror current at
-40, 15, 70 and 125 C).

| K  | R1 (xhigh_po) | R2 (xhigh_po) | Current (uA)               |
|----|---------------|---------------|----------------------------|
| 4  | 6.4 kOhm      | none          | 8.8, 10.7, 12.6, 14.6      |
| 4  | 6.4 kOhm      | 127 kOhm      | 3.0, 3.0, 2.8, 2.7         |
| 8  | 2.2 kOhm      | 212 kOhm      | 3.4, 77.2, 83.8, 89.8      |
| 16 | 2.2 kOhm      | 85 kOhm       | 76.4, 7.5, 6.8, 6.1        |

## 2. Second failure

The Vgs/R term was then moved to its own branch (MP5, M5, M6, R3) with the
follower M6 feeding vpg. With regular-Vt PMOS the core diode sits at
vpg = 0.6 V at typical (|Vt| is near 1 V), which leaves M6 in triode with its
source at 0.55 V. M6's gate went to the rail and the term stopped regulating
at cold, where na fell to 0.51 V.

## 3. Fix

The core and the CTAT branch use pfet_01v8_lvt, which puts vpg near 1.1 V.
R3 is res_high_po, whose positive temperature coefficient makes Vgs(M5)/R3
fall with temperature, against the xhigh_po R1 whose negative coefficient
makes the core current rise. Neither branch shares a node with M1, so the
core has one operating point.
