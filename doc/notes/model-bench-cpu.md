# CPU of the model bench

## 1. Budget

A fault on the model's row reruns the model bench at all three corners, so
the bench runs six times in CI, three corners for the rows and three for the
fault. The aim is at most 8 CPU minutes a corner, with every count,
tolerance, cycle count and seed count as it was. CPU is measured with `/usr/bin/time -v` around

    signoff sim signoff/mikstrobeclock.toml model --corner typical -j 1 --out build/sim-model

which counts the bench's child processes. The machine was shared with other
jobs at a load of 4 to 13 on its 8 cores throughout, and the same work was
seen to take from 0.75 to 1.0 of its loaded CPU time from one run to the
next, so a figure below carries about 15 % of spread.

## 2. Where the time goes

The parts were timed one after another in a script that calls the bench's
functions on the typical corner of commit 7d1bc59 (CPU of the process and
its children, load about 8).

| Part | Runs | CPU (s) |
|---|---|---:|
| Operating points | scan of 6 bands, then 18 gain settings, 25 ns transients | 234 |
| DAC transfer | DC sweep of 1024 codes | 43 |
| Ring noise | two kick transients of about 180 ns, one `.noise` | 142 |
| Current noise | DC sweep of 33 codes, one `.noise` | 2 |
| Edge noise | path transient, 59 detector transients, holds | 24 |
| Random jitter | one model run, 67,584 cycles | 3 |
| Jitter transfer, N = 12, 14, 16 | pilot and ten model runs each | 14, 13, 12 |
| Lock time | 120 model runs | 8.5 |

The bench as a whole took 587 s (9.8 minutes), whose model runs go side by
side in five processes and whose ngspice runs go two to four at a time.

## 3. Changes

- A sweep setting's transient cost about 0.33 s of CPU per ns and 1.2 s for
  its operating point. A sweep reads two cycles of clk0 from 7 ns on, which
  ends by 17 ns down to 400 MHz, but every transient ran to 25 ns for the
  vring mean. The gain sweeps and the faster scan group (bands 0, 6 and 12)
  now stop at 17 ns. At typical the six settings of the first gain sweep gave
  the same frequencies to all ten digits, and vring means within 18 uV.
- The scan's vring mean starts the gain sweeps, written to 0.1 mV. With the
  shorter scan it moved at typical from 1.2249 to 1.2250 V, and that moved
  band 10 at code 768 by 122 ppm and the code at N = 12 by 0.7 LSB. A
  sweep's frequency therefore still depends on its start state at that
  level, which bears on the DCO line that the model takes from the sweeps.
- The current noise swept 33 codes of the DAC a second time for its slope.
  It now takes the slope from the transfer at the same vring.
- The stand-ins for the kit resistors' noise (note on resistor noise) add an
  operating point and a probe, about a second.

## 4. Attempts that were dropped

- `.options klu` on the DAC transfer's DC sweep cut it from 36.6 to 25.7 s,
  but five of the 1024 codes (520, 597, 604, 605 and 612 at typical) came
  out 1.2 to 25 LSB off, with steps of -11 and +13 LSB where the default
  solver gives a DNL within 0.005 LSB. The sweep keeps the default solver.
- The pilot run of the jitter transfer at N = 16 repeats the first 10,240
  cycles of the random-jitter run on the same noise. Sharing it would save
  about 1.5 % of one transfer, so it was left as it is.
- The loop model steps in Python at about 0.02 ms a cycle. The jitter
  transfer and lock time (about 50 s together) were left alone, because the
  lock rule and lock time are being replaced.

## 5. Result

The bench was measured as in section 1 at each corner on commit b4400d4,
one corner after another, and at typical on commit ad2143d, which had the
shorter gain sweeps but not the shorter scan group.

| Run | Commit | Load | CPU (s) | CPU (min) |
|---|---|---|---:|---:|
| typical, before | 7d1bc59 | about 7 | 587.4 | 9.8 |
| typical | ad2143d | 9 to 11 | 487.3 | 8.1 |
| typical | b4400d4 | 10 to 11 | 568.3 | 9.5 |
| slow | b4400d4 | 9 to 10 | 474.6 | 7.9 |
| fast | b4400d4 | 11 to 13 | 592.5 | 9.9 |
| typical, again | 2b53f39 | 3.7 to 5.4 | 401.6 | 6.7 |
| typical, CF left out | ad2143d | about 9 | 396.2 | 6.6 |
| slow, CF left out | 3d21416 | not read | 372.4 | 6.2 |
| fast, CF left out | 3d21416 | not read | 419.2 | 7.0 |

Commits 2b53f39 and 3d21416 have the code of 8167c4a, and the typical run
of 2b53f39 printed the same figures as that of b4400d4. The last three rows
are the bias-filter fault's checks on a patched copy (note on resistor
noise, section 5), which run the same simulations and model runs as the
clean bench.

Counted, the changes remove 168 ns of DCO-level transient (about 55 s at
0.33 s/ns) and 33 DC points of the DAC (about 1.4 s), and the stand-ins add
about 2 s, so about a tenth of the bench. The spread of the load hides most
of that in the table. The aim of 8 minutes a corner was met in five of
the eight runs after the change (6.2 to 7.9 minutes), among them the one at
the lightest load (6.7 minutes at typical), but not in the other three
(8.1 to 9.9 minutes), two of which ran at the highest load. The rest of
the bench is counts that stay as they were: the scan and gain sweeps (24
settings), the two kick runs of the ring noise, the 1024-code DAC sweep and
the model runs. A second pass of the timing script
of section 2 at a lighter load gave 174 s for the operating points and
127 s for the ring noise, where the first gave 234 and 142 s.

The lock-time part of the bench (120 model runs, one process) took 8.5 s
and 7.1 s of CPU in the two passes at typical.

With the base_bypass fault removed, one fault is aimed at the model's row,
which saves three model benches in CI.
