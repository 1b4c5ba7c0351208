# Loop model with noise

## 1. Design

The noisy model drives the bit-true sampled loop with seeded noise sequences
and measures random jitter, jitter transfer and lock time. Its inputs are
the free-running DCO's frequency noise by source (`FrequencyNoise`) and
white timing noise at the detector (`EdgeNoise`). The entry point is in
`mikstrobeclock/model/figures.py`:

    model_figures(table, sources, edges, seed=1, lock_seeds=20, rj_cycles=65536,
                  jtf_cycles=65536, settle=2048, lock_bound=2000, tone_groups=5) -> dict

It returns `rj_ps`, `rj_folded_ps`, `sigma_ps`, `rj_contributions_ps`,
`jtf` (for N = 12, 14 and 16: `bw_mhz`, `peaking_db`, the detector sigma,
the band, the linear estimates and the gain at each tone), `lock_time_us`
with `lock_failures` and `lock_runs`, and `phase_noise` (total, each source
and the remainder in dBc/Hz on log-spaced offsets from 10 kHz to 25 MHz).
`mikstrobeclock.plots.plot_phase_noise` draws the last of these. A tracking
run that does not hold lock raises `LoopNotLocked`.

Each DCO source is shaped by FFT from white Gaussian noise over a
power-of-two number of reference cycles. The shaping density is the source
averaged over one reference cycle, with the images above 25 MHz folded into
0 to 25 MHz, so the sequence is the DCO phase as the detector samples it.
The phase that a cycle gains is added to the plant's divider phase at the
next reference edge, before the detector decides. Each edge source adds a
white offset to the sampling instant of every decision. Every source has its
own generator, seeded by the run seed and the source's name, so adding a
source leaves the other sequences unchanged. The sources are given at one
carrier and scaled to each rate at constant fractional frequency noise.

Every run starts from the calibrated state of its rate. The band is the one
whose code for the rate lies nearest mid-code, the integrator is preset to
that code, and `plan_gains` sets Kp and Ki from the secant gain between
codes 256 and 768 (Kp K / f of 1 % and 2.4e-5, tracking Ki = Kp/128). The
logic has dwell 16, lock window 64 and the product loss run of 6,000.

The model has no edge counter, so a slipping loop keeps its lock flag. A
slip is therefore taken from the phase error (a jump of more than half a
reference period between edges), and a tracking window with a slip, a loss
event or a low lock flag raises `LoopNotLocked`.

## 2. Measurements

The table gives how each figure is taken.

| Figure | Runs | Method |
|---|---|---|
| `rj_ps` | N = 16, 65,536 cycles after 2,048 settling cycles | Welch density of the divider's timing at each reference edge (Hann, 16,384-cycle segments, 3.05 kHz resolution), integrated from 10 kHz to 25 MHz by `integrated_jitter` |
| `rj_contributions_ps`, per-source density | the same run | Linear split: each DCO source through \|1 - H\|^2 and each edge source through \|H\|^2, with H the linearised sampled loop at the run's detector sigma |
| remainder, `rj_part_ps_remainder` | the same run | The run's density less the sum of the split, which is the detector's and the sigma-delta's quantisation. Integrated, it is printed signed, as sqrt(rj^2 - sum of the parts squared), so that the parts and it add in quadrature to `rj_ps` (`quadrature_remainder`) |
| `bw_mhz`, `peaking_db` | N = 12, 14, 16, each a pilot of 8,192 cycles and ten runs of 65,536 cycles, all after 2,048 settling cycles | 15 reference phase tones from 50 kHz to 4 MHz on FFT bins, in five groups of three (see below). \|H\| is the ratio of Hann-windowed FFTs at each tone, the bandwidth is interpolated in log frequency at the first fall below -3 dB, and the peaking is the highest gain |
| `lock_time_us` | N = 12, 14, 16, seeds 0 to 19, reference a quarter period (5 ns) late and early | Cycles from reset release to the lock flag, worst of 120 runs. A flag that does not rise within 2,000 cycles, or a slip in the 256 cycles after it, is a failure and makes the figure infinite |

