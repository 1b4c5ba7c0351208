# DAC transfer sweep: convergence and CPU

## 1. Cause

The dac bench sweeps the code over 1,024 points with `dc vcode 0 1023 1`.
Under the HSPICE compatibility mode (`ngbehavior=hsa`, set by signoff's
start-up file for decks and by the project's own start-up file for command
benches) ngspice 45 solves every point of a DC sweep as a new operating
point. It starts each point from the devices' initial junction voltages
and uses the previous point only as the first guess of the node voltages.
Without the mode it runs Newton from the previous point and falls back to
an operating-point search only when that fails. So no order or pacing of
the code lines can help, because no point is solved from the one before.
The circuit is not at fault.

A sweep of a source that drives only a 1 kOhm load, beside a diode, shows
it. It took 9 Newton iterations a point under the mode, which is the count
of the circuit's own operating point, and 2.6 without. In the dac bench
such an operating point took 23 to 42 iterations a point on average over
short stretches of codes. At 28 points at typical it ran out of its 100
iterations and went to dynamic gmin stepping (9 points at slow, 76 at
fast).

With an event-driven (XSPICE) instance anywhere in the circuit, ngspice
takes its mixed-mode sweep instead. That path solves the first point as an
operating point, runs Newton from the previous point at every later one,
and repeats the operating point only where Newton fails or an event output
changes.

## 2. Change

Both DAC transfer sweeps now pass ready to a logic input through an
`adc_bridge`, as the loop deck does: the cell bench (benches/cells/dac.spice)
and the model bench's transfer deck (`loopnoise.transfer_deck`). The bridge
loads nothing, and its output does not change during the sweep, so every
point after the first is solved from the one before. The DAC cell, the
code decoding and every tolerance are unchanged.

## 3. Results

The first table gives one ngspice run of each deck, on copies of the
signoff run folders' decks with signoff's start-up file (schematic, commit
65872f5 for the old deck and 07a88a0 for the new one, `rusage` after the
sweep). The machine ran other jobs at a load of 9 to 12 on its 8 cores, so
CPU seconds carry about 20 % of spread.

| Deck | Corner | Old: iterations, gmin steppings, CPU | New: iterations, gmin steppings, CPU |
|---|---|---|---|
| dac bench | typical | 32,083, 28, 35.1 s | 8,884, 1 (first point), 14.1 s |
| dac bench | slow | 22,747, 9, 35.8 s | 8,736, 0, 9.9 s |
| dac bench | fast | 50,694, 76, 54.2 s | 10,132, 0, 11.5 s |
| model transfer | typical | 22,149, 0, 30.7 s | 8,718, 0, 11.5 s |

The next table compares the current at every code between the two decks of
the first table, and gives the DNL figures that the deck prints.

| Corner | Largest difference | DNL, old deck (LSB) | DNL, new deck (LSB) |
|---|---|---|---|
| typical | 5.8e-7 of the current, code 0 | -0.00599911 / +0.00598306 | -0.00599621 / +0.00302949 |
| slow | 4.5e-7, code 381 | -0.0179923 / +0.00791942 | -0.0179924 / +0.00791946 |
| fast | 5.4e-7, code 1 | -0.0044677 / +0.0049868 | -0.00417462 / +0.00227987 |
| typical, sample 10 | 6.1e-7, code 14 | -0.363143 / +0.0295183 | -0.363143 / +0.0265957 |
| model, typical | 3.2e-11, code 1009 | | |

No code differs by more than 1e-6. The DNL figures at typical and fast are
not equal to their printed digits, for the reason given in section 4. In
the 30 mismatch samples at typical, the row's figure (worst of the samples'
smallest DNL) stays -0.363143 LSB at sample 10, and no sample's DNL minimum
moves by more than 1.6e-5 LSB (sample 13).

The whole bench was timed with `/usr/bin/time -v signoff sim
signoff/mikstrobeclock.toml dac --corner typical --out build/sim-dac`,
which runs the nominal deck and the 30 samples (31 runs).

| Bench | Before (CPU) | After (CPU) | Commit after |
|---|---:|---:|---|
| dac, 31 runs | 1,500 s (25.0 min) | 434 s (7.2 min) | 07a88a0 |
| dactoggle | 219 s (3.6 min) | 105 s (1.7 min) | 40f8b95 |
| model | 467 s (7.8 min) | 468 s (7.8 min) | 07a88a0 |
| model, slow | 498 s (8.3 min) | 448 s (7.5 min) | 07a88a0 |
| model, fast | | 504 s (8.4 min) | 07a88a0 |

The model bench's DAC transfer saves about 19 s of CPU at typical, which is
below the spread of a loaded run of the whole bench (about 15 %).

## 4. The code-0 point and the printed DNL

The largest DNL at typical comes from the first step, code 0 to code 1. The
old sweep solves code 0 with dynamic gmin stepping from scratch, and lands
0.70 nA (5.8e-7) below the value that the sweep reaches when it comes down
from code 1 (`dc vcode 3 0 -1` gives 1.2077777 mA at code 0, the operating
point 1.2077770 mA). The two solutions differ by 0.2 uV on vring and by at
most 13 nV on the bias lines, and each path gives the same value again with
reltol = 1e-6, vntol = 1e-9 and abstol = 1e-14. Both meet the tolerances,
since 0.2 uV is below reltol times vring even at reltol = 1e-6, so the
solution at code 0 is only defined to about that. The 0.70 nA is 0.003 LSB,
which is the whole change of the largest DNL from +0.00598 to +0.00303. At
fast, the old sweep's 76 gmin steppings move single codes by up to 5e-7 in
the same way.

