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

## 6. Noise, start-up and loop

The model bench (`signoff sim signoff/mikstrobeclock.toml model --corner
typical,slow,fast`, commit 955d56b, 19.7 CPU minutes) gives these figures.
The random jitter is an estimate from simulated sensitivities and device
noise.

| Corner  | Random jitter (ps) | DAC part (ps) | Lock time (us) | False-lock flags | Bandwidth (MHz) |
|---------|-------------------:|--------------:|---------------:|-----------------:|----------------:|
| typical | 3.712 (was 4.319)  | 2.305 (was 2.162) | 11.02 (was 13.24) | 0          | 1.08 to 1.25    |
| slow    | 5.008 (was 4.601)  | 2.113 (was 1.905) | 17.06 (was 13.44) | 0          | 0.78 to 0.83    |
| fast    | 3.423 (was 3.586)  | 2.141 (was 1.898) | 9.56 (was 10.08)  | 0          | 1.32 to 1.35    |

The lock-time row (15 us) is missed at slow. With vcasb unfiltered (commit
1fb3070) the estimate at typical was 5.90 ps with a DAC part of 4.06 ps and
a lock time of 17.0 us, and RCB brought it to 3.22 ps (commit 70c8fb8). The
DAC part is still 10 to 12 % above the old cell's at every corner, and the
slow lock time has not been traced further.

The cold-start bench holds every row at typical, slow and fast (commit
955d56b, 1.1 CPU minutes): the DAC current is within 0.089 to 0.162 LSB of its final value
512 cycles after ready, and within 0.053 to 0.147 LSB after a restart.

## 7. Attempts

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
| MFASTC at W = 8 and MSTB on vcasb | slow cold start 0.283 LSB off its final value, against 0.25 | MSTB's leakage at 125 C through RCB, and MFASTC's turn-off charge, moved vcasb over RCB's millisecond | MSTB on ncb, MFASTC at W = 1: 0.089 LSB |
| vcasb straight from the diode MCB | model random-jitter estimate 5.90 ps (was 4.32), DAC part 4.06 ps, lock time 17.0 us against the row's 15 us, at typical | the noise of MCB and MNCB reached MBASE's drain through its drain conductance, unfiltered | RCB into CCB, with MFASTC and clamps as on RB: 3.22 ps, DAC part 1.90 ps, lock time 9.6 us |

## 8. Open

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
- The model's lock-time row at slow: 17.06 us against 15 us (section 6).

## 9. Base cascode booster (attempt, not in the cell)

The booster below was built into the DAC on a branch whose merge keeps it
in the history (commits 05118f3 to 8822d0b), and then left out of the cell:
it met the supply step at typical but doubled the DAC's output noise through
its reference and pushed the model's lock time at typical past its row
(section 9.5). The DAC on main keeps the plain cascode of sections 1 to 4.
The decks and make target that it used (`booster_loop.spice`,
`booster_header.sh`, `make booster`) and its changes to the dacsupply bench
went with it, because they name the booster's nets.


### 9.1 Design

The plain cascode MBC left MBASE's drain to follow vring through a gain of
about 10, and at ss, 125 C it had only 0.20 V. An amplifier now drives MBC's
gate (the line vboost) so that MBASE's drain nbase sits at the drain nbd of
its diode MBD. MBASE and MBD therefore share one Vsd by feedback, and the
base ratio 158 / 16 holds without a reference of its own. MBDC and its gate
line vcasb (MCB, RCB and CCB) are kept and set that Vsd.

The amplifier is an NMOS pair (MINP on nbase, MINN on nbd, W = 20, L = 2,
two each) with an LVT PMOS mirror load (MLOADN, MLOADP, W = 16, L = 2, four
each) and a tail MTAIL of eight MND units on nd. The output vboost carries
MBC's gate and CBOOST (2.5 pF MOS capacitor to vdd), which set the dominant
pole. The booster draws 65 to 70 uA. Because its tail sits on nd, it starts
with the mirror chain and needs no start-up of its own. While nd carries no
current, vboost floats up with vdd and MBC is off. When nbase is high,
MINP takes the whole tail, vboost falls and MBC turns on, so there is no
stuck state.

