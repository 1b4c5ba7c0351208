# CI time and CPU

The clean-clone run of `.ci/run` with an empty HOME on commit 1070924
(2026-12-21, 8 cores, no other work on the machine) took 33 minutes 49
seconds and 225 CPU minutes (13,369 s user and 150 s system, from
`/usr/bin/time -v` around the whole run). `make test` took about 3 minutes,
the spec phase 1,578 s (26.3 minutes) and the faults 399 s. The run ended
in SIGNOFF FAIL, because the lock time at slow (15.28 us) missed its row,
which was not yet on the pending list. The aim is 30 minutes and about 200
CPU minutes, so both are missed by about an eighth.

The table gives each bench's runs in that run, from
`build/venv/bin/python -m mikstrobeclock.citime --span-where-missing
build/signoff/mikstrobeclock` in the clone. Command benches print their own
CPU time, children included. A deck runs one ngspice thread, so its span
stands in, which overstates its CPU on a loaded machine. The logic bench
printed no CPU time in that run, so its span stands in too. The times are
minutes from the start of the sign-off run. The row `faults` holds the
patch, build and whole-run logs of the four faults, whose spans cover the
runs listed under each fault. The table's sum (246.8) is therefore larger
than the 225 CPU minutes that the run took.

| Bench | Runs | CPU minutes | From | Started | Ended |
|---|---:|---:|---|---:|---:|
| spec/loop | 3 | 62.0 | bench's own count | 5.5 | 22.8 |
| spec/dac | 33 | 35.6 | span of one ngspice thread | 8.9 | 20.3 |
| spec/dco | 3 | 31.8 | bench's own count | 0.0 | 17.9 |
| faults/bias_filter/run/spec/model | 3 | 28.4 | bench's own count | 26.4 | 32.9 |
| spec/model | 3 | 26.8 | bench's own count | 0.0 | 5.5 |
| spec/ring | 66 | 14.0 | span of one ngspice thread | 0.0 | 9.3 |
| spec/dactoggle | 3 | 13.2 | span of one ngspice thread | 18.9 | 23.9 |
| faults | 10 | 9.1 | span of one ngspice thread | 26.3 | 32.9 |
| spec/bbpd | 3 | 8.3 | span of one ngspice thread | 21.2 | 26.3 |
| spec/divider | 3 | 8.1 | span of one ngspice thread | 20.3 | 23.6 |
| spec/ringstart | 3 | 2.4 | span of one ngspice thread | 7.0 | 8.4 |
| faults/ring_latch/run/spec/ringstart | 3 | 1.8 | span of one ngspice thread | 26.4 | 27.4 |
| spec/coldstart | 3 | 1.8 | bench's own count | 5.9 | 7.5 |
| spec/refbuf | 3 | 1.1 | span of one ngspice thread | 20.1 | 21.2 |
| faults/integrator_sign/run/spec/logic | 1 | 0.8 | span of one ngspice thread | 26.4 | 27.1 |
| spec/logic | 1 | 0.7 | span of one ngspice thread | 5.7 | 6.4 |
| faults/bias_ready_ignored/run/spec/logic | 1 | 0.6 | span of one ngspice thread | 26.4 | 27.0 |
| spec/outbuf | 3 | 0.3 | span of one ngspice thread | 19.8 | 20.0 |
| spec/bias | 3 | 0.1 | span of one ngspice thread | 8.8 | 8.9 |
| spec/decap | 3 | 0.0 | span of one ngspice thread | 20.0 | 20.1 |
| all runs | 154 | 246.8 | | 0.0 | 32.9 |

## Where the time goes

- The loop bench, about 21 CPU minutes a corner, is the largest part. It
  starts at 5.5 minutes, after the DCO, model and ring runs of the locked
  rows have taken the workers, and ends at 22.8.
- The dac bench's 30 mismatch samples are DC sweeps over 1,024 codes. Each
  run takes 38 s of CPU under the HSPICE compatibility mode that signoff's
  start-up file sets for decks (`ngbehavior=hsa`) and 8 s without it, with
  the same currents. The mode is needed for the kit's devices with nf above
  1, so it stays.
- The spec phase ended with the bbpd runs (21.2 to 26.3 minutes), which
  started last because their rows stood last in the configuration. The
  dactoggle, divider and bbpd rows now come first of the project's rows
  (after commit 1070924, not yet run through `.ci/run`).
- The faults take 6.6 minutes, nearly all of it the bias-filter fault, which
  reruns the model bench at the three corners.

## Moved out of CI

The startup drift (about 52 CPU minutes over three corners) and the DCO
dither jitter (about 8) are recorded by `make recorded` under
`runs/recorded/`. One planted fault on the model's row replaced two, which
saved three model benches (about 27 CPU minutes).
