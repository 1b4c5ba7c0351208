# Loop noise sources: DAC, bias and edges at the detector

## 1. Design

The loop model takes its random noise from the ring and from five further
sources, which `mikstrobeclock/loopnoise.py` measures on the schematic cells
at a corner. Current noise from the bias cell and from the DAC enters as DCO
frequency noise through the measured df/dI. The receiver, the detector and
the divider path add white timing jitter to each reference edge at the
detector, taken as noise over slew rate. Every figure here is an estimate
from simulated device noise (`.noise` at bias points that short transients
give). ngspice devices are silent in a transient, so none of these figures
comes from a transient with noise.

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
| `measure_current_noise(corner, library, folder, code, vring, gain_hz_per_lsb, carrier_hz)` | bias, dac | `FrequencyNoise` "bias" and "dac", 1 kHz to 100 MHz | one DC sweep over 33 codes and one `.noise` |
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
the total. dI/dcode is the least-squares slope over 16 codes either side of
the working code, df/dI is the measured DCO gain over it, and the frequency
noise is (df/dI)^2 S_I.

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

The figures come from the three functions on the schematic netlists, called
at each corner with that corner's SIGNOFF settings and the operating point
that the loop bench found for 800 MHz at that corner, with nsel = 2
(N = 16). The table gives the operating points. The ring ran at 802.2, 802.4
and 802.3 MHz in the divider runs.

| Corner | Band | Code | Gain (kHz/LSB) | vring (V) |
|---|---:|---:|---:|---:|
| typical | 4 | 564 | 91.70 | 1.231 |
| slow | 1 | 665 | 78.51 | 1.282 |
| fast | 9 | 495 | 95.65 | 1.186 |

The DAC transfer at that vring is given below. The DNL is against the mean
step from code 0 to code 1023.

| Corner | Code 0 (uA) | Code 1023 (uA) | Mean step (uA) | DNL (LSB) |
|---|---:|---:|---:|---|
| typical | 1203.5 | 1460.7 | 0.2514 | -0.0023 / +0.0003 |
| slow | 1141.0 | 1389.9 | 0.2433 | -0.0129 / +0.0027 |
| fast | 1365.4 | 1650.4 | 0.2786 | -0.0015 / +0.0002 |

The next table gives the DCO frequency noise of each source at 800 MHz. The
bias source falls above its output filter's corner, and the DAC's own
devices take over above 724 kHz at typical (586 kHz at slow, 922 kHz at
fast).

| Corner | Bias at 10 kHz (Hz^2/Hz) | Bias at 1 MHz (Hz^2/Hz) | DAC at 10 kHz (Hz^2/Hz) | DAC at 1 MHz (Hz^2/Hz) |
|---|---:|---:|---:|---:|
| typical | 8.64e5 | 1.91e3 | 8.04e4 | 3.54e3 |
| slow | 5.72e5 | 898 | 4.47e4 | 2.57e3 |
| fast | 9.52e5 | 3.20e3 | 1.04e5 | 3.71e3 |

The edge figures are listed below in fs rms per reference edge.

| Corner | Reference | Detector | Divider |
|---|---:|---:|---:|
| typical | 120.5 | 709 | 467 |
| slow | 166.8 | 211 | 595 |
| fast | 98.1 | 445 | 432 |

The divider's terms follow, in fs. The level restorer's slow edge from the
ring (6.6 V/ns at typical) makes it the largest.

| Corner | Restorer | Buffer inverter | divclk | div2 q | div2_p | n2 | div_p | div_n (weight) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| typical | 384 | 67 | 24 | 53 | 166 | 150 | 93 | 103 (0.56) |
| slow | 472 | 105 | 35 | 100 | 183 | 245 | 118 | 194 (0.15) |
| fast | 305 | 45 | 19 | 31 | 256 | 105 | 116 | 64 (0.38) |

The detector's figures are given below. The lead is the time by which the
div_p crossing precedes the reference edge at balance, and the charge per
second of shift is given as a current.

| Corner | Lead (ps) | Window (ps) | Noise charge (aC) | Charge per shift (uA) | Latch (fs) | Inverters, reset / set (fs) |
|---|---:|---:|---:|---:|---:|---:|
| typical | 44.5 | 117 | 20.3 | 28.8 | 706 | 77 / 115 |
| slow | 30.2 | 185 | 27.9 | 156 | 178 | 130 / 171 |
| fast | 52.5 | 77 | 18.8 | 42.5 | 443 | 52 / 77 |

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
noise, so the model's integrated estimate should rise. The model has not
been run on this copy here.

## 6. Run time

At typical the DAC transfer and current noise ran in one process (30.8 s)
and the edge noise in a second (33.3 s), 35 s of wall time in all, with the
eight cores shared with other work (load about 9). Run one at a time, the DAC
part took 31 s, 32 s and 61 s and the edge part 35 s, 37 s and 47 s at
typical, slow and fast. All limits are counts: 1024 DC points, 33 slope
points, 11 coarse detector runs and four bisections of 12 runs each.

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
- The figures are from the schematic, and layout will slow the edges.
