# Tracking against the DCO's current noise

## 1. Failure

The first model runs with measured noise sources lost lock in the tracking
gear at 800 MHz. The sources came from `.noise` on the typical schematic
(band 4, code 564, vring 1.231 V, K = 91.7 kHz/LSB): the ring's own devices
from its impulse sensitivity function, and the bias cell and the DAC through
the measured df/dI of about 365 kHz/uA. All figures in this note are model
runs (`random_jitter` in `mikstrobeclock/model/figures.py`, 65,536 tracking
cycles, seed 1, typical DCO table) with estimates from simulated device noise.

The table gives the one-sided frequency-noise density of each source.

| Source | 10 kHz (Hz^2/Hz) | 100 kHz (Hz^2/Hz) | 1 MHz (Hz^2/Hz) |
|---|---:|---:|---:|
| ring, white and flicker | 4.5e3 | 470 | 60 |
| bias cell through vbp | 8.6e5 | 1.2e5 | 1.9e3 |
| DAC devices | 8.0e4 | 1.3e4 | 3.5e3 |

With the ring alone the loop held lock and gave 4.37 ps rms from 10 kHz to
25 MHz (detector sigma 4.63 ps). With the DAC or the bias added it slipped
cycles within the 65,536 cycles. A tracking step of 2.4e-5 moves the divider
edge by 0.48 ps a reference cycle and the integrator by at most 150 Hz a
cycle. The bias and DAC noise is about 100 times the ring's, and its
frequency wander outruns both.

## 2. Cause

The ring's whole current, about 1.34 mA at this code, is a multiplied copy of
a reference of about 10 uA. The DAC's base source (133 units on vbb) copies
the bias output vbp through XMCOPY, the NMOS mirror XMND and XMNB and the
diode XMBD, and the span cells sit on vbp. The flicker noise of the beta
multiplier (XM1 to XM4, W = 4 to 8 um, L = 1 um) and of the chain (XMND,
XMNB, XMCOPY, XMBD) therefore reaches the ring at the reference's relative
level. The bias output filter (RF about 12 kOhm, CF about 18 pF) acts only
above a few hundred kHz, and nothing filters vbb.

## 3. Attempts

Each row is one model run with the measured sources changed as stated.

| Attempt | Random jitter | Note |
|---|---|---|
| Sources as measured | lock lost | 5 to 26 slips in 65,536 cycles |
| Bias and DAC scaled by 0.01, 0.003, 0.001 | 42.2, 10.2, 5.6 ps | scaling needed for 12 ps: about -25 dB |
| Tracking step 4e-4 with Ki = Kp/64 | 21.6 ps | jitter-transfer bandwidth above 4 MHz against the 2 MHz limit |
| Tracking step 2e-4 with Ki = Kp/32, noise scaled by 0.1 | 5.4 ps | bandwidth again above the limit |
| First-order filter on every bias and chain source at 10 kHz to 100 kHz, 1.2 % of the bias (span cells) unfiltered | lock lost | |
| The same at 1 kHz | 80.6 ps | the span cells' unfiltered share of vbp dominates |
| Filter at 1 kHz on vbp and on the chain, the base source's own noise (0.5 % of the DAC part) unfiltered | 7.1 ps | |
| The same at 300 Hz | 5.8 ps | |

A higher tracking gain cannot meet the random-jitter and bandwidth rows
together, so the fix is in the circuit: both the bias output vbp and the base
source's gate line vbb need a corner near or below 1 kHz, with the resistors'
own noise kept below the sources they remove.

## 4. Fix and the tracking gain

The bias output vbp and the DAC base source's gate line now have filters
with corners near 400 Hz (`doc/notes/dco-current-noise.md`). With the
sources measured on those cells the model bench held lock at every corner
and gave 4.4 to 6.0 ps of random jitter, but its other rows moved to their
limits, because the detector's sigma (5.0 to 6.9 ps, set by the ring's own
flicker noise) is larger than the 4 ps that the plan's tracking gain was
chosen for. The table gives the model runs that chose the new gain, each
with that corner's measured sources (lock time at N = 16 at typical and
N = 12 at slow and fast, bandwidth at the rates given).

| Tracking Kp K / f | Lock window | Corner | Bandwidth (MHz) | Lock time, worst of 40 (us) |
|---|---|---|---|---|
| 2.4e-5 | 64 | typical, slow, fast (model bench, all rates) | 0.62 to 0.64, 0.51 to 0.55, 0.74 to 0.76 | 16.26 at every corner |
| 2.4e-5 | 32 | typical | | 14.98 |
| 3.6e-5 | 64 | typical | 2.26 (N = 16), 2.35 (N = 12) | 12.42 |
| 3.0e-5 | 64 | typical | 1.35 (N = 16), 1.22 (N = 12) | 12.42 |
| 2.8e-5 | 64 | typical | 0.98 (N = 16) | 12.42 |
| 2.8e-5 | 64 | slow | 0.92 (N = 16), 0.86 (N = 12) | 12.42 |
| 2.8e-5 | 64 | fast | 1.32 (N = 16), 1.28 (N = 12) | 12.42 |

The lock time is set by how many 64-cycle windows the slowly wandering
phase fails before one is balanced, so the shorter window helps little and
the larger gain much. The bandwidth is steep in the gain, because a larger
gain also lowers the detector's sigma. The register `TRACK_GAIN` now resets
to 2.8e-5 (30,065), which puts the bandwidth near 1 MHz at typical.

## 5. Resized ring

The resized ring lowered the jitter at the detector to about 2.4 ps, and the
bandwidth at 2.8e-5 rose to 2.0 to 2.7 MHz. `TRACK_GAIN` now resets to
2.0e-5 (21,475) with Ki = Kp / 128, which gives 0.88 to 1.13 MHz over the
corners and rates. The rule, the runs and the supply-step trade-off are in
the tracking-gain note.
