# Ring noise from its impulse sensitivity function

## 1. Method

The ring's share of the random jitter is the frequency noise of the
free-running DCO, which `measure_ring_noise(corner, library, folder, band,
code)` in `mikstrobeclock/ringnoise.py` estimates from the ring's impulse
sensitivity function (ISF) and the noise of its own transistors. ngspice has
no periodic noise analysis and its devices are silent in a transient, so
every figure in this note is an estimate from simulated sensitivities and
device noise. The function returns two sources for the loop model, each a
one-sided frequency-noise density in Hz^2/Hz at 1 kHz to 100 MHz offset from
the carrier it measured: ring_white (thermal noise) and ring_flicker.

The ISF comes from two transients of the DCO level (bias, DAC, dco_core,
eight outbuf copies and the div2 load, started in the running state), run
at once. Each puts 32 kicks (triangle current pulses of 10 fC, 20 ps wide)
into p0 from 8 ns on, 3 + 1.2/32 cycles apart, so that their phases step
through 1.2 cycles, and then two kicks into vring half a cycle apart. The
kicks alternate in sign, and the second run takes each kick with the
opposite sign. The difference of the two runs' edge times on all four
clocks is then twice the first-order phase shift with the even-order part
cancelled, and neither run strays more than 0.05 rad from the unkicked
ring. After a kick the phase settles with the pole of vring, so each
window from one cycle after a kick to the next kick is fitted with a
settled phase and a tail that falls by one ratio a cycle, the same for all
windows. The step of the settled phase over twice the charge is h in rad/C.
The kicks are placed for 800 MHz and cover the cycle for a carrier from
0.25 % below to 2 % above it (`carrier_hz` moves them), and a setting
outside that range raises an error.

The noise comes from one ngspice run without KLU, on dco_core alone. Bench
voltage sources hold p0 to p7 and vring at the voltages of the first run at
32 equal instants of its last cycle, and a current-controlled voltage
source reads the current in the source that holds p0. At each bias point
`.noise` gives the contribution of every transistor with its drain or
source on p0
(two main and two cross-coupled devices and five bank switches): the
flicker part at each decade from 1 kHz to 100 MHz, and the whole and
flicker parts at the carrier, whose difference is the white part.

## 2. Combination

A device between p0 and a node s (vss, vring or a bank plate) moves the
phase by g = h_p0 - h_s for each coulomb it carries, with h_s = 0 for vss
and the plates. Each device's current is taken as a stationary noise whose
amplitude follows the cycle, so with the means taken over the 32 bias
points the one-sided densities are

```
S_phi(f)  = S_f(f) / f^2                                     rad^2/Hz
S_f,white = 8 sum_dev mean(g^2 S_white) / (2 pi)^2          Hz^2/Hz
S_f,flick = 8 sum_dev mean(g sqrt(S_flicker(f)))^2 / (2 pi)^2
L(f)      = S_phi(f) / 2
```

The module's docstring derives them. The white part is the mean of g^2
S_white because a periodic gain folds white noise from every harmonic of
the carrier to the offset, and Parseval's sum over the harmonics is that
mean. Flicker reaches the offset only through the mean of g sqrt(S_flicker),
so devices noisy where g is small add little. The estimate rests on the
assumptions below.

- No device has both ends on ring nodes, so the nodes are uncorrelated, and
  the eight nodes are shifted copies of p0, which gives the factor 8.
- A PMOS takes its charge from vring, which is fed by a current source and
  carries 5 pF, so its g is h_p0 less h_vring. h_vring is flat over the
  cycle within 1 %, and its mean is used.
- A bank switch's noise reaches p0 through its MIM unit, and the current in
  p0's source is taken with h_p0. The switches give under 5 % of the white
  part and no flicker.
- The white part at the carrier stands for every harmonic.

## 3. Checks

The figures come from `python -m mikstrobeclock.ringnoise BAND CODE
[--charge FC]`, which prints them, run with the corner's environment
(`SIGNOFF_HEADER`, `SIGNOFF_VDD`, `SIGNOFF_TEMP`) and a netlist of the
schematic cells. The spacing and p4 checks ran the same measurement with
that one setting changed, and the p4 and noise symmetry checks ran before
the vring kicks were cut from four to two, which leaves h_p0 as it was. The
table gives the checks and what they found.

