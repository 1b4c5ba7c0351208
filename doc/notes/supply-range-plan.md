# DCO current path: supply rejection and range margin, plan

## 1. Findings to repair

The DCO's frequency is set by the current that the DAC feeds into vring.
Two faults of that current path stand in the design review (DR-20, DR-23),
with a risk to the range from the drawing to come (DR-24).

- **Supply.** At typical, band 3 and code 390 (801 MHz), a 10 mV step on
  vdda with a 1 ns edge moves the ring by 85 ppm/mV within 100 ns, and by
  about 250 ppm/mV once the bias and DAC filters have settled. The gate lines
  of the DAC's sources are filtered with capacitors to vdd, so they follow
  the supply and the fast part is the sources' output conductance: the base
  source MBASE (133 LVT units of W = 8, L = 1, about 1.2 of the 1.45 mA at
  full scale) has its drain on vring and its source on vdda. The settled part
  comes from the beta multiplier's uncascoded mirror (M3 and M4, L = 1) and
  from every mirror in the DAC's chain whose drain sits on a diode referred
  to vdd (MCOPY into MND, MNB into MBD, MNS into MG, MNR into the replica MR).
- **Loop tolerance.** The reference is 50 MHz. The tracking proportional
  step is 28 ppm and the integrator moves about 0.22 ppm a reference cycle.
  A frequency step of S ppm leaves the proportional path S - 28 ppm to
  integrate until the integrator has moved that far, so the peak phase error
  is about (S - 28)^2 / (2 x 0.22) ppm of a 20 ns cycle. 25 ps allows about
  S = 50 ppm, that is 5 ppm/mV for a 10 mV step. The settled part arrives
  through the filters (corners 97 to 470 Hz, time constants 0.34 to 1.6 ms);
  the integrator follows a ramp of at most 0.22 ppm a cycle, that is
  11 ppm/us, so 250 ppm/mV x 10 mV over 0.34 ms (7 ppm/us) is near that
  bound and must come down as well.
- **Mismatch.** At slow, band 0 and code 1023, eight fixed-seed samples gave
  a frequency sigma of 2.4 % that follows vring, that is the full-scale
  current. The frequency goes as about I^0.55 at band 0, so the current
  sigma is about 4 %. The likely sources are the copy of the bias's single
  M4 unit (W = 8, L = 1, LVT, moderate inversion) into MCOPY, and the beta
  multiplier's own offset (M1 and M2 against 112 mV across R1).
- **Wire loads.** Every ring node carries 2.5 fF of wire. Each node reaches
  its four inverters, its level restorer and output buffer, five bank
  switches and a bank of 31 MIM units (about 17 by 17 um), so the drawn
  node will carry more. The node's own capacitance at band 0 is about 120 fF,
  so 5 to 10 fF more costs about 3 to 6 % at the top of the range, where the
  slow corner now has 3.9 % (831.3 MHz).

## 2. Targets

| Figure | Target | Where |
|---|---|---|
| Fast supply sensitivity, 800 MHz setting | at most 3 ppm/mV at every corner | dco bench |
| Settled supply sensitivity | at most 30 ppm/mV at every corner | dco bench |
| DAC current, fast and settled, into a fixed vring | at most 5 and 50 ppm/mV | dac cell decks |
| Full-scale current sigma, mismatch | at most 0.6 % | dac bench, mismatch |
| Band 0, code 1023, slow, mean less 3 sigma | at least 800 MHz with the floorplan's wire loads | dcorange bench |
| Band 31, code 0, fast, mean plus 3 sigma | at most 600 MHz | dcorange bench |
| Phase error after a 10 mV step, tracking gear | at most 25 ps, no loss, every corner | model bench |

Every row that the bias, the DAC and the ring carry today stays met at every
corner: range, overlap, DNL (nominal and mismatch), dithering, random
jitter, lock, power, quadrature, bias start and the cold start.

## 3. Repair

**Measure first.** The dco bench gains three figures at the 800 MHz setting
of each corner: the frequency change within 100 ns of a 10 mV vdda step
with a 1 ns edge (against the same transient without the step, so that the
integration error cancels), the change between runs started at vdda and
vdda + 10 mV, and the shift of clk0's edges against the ring node for a
10 mV step on vddd. A mismatch bench (dcorange) prints the two ends of the
range in 10 fixed-seed samples. Cell decks split the DAC current's
sensitivity by path before anything is changed.

**Base source.** Cascode MBASE with a wide LVT device whose gate line is
made by a replica referred to vdd and filtered with its capacitor to vdd,
so the cascode's source and MBASE's drain follow the supply. MBASE is
lengthened for matching and output resistance. The headroom is the binding
constraint: at slow (1.71 V, 125 C) vring sits near 1.28 V at 800 MHz and
1.31 V at code 1023, so MBASE and its cascode share about 0.40 V. The
replica sets MBASE's drain-source voltage near 0.15 V, and the cascode runs
in weak inversion, so the path needs about 0.25 V.

**Span sources.** They are L = 10 and carry about 17 % of the current, so
their output conductance is measured before anything is added. A cascode
between each source and its switch pair is the fallback, within the same
headroom.

**Mirror chain.** Cascode every mirror whose drain sits on a diode referred
to vdd (MCOPY, MNB, MNS, MNR, MNY), where there is 0.9 V or more of
headroom, and make the units that set the full-scale current large and long
enough for the matching target (the bias's reference unit, MCOPY, MBD and
MBASE), with their gm/I below about 10 /V.

**Bias.** Make the beta multiplier's current follow the supply less: longer
mirror devices and, where the headroom at 1.71 V and -40 C allows, a
cascode on the side that has room. Raise the voltage across R1 and the
area of M1 and M2, so their offset moves the current less. The current's
level and its temperature slope stay as they are, so the ring's range over
temperature does not move.

**Wire loads and margin.** Draw a floorplan of the ring and its bank on
paper: the eight cells in a row or a ring with their banks beside them, the
route of each node to its inverters, level restorer, buffer and bank, and
the divider's tap on p1 and p5. Take each node's length and width at the
kit's wire capacitance (per um of met1 and met2 over substrate and field)
plus the bank's switches and plates, and put the estimates in
`spice/dco.spice` with their reasons. Then size the margin at the slow top
with them in, by more full-scale current (within the headroom the cascode
leaves), by a full-scale current that matches better, or by less fixed
capacitance at band 0, and check the fast bottom and the band overlap.

## 4. Proof

The model drives the loop in the tracking gear with the measured response
of the DAC current to a 10 mV vdda step, from 10 ns to 8 ms, and prints
the largest phase error of the mean of 32 runs with the corner's noise
over the fast part and of a run without noise over the tail, and whether
any run lost lock (the note on the loop model under a supply step). A step
plus one pole at the shortest filter time constant would hide a path of
microseconds, and a run without noise alone reads low near the
integrator's rate. Project rows hold supply_step_error_ps
at 25 ps with no loss at every corner, and the range's ends under mismatch
(statistic 3sigma). The transistor loop, the crossings and the full lock are
run again on the repaired circuits.
