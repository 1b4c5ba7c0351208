# Model against the transistor loop

## 1. Method

The loop bench runs the sampled model (`mikstrobeclock/model`) from the same
start as a transistor run at the same corner. The model takes the run's own
presets (band, code, gains, dwell and lock window), the bit-true copy of the
RTL, and three measured parts of the loop at that corner:

| Part | Source | Model option |
|---|---|---|
| DCO line | two zero-gain runs of the whole loop deck at the preset code -32 and +32 LSB, each read over ten divider periods from 15 ns, by a least-squares fit of the div_p edges | the band's line in a `DcoTable` |
| Detector balance point | the phase error (ref_clk minus div_p at half supply) at which the decisions change side, from the zero-gain runs, a balance run and the two short runs | `Plant(balance=...)` |
| vring lag | least-squares time constant of vring against the step run's code steps, vring averaged over one ring period | `Plant(lag=...)` |

The balance run is a third zero-gain run of the loop deck, at the code,
dithered by the sigma-delta, whose divider gains 6 ps a cycle on the
reference, started so that its phase error sweeps from about -10 to +80 ps
over its 17 edges. The balance point is the middle of the widest gap between the sorted errors that leaves the fewest
decisions on the wrong side. Decisions more than a quarter divider period
from the edge are left out, because there the detector reads the divider's
level rather than its edge. The step run's own decisions give a second
bracket, which the bench prints beside the figure as a check but does not
use.

The figure `model_error_pct` is unchanged: the rms difference between the
model's and the transistors' phase error at each reference edge, as a
percentage of the transistor run's starting error. The transistor run is the
two-run form's step run, 24 reference edges from a 0.5 ns start in the
acquisition gear, the whole loop on transistors with the RTL in d_cosim. It
starts with the integrator at the loop line's code for 800 MHz, and must
show the first change of decision and at least eight bang-bang cycles after
it (Loop bench: calibrated preset and the captured step run, section 1). The
bench also prints `model_error_plain_pct`, the same model on the loop's DCO
line without the balance and the lag.

Both options of `Plant` are zero by default, so the model bench and the
logic bench are unchanged.

## 2. Results

The table gives the loop bench's figures on the schematic netlists, from
`signoff sim signoff/mikstrobeclock.toml loop --corner <corner>`.

| Corner | Commit | model_error_pct | model_error_plain_pct | Balance point (ps), gap | Step run's own gap (ps) | vring lag (ns) | Loop line at the preset code against the sweep (LSB) |
|---|---|---:|---:|---|---|---:|---:|
| typical | 4fba952 | 0.35 | 10.24 | 47.9, 44.3 to 51.4 | 44.9 to 56.7 | 3.47 | +0.3 |
| slow | 6e3ac5f | 0.39 | 7.14 | 38.0, 33.7 to 42.3 | 16.1 to 52.0 | 4.48 | +5.8 |
| fast | 6e3ac5f | 10.57 | 10.16 | 57.6, 53.2 to 61.9 | 39.5 to 57.9 | 2.89 | -2.9 |

These step runs were preset to the dco bench's code, about one acquisition
Kp above the loop line's code, so their phase parked and none reached a
change of decision. Their figures (and 0.98, 3.11 and 0.76 % in the CI run
on commit a1e9ae1) compare the DCO line and the vring lag only. The runs
from the calibrated preset (commits c515b79 and c8a778a) captured at edge
12 at every corner, with ten bang-bang cycles after it, and gave the
figures below.

| Corner | model_error_pct | model_error_plain_pct | Balance point (ps) | vring lag (ns) |
|---|---:|---:|---:|---:|
| typical | 0.30 | 9.35 | 45.96 | 3.855 |
| slow | 12.57 | 12.16 | 25.57 | 5.994 |
| fast | 8.65 | 10.33 | 51.50 | 3.153 |

At fast one decision at edge 15 fell on the other side of the balance
point in the model (48.9 ps against 51.5) than on transistors (56.3 ps),
which gives most of the 8.65 %.

