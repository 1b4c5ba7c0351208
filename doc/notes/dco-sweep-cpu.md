# CPU of the DCO sweeps

## 1. Early stop

The dco bench steps 64 settings (every band at codes 0 and 1023) in one
ngspice run, and each setting reads two cycles of clk0 from the second
rising crossing after 7 ns. Every transient used to run to 25 ns, although
a fast setting is read by about 12 ns. A transient's time points up to a
time do not depend on its stop time, except for the last few steps, which
ngspice shortens towards the stop. A setting can therefore end soon after
its read and give the same frequency to every printed digit.

With `early_stop`, each setting after the first stops at

    7 ns + 4 T_bound + 0.5 ns + 2 steps, at most 25 ns

where T_bound is the period read at the slowest setting already run. Where
that setting is faster (a lower band), T_bound is its period times 1.25 to
the power of the bands between them. Where it is known to be slower (the
same band at code 0 for code 1023), its period is taken as it is. The
0.5 ns (20 steps of 25 ps) keeps the read clear of the shortened last
steps. In a test deck of an RC driven by a sine, a stop 16 ps after the
crossing moved it by 10 fs, and a stop 216 ps after it left it unchanged.

After the run, the deck counts the rising crossings of clk0 between two time
points at or after 7 ns, as `meas` counts them, up to 0.5 ns before the
stop. With fewer than four, the bound fell short, and the setting is run
again to 25 ns (`rerun_<band>_<code>` in the log and a line on the bench's
standard error). No `meas` runs on a transient that cannot hold its
crossing, so a short bound costs time and never gives a value. A setting
whose full run lacks the crossing fails as before.

The four settings whose divclk duty and swing are read (bands 0 and 31 at
both codes, the first among them) still run to 25 ns, so the swing keeps
its 7 to 25 ns window. The vring mean of an early-stopped setting would
follow its own stop, so it is left out. The dco bench never read it.

## 2. Result

CPU was measured with `/usr/bin/time -v` (user and system time) around

    signoff sim signoff/mikstrobeclock.toml dco --corner CORNER --out build/sim-dco

on the schematic netlists, one run after another or two side by side, with
the machine shared by other jobs at a load of 2 to 11. The runs before the
change at slow and fast were made from an export of commit 65872f5.

| Corner | Commit | Stops (ns, sum) | Reruns | CPU (s) | CPU (min) |
|---|---|---:|---:|---:|---:|
| typical, before | 65872f5 | 1600 | | 470.7 | 7.8 |
| typical, after | a6b6def | 1142.4 | 0 | 341.0 | 5.7 |
| typical, after | 146a175 | 1142.4 | 0 | 364.9 | 6.1 |
| slow, before | 65872f5 | 1600 | | 431.8 | 7.2 |
| slow, after | 6590de6 | 1246.6 | 0 | 362.2 | 6.0 |
| fast, before | 65872f5 | 1600 | | 618.1 | 10.3 |
| fast, after | 6590de6 | 1009.8 | 0 | 441.5 | 7.4 |

Commit a6b6def lacks the vring mean of the four settings that still run to
25 ns, which costs no simulation, and 6590de6 differs from 146a175 in
comments, this note and the bench's summary line only. The two typical
runs of the same simulations differ by 7 %, which is the spread of the
load. Over the three corners the bench took 25.3 CPU minutes before and
19.5 after, a cut of 23 %.

At every corner every printed figure, every one of the 64 frequencies in
the ngspice log (eleven digits), the divclk duty and swing at the four edge
settings and `dco_table.csv` came out the same before and after. The read
ended at least 0.65 periods (typical), 0.56 (slow) and 0.59 (fast) before
the part of the run kept clear of the last steps, so no bound fell short.
A band step is 2.2 to 5.9 % at the three corners. At slow, bands 26 to 30 at
code 0 (below 280 MHz) still run to 25 ns, because their bound reaches it.

## 3. Model bench

The model bench's sweeps already stop at 17 ns, except for the scan of
bands 18, 24 and 31. Their vring means over 7 to 17 ns (and 7 to 25 ns for
that scan group) start the gain sweeps and set the vring of the DAC
transfer, current-noise and edge-noise decks.

The gain sweeps were tried with the early stop and their vring mean taken
over the two cycles read (commit e567f9b). The 18 frequencies came out the
same to eleven digits, and the stops added up to 261.8 ns in place of 306 ns.
The vring means moved by up to 0.1 mV (band 2 at code 256, 1.213573 to
1.213468 V), and that moved the model's figures at typical. The
jitter-transfer bandwidth at N = 12, 14 and 16 went from 0.9427, 0.9523 and
0.9443 MHz to 0.9561, 0.9386 and 0.9959 MHz, the worst peaking from 0.638
to 0.619 dB, the integrated random jitter (an estimate from simulated
sensitivities and device noise) from 4.316 to 4.314 ps and the missed-lock
rates by up to 0.9 points. The lock time (13.980 us), the noise sources and
the DCO figures did not move.

The gain sweeps therefore keep their 7 to 17 ns window and their stop. The
table gives the model bench's CPU at typical, measured as in section 2 with
`model` in place of `dco`.

| Run | Commit | CPU (s) | CPU (min) |
|---|---|---:|---:|
| before | ad8960d | 445.1 | 7.4 |
| gain sweeps stopped early (dropped) | e567f9b | 428.9 | 7.1 |
| as kept | 146a175 | 543.3 | 9.1 |

The model bench of ad8960d and 146a175 runs the same simulations as that
of 65872f5. The run of ad8960d printed the typical figures of the results
table, and the run of 146a175 printed the same figures and sweep values as
that of ad8960d. The two runs of the same work differ by 22 %, because
the bench's five model processes and its ngspice runs share the loaded
machine, so the 16 s that the early stop saved lie well within the spread.

The scan of bands 18, 24 and 31 would save about 7 ns of transient (2 s), and
its vring means would then be missing if a rate's band came nearest one of
them, so it was left as it is.

## 4. Attempts that were dropped

- Pausing the transient with `stop when time > T` and going on with
  `resume` until the read was complete would need no bound. In a test deck
  the resumed run took other time points than a run without the pause, and
  a crossing moved by 28 fs, so the frequencies would not have stayed the
  same.
- The first form of the early stop asked for five rising crossings after
  7 ns in place of four, to allow for a crossing between the last point
  before 7 ns and the first after it, which `meas` does not count. Counting
  only crossings between two points at or after 7 ns, as `meas` does, drops
  that spare period (about 2 ns a setting). That form was not timed.
