# Bias: design

## 1. Design

The bias is a beta multiplier (M1 to M4, K = 4, R1 of res_xhigh_po) whose
current rises with temperature, summed with a Vgs/R current that falls with
temperature. The core carries the larger share, so the DAC current rises by
37 % from -40 to 125 C at typical and holds the ring frequency at fixed codes.

M3 and M2 sit behind cascodes, so the core's current no longer follows the
supply. MC3 holds M3 at the Vsd of the diode M4: its gate line vpc is made by
a replica of M4 (MPC1) and a replica of MC3 (MPC2) in series, fed with the
core current by MNP, a copy of M1. MC2 holds M2 near Vgs(M1): its gate line
vnc is made by a replica of M1 (MNC1) and of MC2 (MNC2), fed by MPN, a copy
of M4. Without the cascodes the unit current moved by 99 ppm/mV of the
supply at typical, with ideal cascodes on both by 2 ppm/mV, and with one on
M2 or on M3 alone by 44 or 60 ppm/mV. The core devices run at L = 4 for
matching (M3, M4 W = 32, M1, M2 W = 16), and MS2 is W = 1: at W = 0.42 it
left nx partly up with the L = 4 core, and MS3 then fed vgn a current from
vdd (94 ppm/mV at typical). MCLAMP3 keeps the DC solution away from ns at
gigavolts, the false point of R1's body, which mismatch samples of the DAC
bench reached once M2 sat behind its cascode. The follower M6 holds Vgs(M5) across R3 (res_high_po) and its
drain current goes straight into the core diode M4, so vbp carries the sum.
MP5 biases M5 with a quarter of the core current. The output vbp is taken from
M4 through RF (res_xhigh_po, about 20 MOhm) with CF (a 20 pF LVT PMOS gate) to
vdd, a corner of 340 to 470 Hz over the corners, so the core's noise reaches
the DAC only below it. The PMOS devices are pfet_01v8_lvt because the regular
device's |Vt| of about 1 V leaves no headroom for M2 and M6 at 1.71 V and
-40 C.

At start-up MFAST shorts RF, so vbp follows the core. MTIME charges the node
release with about 20 nA from the core into CTIME (1.8 pF), and MFAST opens
30 to 102 us after en rises (at 0.65 V on release, over the corners and
crossings), once the core has settled to a few microvolts. With a quarter of
that capacitor the filter closed at ff, 125 C while vpg still moved, and vbp
kept 11 uV for the filter's 0.4 ms (`doc/notes/cold-start.md`). It was
doubled from 0.9 pF with the DAC's own release capacitor for ss, 125 C with
low passives (`doc/notes/bias-release-crossing.md`). The clamps MCLAMP1 and MCLAMP2 are
off in operation and keep the DC solution away from a false point at
kilovolts. MFAST and the clamps have their well on vpg, so no junction
leakage flows through RF. The note on DCO current noise gives the reasons and
figures.

The start-up holds MS3 on while vgn is low and injects current from vpg into
vgn. MS2 releases it once M1 carries current. With en low, ME1 pulls vpg to
vdd, ME2 and ME3 hold the start-up and the follower off, and MARM pulls
release low, so MFAST takes vbp to vdd with vpg.

## 2. Ports

The port order below is the subcircuit order.

| Port     | Direction | Function                                    |
|----------|-----------|---------------------------------------------|
| en       | in        | High to run, low to shut off (vbp to vdd)   |
| vbp      | out       | Gate bias for the DAC's copy MCOPY, about 8.1 uA per unit (W = 32, L = 4) at typical |
| vdd, vss | supply    | Analog supply (vdda) and ground             |

## 3. Devices

The cell has 29 transistors, a MOS capacitor, three kit resistors and two MIM
capacitors.

