# Tracking gains

## 1. Design

The tracking gear's gains are set from the measured DCO gain K, so that the
proportional step Kp K / f and the integral step Ki K / f are the same
fractions of the output frequency at every corner and rate. The resized ring
(lvt NMOS, lighter cross-coupled PMOS) has about 11 dB less flicker noise
than the former ring, the jitter at the detector fell from about 4.3 ps to
2.5 ps, and the bang-bang detector's gain rose with it. At the former
tracking step of 2.8e-5 the jitter-transfer bandwidth then rose to 2.0 to
2.7 MHz against the specification's 0.5 to 2 MHz.

The tracking Kp K / f is now 2.0e-5, with Ki = Kp / 128 as before. The
table gives the reset values that change. The acquisition gain, the gear
schedule, KI_TAPER and the lock rule are unchanged.

| Register | Address | Former reset | New reset | Meaning |
|---|---:|---:|---:|---|
| TRACK_GAIN | 6 | 30,065 | 21,475 | tracking Kp K / f in units of 2^-30 (2.0e-5) |
| KP_TRACK | 4 | 3,921 | 2,801 | tracking Kp in override, 2^-14 LSB, at K / f = 1.17e-4 per LSB |
| KI_TRACK | 5 | 30 | 21 | tracking Ki in override, KP_TRACK / 128 |

The same values stand in `mikstrobeclock_logic`, the d_cosim wrapper's
defaults, the model (`TRACKING_STEP` of `mikstrobeclock/model/loop.py`), the
transistor loop bench's presets (`TRACKING_GAIN` of `benches/loop.py`) and
the logic bench's expectations.

## 2. Rule

In the linearised loop the detector gain is sqrt(2/pi) / sigma, with sigma
the rms jitter at the detector. With beta = Kp K / f and T the reference
period, the loop gain a cycle is G = sqrt(2/pi) beta T / sigma, the
crossover lies near G / (2 pi T), and the integral zero lies at
(Ki / Kp) / (2 pi T). The damping is about

    zeta = 0.5 sqrt(G Kp / Ki)

so the peaking is set by the product of the loop gain and Kp / Ki, that is
by the bandwidth times Kp / Ki. Ki = Kp / 128 is kept. The former ring's loop
had this ratio at a bandwidth of 0.88 to 1.34 MHz and a peaking of 0.53 to
0.77 dB (clean-clone run on commit bb39f30), and the new gains bring the
bandwidth back to that range, so the damping is that of the former loop:
zeta is about 1.8 with 3.3 ps at the detector and Kp K / f of 2.0e-5, and
was about 1.8 with the former ring's 4.3 ps and 2.8e-5. The loop with the
resized ring at the former gains had a larger G and so a higher damping
(about 2.4 with 2.5 ps), which a smaller Kp with the same ratio cannot
keep.

The tracking step must stay above 1/512 of the acquisition step (1.95e-5),
or the gear schedule gains a tenth step, and 2^KI_TAPER times the step
must lie between the Kp of gears 6 and 5 (a step of 1.95e-5 to 3.9e-5 with
KI_TAPER 3), so that the Ki taper still acts on gears 6, 7 and 8 and the
last step to tracking scales Kp and Ki alike. 2.0e-5 lies 2.4 % above the
first bound.

## 3. Choice of the step

The figures in this section come from scratch scripts around
`jitter_transfer`, `lock_time` and `supply_step` of the model on the block
runs that the model bench left in `block_runs.pkl` (commit 6fb7d95 at
typical and fast, and at slow a run of the same blocks whose model part was
stopped once its block runs were written), with the tracking
step and the ratio set in `mikstrobeclock/model/loop.py` for each run, seed
1. They are model figures with noise that is an estimate from simulated
sensitivities and device noise. The scripts are not kept.

The bandwidth is steep in the step, because a smaller step lets more of the
DCO's noise through to the detector, whose gain then falls. The table gives
the typical corner at N = 16 unless stated.

| Kp K / f | Kp / Ki | Bandwidth (MHz) | Peaking (dB) | Detector sigma (ps) |
|---:|---:|---:|---:|---:|
| 2.8e-5 | 128 | 2.185 (model bench) | 0.580 | 2.49 |
| 2.4e-5 | 128 | 1.393 | 0.720 | 2.76 |
| 2.0e-5 | 128 | 0.928 | 0.954 | 3.30 |
| 2.0e-5 | 128, N = 12 | 0.923 | 0.758 | 3.34 |
| 2.2e-5 | 256 | 1.080 | 0.764 | 3.27 |
| 2.0e-5 | 256 | 0.773 | 0.609 | 3.74 |