| Check | Corner | Result |
|---|---|---|
| Kick charge doubled to 20 fC | typical, slow, fast | L(1 MHz) moves by 0.12, 0.05 and 0.05 dB, h_vring by 0.1 % at most |
| Kicks 6 + 1.2/32 cycles apart | typical, slow, fast | L(1 MHz) 0.34 dB lower, 0.10 dB higher and 0.20 dB lower, ring_white within 2 %, ring_flicker at 1 MHz 9 % lower, 2 % higher and 6 % lower, h_p0 rms and mean within 2 % |
| Kicks into p4 in place of p0 | typical | h_p4 half a cycle on matches h_p0 within 0.06 rad/pC rms (0.21 at most), rms 2.07 and mean 1.23 rad/pC for both |
| Noise of p4 and p2 against p0 shifted by 16 and 8 bias points | typical | Equal within 0.1 % (white and flicker) |
| h_vring / 2 pi against the DCO gain over the DAC's LSB current | typical, slow, fast | 370, 320 and 351 kHz/uA against 385, 342 and 365 kHz/uA at the earlier settings (band 4, 1 and 9), and 377, 316 and 355 kHz/uA against 367, 313 and 344 kHz/uA at the present ones |
| Mean of h_p0 / 2 pi | typical | 197 kHz/uA, 0.53 of vring's, because a current into p0 reaches vring only while p0 is high |
| Single kick of +-10 fC at one phase, runs of 25 ns | typical, fast | The settled shift, taken from the edges just before the kick, agrees within 1 % at 12 and 15 ps steps |

The tolerances were set by these runs. At the DCO sweep's settings
(reltol 2e-3, 25 ps steps) a kick's shift wandered by 0.2 ps between runs.
At reltol 1e-3 the 25 ps step still left the shift 6 % off at typical and
drifting by 0.1 ps a cycle at fast, so the kick runs take 15 ps steps. An
earlier form measured kicks of one sign against an unkicked run, and
its h_vring came out at 1.97 rad/pC with 10 fC and 2.26 rad/pC with 20 fC.
The pair of opposite runs, with the other settings above, gives the
doubling figures in the table.

## 4. Results

The table gives the figures at the 800 MHz setting of each corner that the
model bench found on commit b4400d4 (schematic netlists, 10 fC kicks). They
come from `python -m mikstrobeclock.ringnoise BAND CODE` run with the
header and netlist of that bench run at each corner, and took 170 to 177 s
of CPU each. The ring deck places no kit resistor, so the resistor
stand-ins leave it unchanged. The model bench's own ring sources at these
settings give the same L(1 MHz) to 0.01 dB.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Band, code | 3, 390 | 0, 556 | 8, 405 |
| Carrier (MHz) | 801.62 | 801.77 | 801.48 |
| h_p0 rms, mean, peak (rad/pC) | 2.10, 1.25, 4.29 | 1.97, 1.04, 3.97 | 1.91, 1.19, 3.80 |
| h_vring (rad/pC) | 2.37 | 1.99 | 2.23 |
| Tail ratio a cycle | 0.50 | 0.61 | 0.40 |
| ring_white S_f (Hz^2/Hz) | 16.8 | 23.3 | 10.9 |
| ring_flicker S_f at 1 MHz (Hz^2/Hz) | 49.1 | 61.4 | 42.6 |
| Flicker corner (MHz) | 3.6 | 3.2 | 5.1 |
| L(1 MHz), white (dBc/Hz) | -110.8 | -109.3 | -112.6 |
| L(1 MHz), flicker (dBc/Hz) | -106.1 | -105.1 | -106.7 |
| L(1 MHz), total (dBc/Hz) | -104.8 | -103.7 | -105.7 |
| Period jitter, white part (fs rms) | 128 | 150 | 103 |
| Period jitter from 10 kHz (fs rms) | 230 | 261 | 206 |

The flicker density falls as f^-0.84 at every corner. The main NMOS of the
node gives 80 to 84 % of it and the cross-coupled NMOS 15 to 18 %, because
the PMOS devices sit on vring and their g is small where they are noisy. The white
part is spread over all four devices, the cross-coupled NMOS giving the
largest share (45 % at typical). The white period jitter is
sqrt(S_f,white / (2 f0^3)). The other figure integrates Galton and Weltin-Wu,
Section V, eq. 36 with N = 1 over the continuous phase from 10 kHz to
100 f0, flicker included.

