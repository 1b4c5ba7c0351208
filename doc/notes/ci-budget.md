# CI time and CPU

The clean-clone run of `.ci/run` with an empty HOME on commit b11ec71
(2026-12-22, 8 cores, no other work on the machine) took 39 minutes 55
seconds and 275 CPU minutes (16,386 s user and 127 s system, from
`/usr/bin/time -v` around the whole run). The spec phase took 1,531 s and
the faults 742 s. dco_core ended in SIGNOFF PASS and mikstrobeclock in
SIGNOFF OPEN, with every open item on the pending list. The aim is 30
minutes and about 200 CPU minutes, and this run is above it.

The benches that did not change since the run on a1e9ae1 below took 1.4 to
2.0 times their CPU of that run (dco 47.1 against 25.2 minutes, model 45.9
against 30.5, ring 14.1 against 9.7, dactoggle 12.3 against 6.2), and the
whole run's CPU is 1.5 times that run's, so this machine is slower a core
than the one that ran a1e9ae1. The loop bench, whose preset and step runs
changed on c515b79, took 56.8 against 31.7 minutes, 1.8 times, within that
spread. The table is read as the ones below.

| Bench | Runs | CPU minutes | From | Started | Ended |
|---|---:|---:|---|---:|---:|
| spec/loop | 3 | 56.8 | bench's own count | 6.8 | 25.2 |
| spec/dco | 3 | 47.1 | bench's own count | 0.0 | 20.1 |
| spec/model | 3 | 45.9 | bench's own count | 0.0 | 9.8 |
| faults/bias_filter/run/spec/model | 3 | 35.4 | bench's own count | 25.6 | 37.9 |
| faults/base_filter_short/run/spec/model | 3 | 32.9 | bench's own count | 25.6 | 37.2 |
| faults | 16 | 25.9 | span of one ngspice thread | 25.5 | 37.9 |
| spec/dcorange | 60 | 15.3 | bench's own count | 20.9 | 24.2 |
| spec/ring | 66 | 14.1 | span of one ngspice thread | 0.0 | 24.5 |
| spec/dactoggle | 3 | 12.3 | span of one ngspice thread | 9.8 | 18.3 |
| spec/divider | 3 | 9.5 | span of one ngspice thread | 13.8 | 20.9 |
| spec/bbpd | 3 | 6.9 | span of one ngspice thread | 18.3 | 22.8 |
| spec/dac | 33 | 5.1 | span of one ngspice thread | 24.3 | 25.2 |
| faults/ring_latch/run/spec/ringstart | 3 | 1.7 | span of one ngspice thread | 25.6 | 26.6 |
| spec/coldstart | 3 | 1.6 | bench's own count | 20.1 | 21.6 |
| spec/ringstart | 3 | 1.3 | span of one ngspice thread | 24.0 | 24.5 |
| spec/logic | 1 | 0.8 | bench's own count | 9.4 | 9.9 |
| faults/integrator_sign/run/spec/logic | 1 | 0.7 | bench's own count | 25.6 | 25.9 |
| faults/bias_ready_ignored/run/spec/logic | 1 | 0.7 | bench's own count | 25.6 | 25.9 |
| spec/refbuf | 3 | 0.5 | span of one ngspice thread | 25.1 | 25.5 |
| faults/keeper_on_restore/run/spec/outbuf | 3 | 0.2 | span of one ngspice thread | 25.6 | 25.7 |
| spec/outbuf | 3 | 0.1 | span of one ngspice thread | 25.1 | 25.1 |
| spec/bias | 3 | 0.0 | span of one ngspice thread | 24.2 | 24.3 |
| spec/decap | 3 | 0.0 | span of one ngspice thread | 25.1 | 25.1 |
| all runs | 226 | 314.9 | | 0.0 | 37.9 |

## Run on commit a1e9ae1