The tones of one group together carry 0.2 of the detector sigma that the
pilot run measures. Each group runs twice on the same noise, with the tones
added and subtracted, and half the difference of the two outputs keeps the
response to the tones while the response to the noise mostly cancels. In
development runs at 800 MHz with the 0.2 ps ring below, single runs
scattered too much. With 15 tones of 0.5 ps in one run of 16,384 cycles
the gains wandered by 3 dB from tone to tone (tone to neighbouring bins -4
to 12 dB), and the added and subtracted pair raised that to 10 to 24 dB.
Larger tones bias the answer. All 15 tones at 1 ps at once (2.7 ps rms
against a sigma of 6 to 8 ps) gave 0.43 to 0.52 MHz over four seeds in
runs of 32,768 cycles, where three groups of five gave 0.56 to 0.70 MHz.

The output is sampled once a reference cycle, so DCO noise above 25 MHz
folds into the 10 kHz to 25 MHz band and is counted in `rj_ps`. The figure
is high by at most the free-running jitter above 25 MHz, which the run
reports as `rj_folded_ps` (added in quadrature).

## 3. Results with assumed noise

These are model runs with assumed noise on the typical corner's DCO table
(`tests/cases/dco_table_typical.csv`), not estimates of the design. The
figures of record will come from the measured sources. The assumed sources
are in `tests/cases/assumed_noise.py` and listed below.

| Source | Kind | Value at 800 MHz |
|---|---|---|
| ring_white | White frequency noise, 2 f0^3 sigma_p^2 for a free-running period jitter sigma_p | 41 Hz^2/Hz at 0.2 ps, 1,024 Hz^2/Hz at 1 ps |
| ring_flicker | 1/f frequency noise meeting ring_white at 1 MHz | 41 x 10^6 / f Hz^2/Hz at 0.2 ps |
| dac | White frequency noise | 10 Hz^2/Hz |
| bias | 1/f frequency noise, falling as 1/f^3 above the output filter's pole at 100 kHz | 4,000 Hz^2/Hz at 100 Hz |
| reference | White jitter per reference edge | 200 fs rms |
| detector | White jitter per decision | 300 fs rms |
| divider | White jitter per divider edge | 150 fs rms |

The figures below come from `build/venv/bin/python tests/cases/assumed_noise.py
--period-jitter-ps 0.2 --plot build/modelloop/phase_noise.png` (seed 1,
73.3 s of CPU on one core).

| Figure | Value | Specification limit |
|---|---|---|
| Random jitter at 800 MHz, 10 kHz to 25 MHz | 5.18 ps rms | 12 ps rms |
| Detector sigma at 800 MHz | 5.42 ps | |
| Free-running jitter above 25 MHz (folded in) | 0.29 ps rms | |
| Jitter-transfer bandwidth, worst rate | 0.688 MHz (N = 14) | 0.5 to 2 MHz |
| Peaking, worst rate | 0.54 dB (N = 16) | 2 dB |
| Lock time, worst of 120 runs | 12.42 us (621 cycles) | 15 us |

The split of the random jitter at 800 MHz is given below. Its sum in
quadrature is 4.49 ps, so the quantisation remainder is 2.57 ps rms.

| Source | Contribution (ps rms) |
|---|---|
| ring_white | 2.25 |
| ring_flicker | 3.72 |
| dac | 1.11 |
| bias | 0.24 |
| reference | 0.04 |
| detector | 0.06 |
| divider | 0.03 |

The jitter transfer at each rate is compared below with the plan's estimate
(1.33 times the crossover 0.8 (Kp K / f) / (2 pi sigma)) and with the
linearised sampled loop, both at the runs' mean sigma.

| N | Band | Sigma (ps) | Bandwidth (MHz) | Peaking (dB) | Plan's estimate (MHz) | Linear loop (MHz, dB) |
|---|---|---|---|---|---|---|
| 12 | 10 | 5.49 | 0.746 | 0.50 | 0.738 | 0.692, 0.68 |
| 14 | 7 | 5.73 | 0.688 | 0.50 | 0.708 | 0.664, 0.71 |
| 16 | 4 | 5.79 | 0.703 | 0.54 | 0.700 | 0.657, 0.72 |

