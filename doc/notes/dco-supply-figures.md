# DCO supply figures and the range under mismatch

## 1. Supply measurement

The dco bench measures the DCO's supply sensitivity after its sweep, at the
setting that `supply.setting_for` takes for 800 MHz from the sweep's band
ends. That is the band whose code span puts 800 MHz nearest mid-span, with
the code interpolated on a straight line between the band's two ends. The
DCO level is the sweep's own (`dco_level`, bias, DAC, ring, buffers, div2
and the 100 fF clock loads), with every band and code line held by a DC
source.

Four transients of 141 ns are run, two at a time, each from its own
operating point. The steps have a 1 ns edge and start at 40 ns.

| Run | vdda | vddd |
|---|---|---|
| flat | vdd | vdd |
| vdda_step | vdd, then vdd + 10 mV at 40 ns | vdd |
| vdda_high | vdd + 10 mV | vdd |
| vddd_step | vdd | vdd, then vdd + 10 mV at 40 ns |

Each run is read over two windows, 10 to 38 ns (before the step) and 60 to
140 ns (20 to 100 ns after it). A window gives the time of clk0's second
rising crossing of vddd/2 after its start, that of the last but one before
its end, the whole cycles between them and the mean delay of clk0's rises
from the rise of p0 before each of them. p0's reference level is the middle
of its swing over the window. ngspice 45 keeps a `meas` result to seven
significant digits, which is 0.1 ps at 140 ns, so the window's span and each
delay are read as trig-targ differences, which keep 0.01 ps and 0.1 fs.
After the vddd step, clk0's threshold is (vdd + 10 mV)/2. The figures are
taken against the flat run in the same window, so the frequency error of the
time grid, which is the same in both runs, drops out.

| Figure | From | Unit |
|---|---|---|
| `supply_fast_ppm_per_mv` | vdda_step against flat, 20 to 100 ns after the step | ppm of frequency per mV |
| `supply_settled_ppm_per_mv` | vdda_high against flat, same window | ppm of frequency per mV |
| `vddd_delay_ps_per_mv` | clk0 delay from p0, vddd_step against flat, same window | ps per mV, positive when the delay grows |

Every figure is signed. Before the step the step runs must match the flat
run within 0.5 ppm/mV of frequency and 0.01 ps/mV of delay, or the bench
fails. The bench's log also carries the settled run's reading before the
step window and the frequency change that the vddd step causes through the
buffers' input load on the ring.

## 2. Resolution

A figure of 1 ppm/mV is 10 ppm of frequency over the 10 mV step, that is 0.8
ps over the 80 ns window. The resolution was shown with runs whose steps
keep their PWL breakpoints but have no height, so that the time grid parts
from the flat run's at the step exactly as it does under a real step. The
figures are then scaled per mV of 10 mV as before.

The next table gives the fast figure of such a run at typical for three
settings of the transient and two forms of the reads. The first three rows
are runs of the supply decks written by `supply_deck` at band 3 code 390
(typical, schematic, the code of commit da7cd4a with OPTIONS and MAX_STEP_PS
replaced as listed), which still read times rounded to seven digits. The
last two rows are runs of the committed setting at band 3 code 402, before
and after the trig-targ reads.

| reltol, vntol, abstol | Maximum step | Reads | Fast figure, zero step | CPU a run |
|---|---|---|---|---|
| 2e-3, 1e-4, 1e-10 (the sweep's) | 25 ps | rounded | -0.486 ppm/mV | 27 s |
| 5e-4, 1e-5, 1e-11 | 10 ps | rounded | -0.171 ppm/mV | 51 s |
| 1e-4, 1e-6, 1e-12 | 5 ps | rounded | -0.013 ppm/mV | 103 s |
| 5e-4, 1e-5, 1e-11 (committed) | 10 ps | rounded, commit 1372a28 | -0.039 ppm/mV | 53 s |
| 5e-4, 1e-5, 1e-11 (committed) | 10 ps | trig-targ, commit 1a58a3b | 0.066 ppm/mV | 59 s |

The last two rows come from

    signoff sim signoff/mikstrobeclock.toml supplyzero --corner typical --out build/sim-supplyzero-typical

on the schematic. The run of 1a58a3b read 0.00010 ps/mV of delay for the
vddd run and took 176.9 s of CPU for its three runs. The sweep's own setting
sits at the bound with no margin, so the committed setting is the middle
one. All options keep `klu method=trap xtrtol=7`. The old reads rounded each
end of a window by up to 0.05 ps, which could move a figure by up to 0.26
ppm/mV, and the two runs of the committed setting differ by 0.1 ppm/mV.

With a 10 mV step the middle setting read 83.96 ppm/mV fast, 265.95 ppm/mV
settled and -0.19997 ps/mV of delay at band 3 code 390, and the tightest
read 84.09, 266.10 and -0.20002. The two settings agree within 0.2 ppm/mV.

## 3. Supply figures

The next table gives the figures that the dco bench printed at each corner,
on the schematic netlists, from

    signoff sim signoff/mikstrobeclock.toml dco --corner CORNER --out build/sim-dco2-CORNER

on commit f2c2633 (typical on 1a58a3b, which differs in a comment of the
configuration only). The last column is the ring's own frequency change
under the vddd step, from the bench's log.

| Corner | Setting | Frequency | Fast | Settled | vddd delay | Ring under the vddd step |
|---|---|---|---|---|---|---|
| typical | band 3, code 402 | 803.164 MHz | 84.14 ppm/mV | 265.89 ppm/mV | -0.2002 ps/mV | -25.60 ppm/mV |
| slow | band 0, code 596 | 805.217 MHz | 110.05 ppm/mV | 241.59 ppm/mV | -0.2462 ps/mV | -26.79 ppm/mV |
| fast | band 8, code 409 | 802.340 MHz | 83.14 ppm/mV | 286.07 ppm/mV | -0.1454 ps/mV | -18.24 ppm/mV |

The typical figures confirm the design review's DR-20 (85 ppm/mV within 100
ns and about 250 ppm/mV settled). Every figure is far above the repair
plan's targets of 3 and 30 ppm/mV, and the fast part is largest at slow,
where the setting is band 0. The settled run read 265.87, 241.17 and 285.73
ppm/mV in the window before the step, within 0.5 ppm/mV of the figures, so
the runs from their own operating points start settled. The vddd step moves
the ring as well as the buffer delay, because the buffers' input capacitance
loads the ring nodes. That part is not a printed figure.

