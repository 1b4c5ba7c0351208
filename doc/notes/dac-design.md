# DAC: design

## 1. Design

The DAC feeds the ring supply vring from vdd with a fixed base current and a
10-bit segmented span of current-steering elements. Every span source is on
at all times and runs in strong inversion. Each element steers its current
either to vring or to a dump node that a follower holds at vring's level, so
no source gate swings and the source's drain moves by only a few mV when it
is steered.

The span sources are built from one LSB cell, pfet_01v8 W = 1.5, L = 10:
32 cells for each of the 31 unary elements and 16, 8, 4, 2 and 1 cells for
the binary bits. Their gates share the line vgs, set by the diode MG (267
cells), which an NMOS mirror feeds from the bias current. The long cells put
gm/I near 9 /V, so one cell has a current sigma of about 1.3 %.

Each element has a pair of LVT switches that share the source's drain: MW to
vring and MD to dump. The line drives an inverter whose output is the gate of
MW, and a second inverter drives the gate of MD. A high line therefore sends
the element's current to vring. Both switch gates get sharp edges whatever
the line's edge, and the vring switch leads the dump switch by one inverter
on both edges.

The base source MBASE is 158 base units (pfet_01v8_lvt, W = 64, L = 2) on
its own gate line vbase, which RB and CB filter from the line vbb of the
diode MBD (16 units). The base therefore keeps the temperature slope of the
bias. vbp drives only MCOPY (8 bias units, W = 32, L = 4), through RG (about
100 kOhm into MCOPY's 9 pF of gate). MCOPY's drain is the NMOS diode MND,
which CND (17 pF) holds above about 6 MHz, and MND's copies feed vbb, vgs and
the dump follower. No
device with its gate on vbp has its drain on a moving node.

Three cascodes keep the supply out of the current. MCC holds MCOPY at the
Vsd of the bias unit M4, from the gate line vcasc that MCD1 (a bias unit) and
MCD2 (a replica of one MCC unit) make two unit Vsg below vdd. MNBC holds MNB
at the Vds of the diode MND, from the line vcn that MNCD1 and MNCD2 make from
one bias unit's current (MPCN, on ncd). MBASE sits behind the wide weak-inversion
cascode MBC, and the diode MBD behind the same cascode MBDC, so both share
one Vsd and the base ratio stays at 158 / 16 wherever that Vsd lies. Their
gate line vcasb comes from the narrow LVT diode MCB, referred to vdd,
through RCB (10 MOhm) into CCB (20 pF) to vdd, so the noise of MCB and its
current source reaches MBASE's drain only below about 200 Hz. MFASTC shorts
RCB at start-up, as MFASTB shorts RB. The line puts 0.18 to 0.23 V on MBASE
and leaves 0.20 V to the cascode at ss, 125 C with vring at 1.28 V. The note on DCO supply rejection
gives the split by path and the figures.

The span sources' gates sit on vspan, which RS filters from MG's line vgs
into the sources' own 79 pF of gate. With RF and CF in the bias cell, the
three gate lines have first-order corners between 97 and 470 Hz at the three
corners, so the noise of the bias and of the mirror chain reaches the ring
only below them. At start-up MFASTB and MFASTS short RB and RS until the node
release, charged with about 20 nA by MTIME from ncd (one bias unit below vdd, as the base line stood before the base units grew), opens them and MFASTC 35 to 136 us
after en over the corners and crossings (CTIME 2.0 pF), after the bias cell's own release. MIDLE and MIDLEP pull release low whenever vbp carries
no current, so the filters also follow the bias at shut-off and restart.
A minimum inverter after the bypass inverter drives ready, which is high once
release has opened both bypasses and falls with it when the bias stops, and
tells the logic that the DCO current has settled. MFASTS sits in its own
p-well in deep n-well with its body on vgs, so its junction on vspan leaks
nothing through RS. The
clamps MCLAMP1 to MCLAMP4 are off in operation and keep the DC solution away
from a false point at kilovolts. The note on DCO current noise gives the
reasons and figures.

The dump follower is a flipped voltage follower. The replica diode MR draws
72 uA from vring and sets vx one Vsg below it. M1 carries the same 72 uA
from dump with its gate on vx, so dump sits at vring, and the shunt M2 sinks
the dumped current. CY (10 pF) is the dominant pole of that loop. MKA feeds
96 uA into dump from vbb, so M1 keeps its current at code 1023. CRING
(5 pF MIM, vring to vss) spreads the remaining edges over a 1.4 ns pole with
the ring.

Every unary line is high when code[9:5] exceeds its index, so the lines form
a thermometer code and the unary part is monotonic by construction.

## 2. Ports

The port order below is the subcircuit order.

| Port              | Direction | Function                                     |
|-------------------|-----------|----------------------------------------------|
| unary30..unary0   | in        | Thermometer lines for code[9:5], 32 LSB each |
| binary4..binary0  | in        | code[4:0], 16 to 1 LSB                       |
| vbp               | in        | PMOS gate bias from the bias cell            |
| vring             | inout     | Ring supply, current output                  |
| ready             | out       | Bias ready for the logic, high once the filter bypasses have opened |
| vdd, vss          | supply    | Analog supply (vdda) and ground              |

## 3. Devices

The cell has 296 transistors, four MOS capacitors, four kit resistors and
three MIM capacitors. The table lists them by group.

| Device             | Type          | Size                               | Count |
|--------------------|---------------|------------------------------------|------:|
| MS* sources        | pfet_01v8     | W = 1.5, L = 10, mult = weight     | 36    |
| MW*, MD* switches  | pfet_01v8_lvt | W = 1.4 (unary), 0.7 (binary4), 0.42, L = 0.35 | 72 |
| MIP*, MJP*         | pfet_01v8     | W = 0.84, L = 0.15                 | 72    |
| MIN*, MJN*         | nfet_01v8     | W = 0.42, L = 0.15                 | 72    |
| MG                 | pfet_01v8     | W = 1.5, L = 10, mult = 267        | 1     |
| MCOPY              | pfet_01v8_lvt | W = 32, L = 4, mult = 8            | 1     |
| MBD, MBASE, MKA   | pfet_01v8_lvt | W = 64, L = 2, mult = 16, 158, 10  | 3     |
| MCC, MCD2          | pfet_01v8_lvt | W = 8, L = 1, mult = 8 and 1, wells on source | 2 |
| MCD1, MPCN         | pfet_01v8_lvt | W = 32, L = 4                      | 2     |
| MBC, MBDC          | pfet_01v8_lvt | W = 8, L = 2, mult = 632 and 64, wells on source | 2 |
| MCB                | pfet_01v8_lvt | W = 5, L = 1                       | 1     |
| MNC, MNCB, MNCD1   | nfet_01v8     | W = 4, L = 2, mult = 1, 2, 1       | 3     |
| MNBC, MNCD2        | nfet_01v8     | W = 4, L = 1, mult = 16 and 1      | 2     |
| CCC, CCB           | pfet_01v8_lvt | W = 10, L = 10, mult = 4 and 40 (2 and 20 pF) | 2 |
| MSTC, MSTB         | nfet_01v8     | W = 0.42, L = 1, gates on idle     | 2     |
| RCB                | res_xhigh_po  | W = 0.35, L = 1360 (10.0 MOhm)     | 1     |
| MFASTC             | pfet_01v8_lvt | W = 1, L = 0.35, well on ncb       | 1     |
| MCLAMP5, MCLAMP6   | pfet_01v8     | W = 0.42, L = 4, well on ncb       | 2     |
| RG                 | res_high_po   | W = 1, L = 310 (about 100 kOhm)    | 1     |
| CND                | nfet_01v8     | W = 10, L = 10, mult = 20 (17 pF)  | 1     |
| MND, MNB, MNS, MNR, MNY | nfet_01v8 | W = 4, L = 2, mult = 8, 16, 8, 8, 8 | 5   |
| MR, M1             | pfet_01v8_lvt | W = 64 and 66, L = 2               | 2     |
| M2                 | nfet_01v8     | W = 40, L = 0.5                    | 1     |
| CY                 | cap_mim_m3_1  | 70 x 70 um (10 pF)                 | 1     |
| CRING              | cap_mim_m3_1  | 10 x 15.8 x 15.8 um (5 pF)         | 1     |
| RB                 | res_xhigh_po  | W = 0.35, L = 1360 (10.0 MOhm)     | 1     |
| CB                 | pfet_01v8_lvt | W = 10, L = 10, mult = 250 (135 pF) | 1    |
| RS                 | res_xhigh_po  | W = 0.35, L = 910 (6.7 MOhm)       | 1     |
| MFASTB             | pfet_01v8_lvt | W = 8, L = 0.35, well on vbb       | 1     |
| MFASTS             | nfet_01v8     | W = 1, L = 0.15, p-well on vgs     | 1     |
| MTIME              | pfet_01v8_lvt | W = 0.42, L = 20                   | 1     |
| CTIME              | cap_mim_m3_1  | 22.6 x 22.6 um (1.0 pF)            | 1     |
| MIDLE, MIDLEP      | nfet_01v8, pfet_01v8 | W = 4, L = 2 and W = 0.42, L = 8 | 2 |
| MARM, MINVP, MINVN | nfet_01v8, pfet_01v8 | W = 0.42, L = 0.15, 1, 1    | 3     |
| MRDYP, MRDYN       | pfet_01v8, nfet_01v8 | W = 0.84 and 0.42, L = 0.15 | 2     |
| MCLAMP1 to MCLAMP4 | pfet_01v8     | W = 0.42, L = 4, wells on vbb and vgs | 4  |

M1 is 2 um wider than MR. Its Vsd is about 0.5 V lower than the diode's,
which left dump 5 mV above vring with equal widths.

## 4. Results

The cell bench drives vring into a stand-in for the ring, 0.87 V in series
with 280 ohm, which follows the ring's vring against current at typical. The
bias cell drives vbp. The table gives the schematic's figures at each corner
from `signoff sim signoff/mikstrobeclock.toml dac --corner
typical,slow,fast` on commit ca60c0b (bench dac, 12.6 CPU minutes with the
30 samples of each corner). A noiseless DNL figure carries about 0.003 LSB
of numerical error (note on the DAC sweep's convergence).

| Corner  | Code 0 (uA) | Code 1023 (uA) | LSB (uA) | Span (%) | DNL (LSB)       | Monotonic | vdd - vring at 1023 (mV) |
|---------|------------:|---------------:|---------:|---------:|-----------------|-----------|-------------------------:|
| typical | 1217.3      | 1462.0         | 0.2392   | 20.10    | -0.004 / +0.001 | yes       | 521                      |
| slow    | 1233.1      | 1479.3         | 0.2407   | 19.97    | -0.021 / +0.007 | yes       | 426                      |
| fast    | 1297.2      | 1557.5         | 0.2544   | 20.07    | -0.002 / +0.001 | yes       | 584                      |

Before the cascodes (commit 07a88a0) the same bench gave 1207.8, 1451.5 and
0.2382 at typical, 1160.8, 1395.5 and 0.2294 at slow, and 1352.3, 1620.6 and
0.2623 at fast. The shift at slow and fast is mostly the old supply
sensitivity at the corners' 1.71 and 1.89 V (note on DCO supply rejection,
section 5).

In 30 mismatch samples of each corner the full-scale current has a sigma of
30.6 uA (2.09 %) at typical, 28.3 uA (1.91 %) at slow and 34.1 uA (2.19 %)
at fast, against 90.6 uA (6.2 %) at typical before. The worst DNL of each
sample lies between -0.335 and -0.024 LSB at typical, -0.280 and -0.042 at
slow and -0.386 and -0.025 at fast, and every sample is monotonic.

Before the cascodes, 30 samples at typical gave a worst DNL between -0.363
and -0.015 LSB (commit c0eb821). The gate-switched cell before that gave
-1.75 to -1.34 LSB on the same run.

On the DCO level (bias, DAC, ring and buffers, schematic, cells from before
the cascodes, not run again on the new cells) the corners that set the range
and the headroom give the figures below, at band 0 and code
1023 and at band 31 and code 0. The typical row is from the dco bench, where
the least band overlap is 4.81 %, and the ss row agrees with the dco bench at
slow (856.01 MHz, overlap 4.58 %). The ff, -40 C row is the dco bench at
fast (overlap 4.76 %), and the ff, 125 C row a plain run of the same sweep
deck.

| Condition          | Band 0, code 1023 (MHz) | vring (V) | Limit (V) | Band 31, code 0 (MHz) |
|--------------------|------------------------:|----------:|----------:|----------------------:|
| tt, 27 C, 1.80 V   | 1026.6                  |           | 1.45      | 299.4                 |
| ss, 125 C, 1.71 V  | 856.0                   | 1.312     | 1.36      | 250.4                 |
| ff, 125 C, 1.71 V  | 1061.8                  | 1.337     | 1.36      | 401.7                 |
| ff, -40 C, 1.89 V  | 1281.1                  |           | 1.54      | 395.9                 |

The dithering bench (dactoggle) toggles the code every 20 ns across carries
of 32, 16, 8, 4 and 1 cells and compares the average current with the static
mean of the two codes. Toggling between two equal codes reads 0.002 LSB
(signoff sim, schematic). The table is from `signoff sim
signoff/mikstrobeclock.toml dactoggle --corner typical,slow,fast` on commit
ca60c0b (schematic, 3.6 CPU minutes for the three corners). The row's limit
is 0.1 LSB.

| Corner  | 511/512 | 527/528 | 519/520 | 515/516 | 512/513 | Worst (LSB) |
|---------|--------:|--------:|--------:|--------:|--------:|------------:|
| typical | +0.003  | +0.017  | +0.023  | +0.026  | +0.016  | 0.026       |
| slow    | -0.084  | -0.034  | -0.012  | -0.002  | -0.001  | 0.084       |
| fast    | +0.037  | +0.036  | +0.038  | +0.038  | +0.020  | 0.038       |

Before the cascodes the worst figures were 0.020, 0.064 and 0.033 LSB
(commit 40f8b95).

With the code toggled between 511 and 512 every 20 ns at band 4 (797.8 MHz,
typical), clk0's period jitter is 0.239 ps peak to peak, against 0.031 ps
with the code held (bench dcodither, schematic, noiseless, so deterministic
jitter only). Most of it is the 0.16 ps period step of one LSB.

## 5. Limits and open items

- A step of vring now reaches the cascode MBC's drain, whose gate-drain
  capacitance (about 1.4 pF) couples it onto vcasb. The effect on the DCO
  gain above the filter corners was about 0.7 % of the ring's own
  conductance through MBASE before, and has not been measured again.
- The DAC's own current noise and that of the bias, at the loop's operating
  points, are in the note on DCO current noise.
- The full-scale sigma of 1.91 % at slow is above the 0.6 % target. The
  bias unit current gives 1.2 % of it (note on DCO supply rejection).
- The sources take about 15000 um2, CY about 4900 um2, CB 25000 um2, MBASE
  20200 um2, MBC 10100 um2 and CCB 4000 um2 of gate.
- At ss, 125 C and ff, 125 C, 1.71 V the sources are at the edge of
  saturation at code 1023, and the local gain there is a few percent below
  the mean. The DCO-level figures above include it.
- The cell has 293 transistors, 14 more than before the cascodes and 180
  more than the gate-switched cell, so the transistor loop grows. The DCO sweep at slow took 14.5 minutes and
  at fast more than 20, so the dco bench now has 40 minutes.

## 6. History

The first DAC gate-switched each PMOS source between vdd and a rail vbsw.
Each turn-on took 17 to 20 fC of gate charge that no turn-off returned, so
with the code toggled every 20 ns the DCO ran 3.4 to 4.8 LSB below the static
mean of the two codes, and the dithered transfer folded across a unary carry
(local gain about -3.7). Its LSB cells (W = 0.42, L = 0.5) ran in weak
inversion with about 12 % sigma a cell, and a 30-sample mismatch run of that
schematic gave a worst DNL between -1.75 and -1.34 LSB, with no sample
monotonic. The notes on switch activity, the ring retune and the vbp kick
record that design. The steering cell replaces it and keeps its ports, its
base current and its span.
