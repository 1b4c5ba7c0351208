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

    7 ns + 4 T_bound + 0.5 ns + 2 steps

where T_bound is the period read at the slowest setting already run. Where
that setting is faster (a lower band), T_bound is its period times 1.25 for
each band between them, and a band step is 2.2 to 5.5 % at typical. Where it
is known to be slower (the same band at code 0 for code 1023), its period is
taken as it is. The 0.5 ns (20 steps of 25 ps) keeps the read clear of the
shortened last steps.

After the run, the deck counts the rising crossings of clk0 between two time
points at or after 7 ns, as `meas` counts them, up to 0.5 ns before the
stop. With fewer than four, the bound fell short, and the setting is run
again to 25 ns (`rerun_<band>_<code>` in the log and a line on the bench's
standard error). No `meas` runs on a transient that cannot hold its
crossing, so a short bound costs time and never gives a value. A setting
whose full run lacks the crossing fails as before.

The first setting and the four settings whose divclk duty and swing are
read (bands 0 and 31 at both codes) still run to 25 ns, so the swing keeps
its 7 to 25 ns window. The vring mean of an early-stopped setting would
follow its own stop, so it is left out. The dco bench never read it.

## 2. Result

CPU was measured with `/usr/bin/time -v` (user and system time) around

    signoff sim signoff/mikstrobeclock.toml dco --corner CORNER --out build/sim-dco

on the schematic netlists, with the machine shared by other jobs.

| Corner | Commit | Stops (ns, sum) | Reruns | CPU (s) | CPU (min) | Load |
|---|---|---:|---:|---:|---:|---|
| typical, before | 65872f5 | 1600 | | 470.7 | 7.8 | 2 to 11 |
| typical, after | a6b6def | 1142.4 | 0 | 341.0 | 5.7 | 5 to 11 |

Commit a6b6def has the early stop as it stands, without the vring mean
of the five settings that still run to 25 ns, which costs no simulation.
Every printed figure and every one of the 64 frequencies in the ngspice
log (eleven digits) came out the same before and after, as did the divclk
duty and swing at the four edge settings and `dco_table.csv`.

At typical, the read ended between 0.65 and 2 periods before the part of
the run kept clear of the last steps, so no bound fell short.

## 3. Model bench

The model bench's sweeps already stop at 17 ns, except for the scan of
bands 18, 24 and 31. Their vring means over 7 to 17 ns (and 7 to 25 ns for
that scan group) start the gain sweeps and set the vring of the DAC
transfer, current-noise and edge-noise decks.

The gain sweeps were tried with the early stop and their vring mean taken
over the two cycles read (commit e567f9b). The 18 frequencies came out the
same to eleven digits, and the stops added up to 261.8 ns in place of 306 ns.
The vring means moved by up to 0.1 mV (band 2 at code 256, 1.213573 to
1.213468 V), and that moved the model's figures at typical: the
jitter-transfer bandwidth at N = 16 from 0.9443 to 0.9959 MHz, at N = 12
from 0.9427 to 0.9561 MHz, the integrated random jitter (estimate from
simulated sensitivities and device noise) from 4.316 to 4.314 ps and the
missed-lock rates by up to 0.9 points. The lock time (13.980 us) and the
DCO figures did not move. The bench took 428.9 s of CPU against 445.1 s
before (commit ad8960d, whose model bench is that of 65872f5), within the
spread of the machine's load.

The gain sweeps therefore keep their 7 to 17 ns window and their stop. The
scan of bands 18, 24 and 31 would save about 7 ns of transient (2 s), and
its vring means would then be missing if a rate's band came nearest one of
them, so it was left as it is.
