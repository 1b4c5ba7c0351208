# DCO current noise: bias and DAC gate lines

## 1. Cause

The ring current is a multiplied copy of the bias cell's 10 uA reference.
The beta multiplier sets vbp, MCOPY copies it into the NMOS diode MND, and
MNB, MNS and MNR feed the base diode MBD, the span diode MG and the dump
follower's replica. MBASE (133 units) and the span sources then multiply the
gate lines into about 1.3 mA. Every low-frequency fluctuation of the
reference and of the mirror chain moved the ring frequency. The old output
filter (about 12 kOhm with 18 pF) acted only above a few hundred kHz, and
nothing filtered vbb or vgs.

The figures below are estimates from simulated device noise (`.noise`) and
were taken with `measure_current_noise` at the loop's operating points for
800 MHz, as described in the note on loop noise sources. They are one-sided
DCO frequency-noise densities. The ring's own noise at typical is about
4.5e3 Hz^2/Hz at 10 kHz, 470 at 100 kHz and 60 at 1 MHz.

| Corner | Bias, 10 kHz | Bias, 100 kHz | Bias, 1 MHz | DAC, 10 kHz | DAC, 100 kHz | DAC, 1 MHz |
|---------|--------:|--------:|------:|--------:|--------:|------:|
| typical | 8.64e5  | 1.21e5  | 1.91e3 | 8.04e4 | 1.34e4  | 3.54e3 |
| slow    | 5.72e5  | 7.66e4  | 898    | 4.47e4 | 8.08e3  | 2.57e3 |
| fast    | 9.52e5  | 1.37e5  | 3.20e3 | 1.04e5 | 1.65e4  | 3.71e3 |

At 10 kHz the beta multiplier's M1, M2 and M4 gave 89 % of the total at
typical. At 1 MHz MND and MNB gave 52 %, and the core devices most of the
rest. With these sources the model's tracking run at typical (typical DCO
table, N = 16, seed 1) slipped cycles and held lock in only 39,212 of 65,536
cycles, so it gave no random jitter figure.

## 2. Fix

### 2.1 Gate line filters

Each gate line that sets the ring current now has a first-order RC filter to
vdd. The resistors are res_xhigh_po of W = 0.35 um, and the capacitors are
LVT PMOS gates, which sit one Vsg of a running unit below vdd and so stay
inverted at every corner. They give about 5.4 fF/um2, 2.7 times the density
of MIM. The span line needs no added capacitor, because the 1023 LSB cells'
gates give 79 pF. The table gives the resistance and capacitance from the
operating point, and the corner frequency.

| Line | Resistor | Capacitor | Typical | Slow | Fast |
|---|---|---|---:|---:|---:|
| vbp (bias, from vpg) | RF, L = 2700 um, 19.9 MOhm | CF, 3700 um2, 20 pF | 401 Hz | 342 Hz | 469 Hz |
| vbase (MBASE, from vbb) | RB, L = 1360 um, 10.0 MOhm | CB, 25000 um2, 135 pF, and MBASE, 4.6 pF | 113 Hz | 97 Hz | 131 Hz |
| vspan (span sources, from vgs) | RS, L = 910 um, 6.7 MOhm | span gates, 79 pF | 302 Hz | 270 Hz | 344 Hz |

The resistors are 15 % lower at fast and 15 % higher at slow, which sets the
spread of the corners.

Above its corner, a filter resistor's own noise at the ring is
(df/dI)^2 gm^2 4kTR (fc/f)^2, which is proportional to fc/C. For RB at
typical (gm of MBASE 11.4 mS, df/dI 365 kHz/uA) that is about 370 Hz^2/Hz at
10 kHz and 3.7e4 at 1 kHz, against 9.4e5 and 6.5e6 from the sources that it
replaces. RF's noise reaches the ring unfiltered again only through the
replica current of the dump follower (MNR), because the base and the span
sit behind the DAC's own filters. The resistors' corner is therefore set low
and the capacitors sized for area.

### 2.2 Bypass at start-up

With time constants of 0.4 to 1.6 ms the filters would hold the DCO far from
its current for several milliseconds after the bias starts, and the bias_start
row, which reads the mirror current at 10 us, would read 0. Each resistor is
therefore shorted at start by a switch that a self-timed node opens.

