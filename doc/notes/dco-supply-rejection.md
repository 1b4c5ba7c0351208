# DCO current path: supply rejection and matching

## 1. Design

The DAC current into vring is made independent of vdda by cascodes in both
cells, and the units that set the full-scale current are made larger.

In the bias cell, M3 sits behind MC3 and M2 behind MC2. Replica stacks make
their gate lines: vpc is two Vsg below vdd (MPC1 as M4, MPC2 as MC3, fed with
the core current by MNP, a copy of M1), and vnc is two Vgs above vss (MNC1 as
M1, MNC2 as MC2, fed by MPN, a copy of M4). M3 then runs at the Vsd of the
diode M4, and M2 near the Vgs of the diode M1. The core devices run at
L = 4 (M1, M2 W = 16, M3, M4 W = 32) for matching.

In the DAC, MCOPY (eight bias units) sits behind MCC, whose line vcasc is made
the same way (MCD1, MCD2 fed by MNC from nd), so MCOPY copies M4 at M4's own
Vsd. RG (about 100 kOhm) feeds MCOPY's gate from vbp and CND (17 pF) holds
nd, because the larger MCOPY's gate-drain capacitance otherwise passed the
bias cell's noise above 60 MHz into nd, rising with frequency. MNB sits behind MNBC, whose line vcn holds it at the Vds of the diode
MND. The base source MBASE sits behind MBC, a wide weak-inversion cascode,
and its diode MBD behind the same cascode MBDC, so both share one Vsd and the
ratio 158 / 16 holds wherever that Vsd lies. The narrow diode MCB makes their
gate line vcasb, referred to vdd, through RCB (10 MOhm) into CCB (20 pF) to
vdd, so the noise of MCB and its current source is filtered as the other
gate lines are. The base unit is
W = 64, L = 2, 16 times the area of the old unit and four times its W/L, so
its Vdsat fits under the cascode. While nd carries no current, idle turns on
MSTC and MSTB, which pull vcasc and vcasb down, because the replica stacks
take their current from nd and the DAC otherwise stays off after a supply
ramp.

## 2. Bench

The bench dacsupply holds vring with a source at the ring's level at the
800 MHz setting of each corner (1.20 V at typical, 1.28 V at slow, 1.17 V at
fast), at code 400, with the bias cell driving the DAC.

| Figure | Definition |
|--------|------------|
| settled | change between operating points at vdd and vdd + 10 mV, ppm/mV of the current |
| fast | change 100 ns after a 10 mV step with a 1 ns edge, less the same interval without the step, ppm/mV |
| split | the same with holds closed one after another on vbp, vx, nd, vbb and vgs, each tied to a fixed offset from its reference; a difference between two passes is one path |
| compliance | full-scale current at vring = 1.34 V against 1.0 V |

The fast figure needs gear integration. With trap and a 0.5 ns step limit
the stepped run rang, and the figure moved between -13 and +28 ppm/mV from
pass to pass. Gear and a 0.1 ns limit with trap both give the same value.

## 3. Split by path

The tables give the share of each path in ppm/mV of the current, before
(cells of commit 05d8f2c) and after (commit ca60c0b), from the dacsupply
deck at each corner (schematic). The before column was taken with the same
deck on the old cells, without the two Vsd lines that need the new nodes.

Settled:

| Path                          | typical before | typical after | slow before | slow after | fast before | fast after |
|-------------------------------|---------------:|--------------:|------------:|-----------:|------------:|-----------:|
| Total                         | 437            | 19.6          | 480         | 63.3       | 448         | 16.4       |
| Bias cell                     | 135            | 2.1           | 126         | 2.5        | 136         | 1.9        |
| Replica MNR from nd           | -6             | 0             | -6          | 0          | -7          | 0          |
| MCOPY into MND                | 118            | 1.4           | 104         | 1.8        | 125         | 1.3        |
| MNB into MBD                  | 48             | 1.4           | 41          | 9.3        | 54          | -2.9       |
| MNS into MG                   | 5              | 5.0           | 5           | 4.4        | 5           | 5.5        |
| Rest: MBASE and span sources  | 138            | 9.8           | 211         | 45.3       | 133         | 10.7       |