Seeds 2 and 3 at N = 16 gave 0.696 and 0.735 MHz with 0.68 and 0.69 dB
(sigma 5.00 and 5.19 ps). All 120 lock runs locked and held. Without noise
the loop locks 236 or 237 cycles after release from either side. With the
assumed noise a lock window sometimes misses the quarter-window balance, and
each miss adds 64 cycles. The median was 301 cycles (6.0 us).

## 4. Results with the measured sources

The model bench measures the sources at each corner on the schematic cells
and runs the model on them. Every figure below is an estimate from
simulated sensitivities and device noise, and includes the kit resistors'
thermal noise (note on resistor noise). The runs were made on commit b4400d4
with

    signoff sim signoff/mikstrobeclock.toml model --corner CORNER -j 1 --out build/sim-final-CORNER

for CORNER typical, slow and fast, one after another. The fast run already
had the change of commit 8167c4a, which reads the temperature for kT from
ngspice's log in place of SIGNOFF_TEMP. Both give -40 C there, so the
figures are the same. The operating points
at 800 MHz (N = 16) are given first.

| Corner | Band | Code | Gain (kHz/LSB) | vring (V) |
|---|---:|---:|---:|---:|
| typical | 3 | 389.65 | 92.185 | 1.220 |
| slow | 0 | 555.91 | 76.123 | 1.279 |
| fast | 8 | 404.70 | 95.733 | 1.180 |

The random jitter at 800 MHz from 10 kHz to 25 MHz is split below as the
bench prints it. The remainder is the part that no linear part explains,
the bang-bang quantisation and the rest, signed so that the parts and it add
in quadrature to `rj_ps`.

| Figure (ps rms) | Typical | Slow | Fast |
|---|---:|---:|---:|
| `rj_ps` | 4.196 | 4.584 | 3.615 |
| ring_white | 1.223 | 1.492 | 0.922 |
| ring_flicker | 2.680 | 3.207 | 2.203 |
| bias | 0.065 | 0.055 | 0.060 |
| dac | 2.130 | 1.905 | 1.903 |
| reference | 0.031 | 0.041 | 0.027 |
| detector | 0.180 | 0.051 | 0.124 |
| divider | 0.079 | 0.100 | 0.093 |
| remainder | 2.085 | 2.203 | 1.928 |
| All linear parts in quadrature | 3.641 | 4.020 | 3.058 |
| Detector sigma | 4.342 | 4.723 | 3.688 |

The ring's flicker is the largest part at every corner, followed by the DAC
and the quantisation remainder, which are about equal. The jitter transfer
after gain calibration is given below for N = 12, 14 and 16.

| Corner | Bandwidth (MHz) | Peaking (dB) | Detector sigma (ps) |
|---|---|---|---|
| typical | 0.944, 1.047, 1.004 | 0.579, 0.501, 0.705 | 4.68, 4.64, 4.63 |
| slow | 0.839, 0.840, 0.906 | 0.528, 0.624, 0.627 | 5.15, 5.15, 5.06 |
| fast | 1.194, 1.222, 1.323 | 0.583, 0.592, 0.563 | 3.88, 3.88, 3.90 |

The lock time was 12.42 us at every corner. A small change of the inputs
moves these figures by more than their printed digits. Between the run of
commit ad2143d and this one at typical, vring moved by 18 uV and the code
at N = 12 by 0.7 LSB, and `rj_ps` went from 4.167 to 4.196 ps and the
bandwidths at N = 12 and 16 from 1.020 and 0.987 MHz to 0.944 and
1.004 MHz.

## 5. Ring noise that the tracking gear cannot follow

With the ring at 1 ps of period jitter and the 1 MHz flicker corner
(`tests/cases/assumed_noise.py` without options, 20.2 s of CPU), the
random-jitter run raised `LoopNotLocked`. The lock flag was high in 62,445
of 65,536 cycles and the detector sigma was 1.04 ns. In the lock-time runs
36 of 120 raised no flag within 2,000 cycles, and the others flagged at 236
to 1,901 cycles and held.