In the bias, MARM holds release low while en is low, and MTIME charges it
with about 20 nA from the core into 0.9 pF. MFAST shorts RF until release
passes about 0.65 V. In the DAC, MIDLE and MIDLEP detect that vbp carries
current, and release is charged from vbb in the same way. MFASTB shorts RB,
and MFASTS, driven through an inverter, shorts RS. When en falls, both
release nodes are pulled low and the filtered lines follow the bias off and
back on. The switches and the clamps across RF and RB have their wells on the
diode side, so their junctions on the filtered line sit at zero bias. MFASTS
has its p-well on vgs for the same reason. An inverter on the DAC's bypass
line gives the logic its bias_ready.

The table gives the time at which each release node passes 0.65 V after a
1 us supply ramp with en following, from the cold-start bench (bias and DAC
at code 512 into the ring's measured load, `doc/notes/cold-start.md`) with
the release capacitors of 0.9 and 1.0 pF. The first releases, with half
those capacitors, came at 16 and 19 us at typical.

| Condition | Bias release | DAC release | bias_ready |
|---|---:|---:|---:|
| typical | 30.0 us | 33.8 us | 35.6 us |
| slow | 39.6 us | 44.5 us | 46.5 us |
| fast | 22.7 us | 25.4 us | 27.2 us |
| ss, -40 C, 1.71 V | 53.0 us | 60.9 us | 60.6 us |
| ff, 125 C, 1.71 V | 16.8 us | 19.0 us | 19.6 us |

From bias_ready on the DAC current stays within 0.25 LSB of its final value,
and from 512 reference cycles after it within 0.15 LSB, at every corner and
crossing, and with en low for 50 us the filters follow
the bias off and back on in the same way. The logic waits for bias_ready
and then its settle time of 512 reference cycles.

### 2.3 Clamps

In a first 30-sample mismatch run of the dac bench at typical, five samples
gave a code-0 current near 225 uA. In those DC solutions vbase sat near
-160 kV. The xhigh_po body's voltage term, 1 - bp2 + bp2 sqrt(1 + (bq2 V
Efac)^2) with bp2 = -0.1228, falls to zero near 7 V per um of length, and a
node that only a long xhigh_po reaches can settle beyond it. Pairs of
diode-connected PMOS (W = 0.42, L = 4) across RF, RB and RS are off in
operation and remove that solution. Over 60 mismatch draws of the dac bench's
first DC point, 7 fell on it without the clamps and none with them.

## 3. Attempts

All figures in this section are at typical, with the xhigh_po filter
resistors replaced by linear resistors of the same value where stated (see
section 5). The jitter is the model's random jitter from 10 kHz to 25 MHz at
800 MHz (typical DCO table, N = 16, seed 1) with the ring's own noise taken
as white 15.4 Hz^2/Hz and flicker 45.4 Hz^2/Hz at 1 MHz falling as 1/f, and
with the typical edge figures (120.5, 709 and 467 fs). The ring's noise alone
gives 4.37 ps.

| Attempt | Filters | DAC, 10 kHz | DAC, 100 kHz | DAC, 1 MHz | Jitter |
|---|---|---:|---:|---:|---:|
| 1 | vbp 670 Hz (14.7 MOhm, 16 pF), vbase 580 Hz (1.0 MOhm, 270 pF), kit resistors | 1.36e3 | 198 | 59.6 | 8.71 ps, 8.86 ps with RB's noise added |
| 2 | vbp 400 Hz, vbase 230 Hz (2.5 MOhm, 270 pF), vspan 300 Hz, linear resistors | 988 | 109 | 43.6 | 6.83 ps |
| 3 | as 2, vbase 113 Hz (10 MOhm, 135 pF) | 944 | 109 | 43.6 | 6.81 ps |

In attempt 1 the span feed MNS gave 41 to 46 % of the DAC figure from 10 to
100 kHz, and MND's noise reached the ring through the span and the replica
path. The span filter removed both. Halving CB and quadrupling RB kept the
jitter and halved the capacitor's area, so attempt 3 was kept. A further
RB of 5 MOhm at 270 pF gave 6.76 ps. The bypass and the clamps did not
change the noise.

## 4. Results

