# Loop model under a supply step

## 1. Model

The DCO follows vdda through the current that the DAC feeds into vring
(the design review, DR-20). The model drives the DCO with the measured
response of that current to a vdda step, over every time scale from 10 ns
to past the slowest filter's settling, so that a path with a time constant
of microseconds (a cascode's gate line, a replica, a booster loop or the
bias core) is seen at its own speed. From the cycle of the step on, the
model adds to the DCO frequency, at every band and code, the relative
change

    shift(n) = k x V x r(n T) x 1e-6

with V the step in mV, T the 20 ns reference period, r(t) the current's
relative change in ppm/mV at a time t after the step, and k = d ln f / d ln I
of the model's own DCO line at the 800 MHz setting. The shift is taken at
the start of each reference cycle and held through it
(`mikstrobeclock/model/supplystep.py`, through the plant's `supply`
attribute). r holds its first value before 10 ns, is interpolated linearly
between the points of its grid, and takes the DC settled change after the
last one.

The DCO line is straight in the DAC current between the two swept codes
(`shaped_line`), so k is its slope df/dI times I/f at the setting's code
(`current_exponent` in `mikstrobeclock/modeltable.py`). The bench prints
the DCO sensitivities that k and the response imply beside the DCO level's
own figures, from the four supply transients of the whole DCO, so that the
two methods can be compared. The table lists these figures.

| Figure | Meaning |
|---|---|
| `supply_current_fast_ppm_per_mv` | current change averaged 20 to 100 ns after the step |
| `supply_current_settled_ppm_per_mv` | current change between operating points at vdda and vdda + 10 mV |
| `dco_current_exponent` | k |
| `supply_model_fast_ppm_per_mv`, `supply_model_settled_ppm_per_mv` | k times the two current figures |
| `supply_fast_ppm_per_mv`, `supply_settled_ppm_per_mv` | the DCO level's own figures, as the dco bench prints them |

## 2. Current response

`measure_current_response` in `mikstrobeclock/supply.py` runs the bias and
DAC cells as the DAC transfer deck instantiates them, with vring held by a
voltage source at the operating point's vring and the code at the
operating point's code. The table gives the runs.

| Run | Content |
|---|---|
| stepped | vdda steps by 10 mV with a 1 ns edge at 40 ns, transient to 8 ms after the step |
| flat | the same deck and breakpoints with no change of level |
| settled | operating points at vdda and at vdda + 10 mV |

The response is the stepped run's current less the flat run's at the same
time, relative to the current before the step, read at 61 points
log-spaced from 10 ns to 8 ms after the step (10 a decade). The fast figure
is the mean of 17 evenly spaced reads from 20 to 100 ns. The run ends at
8 ms, five of the slowest filter's 1.6 ms, and the bench prints how far its
last point lies from the DC settled change (`supply_current_end_pct`).

The current moves by about 1e-3 of itself for 10 mV, so the runs use
reltol = 1e-6 with a maximum step of 20 us, which the step control reaches
only late in the run. The measurement fails when the flat run moves by more
than 1 % of the settled change at any read, when the two transients differ
before the step by more than that, or when the transient does not start at
the operating point.

## 3. Runs

Every run starts from reset release with the calibrated band, code and
gains of the rate, as the other figures of the model bench do, and the step
comes in the tracking gear with the lock flag up, or the model raises and
the bench prints no figure. The table gives the runs for each sign of the
step.

| Run | Noise | Length after the step | Figures |
|---|---|---|---|
| without noise | none | the whole response (8 ms, 400,000 cycles), then the integrator's catch-up of the settled change | `supply_step_noiseless_ps` over the whole run |
| ensemble | the corner's DCO and edge noise, seeds 1 to 32 | up to the last cycle of the measured span in which the shift moves by more than a quarter of the integrator's step, then the catch-up of the largest shift seen by then and LOSS_RUN (6,000) cycles more | mean phase error of the 32 runs at each cycle |