The sizes of the pair, the loads and the loop came from the standalone
design on commit 8706ddf (subcircuit `basesource`, its decks and the note
on the DAC base booster, all on that commit). That design took its
reference from vdd less the drop of a sink current across RREF, with the
sink's gate on a copy of nd filtered by RND and CND, because nd still
followed vdd through the uncascoded MCOPY. There it gave 2.4 to 5.1 ppm/mV
of the DAC current on the base path and 68 to 79 degrees of margin, but its
noise was 6 to 8 times MBASE's at 1 kHz and twice at 1 MHz (mostly RND's
thermal noise and the sink's flicker), and the base current started about
100 us late, behind RND and CND. With MCOPY cascoded, nd no longer follows
vdd, and in the DAC the reference is nbd itself, so RREF, the sink, its
cascode, RND, CND and CREF are all left out. The attempts of the standalone
design in section 9.6 still apply to the amplifier.

### 9.2 Benches

The dacsupply bench now holds vring and the code at the 800 MHz setting of
each corner, taken from the dco bench on commit b30435d with the ring of
main and the DAC of commit 1fb3070 (`signoff sim signoff/mikstrobeclock.toml
dco --corner C --out build/sim-dco-C`, schematic, 8.0, 4.8 and 9.6 CPU
minutes). The sweep reads vring only at the ends of each band, so vring at
the setting is interpolated linearly in code, and in band between bands 0
and 31.

| Corner  | Setting (band, code) | Frequency (MHz) | vring (V) |
|---------|----------------------|----------------:|----------:|
| typical | 4, 365               | 803.95          | 1.186     |
| slow    | 1, 460               | about 800       | 1.273     |
| fast    | 8, 411               | 804.44          | 1.132     |

The bench also reads MBC's drain current, so that the base path is given
apart from the rest (`dacsupply_settled_base`, `dacsupply_fast_base`), and
a seventh pass closes a hold on vspan, the span sources' gate line, against
vdd.

The loop gain and the noise come from `make booster CORNER=C`, which breaks
the loop in a copy of the DAC netlist (MINP's gate moved to nsense, 1 MH
from nbase and 1 F to the AC source) and runs
`benches/cells/booster_loop.spice` with the bias cell at the same setting.
Its noise is an estimate from `.noise` with the kit's device noise (the kit
resistors carry none in `.noise`, and the booster has none).

### 9.3 Supply figures

The table gives the DAC current's sensitivity to vdda at the 800 MHz setting,
in ppm/mV of the whole DAC current, from `signoff sim
signoff/mikstrobeclock.toml dacsupply --corner typical,slow,fast -j 1 --out
build/sim-dacsupply` on commit f71932d (schematic, 1.0 CPU minutes for the
three corners; commit 6a1262c gave the same figures), with the holds as in section 2. The before column is the
same deck on the DAC of commit ca60c0b, the same cells without the booster.

| Figure                              | typical before | typical after | slow before | slow after | fast before | fast after |
|-------------------------------------|---------------:|--------------:|------------:|-----------:|------------:|-----------:|
| Fast, total                         | 16.09          | 2.38          | 94.57       | 15.35      | 14.68       | 1.86       |
| Fast, base path                     | 14.86          | 1.23          | 81.98       | 2.38       | 13.82       | 1.00       |
| Fast, vspan (hold on vspan)         |                | 2.2           |             | 10.7       |             | 1.8        |
| Settled, total                      | 18.96          | 15.30         | 59.21       | 26.83      | 16.36       | 12.95      |
| Settled, base path                  | 13.84          | 10.18         | 50.64       | 18.25      | 10.26       | 6.84       |
| Compliance, 1.0 to 1.34 V (%)       | -0.37          | -0.21         | -0.95       | -0.31      | -0.34       | -0.21      |
| MBASE Vsd (V)                       | 0.202          | 0.199         | 0.234       | 0.233      | 0.180       | 0.177      |
| MBC Vsd (V)                         | 0.412          | 0.415         | 0.203       | 0.204      | 0.578       | 0.581      |