A Kp / Ki of 256 was tried first, to hold the damping of the resized ring's
loop at the former gains (section 2). It lowered the peaking but slowed the
tracking integrator by a factor of 2.7 against the former gains, and the
lock time passed the 15 us limit.

## 4. Jitter at the detector

The bias and DAC noise may change with their repair, so the bandwidth was
measured with every noise source of the corner scaled, DCO sources in
amplitude and edge sources in rms, by 1.18 and by 0.78, at seed 1. The
scaling moves the detector jitter by more than its own factor, because the
loop's bandwidth moves with it. The table gives the runs (model, estimate,
Kp K / f of 2.0e-5, Kp / Ki of 128), with the detector sigma of each run
and its ratio to the unscaled run.

| Corner | N | Unscaled (MHz) | Sigma (ps) | Scaled 1.18 (MHz) | Sigma ratio | Peaking (dB) | At 1.5 (MHz) | Scaled 0.78 (MHz) | Sigma ratio | At 1 / 1.5 (MHz) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| typical | 12 | 0.923 | 3.34 | 0.635 | 1.44 | 1.01 | 0.607 | 1.468 | 0.65 | 1.432 |
| typical | 14 | 0.882 | 3.35 | 0.641 | 1.42 | 1.04 | 0.612 | 1.610 | 0.64 | 1.529 |
| typical | 16 | 0.928 | 3.30 | 0.601 | 1.45 | 0.90 | 0.576 | 1.642 | 0.64 | 1.572 |
| slow | 12 | 0.903 | 3.29 | 0.663 | 1.45 | 0.71 | 0.644 | 1.667 | 0.63 | 1.554 |
| slow | 14 | 0.934 | 3.26 | 0.654 | 1.47 | 0.79 | 0.642 | 1.595 | 0.62 | 1.477 |
| slow | 16 | 1.017 | 3.21 | 0.660 | 1.49 | 0.79 | 0.653 | 1.903 | 0.62 | 1.726 |
| fast | 12 | 1.126 | 2.82 | 0.735 | 1.44 | 0.91 | 0.700 | 1.838 | 0.66 | 1.828 |
| fast | 14 | 0.983 | 2.82 | 0.727 | 1.44 | 0.74 | 0.704 | 2.041 | 0.66 | 2.031 |
| fast | 16 | 1.069 | 2.83 | 0.738 | 1.44 | 0.88 | 0.707 | 2.005 | 0.66 | 1.996 |

The unscaled runs are the model bench's own (section 6). The bandwidth at
exactly 1.5 times and two thirds of the unscaled sigma is taken log-log
between the unscaled and the scaled run of each rate. With the jitter at
1.5 times, the bandwidth falls to 0.58 to 0.71 MHz and holds the window
with 15 % or more to spare. With the jitter at two thirds it rises to 1.43
to 2.03 MHz, and the fast corner misses the 2 MHz at N = 14 by 1.5 % (2.041
MHz as run at a sigma ratio of 0.66). The two sides cannot both be held
with margin, because the bandwidth goes as sigma^-0.8 to sigma^-1.8 in
these runs and the unscaled bandwidths spread by a factor of 1.28 over the
corners and rates, and a lower step would need a change of the
acquisition step or a tenth gear (section 2). The peaking stays at or below
1.04 dB in every scaled run. Scaling every source by 1.5 in amplitude, in
place of 1.18, raised the sigma at typical and N = 16 from 3.30 ps to
8.71 ps and gave 0.333 MHz with 1.68 dB of peaking, so the bandwidth
follows the detector's jitter far more steeply than the sources' level.

## 5. Supply step

The proportional step is the largest frequency step that the loop corrects
without slewing. A fast supply shift beyond it must be followed by the
integrator, whose phase error grows as (S - Kp)^2 / (2 Ki) of a reference
cycle (the supply step note, section 3), so a smaller Kp and Ki make the
supply rows harder. The table gives the largest phase error after a 10 mV
vdda step up and down at 800 MHz (model, typical block runs, no noise, the
larger of the two signs).