The clean-clone run of `.ci/run` with an empty HOME on commit a1e9ae1
(2026-12-22, 8 cores, no other work on the machine) took 26 minutes 59
seconds and 180 CPU minutes (10,656 s user and 155 s system, from
`/usr/bin/time -v` around the whole run). The spec phase took 952 s (15.9
minutes) and the faults 565 s. It ended in SIGNOFF OPEN, with every open
item on the pending list. The aim is 30 minutes and about 200 CPU minutes.

Against the run on ef7112e below, the new fault `base_filter_short` reruns
the model bench three times (24.9 CPU minutes), beside the listed miss
`bias_filter`, which also reruns it. The faults phase now ends at 25.3
minutes of the sign-off, and the two model reruns are its longest part. The
whole run is 3.3 minutes longer.

The table gives each bench's runs in that run, from
`build/venv/bin/python -m mikstrobeclock.citime --span-where-missing
build/signoff/mikstrobeclock` in the clone, read as the earlier tables
below. Its sum exceeds the 180 CPU minutes, because a deck's time is the
span of its thread.

| Bench | Runs | CPU minutes | From | Started | Ended |
|---|---:|---:|---|---:|---:|
| spec/loop | 3 | 31.7 | bench's own count | 4.6 | 14.2 |
| spec/model | 3 | 30.5 | bench's own count | 0.0 | 6.4 |
| faults/bias_filter/run/spec/model | 3 | 26.9 | bench's own count | 16.0 | 25.3 |
| spec/dco | 3 | 25.2 | bench's own count | 0.0 | 11.5 |
| faults/base_filter_short/run/spec/model | 3 | 24.9 | bench's own count | 16.0 | 24.7 |
| faults | 13 | 19.9 | span of one ngspice thread | 15.9 | 25.3 |
| spec/dcorange | 60 | 9.8 | bench's own count | 12.5 | 14.8 |
| spec/ring | 66 | 9.7 | span of one ngspice thread | 0.0 | 14.9 |
| spec/dactoggle | 3 | 6.2 | span of one ngspice thread | 6.4 | 10.7 |
| spec/bbpd | 3 | 6.1 | span of one ngspice thread | 10.8 | 14.1 |
| spec/divider | 3 | 5.6 | span of one ngspice thread | 8.4 | 12.2 |
| spec/dac | 33 | 4.3 | span of one ngspice thread | 14.8 | 15.5 |
| faults/ring_latch/run/spec/ringstart | 3 | 1.8 | span of one ngspice thread | 16.0 | 17.1 |
| spec/ringstart | 3 | 1.2 | span of one ngspice thread | 14.7 | 15.1 |
| spec/coldstart | 3 | 1.1 | bench's own count | 11.6 | 12.7 |
| faults/integrator_sign/run/spec/logic | 1 | 0.7 | bench's own count | 16.0 | 16.3 |
| spec/logic | 1 | 0.7 | bench's own count | 6.1 | 6.5 |
| faults/bias_ready_ignored/run/spec/logic | 1 | 0.6 | bench's own count | 16.0 | 16.3 |
| spec/refbuf | 3 | 0.5 | span of one ngspice thread | 15.5 | 15.9 |
| spec/outbuf | 3 | 0.1 | span of one ngspice thread | 15.4 | 15.5 |
| spec/bias | 3 | 0.0 | span of one ngspice thread | 14.7 | 14.8 |
| spec/decap | 3 | 0.0 | span of one ngspice thread | 15.5 | 15.5 |
| all runs | 220 | 207.5 | | 0.0 | 25.3 |

## Run on commit ef7112e

The clean-clone run of `.ci/run` with an empty HOME on commit ef7112e
(2026-12-22, 8 cores, no other work on the machine after its first two minutes)
took 23 minutes 39 seconds and 153 CPU minutes (9,046 s user and 131 s
system, from `/usr/bin/time -v` around the whole run). The spec phase took
938 s (15.6 minutes) and the faults 382 s. It ended in SIGNOFF FAIL on the
loop's lock at slow and on the ring-latch fault's patch, whose context the
per-finger devices had moved; the first is now on the pending list and the
second is mended. The aim is 30 minutes and about 200 CPU minutes.

