# div2: output duty

## 1. Failure

The first sizing (stage 2 NMOS 1.0 um, stage 3 PMOS 1.5 um, stage 3 NMOS
1.5 um, output inverters 2.0/1.0 um into 20 fF) divided correctly up to
2.6 GHz at slow, but outp was high for 53.8 % of the cycle at typical and
55.2 % at slow (1.3 GHz input). The two edges of q take different paths. q
falls through M8 and M9 as soon as clk rises, while q rises only after s2 has
been discharged through M5 and M6, so the rising edge came 59 ps (typical)
and 81 ps (slow) later than the falling edge.

## 2. Attempts

The table lists the attempts at 1.3 GHz with 20 fF on each output.

| Attempt | Change | outp duty, typical / slow / fast (%) |
|---|---|---|
| 1 | first sizing | 53.8 / 55.2 / 52.9 |
| 2 | M5, M6 1.5 um, M7 2.0 um, M8, M9 1.0 um | 50.7 / 51.0 / 50.5 |
| 3 | as 2, output inverter skewed to 1.2/1.5 um | 45.7 / 44.7 / 46.1 |
| 4 | as 2 scaled down about 0.6 times, inverters 1.5/0.75 um | 50.2 / 50.3 / 50.1 |

Attempt 3 overcorrected and was dropped.

## 3. Fix

The q rise path is made stronger than the q fall path (M5 and M6 wider than
M8 and M9, M7 twice M8), which balances the one-stage and two-stage delays.
The final cell uses the ratios of attempt 4 with 1.0/0.5 um output inverters
for the measured 10 fF div678 clock load. In the divider bench it gives
50.4 % at 800 MHz and up to 52.2 % at 1.3 GHz at slow. div678 acts on rising
edges only, so this is accepted.