The settled base path still carries the mirror chain's own share (MNB into
MBD and the bias cell), which reaches the base through vbb below the RB and
CB corner. The vspan row is the difference between the pass with every
line held and the pass that also holds vspan, taken on the after cells.

MBASE sits 2.0, 2.8 and 1.6 mV below MBD's Vsd at typical, slow and fast,
the systematic offset of the pair with its loads at different drain levels.
With MBASE's drain conductance of about 0.6 /V of its current near 0.2 V,
that lowers the base ratio by about 0.1 to 0.2 %, within the levels'
spread.

The table gives the loop and the noise from `make booster CORNER=C` on
commit 8ccfe1a (about 0.3 CPU minutes a corner, schematic).

| Figure                                   | typical | slow  | fast  |
|------------------------------------------|--------:|------:|------:|
| Booster current (uA)                     | 65.1    | 65.7  | 69.6  |
| Loop gain at 10 Hz (dB)                  | 32.6    | 30.3  | 34.6  |
| Unity-gain frequency (MHz)               | 12.6    | 6.3   | 15.0  |
| Phase margin (degrees)                   | 69.2    | 82.5  | 70.7  |
| DAC noise, 100 kHz (pA/rtHz)             | 55.7    | 52.7  | 61.8  |
| Booster's part, 100 kHz (pA/rtHz)        | 17.3    | 15.3  | 21.5  |
| DAC noise, 1 MHz (pA/rtHz)               | 29.6    | 28.7  | 32.1  |
| Booster's part, 1 MHz (pA/rtHz)          | 10.9    | 10.6  | 12.2  |
| DAC noise, 10 MHz (pA/rtHz)              | 21.5    | 18.5  | 21.3  |
| Booster's part, 10 MHz (pA/rtHz)         | 10.3    | 6.6   | 10.3  |

Without the booster's part the DAC's noise would be lower by a factor of
1.05 to 1.07 at 100 kHz, 1.08 at 1 MHz and 1.07 to 1.14 at 10 MHz. These
noise figures are estimates from `.noise` with the kit's device noise, and
the kit resistors are noiseless in this deck.
MBC's own noise, which the plain cascode kept out by MBASE's output
resistance, reaches 5 to 6 pA/rtHz at 10 MHz, where the booster's loop gain
has run out.

The booster also opens a path that its own devices do not show. MBD carries
MNB's current, so MBDC's Vsg and with it nbd carry the noise of nd (MND, RG
and the bias cell), and the booster copies nbd onto MBASE's drain, where
MBASE's drain conductance turns it into current. The plain cascode held
nbase at vcasb plus MBC's Vsg at MBASE's quiet current, so that path did not
exist before. In the model bench's own DAC noise deck (kit resistors with
their linear stand-ins) the DAC's output noise at typical is 122.9, 54.9,
29.6 and 21.5 pA/rtHz at 10 kHz, 100 kHz, 1 MHz and 10 MHz. With the
booster's reference taken from nbd through an ideal noiseless 10 MOhm into
100 pF to vdd (a diagnostic copy of that deck, not a design) it is 97.2,
35.0, 22.3 and 19.9 pA/rtHz, with MND's share at 100 kHz falling from 26.9
to 12.5 and RG's from 37.1 to 17.3 pA/rtHz. Section 9.5 gives the model's
random-jitter part of the DAC before and after.

### 9.4 Span sources

At slow the span sources now carry most of the fast figure. At the 800 MHz
setting (code 460, vring 1.273 V) the fast total is 15.35 ppm/mV, of which
the base path is 2.38, vspan 10.7 and the rest about 2.3. At band 0 and code
1023 with vring at 1.292 V, the ring's level on main, the same bench
(`--at code_fixed=1023 --at vring_fixed=1.292`, commit 8ccfe1a) gives a
fast total of 39.82 ppm/mV, of which the base path is 4.46 and vspan 26.6,
and 36.57 ppm/mV settled. At that point MBC has 0.185 V. With vring at
1.315 V, where this branch's dco bench at slow puts band 0 at code 1023,
MBC has 0.162 V and the base path alone reads 16.1 ppm/mV fast (commit
f65f780, before the merge of ca60c0b).

