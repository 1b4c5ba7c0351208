# Thermal noise of the kit resistors in the noise decks

## 1. Design

The body of SKY130's res_xhigh_po depends on its own voltage, so ngspice
evaluates it as a behavioural element and `.noise` gives it no thermal noise.
Only its two contact heads (about 110 ohm each at W = 0.35 um) are plain
resistors and noisy. In the models that signoff loads, res_high_po is a
plain resistor and carries its own 4kT/R. Every figure of the noise estimate
is an estimate from simulated sensitivities and device noise, and it
includes the thermal noise of every kit resistor.

`mikstrobeclock/resistornoise.py` adds the missing noise to a noise deck.
The kit device stays in the deck, so the operating point, the transfer and
the parasitic capacitance are the kit's. For each kit resistor that the deck
places, the steps are:

1. An operating-point run of the noise deck itself gives the voltages at the
   resistor's three terminals.
2. A second run holds a copy of the kit device at those voltages, at the
   corner's models and temperature, and reads its small-signal resistance R
   at 1 Hz and the short-circuit noise current S_kit that ngspice gives it.
3. A linear resistor of 4kT/(4kT/R - S_kit) ohm, shorted by a zero-volt
   source, is placed in the cell beside the kit device, and a
   current-controlled source with a gain of 1 drives its noise current
   across the kit device's two ends. Controlled sources are noiseless, and the
   stand-in carries no current at the operating point, so only the noise
   changes.

For res_xhigh_po the stand-in is R within the share of the heads (0.9 % for
R1, under 0.01 % for the filter resistors). A device that ngspice already
gives 4kT/R within 1 % gets no stand-in, and one that it gives more than
4kT/R stops the run. The stand-in sits inside the cell, so ngspice names its
noise under the cell's instance (for example `onoise_r.xbias.rthermal_xrf`)
and the current-noise deck counts it in the bias or DAC group.

The model bench calls the function for the three kinds of noise deck: the
bias and DAC deck, the ring's node deck and the edge holds. Only the first
places kit resistors. The ring deck holds dco_core alone and the edge holds
copy transistors and the receiver, so these two decks are left unchanged and
cost no further run. The transient decks keep the kit devices as they are.
The bench prints on its log the resistors of each deck with their values.

## 2. Values at the three corners

The table gives the kit resistors of the bias and DAC deck at the 800 MHz
operating point of each corner. Every res_xhigh_po got a stand-in, and the
one at R1 is 0.9 % above its R because the kit's heads are noisy. R3 got
none, because the kit gives it 1.000 of 4kT/R.

| Resistor | Kit device | Typical | Slow | Fast |
|---|---|---:|---:|---:|
| R1 (bias) | res_xhigh_po, 2.85 x 14.7 um | 10.57 kOhm | 12.13 kOhm | 8.98 kOhm |
| R3 (bias) | res_high_po, 1 x 1300 um | 422.7 kOhm | 505.2 kOhm | 353.9 kOhm |
| RF (bias) | res_xhigh_po, 0.35 x 2700 um | 19.90 MOhm | 22.89 MOhm | 16.92 MOhm |
| RB (dac) | res_xhigh_po, 0.35 x 1360 um | 10.03 MOhm | 11.53 MOhm | 8.52 MOhm |
| RS (dac) | res_xhigh_po, 0.35 x 910 um | 6.71 MOhm | 7.72 MOhm | 5.70 MOhm |

The values come from the model bench runs of commit b4400d4 (schematic),
whose run folders keep both runs as `resistor_op` and `resistor_probe`
under `model/current`.

## 3. Checks

`tests/test_resistornoise.py` runs ngspice with the tt models from the kit
on a cell fed by a current source. In one case the cell holds a
res_xhigh_po (0.35 x 100 um) and a res_high_po (1 x 100 um) in series, and
in the other RF's device (0.35 x 2700 um) alone. Without stand-ins the
output noise of the pair is under 10 % of 4kTR, with R from the operating
point. With the stand-ins that `resistor_noise` places, it is 4kTR within
1 % at -40, 27 and 125 C, and only the res_xhigh_po gets a stand-in.
Further tests hold the conversion to known answers (a kit share of a quarter leaves a
stand-in of 4R/3, and the kelvin scale at 125 C), refuse a missing, garbled
or non-finite value in either run's log, and check the walk through the
cell hierarchy and the placement of the stand-in lines. Slips planted in a
scratch copy each made tests fail: a stand-in of twice its value, kT taken
at 27 C whatever the corner, and a gain of 2 in the controlled source. The
first form of the ngspice checks passed with the doubled stand-in, because
pytest.approx adds an absolute tolerance of 1e-12 that swallows densities
near 1e-13 V^2/Hz, so every relative check now sets abs=0.

