# Loop noise sources: DAC, bias and edges at the detector

## 1. Design

The loop model takes its random noise from the ring and from five further
sources, which `mikstrobeclock/loopnoise.py` measures on the schematic cells
at a corner. Current noise from the bias cell and from the DAC enters as DCO
frequency noise through the measured df/dI. The receiver, the detector and
the divider path add white timing jitter to each reference edge at the
detector, taken as noise over slew rate. Every figure here is an estimate
from simulated device noise (`.noise` at bias points that short transients
give), with the kit resistors' thermal noise from linear stand-ins of their
value at the corner and operating point. ngspice devices are silent in a
transient, so none of these figures comes from a transient with noise.

The densities are one-sided, as Galton and Weltin-Wu define them in
"Understanding Phase Error and Jitter" (Section II, eq. 17), so the DCO phase
noise of a source is S_f(f)/f^2 rad^2/Hz and L(f) is half of that. The edge
figures are rms deviations of the zero-crossing times (Section V of the same
paper) and are white from one reference edge to the next.

The table lists the functions that the model bench calls. `library` is the
text of the named cells from `cell_library`.

| Function | Cells | Returns | Runs |
|---|---|---|---|
| `measure_dac_transfer(corner, library, folder, vring)` | bias, dac | 1024 DAC currents in A, codes 0 to 1023 | one DC sweep |
| `measure_current_noise(corner, library, folder, code, vring, gain_hz_per_lsb, carrier_hz, transfer)` | bias, dac | `FrequencyNoise` "bias" and "dac", 1 kHz to 100 MHz | an operating point and a probe of the kit resistors, and one `.noise` |
| `measure_edge_noise(corner, library, folder, band, vring, nsel)` | refbuf, bbpd, div2, div678, dco_core, outbuf | `EdgeNoise` "reference", "detector" and "divider" | four runs |

## 2. DAC transfer and current noise

The bench holds vring at the running level with a source and takes the DAC
output current as the current in that source. The bias cell drives vbp
through its own output filter (RF, CF) as in the DCO, so the bias noise
reaches the DAC exactly as it does in the circuit. The code is a DC voltage
that behavioural sources decode into the 36 switch lines, and the whole
transfer is one DC sweep of that voltage. The run fails unless every line
matches `dcosweep.switch_levels` at every code.