Against the run on bb39f30 below, the new bench `dcorange` (30 mismatch
samples at slow and at fast) adds 10 CPU minutes, the dco bench's supply
runs about 7, and the model bench's supply step and current response about
9, and the fault on the bias filter reruns the model bench three times.

The table gives each bench's runs in that run, from
`build/venv/bin/python -m mikstrobeclock.citime --span-where-missing
build/signoff/mikstrobeclock` in the clone, read as the earlier table below.

| Bench | Runs | CPU minutes | From | Started | Ended |
|---|---:|---:|---|---:|---:|
| spec/loop | 3 | 31.2 | bench's own count | 4.5 | 14.3 |
| spec/model | 3 | 29.9 | bench's own count | 0.0 | 6.7 |
| faults/bias_filter/run/spec/model | 3 | 27.7 | bench's own count | 15.7 | 22.0 |
| spec/dco | 3 | 24.2 | bench's own count | 0.0 | 11.2 |
| spec/dcorange | 60 | 10.0 | bench's own count | 12.1 | 14.6 |
| spec/ring | 66 | 9.4 | span of one ngspice thread | 0.0 | 14.7 |
| faults | 8 | 6.9 | span of one ngspice thread | 15.7 | 22.0 |
| spec/dactoggle | 3 | 6.7 | span of one ngspice thread | 6.0 | 10.4 |
| spec/bbpd | 3 | 5.9 | span of one ngspice thread | 10.8 | 13.7 |
| spec/divider | 3 | 5.7 | span of one ngspice thread | 8.9 | 12.1 |
| spec/dac | 33 | 4.1 | span of one ngspice thread | 14.6 | 15.3 |
| spec/ringstart | 3 | 1.2 | span of one ngspice thread | 14.4 | 14.9 |
| spec/coldstart | 3 | 1.1 | bench's own count | 11.2 | 12.5 |
| faults/integrator_sign/run/spec/logic | 1 | 0.7 | bench's own count | 15.7 | 16.0 |
| spec/logic | 1 | 0.7 | bench's own count | 5.4 | 6.0 |
| faults/bias_ready_ignored/run/spec/logic | 1 | 0.6 | bench's own count | 15.7 | 16.0 |
| spec/refbuf | 3 | 0.5 | span of one ngspice thread | 15.2 | 15.6 |
| spec/outbuf | 3 | 0.1 | span of one ngspice thread | 15.2 | 15.2 |
| spec/bias | 3 | 0.0 | span of one ngspice thread | 14.5 | 14.6 |
| spec/decap | 3 | 0.0 | span of one ngspice thread | 15.2 | 15.2 |
| all runs | 209 | 166.6 | | 0.0 | 22.0 |

## Earlier run

The clean-clone run of `.ci/run` with an empty HOME on commit bb39f30
(2026-12-21, 8 cores, no other work on the machine) took 19 minutes 33
seconds and 132 CPU minutes (7,801 s user and 112 s system, from
`/usr/bin/time -v` around the whole run). `make test` and the set-up took
under a minute, the spec phase 893 s (14.9 minutes) and the faults 231 s.
The run ended in SIGNOFF OPEN, with every open item on the pending list.
The aim is 30 minutes and about 200 CPU minutes. The run on commit 1070924
had taken 33.8 minutes and 225 CPU minutes.

The table gives each bench's runs in that run, from
`build/venv/bin/python -m mikstrobeclock.citime --span-where-missing
build/signoff/mikstrobeclock` in the clone. Command benches print their own
CPU time, children included. A deck runs one ngspice thread, so its span
stands in, which overstates its CPU on a loaded machine. The times are
minutes from the start of the sign-off run. The row `faults` holds the
patch, build and whole-run logs of the four faults, whose spans cover the
runs listed under each fault. The table's sum (146.1) is therefore larger
than the 132 CPU minutes that the run took.

