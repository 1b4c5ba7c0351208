# Bias: temperature slope for the ring

## 1. Failure

The first sizes (R1 30 kOhm, R3 98 kOhm) gave a current that fell by 7 to
8 % from -40 to 125 C. At fixed current the ring slows by 1.26 at band 0 and
1.20 at band 31 over the same range, and its frequency goes as the current
to the power 0.55 and 0.8 in those bands. The two bands are balanced, each
within about 1.07, when the current rises by about 37 %.

## 2. Sizing

The slope is set by the share of the two terms. The beta-multiplier core
rises with temperature, and the more so at a lower R1. The Vgs/R3 term falls.
The table gives the unit mirror current (uA) at -40, 25 and 125 C, with the
unit drain held at 1.2 V. R1 is res_xhigh_po of W = 1 and the length
given, and R3 is res_high_po of W = 1.

| R1 L | R3 L   | typical            | slow              | fast               | 125 C / -40 C |
|-----:|-------:|--------------------|-------------------|--------------------|--------------:|
| 14   | 300    | 9.65, 9.50, 9.19   |                   |                    | 0.95          |
| 14   | 450    | 7.14, 7.15, 7.12   |                   |                    | 1.00          |
| 14   | 600    | 5.86, 5.95, 6.07   |                   |                    | 1.04          |
| 14   | 900    | 4.56, 4.73, 5.01   |                   |                    | 1.10          |
| 14   | 1500   | 3.59, 3.80, 4.14   |                   |                    | 1.15          |
| 14   | none   | 2.67, 2.96, 3.29   |                   |                    | 1.23          |
| 5    | 600    | 10.57, 11.52, 13.00| 8.71, 9.51, 10.70 | 13.16, 14.38, 16.34| 1.23          |
| 5    | 1200   | 8.12, 9.16, 10.87  | 6.59, 7.47, 8.87  | 10.23, 11.56, 13.78| 1.34          |
| 5    | 1400   | 7.75, 8.82, 10.56  | 6.28, 7.16, 8.60  | 9.80, 11.14, 13.40 | 1.36          |
| 5    | none   | 5.48, 6.66, 8.68   | 4.30, 5.29, 6.97  | 7.11, 8.58, 11.14  | 1.58          |
| 8    | 1200   | 5.59, 6.10, 6.96   | 4.59, 5.03, 5.75  | 6.96, 7.58, 8.68   | 1.25          |
| 11   | 1200   | 4.51, 4.82, 5.35   | 3.72, 4.00, 4.45  | 5.57, 5.95, 6.62   | 1.19          |

With R1 at L = 14 the core runs in weak inversion at only about 3 uA, so no
choice of R3 gives the slope. R1 near 10.6 kOhm (L = 5 at W = 1) with R3 near
420 kOhm gives +36 % at every corner. With R1 at L = 6 and L = 8 and no R3,
the temperature sweep at slow jumped to a low state near 1 to 2 uA at 25 C.

The slow and fast currents differ by about 1.5 at every temperature, and
the ss and ff device corners alone move the current by less than 3 %. The
spread comes from the res_xhigh_po and res_high_po corners.

## 3. Result

R1 is res_xhigh_po W = 2.85, L = 14.7 (10.6 kOhm), which has the resistance
of W = 1, L = 5 without its false operating point (see the separate note).
R3 is res_high_po W = 1, L = 1300 (420 kOhm). With vring held at 1.3 V the
DAC's output at code 512 rises from 1155 uA at -40 C to 1571 uA at 125 C at
typical, a ratio of 1.36, and by 1.36 to 1.37 at the other corners.