For the noise, `.noise` (without KLU) takes the noise of the held source's
current at the code. ngspice reports each device's contribution, and these
are summed into "bias" (the bias cell's transistors and resistors) and
"dac" (the DAC's own transistors). The run fails if any device falls outside
the two cells, if either group is empty, or if the groups do not add up to
the total. The kit resistors R1, RF, RB and RS are res_xhigh_po, whose body
`.noise` leaves silent, so the deck carries a stand-in for the thermal noise
of each at its value at the corner and operating point, as the note on
resistor noise describes. R3 (res_high_po) is noisy in the kit's models and
needs none. dI/dcode is the least-squares slope of the DAC transfer over 16
codes either side of the working code, df/dI is the measured DCO gain over
it, and the frequency noise is (df/dI)^2 S_I. The transfer is the one that
`measure_dac_transfer` gives at the same vring, so the code range is swept
once.

## 3. Edge noise at the detector

### 3.1 Reference

A copy of the receiver is held at its switching point through 50 ohm, and
`.noise` integrates the voltage noise at stage1 from 10 kHz to 100 GHz. That
voltage over stage1's 20-80 % slew rate on a 1 ns reference edge is the
figure, as in the receiver's cell bench. The later stages see edges several
times faster and are left out.

### 3.2 Divider

A transient runs the ring at the working band with vring held by a source,
all eight ring buffers with their loads, div2, div678 and the detector, up
to the first rising div_p. The counter starts in state 0100 (n3..n0), which
is followed by 0110 and 0010 at every ratio, so the measured edge comes one
divider clock cycle after the start. Walking back from that div_p edge, the
run gives each stage's crossing time and slew rate at half supply.

Each stage is then copied with only the transistors whose channels reach its
output. The output is held at half supply and the gates at their levels at
the crossing, and `.noise` gives the noise current into the output. That
current integrated over the time the edge takes to reach half supply
(half supply over the slew rate, in a band of 1/(2T)), divided by the held
copy's current, is the stage's noise voltage over its slew rate. The method
also works for the dynamic TSPC nodes, which have no static switching point.
The divider figure adds in quadrature the ring buffer's level restorer and
its two inverters, div2's q and outp, and div678's n2 and outp, together with
div678's outn weighted by the share of div_n in the detector's decision.

### 3.3 Detector

div_n comes from div_p through one inverter in div678, so at the detector
it lags div_p by about one gate delay (104 ps at typical, 154 ps at slow and
75 ps at fast). The two sense nodes after the detector's input inverters are
then both low for a while, and a static input-referred noise at a
symmetric crossing does not describe the decision. The detector is
therefore characterised on its own edges.

- The div_p and div_n waveforms of the divider run are replayed into the
  detector against a reference edge from the receiver, and a bisection on
  their shift finds the balance, where the decision changes.
- A test charge of 50 aC into drain_set, and then out of it, moves the
  balance. The distance gives the charge that one second of input shift
  moves at the drains.
- A 5 ps lag of div_n alone moves the balance by its share of the decision,
  which weights outn and the set-side input inverter.
- The latch transistors around the two drains are copied with the drains,
  sense nodes, clock and latch nodes held at their levels at the centres of
  four equal parts of the window from the clock edge to the onset of
  regeneration (the first latch node falling to 90 % of the supply). The
  noise of the drain current difference, integrated over each part and
  added in power, is the noise charge.

The latch figure is the noise charge over the charge per second of shift.
The two input inverters are charged nodes as in section 3.2, weighted by the
shares of div_p and div_n, and the three add in quadrature.

## 4. Results

The figures come from the model bench runs of commit b4400d4 at each
corner (schematic netlists, `signoff sim signoff/mikstrobeclock.toml model
--corner CORNER`), which call the three functions at the operating point
that the bench finds for 800 MHz, with nsel = 2 (N = 16). The sources and
the DAC transfer were read from those runs' folders. The table gives the
operating points.

| Corner | Band | Code | Gain (kHz/LSB) | vring (V) |
|---|---:|---:|---:|---:|
| typical | 3 | 389.65 | 92.185 | 1.220 |
| slow | 0 | 555.91 | 76.123 | 1.279 |
| fast | 8 | 404.70 | 95.733 | 1.180 |

The DAC transfer at that vring is given below. The DNL is against the mean
step from code 0 to code 1023.

| Corner | Code 0 (uA) | Code 1023 (uA) | Mean step (uA) | DNL (LSB) |
|---|---:|---:|---:|---|
| typical | 1205.5 | 1462.7 | 0.2514 | -0.0048 / +0.0040 |
| slow | 1141.7 | 1390.8 | 0.2435 | -0.0148 / +0.0052 |
| fast | 1366.5 | 1651.5 | 0.2786 | -0.0015 / +0.0002 |

The next table gives the DCO frequency noise of each source at 800 MHz,
with the bias and DAC gate-line filters and the resistor stand-ins. RF's
own noise gives 84 to 90 % of the bias source at 10 kHz, and RB gives 38 to
39 % of the DAC source there.

| Corner | Bias, 10 kHz | Bias, 100 kHz | Bias, 1 MHz | DAC, 10 kHz | DAC, 100 kHz | DAC, 1 MHz |
|---|---:|---:|---:|---:|---:|---:|
| typical | 35.4 | 0.303 | 3.31e-3 | 943 | 110 | 43.3 |
| slow | 20.4 | 0.180 | 2.04e-3 | 531 | 68.8 | 33.1 |
| fast | 42.5 | 0.346 | 3.67e-3 | 1.12e3 | 120 | 39.7 |

The densities are in Hz^2/Hz. The edge figures are listed below in fs rms
per reference edge, as the bench prints them.

| Corner | Reference | Detector | Divider |
|---|---:|---:|---:|
| typical | 120.46 | 709.36 | 311.63 |
| slow | 166.84 | 211.10 | 413.04 |
| fast | 98.07 | 446.31 | 335.34 |

The divider's terms follow, in fs. They were taken again with
`edge_noise_terms` at the same operating points and netlists as the bench
runs. The level restorer is still the largest term at typical and slow,
but it fell from 384 to 172 fs at typical once the output buffer's mirror
took L = 0.45 um, which sharpened its edge.

| Corner | Restorer | Buffer inverter | divclk | div2 q | div2_p | n2 | div_p | div_n (weight) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| typical | 172 | 48 | 20 | 53 | 166 | 150 | 93 | 103 (0.56) |
| slow | 214 | 77 | 30 | 99 | 183 | 245 | 118 | 194 (0.15) |
| fast | 141 | 33 | 16 | 31 | 256 | 105 | 116 | 64 (0.38) |

The detector's figures from the same runs are given below. The charge per
second of shift is given as a current.

| Corner | Window (ps) | Noise charge (aC) | Charge per shift (uA) | Latch (fs) | Inverters, reset / set (fs) |
|---|---:|---:|---:|---:|---:|
| typical | 117 | 20.3 | 28.8 | 706 | 77 / 115 |
| slow | 185 | 27.9 | 156 | 178 | 130 / 171 |
| fast | 77 | 18.8 | 42.4 | 444 | 52 / 77 |

The inverter terms are given before weighting. The noise charge changes by
less than 1.5 between corners, so the spread of the detector figure comes
from where the balance falls on the skewed input edges. At typical the balance
falls while sense_reset turns off and sense_set has not yet risen, where a
shift moves little charge.

## 5. Bias filter removed

The bias source was measured again at typical on a scratch copy of the
netlist in which RF is shorted (vbp joined to the core diode node vpg) and
CF is removed. The table compares it with the cell as drawn.

| Offset | As drawn (Hz^2/Hz) | Filter removed (Hz^2/Hz) | Ratio |
|---|---:|---:|---:|
| 10 kHz | 8.64e5 | 8.65e5 | 1.00 |
| 100 kHz | 1.21e5 | 1.41e5 | 1.17 |
| 1 MHz | 1.91e3 | 3.39e4 | 17.7 |
| 10 MHz | 10.2 | 1.35e4 | 1320 |

The DAC source did not change. Without the filter the bias source lies
above the DAC source from 1 MHz up, where the loop no longer suppresses DCO
noise. These figures leave out RF's own thermal noise, which is the larger
effect of the fault. With the resistor stand-ins the model bench on a copy
with CF left out gives 33.07 ps of random jitter at typical against 4.17 ps
clean (note on resistor noise, section 5).

## 6. Run time

At typical the DAC transfer and current noise ran in one process (30.8 s)
and the edge noise in a second (33.3 s), 35 s of wall time in all, with the
eight cores shared with other work (load about 9). Run one at a time, the DAC
part took 31 s, 32 s and 61 s and the edge part 35 s, 37 s and 47 s at
typical, slow and fast. All limits are counts: 1024 DC points, 11 coarse
detector runs and four bisections of 12 runs each. The current noise once
swept 33 codes of its own for the slope and now reads them from the
transfer. Its operating point and resistor probe add about a second.

## 7. Limits

- The bias points are quasi-static. A stage's noise is taken as a rigid
  shift of its whole edge, and the latch as a linear integrator over its
  window.
- Left out are the ring's own noise (in the DCO phase noise), supply and
  substrate noise, the latch's noise after the onset of regeneration, and
  flicker noise below 10 kHz. Flicker noise above 10 kHz is counted as
  white, which is pessimistic for the edge figures.
- The current noise is the noise into vring held by a source, and the
  ring's response to that current enters through df/dI from the measured
  gain.
- A kit resistor's stand-in takes its small-signal resistance at the
  operating point, so a body with a voltage coefficient is taken as linear
  about that point.
- The figures are from the schematic, and layout will slow the edges.