In the tracking gear one decision changes the DCO frequency by 2.4e-5, which
moves the divider edge by 0.48 ps in a reference cycle. A period jitter of
1 ps is a random walk of 4 ps over the 16 DCO periods of a reference cycle,
so the proportional path cannot keep up, runs of equal decisions grow, and
the integrator (Ki = Kp/128) winds up on them. The table gives the detector
sigma and random jitter at N = 16 over a range of ring noise, from
`tests/cases/assumed_noise.py --sweep` (seed 1, 16,384 cycles after 2,048,
21 s of CPU).

| Ring period jitter (ps) | No flicker: sigma, rj (ps) | 100 kHz corner: sigma, rj (ps) | 1 MHz corner: sigma, rj (ps) |
|---|---|---|---|
| 0.1 | 1.33, 1.29 | 1.34, 1.30 | 1.62, 1.57 |
| 0.2 | 1.95, 1.92 | 2.11, 2.11 | 5.69, 5.39 |
| 0.3 | 3.14, 3.07 | 3.71, 3.69 | 23.17, 17.64 |
| 0.5 | 7.09, 7.03 | 9.99, 10.11 | not locked (sigma 178 ps) |
| 1.0 | 25.99, 25.80 | 69.69, 58.15 | not locked (sigma 1.86 ns) |

The random-jitter limit of 12 ps is therefore met at 0.5 ps of ring period
jitter with no flicker or a 100 kHz corner but not at 1 ps, and with a 1 MHz
corner at 0.2 ps but not at 0.3 ps. The measured ring sources will decide
which applies.

## 6. Checks

The tests in `tests/test_model_noisy.py` and `tests/test_model_figures.py`
hold the model to the known answers below. Slips planted in a scratch copy
(a factor of 2 in the shaping, the edge density, the free-running density,
the tone response and the plan's estimate, no cycle average, one cycle less
of loop delay, and swapped start sides) each made at least one test fail.

| Check | Known answer |
|---|---|
| White frequency noise for 1 ps period jitter at 800 MHz | 4 ps rms per reference cycle, within 2 % |
| Synthesised 1/f and white frequency noise, four seeds | Source density within 10 % in 10 to 100 kHz, 0.1 to 1 MHz and 1 to 2 MHz, and the check fails when the shaping is doubled |
| Sampled phase of white frequency noise, 5 to 25 MHz | S0 (2 pi T)^2 / (4 sin^2(pi f T)), within 10 % |
| Edge offsets | 2 sigma^2 T, within 10 % |
| Free-running timing density of the split | Density of a synthesised free-running sequence, within 10 % |
| Detector jitter forced to 2.5 and 8 ps, no other noise | 1.38 and 0.458 MHz, against 1.50 and 0.461 MHz from the linearised loop at the runs' sigma of 2.79 and 8.31 ps (held within 20 %) |
| Linearised loop at 4 ps | 0.975 MHz, and the plan's estimate 1.01 MHz |
| Noiseless lock from either side at N = 16 | The same cycle as a direct `SampledLoop` run, with the divider 5 ns early for a late reference |

At 8 ps of forced jitter the bandwidth falls below 0.5 MHz in the run and in
the linearised loop alike, as the plan expects for sigma above 7.6 ps.

## 7. Run time

A loop cycle costs 0.04 ms of CPU. It cost 0.40 ms before `Plant` kept the
DCO table lookups of the settings it had already met, which took four fifths
of each step. The entry point took 73.3 s of CPU with the assumed noise at
0.2 ps: 4 s for random jitter, 21 to 25 s for the jitter transfer of each
rate and 10 s for the 120 lock runs.

In the model bench at typical (commit 7d1bc59, load about 8) the model runs
took 3 s for random jitter, 12 to 14 s for the jitter transfer of each rate
and 8.5 s for the 120 lock runs, about 50 s of the bench's 8 to 10 CPU
minutes. The note on the model bench's CPU gives the rest.