| Fast (ppm/mV) | Settled (ppm/mV) | Kp K / f 2.8e-5 | Kp K / f 2.0e-5 |
|---:|---:|---:|---:|
| 3.0 | 3.0 (fast only) | 3.12 ps | 10.31 ps |
| 3.5 | 3.5 | 5.47 ps | 18.97 ps |
| 4.0 | 4.0 | 10.04 ps | 30.99 ps |
| 4.5 | 4.5 | 17.08 ps | 46.37 ps |
| 5.0 | 5.0 | 26.48 ps | |
| 2.0 | 30 | | 2.93 ps |
| 2.5 | 30 | | 6.15 ps |
| 3.0 | 30 | 3.44 ps | 14.44 ps |

The design's estimate for a fast step of 50 ppm rises from 22.5 ps to
58.8 ps on the test table (`tests/test_model_supplystep.py`). The new gains
hold the 25 ps of the project row `supply_step_error` up to a
fast sensitivity of about 3.7 ppm/mV of frequency (fast part alone), against
about 4.9 ppm/mV at the former gains. The DAC repair's targets (3 ppm/mV
fast, 30 ppm/mV settled) give 14.4 ps. The measured sensitivities of today's
DAC (81 to 104 ppm/mV fast in these runs) lie far beyond either, so the supply rows stay
missed until the repair lands.

## 6. Results

The table gives the model bench at the former and the new gains, `signoff
sim signoff/mikstrobeclock.toml model --corner CORNER --out
build/sim-model-CORNER`, model with schematic block runs. Random jitter is
an estimate from simulated sensitivities and device noise. The former gains
at typical and fast are the runs on commit 6fb7d95, and at slow the resized
ring's run on commit 6c51036 (the dco_core design note, section 5). The new
gains ran on commit 61c8f38 at typical and slow and on commit 2b1ef41, which
changes only tests and notes since, at fast.

| Figure | Typical former | Typical | Slow former | Slow | Fast former | Fast |
|---|---:|---:|---:|---:|---:|---:|
| jtf_bw_mhz, N = 12, 14, 16 | 2.020, 2.100, 2.185 | 0.923, 0.882, 0.928 | 2.213, 2.218, 2.393 | 0.903, 0.934, 1.017 | 2.697, 2.551, 2.706 | 1.126, 0.983, 1.069 |
| jtf_peaking_db, N = 12, 14, 16 | 0.565, 0.627, 0.580 | 0.758, 0.947, 0.954 | worst 0.367 | 0.646, 0.698, 0.661 | 0.449, 0.480, 0.613 | 0.665, 0.830, 0.834 |
| jtf_sigma_ps, N = 12, 14, 16 | | 3.335, 3.353, 3.302 | | 3.294, 3.258, 3.211 | | 2.817, 2.816, 2.830 |
| rj_ps at 800 MHz | 2.313 | 3.076 | 2.206 | 2.970 | 2.065 | 2.708 |
| lock_time_us, worst of 1,008 starts | 9.80 | 12.20 | 8.28 | 10.98 | 7.56 | 11.24 |
| lock_missed_pct, N = 12, 14, 16 | 1.27, 1.47, 1.86 | 12.23, 13.01, 12.33 | | 14.38, 15.17, 15.26 | 0.98, 0.88, 1.47 | 10.08, 10.27, 10.47 |
| lock_false_flags, each rate | 0 | 0 | | 0 | 0 | 0 |
| failed starts | 0 | 0 | | 0 | 0 | 0 |
| supply_step_error_ps, +10 and -10 mV | 9,984, 10,007 | 9,997, 10,005 | | 9,980, 10,006 | 9,989, 10,003 | 9,996, 10,006 |
| supply_step_loss | 1 | 1 | | 1 | 1 | 1 |
| supply_step_limit_cycle_ps | 1.398 | 1.339 | | 1.787 | 2.018 | 1.293 |
| whole bench, CPU minutes | 9.3 | 9.7 | | 8.9 | 9.5 | 9.3 |

The bandwidth is back near 1 MHz at every corner and rate, with the peaking
below 1 dB. The lower gain lets more of the DCO's noise through, so the
random jitter rises by about 0.7 to 0.8 ps, and the longer runs of equal
decisions raise the missed-lock rate from 1 to 2 % to 10 to 15 %. The lock
time rises by 2.4 to 3.7 us and stays inside 15 us at every corner. The
supply rows miss as before, because today's DAC shifts the frequency by 81
to 104 ppm/mV within 100 ns of the step.