The note on the DCO current noise (section 4) measured the same sources once
by hand with every xhigh_po replaced by a linear resistor. The stand-ins give
the same densities at typical within 1 %: bias 35.4, 0.303 and 3.31e-3
Hz^2/Hz at 10 kHz, 100 kHz and 1 MHz against 35.5, 0.30 and 3.3e-3, and DAC
943, 110 and 43.3 against 944, 109 and 43.6.

## 4. Effect on the estimate

The model bench at typical (commit ad2143d, schematic) against the same
bench before the change (commit 7d1bc59):

| Figure | Without the resistors' noise | With it |
|---|---:|---:|
| Bias source, L(1 MHz) (dBc/Hz) | -157.5 | -147.8 |
| DAC source, L(1 MHz) (dBc/Hz) | -106.65 | -106.64 |
| rj_part_ps_bias (ps) | 0.014 | 0.064 |
| rj_part_ps_dac (ps) | 2.104 | 2.121 |
| rj_ps (ps) | 4.140 | 4.167 |

The filters hold the resistors' noise well below the ring's own, as the note
on the DCO current noise expected. The change matters for the bias_filter
fault, whose effect is RF's own noise (section 5).

## 5. Bias filter left out

The planted fault `tests/faults/bias_filter.patch` leaves out the bias
output filter's capacitor CF. Before this change the model gave 4.25 ps at
typical with it (4.14 ps clean), because the DAC's own gate-line filters
hold back the core's noise, and the fault's real effect, RF's own noise on
an unfiltered vbp, was silent. The table compares the model bench at
typical on a patched copy of commit ad2143d (netlists made again) with the
clean bench on the same commit. Both are schematic runs.

| Figure | Clean | CF left out |
|---|---:|---:|
| Bias source, L(1 MHz) (dBc/Hz) | -147.8 | -112.5 |
| rj_ps (ps, limit 12) | 4.167 | 33.07 |
| rj_part_ps_bias (ps) | 0.064 | 28.53 |
| rj_part_ps_ring_flicker (ps) | 2.663 | 14.03 |
| rj_sigma_ps (ps) | 4.31 | 36.24 |
| jtf_bw_mhz (MHz, 0.5 to 2) | 0.987 to 1.047 | 0.114 to 0.124 |
| lock_time_us (us, limit 15) | 12.42 | 34.16 |

The random-jitter run held lock. The detector sigma grew ninefold, so the
bang-bang loop's bandwidth fell to an eighth and the ring's flicker, which
the loop no longer tracks, grew as well. The fault is caught by
rj_integrated, and also fails jtf_bandwidth and lock_time.

The same check at slow and fast, on a patched copy of commit 3d21416, is
given below. The clean figures are those of the
model-noise note, section 4.

| Figure | Slow, clean | Slow, CF left out | Fast, clean | Fast, CF left out |
|---|---:|---:|---:|---:|
| Bias source, L(1 MHz) (dBc/Hz) | -149.9 | -114.8 | -147.4 | -111.9 |
| rj_ps (ps, limit 12) | 4.584 | 16.88 | 3.615 | 38.64 |
| rj_part_ps_bias (ps) | 0.055 | 10.83 | 0.060 | 34.94 |
| jtf_bw_mhz (MHz, 0.5 to 2) | 0.839 to 0.906 | 0.320 to 0.324 | 1.194 to 1.323 | 0.101 to 0.104 |
| lock_time_us (us, limit 15) | 12.42 | 16.26 | 12.42 | none, 4 of 120 runs failed |

The fault therefore fails rj_integrated at all three corners where signoff
reruns it. The base_bypass
fault, which was aimed at the same row while this one escaped, was removed,
so the model's row has one fault.

The commands were:

    rsync -a --exclude build --exclude .git ./ build/faultcopy/
    cd build/faultcopy && patch -p1 < ../../tests/faults/bias_filter.patch
    mkdir -p build && ln -s ../../venv build/venv && make netlists
    signoff sim signoff/mikstrobeclock.toml model --corner typical -j 1 --out build/sim-fault
