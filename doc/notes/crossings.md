# Block benches at the range crossings

## 1. Crossings

The specification allows a supply of 1.71 to 1.89 V and -40 to 125 C. The
three locked corners pair the slow process with the hot end and the fast
process with the cold end. The ranges also allow the four crossings below,
and the shortest bench of each block is run once at each of them, outside
CI.

| Crossing           | Process | vdd (V) | Temp (C) | res, cap |
|--------------------|---------|--------:|---------:|----------|
| slow_cold          | ss      | 1.71    | -40      | high     |
| fast_hot           | ff      | 1.71    | 125      | low      |
| slow_passives_low  | ss      | 1.71    | 125      | low      |
| fast_passives_high | ff      | 1.89    | -40      | high     |

## 2. Run

`make crossings` runs `signoff sim runs/crossings.toml dco ringstart bias dac
outbuf refbuf decap divider bbpd -j 2 --out build/signoff-crossings` on the
schematic netlists and writes `runs/crossings/summary.md` from the run's
values, which are kept beside it with the DCO tables of each crossing. The
configuration holds the three locked range rows with their limits and the
project's own rows of these benches. The dac bench runs without mismatch, so
its plain DNL is held to the -0.5 LSB limit of the mismatch row.

The run on commit fb6ce08 took 54 minutes on two cores, of which the dco
bench took 14 to 17 minutes a crossing. Of 84 lines (row and crossing), 7
missed, all of them in the phase detector.

## 3. Misses

The table lists every line that missed.

| Row           | Figure                | Crossing           | Value    | Limit       |
|---------------|-----------------------|--------------------|---------:|-------------|
| bbpd_offset   | bbpd.bbpd_offset_ps   | slow_cold          | -12.75   | -5 to 5 ps  |
| bbpd_offset   | bbpd.bbpd_offset_ps   | fast_hot           | 7.04     | -5 to 5 ps  |
| bbpd_offset   | bbpd.bbpd_offset_ps   | slow_passives_low  | 8.99     | -5 to 5 ps  |
| bbpd_polarity | bbpd.polarity_errors  | slow_cold          | 2        | at most 0   |
| bbpd_polarity | bbpd.polarity_errors  | fast_hot           | 1        | at most 0   |
| bbpd_polarity | bbpd.polarity_errors  | slow_passives_low  | 1        | at most 0   |
| bbpd_polarity | bbpd.polarity_errors  | fast_passives_high | 1        | at most 0   |

These are the misses already recorded for the detector at slow and fast,
carried to the corners where they are largest. The StrongARM's sampling
delay is a discharge at full gate drive and grows with temperature, while
the input inverters that cancel it follow the process and hardly the
temperature. The offset is therefore most negative with slow devices at
-40 C and most positive at 125 C. The detector holds no kit resistor or
capacitor, so slow_passives_low repeats the slow corner (8.99 ps) and
fast_passives_high the fast corner (-4.67 ps) exactly. Every wrong decision
is a skew that lies inside that crossing's offset: -10 and -2 ps at
slow_cold, +2 ps at fast_hot and slow_passives_low, and -2 ps at
fast_passives_high, where the offset itself is within the limit. The spread
over the crossings is 21.7 ps against the 10 ps window of the limit, so a
fixed trim of the inverter length cannot close the row. A delay that tracks
the latch over temperature or a trim from the logic is needed.

## 4. DCO range at the cold crossing

Finding DR-6 of the design review of the architecture expected the bias
current of a beta multiplier to fall so far at ss, 1.71 V and -40 C that the
top band would reach only 470 to 600 MHz. The bias now carries a
temperature-compensating term, and the cold crossing keeps the whole range.
The table gives the dco bench figures at each crossing, with the locked slow
corner from the clean-clone sign-off run (commit 1e289ad) for comparison.
The bias current is the unit mirror current of the bias bench.

