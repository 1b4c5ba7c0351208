# ring: quadrature spacing under mismatch

## 1. Bench

The ring bench (`benches/cells/ring.spice`) runs the DCO level of
`spice/dco.spice` (bias, DAC, dco_core and the eight outbuf copies) with div2
on the divider clock and 100 fF on each of clk0, clk90, clk180 and clk270.
The band and DAC lines are voltage sources set from two parameters, and vring
and the ring nodes start on a travelling wave so that the ring runs from the
first step.

The band and code for 800 MHz differ by corner and by mismatch sample, so the
deck searches for them. Two 8.5 ns scout runs at code 512 in bands 2 and 6
give the period of each band, the band is taken from a straight line through
the two periods, and the code from a 12 % frequency span over the code range.
The measured run then lasts 18 ns at a 25 ps maximum step. A post script
(`benches/ringpost.py`) takes the rising crossings of vdd/2 on the four clocks
over eight cycles from the first clk0 edge after 6 ns. Each spacing is taken
as a share of its own clk0 period and averaged over the cycles, and
`quad_error_deg` is the largest distance of the four means from 90 degrees.
A phase that rises out of order, twice in one cycle or not at all stops the
script with an error. One run takes about 25 s of CPU.

The search lands within 1 % of 800 MHz. The table gives the setting that it
chose at each corner without mismatch.

| Corner | Band | Code | Frequency (MHz) | vdda power (mW) | vddd power (mW) |
|---|---|---|---|---|---|
| typical | 3 | 446 | 805.6 | 3.53 | 5.16 |
| slow | 0 | 559 | 800.3 | 3.20 | 4.35 |
| fast | 8 | 366 | 796.4 | 4.18 | 6.25 |

The vdda power is that of the bias, the DAC and the ring, and the vddd power
that of the eight buffers and div2. Over the 30 mismatch samples at typical
the search chose bands 1 to 4 and landed at 794.9 to 806.9 MHz.

The worst sample of attempt 29 (section 5) was run again with a 6.25 ps
maximum step and a relative tolerance of 5e-4. It gave 2.430 degrees against
2.396 at the bench's settings.

## 2. Limits

The locked row holds the worst of 30 fixed-seed mismatch samples at the
typical corner to 4 degrees. The project row `quadrature_systematic` holds
the run without mismatch to 0.5 degrees at typical, slow and fast, which is
the systematic share that the error budget allows.

## 3. Failure

With the first output buffer the worst of the 30 samples was 5.31 degrees,
and 7 of the 30 were above 4 degrees (`signoff sim
signoff/mikstrobeclock.toml ring --corner typical --samples 30`). The
spacings had a standard deviation of about 2.1 degrees. Without mismatch the
error was 0.008 degrees.

## 4. Cause

The buffers, not the ring, set the error. In four of the samples the ring's
own spacing was read from the differential zero crossings (p0 - p4, p2 - p6
and their inverses) and compared with the spacing at the buffer outputs. The
table gives the deviations from 90 degrees of the four spacings.

| Sample | Ring nodes (deg) | Buffer outputs (deg) |
|---|---|---|
| 5 | 0.45, -0.27, -0.03, -0.14 | -1.50, -0.39, -3.42, 5.31 |
| 15 | 0.31, -0.28, 0.07, -0.11 | -4.33, 2.28, -1.38, 3.43 |
| 20 | -0.21, 0.38, 0.59, -0.77 | 3.98, 2.36, -4.61, -1.73 |
| 29 | 0.03, 0.70, 0.04, -0.77 | 0.69, 2.07, 2.19, -4.95 |

The kit draws a threshold offset for every device with a standard deviation
that falls with the square root of its area and is multiplied by a factor that
rises at short channels (2.2 for a pfet_01v8 at L = 0.15 against 1.6 at 0.3).
The input pair (2/0.15) thus has about 28 mV, the mirror (1/0.3 and 0.85/0.3)
11 to 12 mV and the first inverter 18 mV (PMOS) and 10 mV (NMOS). A 10 mV
gate offset placed on one device of the clk0 buffer at a time moved its
delay (289 ps) as the table shows.

| Device | Role | Delay change for 10 mV (ps) |
|---|---|---|
| M1 | tail | 1.24 |
| M2 | pair, inp | -0.63 |
| M3 | pair, inn | 1.69 |
| M4 | mirror diode | -2.54 |
| M5 | mirror output | 2.73 |
| M6 | keeper | -0.51 |
| M7 | first inverter, PMOS | -0.48 |
| M8 | first inverter, NMOS | -1.67 |
| M9 | output inverter, PMOS | 0.67 |
| M10 | output inverter, NMOS | -0.08 |