Each run of the ensemble steps 2,048 cycles after release plus a point
drawn from its seed within the next 256 cycles, so the steps land at spread
points of the limit cycle and the limit cycle averages out of the mean.
`supply_step_error_ps` is the largest absolute value of the ensemble mean
over the cycles that the noisy runs cover and of the run without noise
after them, and `supply_step_peak_ps` is the same with its sign (divider
late positive). `supply_step_loss` is 1 when the lock flag falls, a loss
event is raised or a cycle slips after the step in any of the 33 runs.
`supply_step_equal_run` is the longest run of equal decisions after the
step over all of them, to be read against the loss rule's LOSS_RUN of
6,000. The bench prints every figure once for +10 mV and once for -10 mV,
so the rows judge both.

## 4. Known cases

The design's estimate for a frequency step of S is a peak phase error of
(S - Kp)^2 / (2 Ki) of a reference cycle, where the proportional step
Kp K / f is 28 ppm and the integrator moves Ki K / f = 0.22 ppm a cycle.
With the calibrated gains of the test table (`tests/cases/dco_table_typical.csv`)
a step of 50 ppm gives 22.5 ps. The table gives the model's figures for
the cases of `tests/test_model_supplystep.py`, which holds them within its
bounds, from a short script around `supply_step` on commit 10b23e9 (model,
test table, k = 1, assumed noise sources of `tests/cases/assumed_noise.py`
with 0.2 ps of ring period jitter, 32 seeds).

| Response | Step | Without noise | Ensemble mean | Loss |
|---|---|---:|---:|---:|
| pure step, 5 ppm/mV | +10 mV | -26.05 ps | -27.84 ps | 0 |
| pure step, 5 ppm/mV | -10 mV | +29.98 ps | +37.44 ps | 0 |
| none | | 2.37 ps | 2.70 ps | 0 |
| 30 ppm/mV through a 1 us pole | +10 mV | -3,258 ps | -3,264 ps | 0 |
| 30 ppm/mV through a 30 us pole | +10 mV | -3.28 ps | -27.37 ps | 0 |

The pure step gives exactly the former model's figures without noise, a
step of the fast part followed by one pole, whose settled part was equal to
it. A settled part that arrives in 1 us outruns the integrator by far,
while one that arrives in 30 us stays within the limit cycle without noise.
With the detector's noise the second reaches 27 ps, because the integrator
follows a ramp at its full rate only while every decision falls one way,
and noise flips some of them. The former figure without noise was therefore
optimistic by about ten times for a response near the integrator's rate.

The tracking step was then lowered to 2.0e-5 with Ki at Kp / 128 (0.156 ppm
a cycle), for the resized ring's jitter-transfer bandwidth. The same cases,
from the same script on the merge of that change (model, test table), give
the table below. A settled part that arrives in 30 us now outruns the
integrator with noise, so the test's slow case arrives in 100 us.

| Response | Step | Without noise | Ensemble mean | Loss |
|---|---|---:|---:|---:|
| pure step, 5 ppm/mV | +10 mV | -65.65 ps | -67.54 ps | 0 |
| pure step, 5 ppm/mV | -10 mV | +65.35 ps | +79.02 ps | 0 |
| none | | -1.82 ps | 5.60 ps | 0 |
| 30 ppm/mV through a 1 us pole | +10 mV | -4,989 ps | -5,001 ps | 0 |
| 30 ppm/mV through a 30 us pole | +10 mV | -17.40 ps | -195.1 ps | 0 |
| 30 ppm/mV through a 100 us pole | +10 mV | -2.77 ps | -12.30 ps | 0 |

## 5. Results