Two hand estimates compare with the result. The stationary form of
Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators", eight nodes times h_p0 rms squared times the cycle's mean
white current over 2 (2 pi f)^2, gives -105.5, -105.4 and -106.6 dBc/Hz at
1 MHz at the present settings. It is 4 to 6 dB above the white figure because it ignores that the devices are noisy
where h is small and that the PMOS charge leaves vring. The ring formula of
Hajimiri, Limotyrakis and Lee, "Jitter and Phase Noise in Ring Oscillators",
(8 / 3 eta) (kT / P) (V_DD / V_char) (f0 / f)^2 with eta = 1,
V_DD / V_char = 2 and P = vring times the ring current (1.65, 1.68 and
1.76 mW, from the loop bench's vring and the DAC note's current at the
code), gave -110.7, -109.5 and -112.0 dBc/Hz at the earlier settings,
within 0.8 dB of the white figure of that time.

## 5. Run time

The two kick runs take 85 to 140 s of CPU each and the noise run a few
seconds, with two ngspice processes at most. The runs of the results table
took 94, 86 and 100 s of wall time at typical, slow and fast, with the
machine loaded to 8 to 13. The table gives the wall times of the earlier
runs at the settings of that time, which other jobs were loading to 5 to 9
of its 8 cores.

| Corner | 10 fC | 20 fC |
|---|---|---|
| typical | 1 min 48 s | 2 min 11 s |
| slow | 1 min 38 s | 2 min 5 s |
| fast | 2 min 15 s | 2 min 20 s |

## 6. Check by a seeded transient

A second estimate of ring_white comes from a transient of the same DCO
level as the kick runs (bias, DAC, dco_core, the eight outbuf copies and the
div2 load, reltol 1e-3), with no kicks and with a noise current source across
the drain and source of every ring transistor. `make ring-noise-check` runs
the bench `ringcheck` (`benches/ringcheck.py`, `mikstrobeclock/ringcheck.py`)
at the typical corner and records its output under `runs/ring-noise-check/`.
No row reads the bench, so sign-off leaves it out. Like every other figure
in this note, it is an estimate from simulated sensitivities and device
noise.

The bench first runs the ISF measurement of section 1 at the setting and
takes its white density for each device at the 32 bias points, and then runs
the noise deck of section 1 for each of the other seven nodes at the same
bias points. Each source is cyclostationary. It is the product of a
`trrandom` Gaussian sequence of unit rms held for 10 ps, drawn from the
deck's seed, and a periodic PWL amplitude sqrt(S_w / (2 dt)) that runs
linearly between the device's densities at the cycle's 32 bias points, so the
sequence's one-sided density near DC equals the device's density at each
phase of the cycle. The bank switches take the density that reaches their
node through the MIM unit, placed from the node to vss, and switches that
are off (under 1e-4 of the strongest device) get no source, which leaves 48
of 72 sources. The PWL repeats at the period of a first run with every
amplitude at zero (the quiet run), aligned to its rising clk0 edges, and
the noisy runs keep that alignment within a few ps because the noise moves
the phase by only a few ps over the run.

The timing error of clk0 is the deviation of each rising edge from the
least-squares ideal clock at the mean period. For white frequency noise of
one-sided density S_f, the variance of its change over a delay tau grows as

```
sigma^2(tau) = kappa^2 tau,   kappa^2 = S_f / (2 f0^2),   S_f = 2 f0^2 kappa^2
```

which gives the period jitter sqrt(S_f / (2 f0^3)) of section 4 at tau =
1 / f0. The fit is a line in tau over lags of 4 to 12 cycles, past the
memory of the vring pole (a tail ratio of 0.5 a cycle). Its intercept takes
up any timing noise that does not grow with delay, such as the numerical
edge noise, and the quiet run's variance at each lag is subtracted before
the fit, which takes off the numerical wander. Over 300 synthetic records of
1000 edges of white frequency noise these lags gave the least spread of
kappa^2, 17 %. The error quoted is the spread of the fits over four blocks
of each noisy run, over the root of their number. A source held for dt
carries the noise at harmonic k of the carrier with sinc^2(k f0 dt), so the
bench also prints the estimate weighted that way (`held_fraction`).

The scaling sigma^2 = S / (2 dt) is checked on a known case by
`tests/test_ringcheck.py` with the deck `tests/cases/trrandom_rc.spice`: a
`trrandom` current of S = 1e-22 A^2/Hz held for 10 ps into 1 kohm parallel
to 1 pF gives a node variance 0.984 times S R / (4 C) over 2 us in
ngspice-45, where a factor of 2 in the scaling would give 2 or 0.5. The same
test shows that `trrandom` repeats with one `.options seed` and changes with
another. ngspice takes the first seed option it reads, so a seed other than
the header's goes ahead of the header in the deck.

