# Loop model under a supply step

## 1. Model

The DCO follows vdda in two parts (the design review, DR-20): a fast part
within 100 ns of a step, from the output conductance of the DAC's sources,
and a settled part once the bias and DAC filters have settled. The model
adds to the DCO frequency, at every band and code, the relative change

    shift(t) = V x [a_fast + (a_settled - a_fast) (1 - exp(-t / tau))] x 1e-6

from the cycle of the step on, with V the step in mV and a_fast and
a_settled the measured sensitivities in ppm/mV, signed. The shift is taken
at the start of each reference cycle and held through it
(`mikstrobeclock/model/supplystep.py`, through the plant's `supply`
attribute).

The filters' time constants are 0.34 to 1.6 ms. The model takes tau =
0.1 ms, a third of the shortest, so that the settled part arrives faster
than in the circuit and the integrator's ramp is tested with margin. The
fast part is applied in one reference cycle where the circuit takes up to
five.

## 2. Runs

Both runs start from reset release with the calibrated band, code and gains
of the rate, at the reset registers, as the other figures of the model
bench do. The step comes 2,048 cycles after release (`SETTLE`), in the
tracking gear with the lock flag up. Each run then goes on for five time
constants (25,000 cycles) plus the cycles that the tracking integrator needs
to move through the whole settled change at its rate Ki K / f, and no
further than the code range allows. At 2,500 ppm that adds about 11,600
cycles. The run must be locked in the tracking gear at the step, or the
model raises and the bench prints no figure.

The table gives the two runs and what each reports.

| Run | Noise | Figure |
|---|---|---|
| deterministic | none | `supply_step_error_ps`, the largest phase error at the detector after the step, and `supply_step_peak_ps`, the same with its sign (divider late positive) |
| loss | the corner's DCO and edge noise, seed 1 | `supply_step_loss`, 1 when the lock flag falls, a loss event is raised or a cycle slips after the step |

The model bench runs a step of +10 mV and one of -10 mV at 800 MHz (N = 16)
and prints each figure once for each, so the rows judge both. The response
depends on where in the loop's limit cycle the step lands, which makes the
two differ by a few picoseconds. `supply_step_limit_cycle_ps` is the
largest phase error over the 512 cycles before the step in the
deterministic run. The sensitivities come from the DCO level of the
corner's schematic at the bench's own 800 MHz setting, from the same
measurement that the dco bench prints (`supply_fast_ppm_per_mv`,
`supply_settled_ppm_per_mv`).

## 3. Check on a known case

The design's estimate for a frequency step of S is a peak phase error of
(S - Kp)^2 / (2 Ki) of a reference cycle, where the proportional step Kp K / f
is 28 ppm and the integrator moves Ki K / f = 0.22 ppm a cycle. With the
calibrated gains of the test table (`tests/cases/dco_table_typical.csv`,
Ki K / f = 0.2155 ppm after rounding) a fast step of 50 ppm gives 22.5 ps.
The table gives the model's figures for the arguments of
`tests/test_model_supplystep.py`, which holds them within its bounds, from a
short script around `supply_step` on commit 83a9eb6 (model, test table,
assumed noise sources of `tests/cases/assumed_noise.py` with 0.2 ps of ring
period jitter).

| Step | Error | Peak | Loss |
|---|---:|---:|---:|
| +50 ppm, fast only | 26.05 ps | -26.05 ps | 0 |
| -50 ppm, fast only | 29.98 ps | +29.98 ps | 0 |
| none | 2.37 ps | -2.37 ps | 0 |
| +2,000 ppm and -2,000 ppm, fast only | near 10 ns | | 1 |

The limit cycle before the step reaches 2.37 ps. The model runs above the
estimate for three reasons. The local gain of the test table at the
calibrated code is 2 % below its secant, so Kp K / f is 27.4 ppm there. The
detector's decision acts two cycles late. The step lands at a point of the
limit cycle where the detector had read early for two cycles, so the step
down first runs four cycles against the proportional path, at 78 ppm.

## 4. Sensitivities that hold the row

A short script around `supply_step` on the same table and commit, not
kept, swept the two sensitivities with a 10 mV step up and down. The table
gives the larger error of the two signs (model, test table).

| Fast (ppm/mV) | Settled 30 | Settled 50 | Settled 100 | Settled 250 |
|---:|---:|---:|---:|---:|
| 0 | 3.0 ps | 3.3 ps | 3.7 ps | slip |
| 3 | 4.3 ps | 4.5 ps | 9.9 ps | slip |
| 4 | 15.1 ps | 18.9 ps | 75.8 ps | slip |
| 5 | 37.8 ps | 48.8 ps | 188 ps | slip |
| 6 | 69.6 ps | 90.7 ps | 326 ps | slip |
| 85 | slip | slip | slip | slip |

A fast part alone of 4, 4.5 and 5 ppm/mV gave 12.3, 20.0 and 30.0 ps, so
the fast part must stay below about 4.8 ppm/mV, a little under the design's
5, and the settled part adds to it. With tau = 0.1 ms the settled part's
first rate is V (a_settled - a_fast) / tau, which the integrator can follow
only below its 10.8 ppm/us, that is a settled part less than about
108 ppm/mV above the fast part for 10 mV. With no fast part, a settled part
of 110 ppm/mV gave 3.9 ps, 130 ppm/mV gave 334 ps and 160 ppm/mV slipped.
The repair's targets (3 and 30 ppm/mV) give 4.3 ps.

## 5. Results

The table gives the model bench's supply figures at the typical corner,
model with the sensitivities and noise sources from the corner's schematic
runs, from `signoff sim signoff/mikstrobeclock.toml model --corner typical
--out build/sim-model-typical` on commit 8871896. The bench's 800 MHz
setting was band 3, code 390 (389.68).

| Figure | +10 mV | -10 mV |
|---|---:|---:|
| supply_fast_ppm_per_mv | 84.05 | |
| supply_settled_ppm_per_mv | 266.03 | |
| supply_step_error_ps | 9,988 | 10,004 |
| supply_step_peak_ps | -9,988 | +10,004 |
| supply_step_loss | 1 | 1 |
| supply_step_slips, run with noise | 1 | 1 |
| supply_step_limit_cycle_ps | 2.35 | |

Both rows miss. A fast shift of 840 ppm is 30 times the proportional step,
so the phase error reaches half a reference period long before the
integrator catches up. A run on the test table with the same sensitivities
(model, no noise, commit 8898951) slipped 585 cycles after the step. The
lock flag stayed up through that slip, as the lock rule allows for a first
slip, and loss events followed 1,056 and 5,299 cycles after the step, the
second from the settled part. The settled part alone (182 ppm/mV above the fast part) would also
outrun the integrator with tau = 0.1 ms (section 4). The rows hold once the
DCO current path is repaired to the plan's targets.

The whole bench took 8.84 CPU minutes (530 s by `/usr/bin/time -v`, at a
load of about 7 on the 8 cores). The four supply transients ran as two
pairs of 75 s and 47 s of wall time beside the other block runs, so they
cost up to about 4 CPU minutes. The two model runs of each step take about
a second of CPU.

## 6. Open items

- The slow and fast corners were not run on this commit. The dco bench's
  figures there (110.05 and 83.14 ppm/mV fast, 241.59 and 286.07 ppm/mV
  settled) lie as far beyond the loop's reach as typical.
- The step lands at one point of the limit cycle (2,048 cycles after
  release), and the two signs show that the point moves the error by a few
  picoseconds. A sweep of the step's cycle over one limit-cycle period would
  give the worst point, at about a second of CPU a point.