The DNL figures of a noiseless run therefore carry about 0.003 LSB of
numerical error. The results table of the DAC design note (typical
-0.006 / +0.003, fast -0.004 / +0.002) agrees with the new deck to its three
decimals. At slow both decks read +0.008, against +0.009 in that table.

## 5. Dithering bench

The dactoggle bench ran five 820 ns transients at a step of at most 100 ps
and averaged the last five 40 ns periods. A per-period average over one such
run (carry 511 at typical and slow, carry 527 at slow) agreed with the last
five periods within 1e-4 LSB from the second period on, so 400 ns of each
run repeated the same period. The average is now taken over five periods from 220 ns, at the same
phase of the toggle, in a 420 ns run. The step is left at 100 ps, because it
sets the figure's resolution of 0.002 LSB. At typical and at slow the five
carry errors are unchanged to their printed digits (worst 0.0204286 LSB at
515/516 at typical, -0.0637746 LSB at 511/512 at slow). The table of the
DAC design note held older figures at slow and fast and at 512/513, and now
gives the runs of commit 40f8b95.

## 6. Model bench

The model's jitter-transfer figures are sensitive to the smallest change of
its inputs. The new transfer moves the DCO tables by 2.3e-11 and the DAC and
bias frequency-noise densities by 2e-9, and the N = 12 run then reads
0.946444 MHz and 0.6655 dB instead of 0.942725 MHz and 0.6385 dB. The old
inputs give the old figures again, to all digits, so the model itself is
repeatable and the change is the spread of the estimate. The model bench at
typical now prints rj_ps = 4.319 (4.316 before), jtf_bw_mhz 0.9464, 0.9424
and 0.9376 (0.9427, 0.9523 and 0.9443) and jtf_peaking_db 0.665, 0.552 and
0.584 (0.638, 0.583 and 0.613). The lock time stays 13.980 us.

At slow the same change moves the figures further (`signoff sim
signoff/mikstrobeclock.toml model --corner slow`, commit 65872f5 against
07a88a0). The lock time goes from 15.280 to 15.100 us, still above its
15 us, rj_ps from 4.536 to 4.574, jtf_bw_mhz from 0.8442, 0.8880 and 0.9206
to 0.8412, 0.8731 and 0.8670, and jtf_peaking_db from 0.526, 0.658 and
0.602 to 0.569, 0.634 and 0.429. Every row that was met is still met. This
one perturbation moved a jitter-transfer figure by up to 6 % in bandwidth
and 0.17 dB in peaking, and the lock time by 0.18 us, so the model's figures
of one fixed seed carry at least that much spread.

At fast only the new transfer was run (commit 07a88a0): rj_ps 3.568,
jtf_bw_mhz 1.2760, 1.3453 and 1.3248, jtf_peaking_db 0.573, 0.447 and 0.583,
lock time 12.600 us. The last CI run, whose typical and slow figures the old
transfer above reproduces to all digits, gave 3.552 ps, 1.244, 1.353 and
1.283 MHz, 0.633 dB at worst and 12.60 us.

## 7. Attempts

- Nodesets on 15 nodes that do not depend on the code (seven nodes of the
  bias cell, and nd, vbb, vgs, vspan, vbase, release, bypass and ready of
  the DAC), at their typical values: 44 gmin steppings and 65 s, worse than
  none. It was not pursued, since every point stays a new operating point.
- The code lines were not reordered or paced, since no point starts from the
  previous one under the mode.

## 8. Open items

- The bbpd, refbuf and bias decks and the detector trip sweeps in
  `loopnoise` also run DC sweeps (2,400, 3,600, 34 and about 100 points)
  and pay the same per-point operating point. They were not changed.
- In the bbpd deck the same bridge on the static comparator's output cut
  the trip sweep at typical from 68,105 to 4,866 iterations (20.2 to 1.6 s)
  with the same trip level to seven digits. The bridge stays in the deck's
  transients too, though, where an event-driven instance changes ngspice's
  step control, and the aligned resolve time moved from 640.47 to 549.38 ps
  and the path skew from 43.356 to 43.363 ps (`signoff sim ... bbpd --corner
  typical`). The change was dropped, because the deck's sweep is about a
  minute of CPU in CI and its transient figures are the bbpd rows.
- One of four runs of the old circuit at typical (the same netlist with a
  different control section) gave currents up to 6e-7 apart from the other
  three. It was not reproduced, and its cause is not known.

## 9. Tolerance of the sweep

The crossing run on commit f3eef38 read a DNL of -1.68 LSB with the DAC not
monotonic at ff, 1.89 V, -40 C with high passives, and -0.61 LSB at ss,
1.71 V, 125 C with low passives. Code 2 read 1.8 LSB above its neighbours.
Under the mixed-mode sweep that point was solved again as an operating
point, and the default reltol of 1e-3 allows 0.9 uA on 923 uA, five LSB of
0.18 uA. The same deck without the compatibility mode read -0.02 LSB, and
with `reltol=1e-6 abstol=1e-13 vntol=1e-7` -0.0013 LSB in the same 9 s of
CPU. Both DAC sweeps (the cell bench and the model bench's transfer deck)
now carry those tolerances. At fast the mismatch samples then read -0.386
to -0.025 LSB (`signoff sim ... dac --corner fast`, commit de47945). The
note of section 8 on the unexplained spread of 6e-7 between runs is likely
the same effect.
