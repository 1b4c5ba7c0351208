| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Lowest DCO frequency, slowest band at DAC code 0 | at most 600 | 473.1 | MHz | slow_passives_low | 238.42 | 473.1 | met on the schematic |
| Highest DCO frequency, fastest band at DAC code 1023 | at least 800 | 849.7 | MHz | slow_cold | 849.7 | 1053.7 | met on the schematic |
| Least overlap of adjacent bands | at least 1.5 | 2.06 | % | slow_passives_low | 2.06 | 5.8 | met on the schematic |
| Duty of the divider clock at bands 0 and 31, codes 0 and 1023 | at least 47, at most 53 | 48.51 | % | slow_passives_low | 48.51 | 51.38 | met on the schematic |
| Swing of the divider clock as a share of vddd, same settings | at least 95 | 104.27 | % | fast_hot | 104.27 | 109.08 | met on the schematic |
| Ring starts from the latched state at band 31 and the lowest current | at least 1 | 1 |  | slow_cold | 1 | 1 | met on the schematic |
| Ring starts from the latched state at band 0 and the highest current | at least 1 | 1 |  | slow_cold | 1 | 1 | met on the schematic |
| Bias starts on a 1 us supply ramp | at least 1 | 1 |  | slow_cold | 1 | 1 | met on the schematic |
| DAC current rises with every code step | at least 1 | 1 |  | slow_cold | 1 | 1 | met on the schematic |
| Worst DNL of the DAC, no mismatch | at least -0.5 | -0.61279 | LSB | slow_passives_low | -0.61279 | -0.0012862 | missed on the schematic |
| Output buffer duty at vring 0.6, 0.9 and 1.3 V, 600 and 800 MHz, 100 fF | at least 47, at most 53 | 51.001 | % | slow_cold | 49.339 | 51.001 | met on the schematic |
| Output buffer 20-80 % rise and fall into 100 fF | at most 80 | 72.315 | ps | slow_passives_low | 42.879 | 72.315 | met on the schematic |
| Decoupling per supply domain | at least 10 | 14.344 | pF | slow_passives_low | 14.344 | 17.431 | met on the schematic |
| Added jitter of the reference receiver, noise over slew (estimate) | at most 300 | 162.84 | fs | slow_passives_low | 101.28 | 162.84 | met on the schematic |
| Input load of the reference receiver | at most 500 | 39.567 | fF | fast_hot | 34.85 | 39.567 | met on the schematic |
| div2 and div678 divide by exactly 12, 14 and 16 from two power-up states | at least 1 | 1 |  | slow_cold | 1 | 1 | met on the schematic |
| Exact division with a 1.3 GHz input clock | at least 1 | 1 |  | slow_cold | 1 | 1 | met on the schematic |
| Timing offset of the phase detector | at least -5, at most 5 | 11.729 | ps | slow_passives_low | -10.059 | 11.729 | missed on the schematic |
| Wrong decisions at divider skews of -100, -10, -2, 2, 10 and 100 ps | at most 0 | 2 |  | slow_cold | 1 | 2 | missed on the schematic |
| Decisions that change outside the falling reference edge | at most 0 | 0 |  | slow_cold | 0 | 0 | met on the schematic |
| Decision at a valid level at the falling edge with the inputs aligned | at least 1 | 1 |  | slow_cold | 1 | 1 | met on the schematic |
| DAC current against its value 1.2 ms after a supply ramp, from SETTLE (512 cycles) after bias-ready on | at least -0.25, at most 0.25 | -0.136 | LSB | fast_hot | -0.136 | 0.088 | met on the schematic |
| The same after en low for 50 us and high again, against its value 0.4 ms later | at least -0.25, at most 0.25 | 0.149 | LSB | fast_hot | 0.107 | 0.149 | met on the schematic |