The table gives the densities of the final cells from `measure_current_noise`
at the operating points of that time (typical band 4, code 564, vring
1.231 V, 91.70 kHz/LSB; slow band 1, code 665, 1.282 V, 78.51 kHz/LSB; fast
band 9, code 495, 1.186 V, 95.65 kHz/LSB). The first line of each corner is
the kit netlist as the model bench then saw it. The second has every
xhigh_po (RF, RB, RS and the core's R1) replaced by a linear resistor of
its value at the corner, which adds their thermal noise.

The operating points at 800 MHz are now typical band 3, code 389.65, vring
1.220 V, 92.185 kHz/LSB; slow band 0, code 555.91, 1.279 V, 76.123 kHz/LSB;
and fast band 8, code 404.70, 1.180 V, 95.733 kHz/LSB (model bench, commit
b4400d4). The model bench now adds the resistors' thermal noise itself. Its
densities at these points are in the note on loop noise sources, section 4,
and at typical they match the linear-resistor line below within 1 %.

| Corner | Netlist | Bias, 10 kHz | Bias, 100 kHz | Bias, 1 MHz | DAC, 10 kHz | DAC, 100 kHz | DAC, 1 MHz |
|---|---|--------:|--------:|------:|------:|------:|-----:|
| typical | kit | 4.6 | 0.0075 | 3.5e-4 | 564 | 105 | 43.5 |
| typical | linear resistors | 35.5 | 0.30 | 3.3e-3 | 944 | 109 | 43.6 |
| slow | kit | 2.3 | 0.0041 | 3.0e-4 | 334 | 71.3 | 35.6 |
| slow | linear resistors | 21.9 | 0.19 | 2.2e-3 | 570 | 73.6 | 35.6 |
| fast | kit | 6.9 | 0.010 | 3.1e-4 | 684 | 116 | 39.9 |
| fast | linear resistors | 42.9 | 0.35 | 3.7e-3 | 1.13e3 | 121 | 40.0 |

The bias source lies more than 40 dB below its old figure from 10 kHz up. The
DAC source lies 19 to 20 dB below its old figure at 10 kHz and 100 kHz and
18 to 20 dB at 1 MHz, under the ring's own level at each of the three
offsets. The DAC's floor is now MBASE's own noise (61 % at 1 MHz at
typical), the replica path through MND and MNR (30 %), and RB at 10 kHz
(37 % with linear resistors).

The model's random jitter with each corner's sources, on the typical DCO
table and the same ring and edge figures as section 3, is listed below. It
is an estimate from simulated device noise.

| Sources | Kit netlist | Linear resistors |
|---|---:|---:|
| typical | 6.64 ps | 6.77 ps |
| slow | 6.13 ps | 6.13 ps |
| fast | 6.75 ps | 6.83 ps |

The static operating point moved by less than 0.03 % of the DAC current. At
slow (125 C) the junction leakage of MFASTS offset vspan by -106 uV, which
raised the span current by 0.09 % and, after each release, settled with the
span filter's time constant. MFASTS now sits in its own p-well with its body
on vgs (`doc/notes/cold-start.md`), which leaves 0.6 uV. vbp and vbase move
by less than 1 nV.

## 5. Limits

- ngspice gives the xhigh_po body no noise, because the kit models it as a
  resistance that depends on its own voltage. `.noise` on the kit netlist
  therefore leaves out RF, RB, RS and the core's R1, as in the kit figures of
  section 4. The model bench now adds their thermal noise with stand-ins of
  their value at the corner and operating point, as described in the note
  on resistor noise, so its sources match the linear-resistor lines.
- With CF left out (the bias_filter fault), the kit netlist gives a jitter of
  7.14 ps on the sources of attempt 2, because the DAC's filters still hold
  back the core's noise. The effect of that fault is RF's own noise, which
  the linear-resistor netlist puts at 197 ps. With the stand-ins the model
  bench gives 33.07 ps at typical for that fault (resistor noise note,
  section 5).
- Gate tunnelling is not in the models. On 25000 um2 of thin oxide a
  leakage of tens of pA would offset vbase by a few hundred uV through RB.
- The filtered lines recover from a disturbance with their own time
  constants of up to 1.6 ms, so any step that reaches them is held that long.
- The ring figures of section 3 are the typical ring's, and the model used
  the typical DCO table for the sources of every corner.
