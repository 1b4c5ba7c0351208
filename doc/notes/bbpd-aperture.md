# bbpd: aperture delay sets the timing offset

## 1. Failure

With inp and inn on the input pair directly, the detector flipped at a divider
edge 54 ps after the clk edge (typical). The StrongARM latch only commits once
the side that started first has pulled its output down by about one threshold,
so a divider edge that arrives within that time still overturns it. The input
pair, cross-coupled pair and precharge devices were at their first sizes (tail
and pair 2 um, regeneration pair 1 um).

## 2. Fix

Each input passes through an inverter whose delay cancels the aperture, and
the pair gates are swapped to keep the polarity. The inverter channel length
is the trim. The timing offset is measured at the ports as the skew at which
early flips, by bisection to 0.02 ps in the cell bench.

## 3. Attempts

The table lists the attempts in order. Offsets are the mean of the searches
after an early = 0 and an early = 1 decision.

| Attempt | Change | typical | slow | fast | ss -40 C | ff 125 C 1.71 V |
|---|---|---|---|---|---|---|
| 1 | inputs on the pair, no inverters | 54 ps | | | | |
| 2 | inverters L = 0.15 um | 22.5 ps | | | | |
| 3 | inverters L = 0.25 um | 17.0 ps | | | | |
| 4 | inverters L = 0.35 um | 7.6 ps | | | | |
| 5 | inverters L = 0.45 um | -3.4 ps | -3.2 ps | -4.2 ps | | |
| 6 | inverters L = 0.41 um | 1.9 ps | 5.4 ps | -1.5 ps | -3.9 ps | 11.6 ps |
| 7 | attempt 6 without drain precharge, tail 4 um, pair 3 um, smaller NAND inputs, inverters L = 0.15 um | 3.6 ps | 8.6 ps | 1.2 ps | -4.2 ps | 15.4 ps |
| 8 | attempt 7 with inverters 0.84/0.42 um, L = 0.3 um | -7.1 ps | | | -16.6 ps | 3.7 ps |
| 9 | attempt 7 with tail 1 um, pair 2 um | 20.9 ps | | | 13.7 ps | 33.0 ps |
| 10 | attempt 7 with clk buffered by two inverters, inverters L = 0.3 um | 81 ps | | | 95 ps | 88 ps |
| 11 | attempt 6 with bleeders, L = 0.42 um | -12.5 ps | | | | |
| 12 | attempt 11 with L = 0.31 um | 4.7 ps | | | | |
| 13 | attempt 11 with L = 0.34 um (as built) | 0.5 ps | 8.3 ps | -4.5 ps | -12.7 ps | 7.1 ps |

Attempts 7 to 10 tried to shrink the aperture or make it track the inverter
delay. The aperture grows with temperature (it is a discharge at full gate
drive), while the inverter delay barely moves with temperature and follows
process instead, so none of them narrowed the spread over the crossings.
Attempt 10 made the clk path a gate delay as well, but its fixed 80 ps came
from an undersized clk buffer and it was dropped. The bleeders of attempt 11
are described in bbpd-creep.md, and they shortened the aperture by about
13 ps. The cell as built is attempt 13. Its spread of 21 ps over the five corners
still misses the 5 ps budget everywhere but typical and fast. Two routes are
left: a compensating delay with the same temperature behaviour as the latch
discharge, or a trim of the input inverters from the logic.

## 4. Measurement hazard

The first bisection read the SR latch 1.4 ns after the clk edge. Near the flip
point the latch had not resolved by then (see bbpd-creep.md), so the search
misread cases and gave 5.9 ps instead of 11.6 ps at ff 125 C 1.71 V. The bench
now reads the latch 9.8 ns after the edge, just before the falling edge.