The table gives the model bench's supply figures at the typical corner,
model with the current response, DCO line, DAC transfer and noise sources
from the corner's schematic runs, from `signoff sim
signoff/mikstrobeclock.toml model --corner typical --out
build/sim-model-typical` on commit 37c3b78. The bench's 800 MHz setting
was band 4, code 342 (341.80), with vring held at 1.1727 V for the current
response.

The current response rises from 132 ppm/mV within 100 ns to 434 ppm/mV, and
the slow part arrives over about a millisecond. The table gives it at
every fifth point of the grid.

| Time after the step | Current change |
|---:|---:|
| 10 ns | 134.1 ppm/mV |
| 31 ns | 132.2 ppm/mV |
| 96 ns | 132.3 ppm/mV |
| 0.30 us | 132.4 ppm/mV |
| 0.93 us | 132.5 ppm/mV |
| 2.9 us | 132.7 ppm/mV |
| 8.9 us | 133.5 ppm/mV |
| 28 us | 136.0 ppm/mV |
| 86 us | 143.9 ppm/mV |
| 0.27 ms | 170.1 ppm/mV |
| 0.83 ms | 248.9 ppm/mV |
| 2.6 ms | 380.2 ppm/mV |
| 8 ms | 432.8 ppm/mV |
| DC | 433.9 ppm/mV |

The transient's last point lies 0.25 % below the DC settled change, and
the flat run did not move at the reads' resolution. The two methods agree
within 2 %, as the next table shows.

| Figure | Current response times k | DCO level |
|---|---:|---:|
| fast, ppm/mV | 79.96 | 81.37 |
| settled, ppm/mV | 262.35 | 266.73 |

k (`dco_current_exponent`) was 0.6047. The table gives the step figures.

| Figure | +10 mV | -10 mV |
|---|---:|---:|
| supply_step_error_ps | 9,663.8 | 9,740.1 |
| supply_step_peak_ps | +9,663.8 | +9,740.1 |
| supply_step_noiseless_ps | 9,990.6 | 10,006.2 |
| supply_step_loss | 1 | 1 |
| supply_step_slips, all 33 runs | 33 | 33 |
| supply_step_equal_run | 738 | 747 |
| cycles without noise | 412,252 | 412,252 |
| cycles with noise, each run | 9,817 | 9,817 |
| supply_step_limit_cycle_ps | 1.40 | |

Both rows miss, as they did with the former model. A fast shift of about
800 ppm is nearly 30 times the proportional step, so every run slips within
the fast part, long before the slow part arrives, and the ensemble mean is
that of slipped runs. The longest run of equal decisions (747) stays far
below the loss rule's 6,000, so the loss is seen as slips and loss events
and not as a run of one decision.

## 6. Cost

The whole model bench took 10.0 CPU minutes (592 s user and 9 s system by
`/usr/bin/time -v`, 5 min 48 s of wall time at a load of about 15 on the 8
cores). The former bench took 8.84 CPU minutes on commit 8871896 at a
lower load. The parts that this method adds were timed alone. The three
current-response decks took 3.8 CPU seconds at typical (1.7 s stepped,
1.3 s flat and 0.8 s for the two operating points), and the model's supply
step took 14.4 CPU seconds for each sign on the same block runs, most of it
in the run without noise over 412,000 cycles. The DCO level's `measure`
(four supply transients of the whole DCO, up to about 4 CPU minutes) stays
in the bench as the comparison above, because the growth is well within
3 CPU minutes.

A run at reltol = 1e-7 with a 2 us cap on the step moved no read of the
stepped transient by more than 0.11 % of the change (7.5 CPU seconds
against 1.7).

## 7. Open items

- The slow and fast corners were not run on this commit.
- The first bench run on commit 10b23e9 ran every noisy run over the whole
  response (412,252 cycles) and took 18.3 CPU minutes. The step from the
  transient's last point to the DC settled change (0.25 % of 2,600 ppm, in
  one cycle) passed the rate test of the noisy runs' length. Commit 8138136
  reads that length from the measured span alone, and the run above gave
  9,817 cycles with the same figures within 0.1 %.
- Today's bias and DAC miss the row by far. The rows hold once the current
  path is repaired to the targets of the repair plan for the DCO current
  path (3 and 30 ppm/mV at the DCO), and only if the settled part then
  arrives slowly enough for the integrator with the detector's noise
  (section 4).