The logic bench (`signoff sim signoff/mikstrobeclock.toml logic --corner
typical --out build/sim-logic`, commit 61c8f38, 0.7 CPU minutes) passed all
21 cases and the 530 checks of its unit test, and its reset test found no
unknown output bit. The calibrated Kp K / f came out at 1.999e-5 to
2.000e-5 in every cold start, and the cold starts locked 6,939 to 6,987
cycles from reset (9,034 where the gain was measured again at codes 128 and
640). The RTL checks (`bash tests/rtl/run.sh`: lint, synthesis and the
d_cosim smoke run) passed, and pytest passed 651 tests with one listed miss
(section 8).

The transistor loop bench (`signoff sim signoff/mikstrobeclock.toml loop
--corner typical --out build/sim-loop-typical`, commit 0908828, schematic,
8.8 CPU minutes) took its presets from the new step. The table gives its
figures. The period jitter is the deterministic jitter of a noiseless run.

| Figure | Value |
|---|---|
| Settling run, lock flag (behavioural oscillator and dividers) | locked at cycle 196 |
| Short transistor runs, divider count and correction sign | both right |
| Locked on transistors (two-run form) | 1 |
| Period jitter, peak to peak, deterministic only | 0.630 ps |
| Power at 800 MHz | 8.858 mW |
| Model against the transistor step run (model_error_pct) | 0.90 % |
| Loop's own DCO gain and balance point | 94.866 kHz/LSB, 53.24 ps |

## 7. Attempts

The table lists what was tried, with the figure each gave.

| Attempt | Figure | Outcome |
|---|---|---|
| Kp K / f of 2.2e-5 with Kp / Ki of 256 | typical 1.08 MHz at N = 16, fast 1.23 and 1.12 MHz at N = 12 and 14, fast N = 12 at 2.10 MHz with sigma / 1.52 | too high with the jitter at two thirds |
| 2.1e-5 with Kp / Ki of 256 | typical 0.88 to 0.92 MHz, fast 1.04 to 1.12 MHz, fast N = 14 at 2.22 MHz with sigma / 1.57, typical N = 14 peaking 0.97 dB | high side marginal |
| 2.05e-5 with Kp / Ki of 256, model bench at typical on commit 9e7d98e | 0.809 to 0.859 MHz, peaking 0.70 to 0.79 dB, rj 3.345 ps, lock time 15.68 us | lock time over the limit, because the tracking integrator slews at Kp / 256 |
| 2.05e-5 with Kp / Ki of 256 and KI_TAPER 2 or 4 (typical, bench seeds) | worst start 11.52 and 14.34 us (2), 14.58 and 18.7 us (4) at N = 12 and 14, against 12.86 and 14.54 us with 3 | no help from the taper |
| 2.0e-5 with Kp / Ki of 128 (typical and slow, bench seeds) | worst start 10.46 and 10.10 us at typical N = 14 and 16, 10.26 us at slow N = 14 | chosen |

## 8. Open

- The transistor loop bench ran at typical only, and `make model-tracking`
  (the model against the transistors in the tracking gear) was not run
  again on the new gains.
- With the jitter at the detector at two thirds of today's, the fast
  corner's bandwidth reaches 2.03 MHz at N = 14 (section 4). A lower step
  needs the acquisition step lowered with it or a tenth gear, which changes
  the schedule, the lock time and the logic bench's cold starts, and was not
  tried.
- The peaking of a single run scatters by about 0.2 dB with the seed, and
  the typical corner's 0.954 dB at N = 16 lies close to the 1 dB aimed at,
  with 2 dB the limit.
- The supply rows wait for the DAC repair, whose fast sensitivity must now
  stay below about 3.7 ppm/mV (section 5).
- The case of `test_jitter_transfer_with_forced_sigma` at 8 ps stays in as a
  listed miss, because the new step gives 0.39 MHz there against the 0.4 MHz
  that it asks for.
- Four times in this work a model bench ended early because ngspice
  stopped one deck on a BSIM4 parameter check, a negative Pclm with a value
  that changed from run to run: the bias cell's XMS1 (pfet_01v8, bin 41) at
  slow in the DCO sweep `gain0.sp`, and the core's lvt NMOS XM72 (bin 24)
  at typical in `scan0.sp` (-0.033) and at fast in the supply deck
  `supply_vdda_high.sp` (-0.207), and in the next fast run at bin 24 again
  in `gain0.sp`. The slow deck run again by hand with plain ngspice passed,
  while the fast `gain0.sp`, and the same deck of the earlier fast run that
  had passed, both failed by hand. Every bench run again gave its figures.
  The cause was not found.