The node `restore` is charged by the pair current, so it moves slowly
through the first inverter's threshold, and every offset in the pair, the
mirror and that inverter turns into several picoseconds of delay. One
degree at 800 MHz is 3.47 ps.

## 5. Attempts

The buffer was sized with a short deck that drives four outbuf copies from
the ring node waveforms of the typical run without mismatch, with 100 fF
loads and mismatch on in the buffers only, over 30 seeds. With the first
buffer it gave a spacing deviation of 2.27 degrees and a worst error of 5.72
degrees, close to the full bench. Duty and power come from the outbuf deck
with the same cell (duty over vring of 0.6, 0.9 and 1.3 V at 600 and 800 MHz,
power of one copy at 0.9 V and 800 MHz). The table gives every size tried in
order, as W/L in um, and a dash means the first size.

| Attempt | Tail M1 | Pair M2, M3 | Mirror M4, M5 | Keeper M6 | Inverter M7, M8 | Deviation (deg) | Worst (deg) | Duty at typical (%) | Power (uW) |
|---|---|---|---|---|---|---|---|---|---|
| first | 2/0.3 | 2/0.15 | 1, 0.85 /0.3 | 0.42/0.5 | 4, 2.3 /0.15 | 2.27 | 5.72 | 49.6 to 50.4 | 560 |
| 1 | - | 2/0.3 | - | - | - | 4.84 | 13.18 | | |
| 2 | - | 4/0.15 | - | - | - | 1.85 | 4.55 | | |
| 3 | 4/0.3 | - | - | - | - | 1.29 | 3.17 | 52.3 to 54.9 | 596 |
| 4 | 4/0.3 | 4/0.15 | - | - | - | 0.96 | 2.43 | 53.1 to 56.8 | 627 |
| 5 | 4/0.3 | - | 2, 1.7 /0.3 | - | - | 1.25 | 3.13 | | |
| 6 | 4/0.3 | 4/0.15 | 2, 1.7 /0.3 | - | - | 0.94 | 2.44 | | |
| 7 | 6/0.3 | - | - | - | - | 1.08 | 2.64 | 53.0 to 57.4 | 618 |
| 8 | 4/0.3 | 3/0.15 | - | - | - | 1.06 | 2.65 | 52.8 to 56.2 | 615 |
| 9 | 6/0.3 | 3/0.15 | 1.5, 1.275 /0.3 | - | - | 0.83 | 2.13 | 52.7 to 55.4 | 666 |
| 10 | 4/0.3 | 4/0.15 | 2, 1.7 /0.3 | 0.84/0.5 | - | 1.09 | 2.72 | 50.4 to 51.2 | 692 |
| 11 | 4/0.3 | 3/0.15 | 2, 1.7 /0.3 | 0.84/0.5 | - | 1.22 | 2.99 | 50.2 to 50.7 | 675 |
| 12 | 4/0.3 | - | 2, 1.7 /0.3 | 0.84/0.5 | - | 1.56 | 3.94 | 48.8 to 49.7 | 652 |
| 13 | 4/0.3 | 4/0.15 | 3, 2.55 /0.45 | 0.84/0.5 | - | 0.96 | 2.52 | 49.9 to 51.0 | 700 |
| 14 | 6/0.3 | 4/0.15 | 2, 1.7 /0.3 | 0.84/0.5 | - | 0.83 | 2.08 | 51.5 to 52.9 | 736 |
| 15 | 6/0.3 | 4/0.15 | 3, 2.55 /0.3 | 1.26/0.5 | - | 0.96 | 2.34 | 50.1 to 50.7 | 791 |
| 16 | 6/0.3 | - | 3, 2.55 /0.45 | 1.26/0.5 | - | 1.23 | 3.01 | 47.6 to 49.0 | 721 |
| 17 | 6/0.3 | 3/0.15 | 3, 2.55 /0.45 | 1.26/0.5 | - | 0.93 | 2.32 | 50.0 to 50.4 | 755 |
| 18 | as 17 | | | | 6, 3.45 /0.2 | 0.95 | 2.50 | 50.7 to 51.6 | 772 |
| 19 | as 17 | | | | 8, 4.6 /0.3 | 1.22 | 3.45 | 52.4 to 54.5 | 800 |
| 20 | as 17 | | 4, 3.4 /0.6 | | 6, 3.45 /0.2 | 0.93 | 2.50 | 50.4 to 51.4 | 782 |
| 21 | as 17 | | | | 2.5, 1.45 /0.15 | 1.24 | 3.10 | 50.6 to 51.4 | 744 |
| 22 | 8/0.3 | 3/0.15 | 4, 3.4 /0.45 | 1.68/0.5 | - | 0.92 | 2.25 | 48.9 to 49.8 | 832 |
| 23 | 6/0.3 | 4/0.15 | 3, 2.55 /0.45 | 1.26/0.5 | - | 0.81 | 2.06 | 50.5 to 51.2 | 779 |
| 24 | 6/0.3 | 3/0.15 | 3, 2.55 /0.6 | 1.26/0.5 | - | 0.88 | 2.23 | 50.3 to 50.9 | 748 |
| 25 | 6/0.3 | 4/0.15 | 3, 2.55 /0.6 | 1.26/0.5 | - | 0.78 | 1.98 | 50.8 to 51.9 | 770 |
| 26 | as 24, M8 2.1/0.15 | | | | | | | 49.8 to 50.3 | 747 |
| 27 | as 24, M5 2.65/0.6 | | | | | 0.90 | 2.29 | 49.8 to 50.4 | 750 |
| 28 | as 25, M5 2.75/0.6 | | | | | | | 50.1 to 50.8 | 774 |
| 29 | as 25, M5 2.85/0.6 | | | | | 0.84 | 2.13 | 49.6 to 50.4 | 776 |
| 30 | as 29, M4 3/0.45, M5 2.85/0.45 | | | | | 0.87 | 2.19 | 49.3 to 50.0 | 785 |