The row `model_agreement` (at most 20 %) is met at every corner. At fast the
balance run's point (57.6 ps) lies 0.3 ps inside the step run's own gap, and
the model's trajectory at the edge where the transistors' error was 57.9 ps
fell just below the point, so one decision flipped and the figure is
10.57 %. The same replay with any point from 40 to 55 ps gives 0.84 %. The
balance run's gap of about 9 ps is the margin that a finer balance run
(smaller drift over more edges) would tighten, at about 10 s of CPU for
each added edge.

The typical and slow step runs of commit acebf81 (the same step runs as
above, with a coarser balance run whose points, 55.1 and 33.9 ps, lie inside
the step runs' own gaps), replayed through the model with one part at a
time, give the share of each part.

| Model | Typical | Slow |
|---|---:|---:|
| sweep line, ideal detector, no lag (the earlier model) | 11.23 | 19.44 |
| sweep line with balance and lag | 11.75 | 17.32 |
| loop line alone | 10.21 | 7.17 |
| loop line and balance | 12.97 | 2.32 |
| loop line and lag | 10.04 | 7.27 |
| loop line, balance and lag (the bench) | 0.33 | 0.39 |
| the same with the settling run's 6 ns lag | 1.17 | 0.72 |

The replays take the bench's printed figures, rounded, so they differ from
the bench's own by a few hundredths.

## 3. Findings

- The DCO line of the DCO-level sweep is not the loop's. At the preset code
  the whole loop ran 0.03 MHz (0.3 LSB) above the sweep's line at typical
  and 0.45 MHz (5.8 LSB, about 11 ps a cycle) above it at slow, band 0. The
  sweep deck has ideal supplies, a 10 fF stand-in for div678, static DAC
  lines and a reading of two periods after an `.ic` start (the design review,
  DR-17).
- The detector's balance point in the loop frame is tens of picoseconds from
  zero (about 50 ps at typical), because the reference clock's threshold at
  the StrongARM and the divider's crossing point differ from half supply. A
  model without it decides differently on every edge whose error lies
  between zero and the balance point, and one flipped decision moves the
  figure by about 7 %.
- vring follows a code step with a time constant of 3.5 ns at typical and
  4.5 ns at slow, where the settling run's oscillator assumes 6 ns. The lag
  alone changes the figure little, but with the balance point in place it
  brings the model's trajectory onto the transistors' within a picosecond.
- The balance point must come from runs other than the step run, because
  within the step run's own bracket the figure does not depend on the point
  chosen, so a point read from the step run would hold the model to that
  run's decisions. The first version pooled every transistor run, and only
  the step run crossed the balance point. The second took a balance run at
  12 ps a cycle over 12 edges. At fast its undithered code drifted 10 to
  20 ps a cycle and left a gap of 52.8 to 71.9 ps, against the step run's
  39.5 to 57.9 ps, so the model's point (62.3 ps) flipped one decision and
  gave 10.57 % (0.84 % for any point from 40 to 55 ps, replayed). The
  balance run now drifts 6 ps a cycle at a dithered code, which narrowed the
  gap at fast to 53.2 to 61.9 ps but left the same flipped decision.
- Within the balance bracket the figure does not depend on the point chosen
  (typical: 0.33 % for any point from 46 to 56 ps, 9.16 % at 40 ps, 11.86 %
  at 60 ps, replayed from the typical step run).
- The first version of the comparison converted the start's time error into
  divider phase at the frequency of the logic's reset code (512) rather than
  the preset code, which moved the model's start by 1.5 % of the error. The
  slow step run gave 18.98 % with it and 15.82 % without it.

## 4. Earlier figures

Before the loop's own line, the balance point and the lag were in the model,
its DCO was the sweep's line between codes 256 and 768 and its detector an
ideal sign. The step run then gave 9.02 % at typical (commit 7d1bc59,
`signoff sim ... loop --corner typical`), 21.69 % at slow and 16.60 % at fast
(README results table), and the full run of commit 1e289ad, replayed, 4.9 %.