| Condition          | Bias (uA) | f_low (MHz) | f_high (MHz) | Band 0, codes 0 to 1023 (MHz) | Least overlap (%) |
|--------------------|----------:|------------:|-------------:|------------------------------:|------------------:|
| slow (locked)      | 9.76      | 250.1       | 860.8        |                               | 5.02              |
| slow_cold          | 7.62      | 223.5       | 891.1        | 796.4 to 891.1                | 5.30              |
| fast_hot           | 14.23     | 401.0       | 1065.2       | 978.1 to 1065.2               | 5.16              |
| slow_passives_low  | 13.95     | 412.7       | 981.9        | 926.8 to 981.9                | 3.12              |
| fast_passives_high | 8.18      | 244.4       | 1073.0       | 961.3 to 1073.0               | 2.83              |

At slow_cold the bias falls to 0.78 of its value at 125 C, and the ring's
own speed-up at cold makes up the rest. The top of the range is 891.1 MHz,
11 % above 800 MHz and higher than at the locked slow corner, so the slow
process at 125 C still sets the top of the range. 800 MHz lies in bands 0
and 1 at this crossing. The bottom of the range is 223.5 MHz and the least
overlap 5.30 %.

## 5. Margins

Every other line passed. Three results come closer to their limits than at
the locked corners.

- The least band overlap falls to 3.12 % at slow_passives_low and 2.83 % at
  fast_passives_high (limit 1.5 %). At fast_passives_high the high MIM
  corner against fast transistors widens the step between bands 0 and 1 to
  8.9 %. At slow_passives_low band 0 spans only 5.9 %, against 11.9 % at
  slow_cold. The low resistor corner raises the bias to 13.95 uA, and the
  DAC's top codes probably lose headroom as vring rises at ss. The dco bench
  does not print vring, which would confirm it.
- The plain DAC DNL is -0.36 LSB at fast_hot and slow_passives_low, against
  -0.002 LSB at the other two crossings. Both run the low resistor corner at
  125 C and 1.71 V, where the dac bench's ring stand-in puts vring at code
  1023 at 1.40 to 1.41 V and leaves 298 to 313 mV of headroom (555 to 688 mV
  at the other two). With
  the mismatch sigma of 0.061 LSB found at typical, -0.5 LSB lies only about
  2.3 sigma away, but the mismatch row runs at the typical corner alone.
- The bias settles to 95 % in 8.5 us at slow_cold, against 4.8 to 6.1 us at
  the other crossings. The logic waits 512 reference cycles (10.24 us)
  before the band search.

## 6. Run on the repaired circuits

`make crossings` on commit d55db52 (the repaired bias and DAC, the resized
ring with each finger its own device, the doubled release capacitors, and
the cold-start bench added to the run) took 20 minutes on two cores. Of 92
lines, 8 missed. The detector's seven are those of section 3 with the
per-finger devices: offsets of -10.06, 7.82 and 11.73 ps at slow_cold,
fast_hot and slow_passives_low (-3.88 ps at fast_passives_high), and one or
two polarity errors at each crossing. They stay on the pending list with
the detector's own rows.

The eighth is the DAC's plain DNL at slow_passives_low, -0.613 LSB against
-0.5, with the DAC still monotonic. The binary part's half-segment steps
there fall from 0.45 LSB at code 879 to 0.39 at 1007, while its lowest steps
read 1.20 LSB, as vring rises to 1.444 V and leaves the DAC 266 mV at code
1023. fast_hot, with the same low resistor corner at 125 C, reads -0.482
LSB. It is listed, not mended.

An earlier run on commit f3eef38 read -1.68 LSB and a DAC that was not
monotonic at fast_passives_high, and -0.43 LSB of cold-start error at
slow_passives_low. The first was the sweep's tolerance
(`doc/notes/dac-sweep-convergence.md`, section 9) and the second a cascode
line released unsettled (`doc/notes/bias-release-crossing.md`). Both are
mended and now read -0.0013 LSB and -0.088 LSB.
