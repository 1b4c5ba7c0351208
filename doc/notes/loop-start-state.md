# Loop decks: the start state

## 1. Failure

The loop deck and the DCO sweep started from a state the circuit never has.
d_cosim drives nothing before its first event, so in the operating point every
line that the logic drives (31 unary, 5 binary, band and nsel) sat at 0 V and
jumped to its preset at the reset release. The ring was held by `.ic` during
the operating point, where vring sat near 1.06 V against about 1.23 V
running. Both steps reached vbp through the DAC base source's gate-drain
capacitance, and vbp relaxed with a time constant near 0.8 us, so the DCO
crept by several LSB over the first microsecond. That creep is what the
tracking integrator could not follow in the first lock runs
(loop-attempts.md).

## 2. Fix

- The d_cosim wrapper takes two parameter words, INVERT_HIGH and INVERT_LOW,
  and XORs its outputs with them. The bench sets a bit for every pin that is
  high at reset and passes that pin through an inverting bridge
  (`out_low` at vdd). A silent d_cosim output then reads as the reset level,
  and after the first event the two inversions cancel.
- vring is held by `.ic` at its running level during the operating point,
  with the ring nodes on a travelling-wave snapshot at that level. The level
  comes from the DCO sweep, which now prints the mean vring of every setting
  (`vr_<band>_<code>`), interpolated to the preset code.
- The DCO sweep holds vring at 1.2 V in its operating point, near the running
  level of the bands used for 800 MHz.

## 3. Check

The startup bench runs the whole transistor loop for 1 us with zero gains and
an integer preset code, so the logic holds the code still, and reads clk0's
frequency in nine 100 ns windows from 50 ns.

Run at the typical corner with the first DAC (`signoff sim` of the startup
bench, schematic): vring, vbp and vdda were flat within 10 uV, 0.2 uV and
0.1 uV from window to window, where the old start had left vbp relaxing by
about 160 uV. The window frequencies still spread by 0.32 LSB, with no trend.
A rerun of the same deck to 460 ns at a tenth of the relative tolerance
(2e-4) and a 10 ps step spread by 0.025 LSB over 50 ns windows, against
0.24 LSB at the loop's tolerances, so the spread is numerical. The tight run also put the
ring 0.25 % faster (802.21 against 800.18 MHz), which is the simulator's
frequency error at the loop's tolerances and is the same in the sweep and the
loop deck, so the loop does not see it.

## 4. Attempts on the row

The row (`startup_drift`, spread of the nine window frequencies at most
0.2 LSB) is still missed. The attempts are listed below.

| Attempt | DAC | Tolerances | Run | Spread |
|---|---|---|---|---|
| 1 | first | reltol 2e-3, 25 ps | startup bench, typical, 1 us | 0.32 LSB, no trend |
| 2 | first | reltol 2e-4, 10 ps | the same deck cut to 460 ns, 50 ns windows | 0.025 LSB |
| 3 | steering | reltol 5e-4, 25 ps | startup bench, typical, 1 us | 0.46 LSB |

On the DCO level alone a relative tolerance of 5e-4 at a 25 ps step had
removed the wander (a 400 ns run of band 4 at code 563 gave a clean line
through its 50 ns windows, where 2e-3 left 0.07 LSB about it), at 1.8 times
the CPU time, so the bench was set to 5e-4. In the whole loop it is not
enough. In attempt 3 the first window (50 to 150 ns) read 0.40 LSB below the
second and the later windows spread by 0.35 LSB, while vring moved by at most
18 uV and vbp by less than 0.1 uV from window to window. Whether the first
window's step is a settling of the steering DAC's internal lines after the
start or numerical has not been separated. The tolerances of attempt 2 took 13 minutes
for 460 ns of the whole loop with the first DAC, so a 1 us run with the
steering DAC would take about 40 minutes a corner (an estimate). Beside the
full lock run at typical that would take the CI run over its 60 minutes, so
the bench stays at 5e-4 and the row is pending with its figure.