| Bench | Runs | CPU minutes | From | Started | Ended |
|---|---:|---:|---|---:|---:|
| spec/loop | 3 | 42.8 | bench's own count | 4.4 | 14.9 |
| spec/model | 3 | 20.8 | bench's own count | 0.0 | 4.4 |
| spec/dco | 3 | 17.5 | bench's own count | 0.0 | 8.9 |
| faults/bias_filter/run/spec/model | 3 | 15.6 | bench's own count | 15.0 | 18.7 |
| spec/ring | 66 | 10.8 | span of one ngspice thread | 0.0 | 12.0 |
| spec/bbpd | 3 | 8.1 | span of one ngspice thread | 8.5 | 12.6 |
| spec/divider | 3 | 7.3 | span of one ngspice thread | 6.6 | 11.0 |
| spec/dac | 33 | 5.5 | span of one ngspice thread | 11.9 | 13.3 |
| faults | 10 | 5.2 | span of one ngspice thread | 14.9 | 18.7 |
| spec/dactoggle | 3 | 5.2 | span of one ngspice thread | 4.6 | 8.3 |
| spec/ringstart | 3 | 1.8 | span of one ngspice thread | 11.0 | 12.0 |
| spec/coldstart | 3 | 1.3 | bench's own count | 10.3 | 11.7 |
| faults/ring_latch/run/spec/ringstart | 3 | 1.0 | span of one ngspice thread | 14.9 | 15.6 |
| spec/logic | 1 | 0.9 | bench's own count | 4.5 | 5.0 |
| faults/integrator_sign/run/spec/logic | 1 | 0.7 | bench's own count | 14.9 | 15.3 |
| faults/bias_ready_ignored/run/spec/logic | 1 | 0.7 | bench's own count | 14.9 | 15.3 |
| spec/refbuf | 3 | 0.6 | span of one ngspice thread | 13.2 | 13.7 |
| spec/outbuf | 3 | 0.2 | span of one ngspice thread | 13.1 | 13.2 |
| spec/bias | 3 | 0.1 | span of one ngspice thread | 11.8 | 11.9 |
| spec/decap | 3 | 0.0 | span of one ngspice thread | 13.2 | 13.2 |
| all runs | 154 | 146.1 | | 0.0 | 18.7 |

## Where the time goes

- The loop bench, about 14 CPU minutes a corner, is the largest part and
  the spec phase's longest path. It starts at 4.4 minutes, when the model
  benches have ended, and ends at 14.9.
- The faults take 3.7 minutes, nearly all of it the bias-filter fault,
  which reruns the model bench at the three corners.
- The same work takes more CPU on a loaded machine. The loop bench took
  11.4 and 12.2 CPU minutes at typical and fast when run alone, and 21 a
  corner in the run on commit 1070924, when the machine was full for
  longer.

## Changes since the run on commit 1070924

| Change | Bench | CPU before and after |
|---|---|---|
| The DAC's DC sweeps warm-start from point to point: `ready` enters a logic bridge, because the HSPICE compatibility mode that signoff sets solves a purely analog sweep point by point from the devices' initial voltages (note on DAC sweep convergence) | dac, model | dac 25.0 to 7.2 minutes for 31 runs at typical; the model's DAC transfer 30.7 to 11.5 s |
| The DAC dithering runs end after the five periods they average (420 ns in place of 820 ns) | dactoggle | 3.6 to 1.7 minutes a corner |
| Each DCO sweep setting stops after its read, bounded from a slower setting and rerun to 25 ns where the bound falls short (note on DCO sweep CPU) | dco | 25.3 to 19.5 minutes over three corners |
| The dactoggle, divider and bbpd rows first among the project's rows, so their runs no longer end the spec phase | | wall only |

The figures before and after each change are single-bench runs on a shared
machine (`signoff sim`), so each carries 15 to 25 % of spread. Every row's
figure that these changes touch was compared before and after in those
notes.

## Moved out of CI

The startup drift (about 52 CPU minutes over three corners) and the DCO
dither jitter (about 8) are recorded by `make recorded` under
`runs/recorded/`. One planted fault on the model's row replaced two, which
saved three model benches (about 27 CPU minutes).