Fast (100 ns):

| Path                          | typical before | typical after | slow before | slow after | fast before | fast after |
|-------------------------------|---------------:|--------------:|------------:|-----------:|------------:|-----------:|
| Total                         | 135.5          | 17.0          | 217.2       | 103.5      | 129.9       | 15.2       |
| Bias cell                     | -1.1           | -0.2          | -1.2        | -0.1       | -1.0        | -0.2       |
| Replica MNR from nd           | -6.4           | -1.3          | -5.7        | -1.4       | -6.6        | -1.1       |
| Rest: MBASE and span sources  | 142.9          | 18.7          | 224.2       | 105.0      | 137.4       | 16.6       |

The remaining fast and settled terms are the base source behind its cascode.
At typical, holding vcasb ideally to vdd leaves 9.3 ppm/mV (commit a444c9c,
before RCB), the cascode's finite gain against MBASE's drain conductance at
its 0.20 V. The rest is vcasb lagging the step, through the cascodes' gate
capacitance to vring.

## 4. Final figures

Schematic, commit ca60c0b, `signoff sim signoff/mikstrobeclock.toml
dacsupply --corner typical,slow,fast` (24 s of wall time, 0.8 CPU minutes
for the three corners).

| Corner  | Settled (ppm/mV) | Fast (ppm/mV) | Compliance, 1.0 to 1.34 V (%) | MBASE Vsd (V) | Cascode Vsd (V) |
|---------|-----------------:|--------------:|------------------------------:|--------------:|----------------:|
| typical | 19.6 (was 437)   | 17.0 (was 135.5) | -0.37 (was -4.38)          | 0.20          | 0.40            |
| slow    | 63.3 (was 480)   | 103.5 (was 217.2) | -0.95 (was -5.14)         | 0.23          | 0.20            |
| fast    | 16.4 (was 448)   | 15.2 (was 129.9) | -0.34 (was -4.28)          | 0.18          | 0.54            |

The targets are 50 ppm/mV settled, 5 ppm/mV fast and 0.5 % compliance.
Settled is met at typical and fast. At ss, 125 C, 1.71 V there is 0.43 V
between vdd and vring, MBASE needs about 0.2 V, and the cascode gets 0.20 V,
where its gain is about 10.

The full-scale current's sigma in 30 fixed-seed samples of the dac bench
(`signoff sim signoff/mikstrobeclock.toml dac --corner typical,slow,fast`,
commit ca60c0b, 12.6 CPU minutes) is 1.91 % at slow (28.3 uA of 1479.3 uA),
2.09 % at typical and 2.19 % at fast, against 4 % at slow and 6.2 % at
typical before. In 12 samples of the dacsupply operating point at slow the
terms are (commit 1fb3070): bias unit current 1.23 %, the copy of M4 into MCOPY 0.46 %, MNB
against MND 0.40 %, MBASE against MBD 0.28 % (before: 3.2 %, 1.9 %, 0.44 %,
0.70 %).

## 5. Levels

The dac bench's figures (commit ca60c0b) move against the table of the DAC
design note (commit 07a88a0) by +0.8 % (code 0), +0.7 % (code 1023) and +0.4 % (LSB) at
typical, +6.2 %, +6.0 % and +4.9 % at slow, and -4.1 %, -3.9 % and -3.0 % at
fast. Most of the corner shift is the supply term that the repair removes:
the old cells' settled sensitivity of 450 to 480 ppm/mV, taken over the
90 mV by which the slow and fast corners' supplies differ from 1.8 V, lowered
the old slow figures by about 4.3 % and raised the old fast ones by about
4.0 %. Without that term the shift is about +2 % at slow and 0 % at fast.
The DAC's temperature slope at typical is kept: code 400 into 1.2 V rises
from -40 to 125 C by 37.3 % (ratio 0.7283, against 0.7286 before), with
R1 and R3 resized after the core cascodes and the L = 4 core had flattened
it to 30 to 42 %.

## 6. Attempts