The first runs, with times rounded to seven digits (commit da7cd4a at
typical, 56e27f9 at slow and fast), read 84.02, 110.12 and 83.21 ppm/mV
fast, 265.76, 241.61 and 286.12 ppm/mV settled and -0.2004, -0.2473 and
-0.1452 ps/mV, all within 0.13 ppm/mV and 0.0011 ps/mV of the table.

The supply frequency lies 2 to 5 MHz above 800 MHz, because the code is
interpolated on a straight line between the band's ends and because the
sweep reads at looser options. At band 3 code 390 at typical the sweep's
options read 800.36 MHz where the tightest read 802.32 MHz, so the sweep
reads the DCO about 0.24 % below the tightest setting.

## 4. Range under mismatch

The dcorange bench runs band 31 at code 0 and then band 0 at code 1023 in
one deck with the sweep's reads and options. The bottom's period bounds the
top's early stop. Without mismatch at slow it reads 831.29 and 247.00 MHz,
the dco bench's f_high_mhz and f_low_mhz (`--samples 0`, commit 1372a28,
0.15 CPU minutes). The next table gives the 10 fixed-seed samples (seeds 1
to 10) of

    signoff sim -j 1 signoff/mikstrobeclock.toml dcorange --corner CORNER --samples 10 --out build/sim-dcorange-CORNER

on commit 56e27f9, schematic, with the sample standard deviation that
signoff uses.

| Corner | Figure | Mean | Sigma | Mean less 3 sigma | Mean plus 3 sigma | Limit |
|---|---|---|---|---|---|---|
| slow | range_top_mhz | 825.47 MHz | 17.57 MHz | 772.76 MHz | 878.17 MHz | at least 800, missed |
| slow | range_bottom_mhz | 244.38 MHz | 9.66 MHz | 215.39 MHz | 273.38 MHz | |
| fast | range_top_mhz | 1217.37 MHz | 33.35 MHz | 1117.31 MHz | 1317.43 MHz | |
| fast | range_bottom_mhz | 386.43 MHz | 13.38 MHz | 346.28 MHz | 426.58 MHz | at most 600, met |

The samples at slow read, in seed order, 802.19, 816.51, 811.12, 836.86,
866.02, 834.86, 825.70, 823.36, 818.92 and 819.15 MHz at the top. Seeds 1 to
8 lie 0.9 to 6.0 MHz below the eight samples of the design review, DR-23,
and the bench reads 831.29 MHz without mismatch where DR-23 has 835.1 MHz
from its own deck, so the offset comes from the sweep's read. The sigma (2.1
%) is close to DR-23's 2.4 % from eight samples, and the finding stands. The
top and the bottom of each sample move together (seed 5 is highest at both
corners and both ends, seed 1 lowest), so the error is common to the
currents at both codes.

## 5. CPU

The table gives the CPU time of each run on this machine while other jobs
shared it, from `/usr/bin/time` and, for the supply runs, from the line that
the dco bench prints on its log (runs of section 3).

| Run | typical | slow | fast |
|---|---|---|---|
| dco bench, whole | 7.9 min | 7.0 min | 8.7 min |
| of which the supply runs | 4.1 min | 3.3 min | 4.0 min |
| dcorange, 10 samples | | 1.5 min | 1.7 min |

The supply runs add about 2 minutes of wall time to the dco bench at each
corner, and run two ngspice processes at once.

## 6. Attempts and open items

- The sweep's options (reltol 2e-3, 25 ps) read -0.49 ppm/mV with a zero
  step, within the 0.5 ppm/mV bound but with no margin. They were replaced
  by the middle setting of section 2.
- The first reads took each crossing time from `meas`, which ngspice 45
  rounds to seven digits (0.1 ps at 140 ns), and `NGSPICE_MEAS_PRECISION`
  does not change that. The span and the delays are now trig-targ
  differences, and the figures moved by at most 0.13 ppm/mV (section 3).
- The first run of the dcorange bench at slow ran its ten samples side by
  side, since `signoff sim` runs samples in parallel by default. Its figures
  were the same as those of section 4. The recorded runs use `-j 1`.
- The resolution was shown at typical only. The zero-step bench takes the
  typical corner's setting, so a zero step at slow or fast needs its band
  and code on the command line of `benches/supplystep.py`.
- The range_top_mismatch row misses at slow (772.76 MHz against 800) until
  the bias and DAC are repaired as the plan for the DCO current path sets
  out.
