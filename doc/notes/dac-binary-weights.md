# DAC: binary weights across corners

## 1. Failure

The first binary elements were scaled in W and L from a unary source of
W = 6, L = 0.75. Plain scaling (b16 W = 3, b8 W = 1.5, b4 W = 0.75, b2 W = 0.42
L = 0.84, b1 W = 0.42 L = 1.68) gave weights of 18.2, 11.1, 7.4, 4.6 and 2.2 LSB
at typical, because narrow devices carry more current per unit W/L. The worst
step was -12.4 LSB at the major carry.

The sizes were then trimmed at typical to within 0.2 LSB of each weight. The
table gives the sum of the five binary weights, in LSB of a unary element
(32 when exact).

| Corner  | Binary sum | Worst DNL (LSB) | Monotonic |
|---------|-----------:|----------------:|-----------|
| typical | 31.2       | -0.12           | yes       |
| slow    | 29.4       | +1.64           | yes       |
| fast    | 32.4       | -1.40           | no        |

The narrow-width and short-channel shifts of Vt differ between corners, and a
10 mV shift is several percent of current at the 0.2 V overdrive used.

## 2. Fix

Every switched source, and the rail diode, is now built from one LSB cell
(pfet_01v8, W = 0.42, L = 0.5) repeated with mult: 32 per unary element, 16,
8, 4, 2 and 1 for the binary bits and 320 for the rail diode. The weights then
hold to 0.01 LSB at every corner and crossing, and the worst DNL over all
1024 codes is below 0.1 LSB.
