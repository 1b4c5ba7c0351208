# outbuf-duty-top-band.md  Divider clock duty at the top band

## 1. Failure

The dco bench gave a divider clock duty of 54.12 % at band 0, code 1023
(1029 MHz) at the typical corner, against the row limit of 47 to 53 % (run
`signoff sim signoff/mikstrobeclock.toml dco --corner typical`, schematic,
outbuf as in `doc/notes/outbuf-level-restorer.md`). The other three settings
gave 49.02 to 50.75 %.

## 2. Cause

The level restorer is not the cause. The figure comes from a fault in the
ngspice-45 `meas ... when` statement with a `td` (or `from`) bound, which the
bench uses to find the first rising edge of divclk after 7 ns.

At this setting divclk rises through half supply at 7.0045 ns, 4.5 ps after
the bound. The saved samples around it are 0.07 V at 6.978 ns, 0.85 V at
7.003 ns and 1.61 V at 7.024 ns. The bench's log gives `dr_0_1023` =
6.933 ns, a time at which divclk sits at 0 V and is before the bound itself.
The fall (7.497 ns) and the next rise (7.976 ns) are found correctly, so the
high time is stretched by 71 ps and the duty reads 54.12 % instead of 50.75 %.

The fault was reproduced without a circuit. A transient vector with the
samples (0.975 ns, 0 V), (1.0025 ns, 0.8 V) and (1.025 ns, 1.6 V) around a
first rise, and a second rise at 2.01 ns, was loaded from a raw file and
measured with `when v(x)=0.9`. The true first crossing is at 1.0053 ns. The
table gives the result for each bound.

| Bound | rise=1 (ns) | rise=2 (ns) |
|---|---|---|
| td = 0.9n or 0.975n | 1.0053 | 2.010 |
| td = 0.98n, 1n or 1.0025n | 0.9375 | 2.010 |
| from = 0.98n | 0.9375 | 2.010 |
| td = 1.003n or 1.005n | 2.010 | no value |
| td = 1.006n | 2.010 | no value |

There are two faulty windows. A bound in the sample interval just before the
one that holds the crossing gives a false time ahead of the bound, which is
the case in the bench. A bound inside the crossing interval but ahead of the
crossing skips that crossing, and the count then starts one edge late, so a
duty taken from `rise=1` and `rise=2` spans two periods. At a 25 ps step the
two windows together span about 30 ps, so near 1 GHz about one setting in 30
is hit. The frequency points use the same form on clk0 (`ta_`, `rise=1
td=7n`), so in the first window a frequency can be wrong by the same 70 ps
over three periods (about 2 % at 1 GHz) without any sign in the log.

## 3. Duty over several cycles

A short deck was cut from the bench's own deck (same cells, options, 25 ps
step, ring preset and 7 ns start) with the four duty settings only, and the
duty was measured over the first four divclk cycles after 7 ns. The first
cycle reproduces the bench's figure exactly at every setting. The table gives
the duty of each cycle (schematic, outbuf unchanged).

| Corner | Setting | f (MHz) | Cycle 1 (%) | Cycle 2 (%) | Cycle 3 (%) | Cycle 4 (%) |
|---|---|---|---|---|---|---|
| typical | band 0, code 1023 | 1029.3 | 54.12 | 50.77 | 50.75 | 50.77 |
| typical | band 0, code 0 | 929.1 | 50.75 | 50.78 | 50.75 | 50.77 |
| typical | band 31, code 0 | 298.9 | 49.02 | 49.03 | 49.06 | |
| typical | band 31, code 1023 | 348.1 | 49.08 | 49.09 | 49.08 | 49.09 |
| slow | band 0, code 1023 | 869.4 | 51.42 | 51.40 | 51.42 | 51.40 |
| slow | band 0, code 0 | 788.0 | 50.86 | 50.82 | 50.84 | 50.82 |
| slow | band 31, code 0 | 251.8 | 48.82 | 48.78 | 48.74 | |
| slow | band 31, code 1023 | 294.7 | 48.72 | 48.78 | 48.69 | |
| fast | band 0, code 1023 | 1269.7 | 50.38 | 50.58 | 50.59 | 50.54 |
| fast | band 0, code 0 | 1146.5 | 50.27 | 50.26 | 50.27 | 50.26 |
| fast | band 31, code 0 | 391.2 | 49.18 | 49.19 | 49.18 | 49.19 |
| fast | band 31, code 1023 | 444.5 | 49.37 | 49.24 | 49.32 | 49.37 |

The crossings read directly from the saved divclk waveform at typical, band 0,
code 1023 (rise 7.0045 ns, fall 7.4974 ns, rise 7.9757 ns) give 50.75 % for
the first cycle as well. With a 5 ps step and reltol = 1e-4 the same setting
gives 50.87 to 50.90 % over four cycles (1033.3 MHz), so the bench's looser
tolerances are not behind the figure either. The true duty is 48.7 to 51.4 %
over all twelve cases, so the restorer's rise and fall delays do part with
frequency, by about 1.7 points from band 31 to band 0 at typical, but stay
inside the row.

## 4. Bench figures

The table gives the dco bench at each corner with the cell unchanged (runs
`signoff sim signoff/mikstrobeclock.toml dco --corner NAME`, schematic). At
slow and fast the bench's duties equal the first cycle in section 3. In the
typical and fast logs no crossing other than `dr_0_1023` came out ahead of
its bound (the slow log was not kept).

| Corner | f_low (MHz) | f_high (MHz) | Overlap (%) | Divider clock duty (%) | Row |
|---|---|---|---|---|---|
| typical | 298.93 | 1029.3 | 5.30 | 49.02 to 54.12 | missed |
| slow | 251.79 | 869.4 | 5.51 | 48.72 to 51.42 | met |
| fast | 391.2 | 1269.7 | 5.13 | 49.18 to 50.38 | met |

The outbuf bench gives 49.63 to 50.42 % and at most 56.9 ps at typical,
50.16 to 51.46 % and at most 72.0 ps at slow, and 49.52 to 50.05 % and at most
47.3 ps at fast (runs `signoff sim signoff/mikstrobeclock.toml outbuf`,
schematic), so the outbuf rows are met.

## 5. Attempts

No change was made to `xschem/outbuf.sch`. Any resize moves divclk against
the 7 ns bound and so would clear the row at this setting, but only by moving
the edge out of the faulty window, while the duty itself would not improve.
Such a change could land another edge in the window at another corner or
after the DAC is redesigned, so none was tried.

The row stays missed at typical with 54.12 %. It can be met by a change to the
bench's measurement in `mikstrobeclock/dcosweep.py`. Taking the crossings
from the saved waveform in Python, or failing the run when a measured
crossing lies ahead of its bound or a period differs from its neighbours,
avoids both windows. Moving to `rise=2` avoids only the first.
