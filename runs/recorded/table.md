| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DCO drift in 100 ns windows from 50 to 950 ns, zero-gain loop run from the preset state | at most 0.2 | 0.4544 | LSB | typical | 0.248 | 0.4544 | missed on the schematic |
| clk0 period jitter, peak to peak, band 4 with the code toggled between 511 and 512 every 20 ns | at most 1 | 0.24 | ps | typical | 0.24 | 0.24 | met on the schematic |