| Attempt | Figure | Cause | Fix |
|---------|--------|-------|-----|
| Bias core at L = 4 before the cascodes | bias share 265 ppm/mV at typical, 977 at fast | nx held partly up, so MS3 fed vgn a current from vdd through MS1 | MS2 at W = 1 (found later, with the L = 4 core) |
| M1 and M2 at W = 16, L = 4, no cascodes | bias share 128 ppm/mV | M2's drain conductance is only part of it | cascodes on M2 and M3, with ideal cascodes first: 2.2 ppm/mV with both, 44 and 60 with one |
| Plain diode gate line for MBASE's cascode, MBD uncascoded | levels -6, -4 and -8 % | MBASE at 0.2 V against MBD at its Vsg | MBDC on the diode side |
| MCOPY on the same gate line as MBASE's cascode | MCOPY in triode, 52 uA instead of 76 uA | a loop through nd and the line's current | own line vcasc at the Vsd of M4 |
| MNBC's line from a unit on vbb | MNB at 0.15 V, then no current after a supply ramp | vbb stays at vdd until MNB conducts | MPCN, a bias unit on ncd |
| vcasc and vcasb fed only from nd | the DAC stayed at zero current after a supply ramp (cold-start bench: DAC release at 1192 us) | the replica stacks take their current from nd, which needs MCC on | MSTC and MSTB on idle |
| MBASE unit W = 8 or 32, L = 1 under the cascode | cascode gain 4 to 8 at slow | Vdsat leaves about 0.16 V to the cascode | W = 64, L = 2 |
| MBC at L = 4 | slow settled 135 to 149 ppm/mV | higher Vsg, less cascode headroom at slow | L = 2 |
| Base unit W = 128, L = 2 | slow settled 69 to 97 ppm/mV | the cascode's headroom, not MBASE's Vdsat, binds | W = 64 kept for area |
| CCB of 5 pF | vcasb 0.32 mV behind a 10 mV step after 100 ns | the cascodes' gate capacitance to vring against CCB, and MCB's low gm | CCB of 20 pF and MCB at two unit currents (0.15 mV) |
| Fast figure with trap, 0.5 ns step limit | -13 to +28 ppm/mV between passes | trap ringing in the stepped run | gear |
| Fast figure from a reference run taken after the operating point at vdd + 10 mV | 2.7 ppm/mV where a fresh run of the same cells gave 43 (both trap) | the reference started from another state | both runs after a fresh operating point at vdd |
| Clamp on ns W = 0.42, L = 4 | one typical sample of 30 solved to ns near 2e9 V, DNL -0.84 LSB | the xhigh_po body's false point, reachable with M2 behind its cascode | W = 4, L = 1 |
| vcasb straight from the diode MCB | model random-jitter estimate 5.90 ps (was 4.32), DAC part 4.06 ps, lock time 17.0 us against the row's 15 us, at typical | the noise of MCB and MNCB reached MBASE's drain through its drain conductance, unfiltered | RCB into CCB, with MFASTC and clamps as on RB: 3.22 ps, DAC part 1.90 ps, lock time 9.6 us |

## 7. Open

- Fast sensitivity: 15 to 17 ppm/mV at typical and fast, 104 at slow,
  against 5. At typical about half is the cascode's finite gain and half
  vcasb lagging the step. At slow the cascode has 0.20 V. A regulated
  cascode on MBASE, or a vcasb that gives MBASE less Vsd at ss and 125 C
  only, are the next steps.
- Settled at slow: 63 ppm/mV against 50, the same headroom.
- Matching: 1.91 % at slow against 0.6 %. The bias unit current is 1.2 % of
  it, with M1 to M4 at 256 to 512 um2 of gate each. At M3, M4 of W = 64,
  L = 8 and M1, M2 of W = 32, L = 8 the full-scale sigma was 1.19 % in 12
  samples, and MNB and MBASE against their diodes then add 0.5 %.
- Compliance at slow: -0.95 % against 0.5 %.
- Levels at slow and fast move by up to 6 % against the old table (section
  5), as the supply term goes.