vspan is the sources' gate line behind RS (6.7 MOhm) and their own 79 pF.
Within 100 ns it follows vdd only capacitively. The 10.7 ppm/mV at code 460
are about 130 ppm/mV of the span current, which at gm/I of 9 /V is a lag of
about 0.15 mV behind a 10 mV step. An added 80 pF to vdd halved it (section
9.6), so the capacitance that holds vspan back is of the order of 1 % of
its capacitance to vdd. The sources' gate-drain capacitance to the element
nodes near the edge of saturation at ss, 125 C is the likely part, since the
share is five times smaller at typical. The settled span share at slow is
about 8.6 ppm/mV at code 460 and 19.6 ppm/mV at code 1023.

The span share at slow is above the 3 ppm/mV aimed at and is not mended
here. Two trials, both on diagnostic copies of the deck, not on the
schematic, are in the attempts table. The remedy that removes both the gate
lag and the drain conductance is to bias the switch pair as a cascode: the
inverters that drive MW and MD would pull the on gate to a line about one
switch Vsg and one source Vdsat below vdd, referred to vdd as vcasb is, so
that the source's drain follows vdd. At slow with vring at 1.292 V that
leaves 0.42 V for a source Vdsat near 0.2 V and a switch near 0.1 V.

### 9.5 Rows of the bias and DAC