A longer pair (attempt 1) lowers its transconductance for the same current,
so the offsets behind it count for more, and the spread doubled. The tail
current was the strongest lever. It makes `restore` fast enough that an
offset costs fewer picoseconds, and the mirror and keeper must grow with it
to keep the duty centred. A larger first inverter (attempts 18 to 20) matches
better but loads `restore`, and a smaller one (attempt 21) matches worse, so
it stays at its first size. Attempt 25 put the duty at the slow corner at
51.4 to 54.0 %, above the outbuf row. The duty was recentred by the first
inverter's NMOS (attempt 26) or by the mirror ratio (attempts 27 to 29, 50.1
to 52.2 % at slow). The mirror ratio was kept, so that the inverter that
drives the output stage stays at its first size.

In attempt 27 the four sources were switched on one group at a time. The
first inverter gave a deviation of 0.67 degrees, the mirror 0.48, the pair
0.47 and the tail, keeper and output inverter together 0.24. With the
buffers of attempt 27 held free of mismatch, the full bench gave 0.52 degrees
and a worst of 1.36 degrees from the ring, DAC and bias, so the ring's share
is the smaller one and dco_core was left as it is. Its main NMOS stays at the
minimum length for the band-0 speed at the slow corner.

The full bench gave a worst of 2.80 degrees with attempt 27, which left less
than a third of the limit, and 2.40 degrees with attempt 29.

Attempt 29 met the outbuf rows at typical, slow and fast, but at ff, 125 C
and 1.71 V its duty rose to 53.5 % at vring 0.6 V and 800 MHz, where the first
buffer gave 51.0 %. The table gives the duty range over the six outbuf cases
at the two crossings for the changes tried on it.

| Attempt | Change from 29 | ss, -40 C, 1.71 V (%) | ff, 125 C, 1.71 V (%) | Typical (%) |
|---|---|---|---|---|
| first buffer | | 49.8 to 51.5 | 49.8 to 51.0 | 49.6 to 50.4 |
| 29 | | 49.6 to 51.4 | 50.5 to 53.5 | 49.6 to 50.4 |
| a | keeper 0.84/0.5 | 50.8 to 53.5 | 51.2 to 54.5 | 50.6 to 51.7 |
| b | keeper 2/0.5 | 46.9 to 48.4 | 48.8 to 51.8 | 47.7 to 48.5 |
| c | keeper 1.26/1 | | 51.8 to 55.2 | 51.0 to 52.5 |
| d | tail 9/0.45 | | 50.5 to 53.5 | 49.9 to 50.6 |
| e | tail 12/0.6 | | 50.5 to 53.4 | 50.0 to 50.8 |
| 30 | mirror at L = 0.45 | 49.5 to 51.0 | 50.0 to 50.8 | 49.3 to 50.0 |

The mirror's length sets the shift, and at L = 0.45 (attempt 30) the duty
stays within 49.3 to 51.0 % over all five conditions, which is tighter than
the first buffer. In the full bench it gave 2.46 degrees, against 2.40 for
attempt 29.