The first run, `make ring-noise-check` on commit 73fc79a (schematic
netlists, typical corner, band 3 and code 390, the 800 MHz setting that the
model bench found on bb39f30), took 78.5 CPU minutes: 1.5 for the ISF
estimate, 0.2 for the noise runs, 15.2 for the quiet run of 400 cycles and
30.6 and 31.0 for the two noisy runs of 800 cycles with seeds 1 and 2. The
table gives its figures.

| Figure | Value |
|---|---|
| Carrier, ISF kick run (15 ps steps) | 801.62 MHz |
| Carrier, quiet transient (10 ps steps) | 802.37 MHz |
| Variance, noisy runs, lags 4 and 12 | 0.0861 and 0.2371 ps^2 |
| Variance, quiet run, lags 4 to 12 | 0.0029 to 0.0067 ps^2 |
| kappa^2, fit to the difference | 1.493e-17 s^2/s, block error 0.216e-17 (14 %) |
| Intercept of the fit | 9836 fs^2 |
| kappa^2 of the quiet run alone | 3.2e-19 s^2/s, 2 % of the noisy one |
| S_f, transient | 19.22 Hz^2/Hz |
| S_f, ring_white of the ISF estimate | 16.83 Hz^2/Hz |
| S_f, ISF estimate weighted by the 10 ps hold | 16.80 Hz^2/Hz (held_fraction 0.998) |
| Transient over estimate | +0.58 dB, block error 0.59 dB |
| Period jitter, white part, transient and estimate | 136 and 128 fs rms |

The run was made again on the resized ring (lvt NMOS, 21 fF of wire a
node) with the bias and DAC before their supply repair, on commit 1fea91a,
whose bench finds its own 800 MHz setting (band 4, code 342). Its folded
devices were still binned by their total width (the note on device
binning). It took 79.6 CPU minutes and gave 16.68 Hz^2/Hz from the
transient against 18.53 Hz^2/Hz from the estimate, -0.46 dB with a block
error of 0.52 dB (kappa^2 1.296e-17 s^2/s, period jitter 127 fs from the
transient).

The third run is on the ring as it stands, with every folded device one
device a finger and the repaired bias and DAC, on commit f3eef38 (band 3,
code 475). It took 79.6 CPU minutes and gave 14.27 Hz^2/Hz from the
transient against 16.94 Hz^2/Hz from the estimate, -0.75 dB with a block
error of 0.53 dB (kappa^2 1.107e-17 s^2/s, period jitter 117 fs from the
transient). `runs/ring-noise-check/figures.txt` and `variance_growth.png`
hold this run. The later change of the release capacitors acts only at
start-up.

The two methods agree within 0.75 dB on all three rings, well inside 3 dB
and about the size of the transient's own statistical error, so
ringnoise.py is left as it was. The
transient confirms the parts of the estimate that the ISF route assumes: the
normalisation of h, the factor of eight nodes, the PMOS noise taken through
vring with h_p0 less h_vring, the bank switches, and the mean of g^2 S_w
over the cycle for cyclostationary sources. The stationary form of section
4, which ignores where in the cycle the devices are noisy, lies 4 to 6 dB
above both. With the transient's figure the ring's white L(1 MHz) is
-110.2 dBc/Hz and the figure of merit with 1.59 mW in the ring is
-166.2 dBc/Hz, against -166.8 dBc/Hz from the estimate (the design review,
DR-21).

Both methods take each device's white density from `.noise` at the same 32
bias points, so neither checks the kit's thermal noise model or the bias
points themselves. A transient with sources driven from each device's own
instantaneous gm, or a periodic noise analysis in another simulator, would
be needed for that. The quiet run's variance does not grow as a random walk.
It rises to 0.0067 ps^2 by lag 9 and then falls, a deterministic wander of
about 80 fs that is subtracted lag by lag, and which moves the result by
about 0.1 dB.

The bench finds its setting as the model bench does, from the two rounds
of sweeps that `find_operating_points` makes for 800 MHz, so it follows the
ring, the bias and the DAC. A band and code given on its command line take
the place of that search. The ISF run refuses a setting that does not run
within -0.25 to +2 % of 800 MHz.

The run's length and step were chosen from short runs of the noisy deck
with the header of the model bench run on bb39f30. 30 ns took 94 s of CPU
with the sources held for 5 ps and 56 s with 10 ps, so a 10 ps hold was
taken, whose sinc^2 weighting lowers the estimate by 0.2 % at this setting.
A fit over lags up to a tenth of the record, as first written, gave kappa^2
a spread of 35 % and a bias of -15 % over 200 synthetic records of 800
edges, against 17 % and -3 % for lags 4 to 12 over 300 records of 1000
edges, so the fit takes lags 4 to 12 and two noisy runs.