The benches below ran on the schematic. Commits 8ccfe1a and 6b3ccbb hold
the same circuit (6b3ccbb changed the schematic's notes only).

The cold-start bench (`signoff sim signoff/mikstrobeclock.toml coldstart
--corner typical,slow,fast -j 1`, commit 8ccfe1a, 1.2 CPU minutes) meets
both rows at every corner, so the booster starts with the mirror and the
base current is not late. The bias bench (`signoff sim ... bias --corner
typical,slow,fast -j 1`, commit 8ccfe1a) meets bias_start at every corner.

| Corner  | DAC release (us) | ready (us) | Error after settle (LSB) | After restart (LSB) |
|---------|-----------------:|-----------:|-------------------------:|--------------------:|
| typical | 35.56            | 37.48      | -0.124                   | 0.089               |
| slow    | 48.40            | 50.53      | -0.100                   | 0.152               |
| fast    | 25.36            | 27.12      | -0.173                   | 0.054               |

The dco bench (`signoff sim signoff/mikstrobeclock.toml dco --corner C --out
build/sim-dco-new-C`, commit 8ccfe1a, 8.2 CPU minutes at typical and 7.3 at
slow) meets its rows at both corners. Its supply figures are of the DCO
frequency at its own 800 MHz setting.

| Figure                         | typical before | typical after | slow before | slow after |
|--------------------------------|---------------:|--------------:|------------:|-----------:|
| range_low (MHz)                | 328.17         | 327.51        | 292.46      | 291.99     |
| range_high (MHz)               | 1017.02        | 1015.47       | 875.19      | 872.75     |
| band_overlap (%)               | 5.63           | 5.43          | 4.27        | 4.24       |
| Setting (band, code)           | 4, 365         | 4, 367        | 1, 460      | 1, 492     |
| supply_fast_ppm_per_mv         | 10.16          | 0.09          | no figure   | 30.16      |
| supply_settled_ppm_per_mv      | 11.65          | 9.65          | no figure   | 21.77      |

The before columns are the runs of section 9.2 on commit b30435d (the DAC
of commit 1fb3070). At slow their supply runs stopped (section 9.6).

The dac bench (`signoff sim signoff/mikstrobeclock.toml dac --corner
typical,slow,fast -j 1 --out build/sim-dac`, commit 6b3ccbb, 12.3 CPU
minutes with 30 samples a corner) meets dac_monotonic at every corner and
dac_dnl_mismatch in all 90 samples, and every sample is monotonic.

| Corner  | Code 0 (uA) | Code 1023 (uA) | LSB (uA) | DNL (LSB)       | Worst DNL of 30 samples (LSB) | Full-scale sigma (uA) |
|---------|------------:|---------------:|---------:|-----------------|------------------------------:|----------------------:|
| typical | 1215.6      | 1460.8         | 0.2397   | -0.003 / +0.001 | -0.336 to -0.023              | 29.7 (2.03 %)         |
| slow    | 1230.8      | 1479.4         | 0.2430   | -0.015 / +0.003 | -0.280 to -0.037              | 27.8 (1.88 %)         |
| fast    | 1295.2      | 1556.0         | 0.2550   | -0.002 / +0.001 | -0.387 to -0.025              | 33.3 (2.14 %)         |

The levels moved by -0.1 % (code 0) and -0.1 % (code 1023) at typical
against the cells without the booster (section 4 and the DAC design note),
because MBASE is held at MBD's Vsd less the pair's offset.

The dithering bench (`signoff sim signoff/mikstrobeclock.toml dactoggle
--corner typical,slow,fast -j 1`, commit 6b3ccbb, 3.7 CPU minutes) meets
dac_dither_error at every corner, with a worst error of 0.030, 0.070 and
0.039 LSB at typical, slow and fast against 0.1.

The model bench at typical (`signoff sim signoff/mikstrobeclock.toml model
--corner typical`, schematic) gives the table below. The before column ran
on the DAC of commit 955d56b with the ring of main (a netlist of that
commit's schematic, 8.5 CPU minutes), the after column on commit 3943cbf,
which differs from the final cell only in MSTB's drain (10.8 CPU minutes).
Random jitter and its parts are estimates from simulated sensitivities and
device noise.

| Figure                                   | Before  | After   |
|------------------------------------------|--------:|--------:|
| Random jitter, rj_ps (ps)                | 2.607   | 5.700   |
| DAC part, rj_part_ps_dac (ps)            | 1.932   | 4.731   |
| DAC phase noise at 1 MHz (dBc/Hz)        | -105.41 | -101.77 |
| DAC output noise, 100 kHz (pA/rtHz)      | 31.7    | 54.9    |
| DAC output noise, 1 MHz (pA/rtHz)        | 19.1    | 29.6    |
| DAC output noise, 10 MHz (pA/rtHz)       | 15.6    | 21.5    |
| DCO supply, fast (ppm/mV)                | 9.902   | -0.026  |
| DCO supply, settled (ppm/mV)             | 11.178  | 9.452   |
| supply_step_error (ps, row at most 25)   | 238.4   | 3.01    |
| lock_time (us, row at most 15)           | 9.10    | 15.28   |
| lock_false_lock (flags, row at most 0)   | 1       | 0       |
| Jitter-transfer bandwidth (MHz)          | 1.74 to 1.83 | 0.67 to 0.70 |

The DAC's output noise from 100 kHz to 10 MHz rises 1.38 to 1.73 times,
against the 1.3 aimed at, and the DAC part of the random jitter 2.45
times. Most of the rise is the nd path through the booster's reference
(section 9.3), not the booster's own devices. The higher noise lowers the
calibrated bandwidth and lengthens the lock time past its row at
typical.

### 9.6 Attempts

| Attempt | Figure | Cause | Fix |
|---------|--------|-------|-----|
| Tail of four MND units (33 uA), CBOOST 1 pF | margin 62.6 and 65.4 degrees at typical and fast | non-dominant pole of the mirror against a 11 to 14 MHz unity gain | CBOOST 1.5 pF, 68 and 70 degrees |
| Tail of four units, CBOOST 1.5 pF | base path 5.9 ppm/mV fast at slow (code 460, vring 1.273 V), MBASE's Vsd 0.15 mV off 100 ns after a 10 mV step | the loop (unity gain 4.5 MHz at slow) still settling MBC's 80 pF of gate | tail of eight units and CBOOST 2.5 pF: 2.4 to 3.1 ppm/mV, margin 69 to 83 degrees |
| Hold on nbase for the split, then on nbase and vboost | settled 5420, then 902 ppm/mV at slow | a held nbase drives the booster to its rail, and with vboost held too MBC's own drain conductance at 0.2 V remains | base path read from MBC's drain current |
| Span sources W = 3, L = 10 (MS* and MG, diagnostic copy) | slow, code 460: span share from about 15 to 10 ppm/mV fast | less drain conductance and gate-drain capacitance deeper in saturation, at twice the area | not taken |
| 80 pF from vspan to vdd (ideal capacitor, diagnostic deck only) | vspan share at slow from 10.7 to 5.2 ppm/mV | capacitive division of vspan | not taken: 3 ppm/mV would need about 300 pF of gate |
| `save` of MBC's drain current added to the transient | slow fast total from 18.93 to 21.01 ppm/mV on the same cells | the stepped run's time points; the slow figure carries about 2 ppm/mV of numerical spread, typical about 0.15 | none, recorded as the figure's uncertainty |
| Reference from nbd through RREF (xhigh_po, 10 MOhm) into a 20 pF PMOS gate to vdd, then a 10 pF MIM, then with RREF's body on vdd | base path 10.7, 9.4 and 8.1 ppm/mV fast at typical | nref lagged a 10 mV step by about 0.1 mV: the pair's tail moved 1.6 mV less than vdd during the step and kicked nref through MINN's 0.66 pF of gate | not taken, reference back on nbd |
| Reference from nbd through RREF (xhigh_po, 10 MOhm, body on vdd) into 40 pF of MIM (four 70 x 70 um) to vdd, diagnostic copies of the decks only | base path 4.14, 4.92 and 4.28 ppm/mV fast (totals 5.37, 17.80 and 5.21) at typical, slow and fast; DAC output noise at typical 35.0, 22.3 and 19.9 pA/rtHz at 100 kHz, 1 MHz and 10 MHz with a linear 10 MOhm for RREF, 1.10 to 1.28 times the cell without the booster | the same kick against four times the capacitor | not taken for want of time to rerun the rows; with 80 pF the lag should halve again |
| Reference from a replica of one MBASE unit on vbase behind four MBDC cells on vcasb, drain to vss | base path 5.6 ppm/mV fast at typical, MBASE 6 mV above MBD's Vsd | nref's 4 kOhm against the same kick, and the replica's level | not taken, reference back on nbd |
| dco bench at slow, supply runs (commit b30435d, DAC of 1fb3070) | ngspice stopped: Pclm of MS1 in the bias cell (pfet_01v8, W = 0.42, L = 20, bin 41) is negative | the kit's BSIM4 parameter check, reached in the 141 ns supply transient only; the sweep's 25 ns transients and a 1 ns copy of the supply deck passed | not found; the same runs completed on commit 8ccfe1a |

The standalone design recorded these attempts on the amplifier, which still
hold for the devices taken over: NMOS pair with regular PMOS loads (vcas at
0.57 V at slow, loop saturated, so LVT loads), loads at L = 4, W = 32 (43
degrees at slow, so L = 2), and 6.8 pF on the amplifier output (15 ppm/mV
at slow 100 ns after the step, so a smaller capacitor).

### 9.7 Open

- Span sources at slow: 13 ppm/mV fast at the 800 MHz setting and 35 at
  band 0, code 1023, against 3 (section 9.4).
- Settled at slow: 26.8 ppm/mV at the 800 MHz setting, within the 50.
- Noise: the booster's reference nbd carries the noise of nd, and the DAC's
  output noise rose 1.38 to 1.73 times from 100 kHz to 10 MHz, against 1.3.
  The model's lock time at typical is 15.28 us against the row's 15 us. A
  filtered reference cut the noise in a diagnostic deck (section 9.3) but
  lagged a supply step (section 9.6). With 40 pF of MIM behind 10 MOhm the
  noise met 1.3 and the fast figure read 5.2 to 5.4 ppm/mV at typical and
  fast (diagnostic decks, section 9.6), so 80 pF, or a quieter tail node
  that kicks the reference less, is the next trial. Every row would then
  have to be run again.
- The dco bench's supply runs at slow stopped once in the kit's parameter
  check for MS1 in the bias cell (section 9.6) and completed on the next
  commit. The cause was not found, so the check may return.
