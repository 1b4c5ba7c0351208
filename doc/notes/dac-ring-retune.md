# DAC and bias: retune to the ring

## 1. Failure

The first DAC sizes (MBASE 200 units, MSPAN W = 240) were set before the ring
existed, on a 500 ohm load and on the assumption that the ring frequency goes
as the current to the power 0.8. The table gives their figures on that load.

| Corner            | Code 0 (uA) | Code 1023 (uA) | Span (%) | vdd - vring at 1023 (mV) |
|-------------------|------------:|---------------:|---------:|-------------------------:|
| typical           | 1949.8      | 2233.9         | 14.6     | 683                      |
| slow              | 1643.3      | 1895.4         | 15.3     | 762                      |
| fast              | 2320.1      | 2640.1         | 13.8     | 570                      |
| ss, -40 C         | 1731.0      | 1974.0         | 14.0     | 723                      |
| ff, 125 C, 1.71 V | 2172.6      | 2477.5         | 14.0     | 471                      |

The ring draws far less current for the same vring than the load did. Its
vring rises by about 0.28 V/mA (0.34 V/mA at ss), and at ss it reaches
1.36 V near 1.5 mA. The first sizes put vring near 1.47 V at typical and
higher at ss. The ring frequency goes as the current to the power 0.55 at
band 0 and 0.8 at band 31, so the 14.6 % span gave only about 8 % of frequency
at band 0. At fixed current the ring also slows by 1.26 from -40 to 125 C at
tt, while the bias current fell by 7 to 8 %, which left the temperature
spread above the 1.25 limit.

## 2. Fix

The bias now rises by 36 % from -40 to 125 C (see the note on the bias
temperature slope). The code-1023 current is then highest at 125 C, where
two limits meet at ss, 125 C: band 0 must reach 840 MHz, which needs about
1.37 mA, and vring must stay at or below 1.36 V, which allows about 1.53 mA.
At ff, 125 C, 1.71 V the headroom allows about 2.1 mA. The bias current
spread between these two corners is 1.48, almost all from the resistor
corners, so the code-1023 current at ss, 125 C must sit near 1.40 mA.
MBASE was cut to 134 units and MSPAN to W = 205, which gives a 20 % current
span and about 12 % of frequency in the bands used for 800 MHz.

An intermediate pair (MBASE 132, MSPAN W = 175, 19 % span) was tried against
an interim ring with narrower NMOS devices. It gave 819.6 MHz at band 0,
code 1023 at ss, 125 C with vring at 1.384 V, and vring at 1.398 V at ff,
125 C, 1.71 V. That ring was replaced before the final sizes were set.

## 3. Results on the DCO level

The DCO level contains the bias, the DAC, the ring and the eight output
buffers with 100 fF clock loads. The table gives the frequency at the two
ends of the range and vring at band 0, code 1023, which is the highest vring
of any band.

| Condition               | Band 0, code 1023 (MHz) | vring (V) | Limit (V) | Band 31, code 0 (MHz) |
|-------------------------|------------------------:|----------:|----------:|----------------------:|
| tt, 1.80 V, 27 C        | 1027.3                  | 1.268     | 1.45      | 298.3                 |
| ss, 1.71 V, 125 C       | 864.7                   | 1.314     | 1.36      | 251.2                 |
| ff, 1.89 V, -40 C       | 1268.3                  | 1.215     | 1.54      | 390.7                 |
| ss, 1.71 V, -40 C       | 904.1                   | 1.228     | 1.36      | 230.0                 |
| ff, 1.71 V, 125 C       | 1065.7                  | 1.337     | 1.36      | 399.1                 |

Every condition meets 840 MHz at the top and 570 MHz at the bottom. The
tight limits are ss, 125 C (3 % above 840 MHz) and ff, 125 C, 1.71 V (23 mV
of vring margin).

The table gives the span and the overlap of adjacent bands at typical.

| Band | Code 0 (MHz) | Code 1023 (MHz) | Span (%) |
|-----:|-------------:|----------------:|---------:|
| 0    | 927.6        | 1027.3          | 10.7     |
| 1    | 877.2        | 976.5           | 11.3     |
| 3    | 788.1        | 884.0           | 12.2     |
| 4    | 745.5        | 839.0           | 12.5     |
| 9    | 590.4        | 673.0           | 14.0     |

Bands 0 and 1 overlap by 5.3 %, and bands 3 and 4 by 6.5 %.

At tt and code 512 the frequency over temperature is as follows.

| Band | -40 C (MHz) | 27 C (MHz) | 125 C (MHz) | Spread |
|-----:|------------:|-----------:|------------:|-------:|
| 0    | 1013.2      | 979.4      | 935.5       | 1.083  |
| 31   | 315.2       | 323.0      | 333.4       | 1.058  |

Band 0 still falls with temperature and band 31 rises, because the current
exponent differs between them. The slope of the bias balances the two.