| Device        | Type          | Size                      |
|---------------|---------------|---------------------------|
| M3, M4        | pfet_01v8_lvt | W = 32, L = 4 (the unit)  |
| M1            | nfet_01v8     | W = 16, L = 4             |
| M2            | nfet_01v8     | W = 16, L = 4, mult = 4   |
| MC3, MPC2     | pfet_01v8_lvt | W = 16, L = 2, mult = 4, well on source |
| MPC1, MPN     | pfet_01v8_lvt | W = 32, L = 4             |
| MNP, MNC1     | nfet_01v8     | W = 16, L = 4             |
| MC2, MNC2     | nfet_01v8     | W = 4, L = 1, mult = 4    |
| R1            | res_xhigh_po  | W = 2.85, L = 14 (10.1 kOhm) |
| MP5           | pfet_01v8_lvt | W = 8, L = 4              |
| M5            | nfet_01v8     | W = 16, L = 1             |
| M6            | nfet_01v8     | W = 2, L = 1              |
| R3            | res_high_po   | W = 1, L = 1500 (485 kOhm)|
| CC            | cap_mim_m3_1  | 40 x 25 um (2 pF)         |
| MS1           | pfet_01v8     | W = 0.42, L = 20          |
| MS2           | nfet_01v8     | W = 1, L = 1              |
| MS3           | nfet_01v8     | W = 1, L = 0.5            |
| MI1, MI2, ME1 to ME3 | pfet_01v8, nfet_01v8 | minimum length |
| RF            | res_xhigh_po  | W = 0.35, L = 2700 (19.9 MOhm) |
| CF            | pfet_01v8_lvt | W = 10, L = 10, mult = 37 (20 pF) |
| MFAST         | pfet_01v8_lvt | W = 1, L = 0.35, well on vpg |
| MTIME         | pfet_01v8_lvt | W = 0.42, L = 20          |
| CTIME         | cap_mim_m3_1  | 21.2 x 21.2 um (0.9 pF)   |
| MARM          | nfet_01v8     | W = 0.42, L = 0.15        |
| MCLAMP1, MCLAMP2 | pfet_01v8  | W = 0.42, L = 4, well on vpg |
| MCLAMP3       | nfet_01v8     | W = 4, L = 1, diode on ns |

## 4. Results

The bench copies vbp into one unit mirror (W = 32, L = 4), whose drain sits
near 0.2 V, and loads vbp with eight unit gates, as MCOPY does. Start-up is
from a 1 us supply ramp with en following the supply. bias_start is 1 when
the current at 10 us is within 2 % of the operating point. The crossings are
ss at -40 C and 1.71 V, and ff at 125 C and 1.71 V. The table is from
`signoff sim signoff/mikstrobeclock.toml bias --corner typical,slow,fast`
and the same with `--corner slow --at temp=-40` and `--corner fast --at
temp=125 --at vdd=1.71`, on commit ca60c0b (schematic, 0.1 CPU minutes in
all).

| Corner            | Current (uA) | -40 C (uA) | 125 C (uA) | Start | 95 % settling (us) | vbp (V) |
|-------------------|-------------:|-----------:|-----------:|-------|-------------------:|--------:|
| typical           | 8.34         | 7.37       | 9.98       | 1     | 6.0                | 1.13    |
| slow              | 8.43         | 6.30       | 8.43       | 1     | 6.7                | 1.11    |
| fast              | 8.91         | 8.91       | 12.26      | 1     | 4.8                | 1.19    |
| ss, -40 C         | 6.30         |            |            | 1     | 8.0                | 0.89    |
| ff, 125 C, 1.71 V | 12.21        |            |            | 1     | 5.8                | 1.20    |

The unit in the bench rises by 35 % from -40 to 125 C at its 1.6 V
drain-source voltage. The DAC current at code 400 into 1.2 V rises by 37 %
at typical, as before (note on DCO supply rejection, section 5). Earlier
sizes, whose current fell by 7 to 8 %, are recorded in the note on the
temperature slope. At ss, -40 C the current at 10 us is 1.0 % below the
operating point, against the row's 2 %.

The unit current moves with the supply by 2.2 ppm/mV at typical, 2.4 at
slow, 1.9 at fast, 6.0 at ss, -40 C and 3.3 at ff, 125 C, 1.71 V (operating
points at vdd and vdd + 10 mV, unit drain held 0.7 V below vdd, a deck of
the bench's own parts on commit ca60c0b), against 99 ppm/mV at typical
before the cascodes.

With en low, vbp is within 0.2 to 0.3 mV of vdd at the three corners and
0.4 mV at ff, 125 C, 1.71 V. The unit mirror then carries 1.1 nA or less at
the three corners and 27 nA at ff, 125 C, 1.71 V. The bias cell's supply
current with en low is 61 nA at typical, 93 nA at slow and 0.44 uA at
ff, 125 C, 1.71 V.