## 6. Fix

The buffer is built as attempt 30. The table gives the changed devices.

| Device | Before (W/L um) | After (W/L um) |
|---|---|---|
| M1 tail | 2/0.3 | 6/0.3 |
| M2, M3 pair | 2/0.15 | 4/0.15 |
| M4 mirror diode | 1/0.3 | 3/0.45 |
| M5 mirror output | 0.85/0.3 | 2.85/0.45 |
| M6 keeper | 0.42/0.5 | 1.26/0.5 |

The pair stays at the minimum length, because attempt 1 showed that a longer
one doubles the spread. The mirror is at 1.5 times its first length.

## 7. Results

The table gives the ring bench with the new buffer (`signoff sim
signoff/mikstrobeclock.toml ring --corner C`, schematic, with `--samples 30`
at typical for the mismatch run).

| Run | quad_error_deg | Spacings (deg) |
|---|---|---|
| typical, 30 samples | 0.43 to 2.46 (sample 5) | 87.69 to 92.46 |
| typical, no mismatch | 0.005 | 89.997 to 90.005 |
| slow, no mismatch | 0.044 | 89.964 to 90.044 |
| fast, no mismatch | 0.016 | 89.987 to 90.016 |

The locked row is met with 1.54 degrees to spare, and the stretch row of
2 degrees is missed by 5 of the 30 samples. The 30-sample run took 13.5
minutes of CPU (7.1 minutes on two cores), and a run without mismatch 24 to
36 s.

The other rows that the buffer touches are given below, each from `signoff
sim signoff/mikstrobeclock.toml BENCH --corner C` on the schematic.

The first table gives the dco bench, with the figures of the clean-clone run
on commit 1e289ad (first buffer) in parentheses. Each corner took 13 to 19
minutes.

| Corner | range_low (MHz) | range_high (MHz) | band_overlap (%) | divider_clock_duty (%) | divider_clock_swing (%) |
|---|---|---|---|---|---|
| typical | 295.3 (299.3) | 989.6 (1029.4) | 5.47 (5.21) | 48.75 to 50.26 | 105.0 to 106.7 |
| slow | 247.0 (250.1) | 831.2 (860.8) | 5.26 (5.02) | 48.23 to 50.06 | 104.8 to 105.5 |
| fast | 390.1 (395.9) | 1227.0 (1281.4) | 5.40 (5.12) | 49.00 to 50.03 | 106.4 to 107.1 |

The second table gives the ringstart and outbuf benches.

| Corner | ring_start_low, high | Low f (MHz) | High f (MHz) | outbuf_duty (%) | outbuf_edges (ps) |
|---|---|---|---|---|---|
| typical | 1, 1 | 251.8 | 1164.4 | 49.25 to 50.01 | 55.2 |
| slow | 1, 1 | 207.0 | 1002.3 | 49.37 to 50.07 | 70.1 |
| fast | 1, 1 | 314.4 | 1357.4 | 49.34 to 49.86 | 46.0 |

Every row is met. The band-0 margin at the slow corner fell from 7.6 % to
3.9 % above 800 MHz.

The ring's own power is unchanged (vdda 3.53 mW at typical near 800 MHz in
both runs), but the eight buffers and div2 draw 5.16 mW on vddd against 3.49
mW with the first buffer. Each node now carries about 9.7 fF of buffer input
against 4.8 fF, so the ring runs slower, and at typical the search moved from
band 4 at code 583 to band 3 at code 446.

## 8. Resized ring

The ring was resized for the floorplan's wire loads (lvt NMOS, cross-coupled
PMOS at 0.45 of the main, folded devices, half-width bank switches, 21 fF a
node, the dco_core design note, section 5). The ring bench then gave the
figures below (`signoff sim signoff/mikstrobeclock.toml ring --corner C`,
commit 5394da6, schematic, 30 mismatch samples at each corner).

| Corner | quad_error_deg, no mismatch | Worst of 30 samples (deg) | Samples above 2 deg |
|---|---|---|---|
| typical | 0.0054 | 3.07 (sample 24) | 11 |
| slow | 0.0155 | 3.61 (sample 19) | 12 |
| fast | 0.0122 | 2.97 (sample 24) | 6 |

The locked row (typical) is met, but the spread is wider than with the
former ring (3.02 degrees and 3 samples above 2 degrees in the clean-clone
run on commit bb39f30). The split between the ring and the buffers, as in
section 5, has not been made for the resized ring.
