# Lock at slow and fast: the two-run form

## 1. Design

A full lock run on transistors takes about 50 minutes, so at every corner
the loop bench uses the specification's two-run form in its place. The DCO
sweeps give the band and a first code for 800 MHz, and every loop run is
preset to the code that the zero-gain runs' line gives for 800 MHz, as the
calibration would preset it. The runs are made in this order, two at a
time.

| Run | Deck | Length | Gives |
|---|---|---|---|
| Scan and gain sweep | DCO level | 6 and 6 settings of 25 ns | band, preset code, gain for the loop gains |
| Two zero-gain runs at the preset code -32 and +32 LSB | whole transistor loop | 236 ns each | the loop's own DCO line and vring, the divider's edge times, the receiver's latency |
| Settling run, then the balance run | behavioural oscillator; whole transistor loop | up to 400 cycles; 17 edges | lock flag and settled code; the detector's balance point |
| Step run, beside them | whole transistor loop | 24 edges from the 0.5 ns start | `model_error_pct`, the vring lag, the first change of decision and the bang-bang cycles after it |
| Two short runs at +150 and -150 ps | whole transistor loop | ten reference cycles each | divider count, correction sign, period jitter, power |

- The settling run keeps the receiver and the detector on transistors and
  the RTL in d_cosim, and replaces the bias, DAC, ring, buffers and dividers
  by a behavioural oscillator. The oscillator reads the code from the 36
  switch lines, runs at the frequency of the zero-gain runs' line, follows
  code steps with a 6 ns lag, and integrates its phase over the divider
  ratio that the nsel lines set. It starts in the acquisition gear with the
  reference 0.5 ns after the divider, as the full run does, and gives the
  lock flag and the settled code. A zero-gain run of the behavioural deck,
  a few seconds of CPU, places its reference.
- The short runs start at the settled code, put on the zero-gain line's code
  for 800 MHz (the correction is printed as `short_code_offset_lsb`), in the
  tracking gear, with the reference 150 ps after and before the divider.
  Each must show 16 clock cycles in every divider period, decisions on the
  side of the measured phase error, and the integrator moving to reduce it.
  Their period jitter and power are the corner's figures.
- The transistor runs take their reference delay from the zero-gain runs'
  divider edges, taken between the two codes edge by edge, and from the
  receiver's latency, in place of a zero-gain alignment run of their own.
  The zero-gain runs also replace the earlier offset run, because their line
  gives the code for 800 MHz on transistors directly.

`locked` is 1 only if the settling run locks and holds and both short runs
pass.

The full run (`make lock-full`) takes its reference delay, the model's line
and the balance point the same way, with the balance run beside the closed
run. It has not been run since this change.

## 2. Failures met

| Case | Cause | Fix |
|---|---|---|
| Short runs at +-20 ps: decisions late while the divider led by 20 to 50 ps (typical) | In the frame of half-supply crossings the detector's decision point sits about 45 ps after the divider edge (the reference clock's threshold at the StrongARM and the divider's crossing point), so 20 ps was on the wrong side | Start errors of +-150 ps |
| Short runs at slow: the phase error grew by 31 ps a cycle and crossed zero, so the sign check failed | The sweep started vring at 1.2 V where it runs near 1.28 V at slow, and the step left a tail in the DAC's gate lines during the 7 to 30 ns window, so the sweep read the code for 800 MHz 15 LSB off (678 against 663) | The gain sweep starts vring at the scan's level near the chosen band, and a zero-gain run corrects the settled code (1.67 LSB at slow, -4.70 LSB at fast after the change) |
| First divider period counted 10 clock cycles | The count included the divider's first edge, before the ring had run a whole divider period | Counting starts at the first reference edge |
| Correction sign 0 at slow and fast once the logic had its phase capture (`signoff sim ... loop`, settling runs locked at cycles 158 and 157) | After a load the logic holds the integrator until the decisions change sign, and ten cycles 150 ps to one side never change sign, so the integrator did not move | The short runs stand for cycles in lock and set CONTROL bit 4 (skip the capture) through the wrapper's reset value; the next runs gave the right sign at both corners |
| Balance point read from every transistor run: two decisions on the wrong side at typical | The zero-gain runs' reference edges fall 5 to 8 ns from the divider edge, where the decision follows the divider's level | Pairs further than a quarter divider period from the edge are left out |

## 3. Results

Runs of `benches/loop.py --form two-run` with the corner's environment
(schematic, dwell 14, lock window 64):

| Corner | Band, code | Settling lock cycle | Offset (LSB) | Divider count | Correction sign | Period jitter (ps pp) | Power (mW) |
|---|---|---|---|---|---|---|---|
| slow | 1, 663.44 | 163 | 1.67 | 16 | right | 0.52 | 6.34 |
| fast | 9, 492.65 | 163 | -4.70 | 16 | right | 1.22 | 8.34 |

The clean-clone run of `.ci/run` (commit c872d4a) repeated them with the CI
settings (dwell 16, window 32):

| Corner | Band, code | Settling lock cycle | Offset (LSB) | Divider count | Correction sign | Period jitter (ps pp) | Power (mW) |
|---|---|---|---|---|---|---|---|
| slow | 1, 664.74 | 177 | 2.78 | 16 | right | 0.68 | 6.34 |
| fast | 9, 494.55 | 145 | -2.43 | 16 | right | 1.33 | 8.34 |

With the calibrating logic (phase capture, slip rule) the same runs
(`signoff sim signoff/mikstrobeclock.toml loop --corner slow` and `fast`,
before the clean-clone run) gave:

| Corner | Band, code | Settling lock cycle | Offset (LSB) | Divider count | Correction sign | Period jitter (ps pp) | Power (mW) |
|---|---|---|---|---|---|---|---|
| slow | 1, 664.74 | 158 | 2.54 | 16 | right | 0.70 | 6.34 |
| fast | 9, 494.55 | 157 | -2.43 | 16 | right | 1.38 | 8.34 |

With the zero-gain runs and the balance run in the bench, the runs
`signoff sim signoff/mikstrobeclock.toml loop --corner <corner>` (typical on
commit 4fba952, slow and fast on 6e3ac5f, the same bench) gave the figures
below. The offset is the settled code's distance from the zero-gain line's
code for 800 MHz.

| Corner | Band, code | Loop line at the code (MHz) | Settling lock cycle | Offset (LSB) | Divider count | Correction sign | Period jitter (ps pp) | Power (mW) |
|---|---|---|---|---|---|---|---|---|
| typical | 3, 389.64 | 800.030 | 158 | -0.014 | 16 | right | 0.58 | 8.74 |
| slow | 0, 556.00 | 800.448 | 161 | 0.021 | 16 | right | 0.75 | 7.62 |
| fast | 8, 404.70 | 799.719 | 156 | -0.007 | 16 | right | 1.33 | 10.52 |
