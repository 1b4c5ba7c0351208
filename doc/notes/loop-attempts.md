# Lock runs on transistors

Each closed-loop run on transistors at the typical corner is listed with what
it showed.

## Attempt 1: first transistor loop

Cells as first built, with the DAC at 1.95 mA base current and gate-switched
elements. The DCO runs put 800 MHz in band 11 at code 823.5 with a gain of
74 kHz/LSB.

The open-loop part of the run (zero gains, the sigma-delta dithering the code
between 823 and 824) showed clk0 creeping up from 799.2 to 799.6 MHz over
100 ns without settling. In the closed loop the acquisition gear's limit cycle
had runs of 5 to 8 equal decisions instead of 3 or 4, and from cycle 51 every
decision was early with the code near 785. The DCO in the loop therefore ran
at least 40 LSB (0.4 %) faster than the static sweep at the same code, and the
halving Ki could not follow. The run was stopped at cycle 99 in gear 6.

Cause: the gate-switched DAC elements kick the switched rail and vbp on every
code change, and vbp recovers through the bias filter's resistor and the base
mirror's gate capacitance with a time constant near 1 us. The DCO frequency
then depends on the switching history. A separate step test of the DCO level
(code 512 to 768 every 100 ns, band 14) also showed a 5 to 10 ns delay before
the new frequency and a creep of 0.15 % after it.

Fix: the DAC and bias are reworked so that the element sources' gates stay on
a quiet rail and a code step settles within a few ns.
