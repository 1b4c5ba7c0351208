# Planted fault in the DAC's base line filter

## 1. Fault

The planted fault `base_filter_short` (`tests/faults/base_filter_short.patch`)
draws the base line's filter resistor RB a hundred times too short, at
L = 13.6 um in place of 1360 um. The model bench reads RB at 100 kOhm at
typical, 115 kOhm at slow and 85 kOhm at fast, against 10.0 MOhm clean. No
current flows in RB, so the operating point stays as it is and only the
noise moves. The corner of RB on vbase rises a hundredfold, and the noise of
MND, MNB and MBD reaches MBASE, which carries most of the ring current.

The table compares the model bench on the clean cells with the same bench on
a patched copy (section 3 gives the commits and commands). Every figure is
schematic, and the random jitter is an estimate from simulated sensitivities
and device noise.

| Figure | Typical, clean | Typical, fault | Slow, clean | Slow, fault | Fast, clean | Fast, fault |
|---|---:|---:|---:|---:|---:|---:|
| rj_ps (limit 12 ps) | 3.522 | 517.7 | 3.138 | 30.75 | 3.169 | 812.3 |
| rj_part_ps_dac | 2.702 | 696.0 | 1.917 | 22.59 | 2.465 | 1142 |
| rj_locked | 1 | 1 | 1 | 1 | 1 | 0 |
| jtf_bw_mhz, lowest | 0.7534 | lost lock | 0.8832 | 0.1213 | 0.8443 | lost lock |
| lock_time_us (limit 15) | 13.26 | 77 runs failed | 11.52 | 3 runs failed | 12.40 | 141 runs failed |

The fault fails rj_integrated at all three corners with a measured figure.
At fast the random-jitter run lost lock, and rj_ps is that run's integrated
jitter, as the bench prints it. At typical and fast the jitter-transfer and
lock-rule runs also lost lock, so their rows have no figure.

## 2. Why the bias filter fault escapes

The bias cell's output filter (RF with CF, near 400 Hz) and the DAC's own
filter on MCOPY's gate (RG into MCOPY's 9 pF, near 180 kHz, with CND on nd)
sit in series on vbp. With CF left out, RF still meets MCOPY's gate through
RG, and vbp reaches the ring only through the dump follower's replica MNR,
because the base and the span sit behind RB and RS. The bias_filter fault
therefore no longer moves rj_integrated (pending list, faults:bias_filter).
RB and RS have no such partner, so a slip in either reaches the ring. The
base line is the larger of the two, because MBASE multiplies the line by
158 / 16 and carries about 1.2 mA of the ring current.

## 3. Tries

Each try was the model bench at one corner on a patched copy of commit
f3eef38, made as below, with the netlists built again in the copy. The
clean figures are from the same bench on f3eef38, and at fast on 4ea48bc,
whose change does not touch a run that holds lock. CPU minutes, from
/usr/bin/time, include the bench's own ngspice and model processes.

| Slip | Corner | rj_ps (ps) | Other rows | CPU (min) | Result |
|---|---|---:|---|---:|---|
| None (clean) | typical | 3.522 | jtf_bw 0.7534 to 0.7827, lock_time 13.26 | 9.2 | reference |
| None (clean) | slow | 3.138 | jtf_bw 0.8832 to 0.9307, lock_time 11.52 | 8.6 | reference |
| None (clean), bench of commit 4ea48bc | fast | 3.169 | jtf_bw 0.8443 to 0.9142, lock_time 12.40 | 9.8 | reference |
| CB's gate on vbb, the wrong side of RB | typical | 3.902 | lock_time 16.48, DAC part 2.972 | 9.6 | escapes rj_integrated |
| RB drawn ten times too short (L = 136) | typical | 4.376 | jtf_bw 0.5903, lock_time 14.42 | 9.0 | escapes |
| RB drawn in res_generic_po, same W and L (223, 305 and 171 kOhm) | typical | 24.90 | jtf_bw 0.1296 | 9.3 | caught |
| the same | slow | 5.362 | lock_time 17.60 | 8.3 | escapes rj_integrated |
| the same | fast | 69.04 | 11 lock runs failed | 9.4 | caught |
| MFASTB's gate on bypass in place of release, RB shorted in operation | typical | none | bench stopped | 8.4 | see below |
| RB drawn a hundred times too short (L = 13.6) | typical | none | bench stopped | 8.3 | see below |
| the same, bench of commit 4ea48bc | typical | 517.7 | jitter-transfer and two lock-rule runs lost lock, 77 lock runs failed | 8.2 | caught |
| the same | slow | 30.75 | jtf_bw 0.1213, 3 lock runs failed | 8.7 | caught |
| the same, bench of commit 4ea48bc | fast | 812.3 | the random-jitter, jitter-transfer and lock-rule runs lost lock, 141 lock runs failed | 8.8 | caught |

CB on vbb moved little, because MBASE's own gates (158 units of W = 64,
L = 2, about 20000 um2) hold vbase with a capacitance of the same order as
CB. With RB at a tenth of its value the estimate rose by 0.85 ps only. The
plain poly resistor crossed the row at typical and fast,
but at slow its higher sheet resistance and the lower DAC noise left the
estimate at 5.4 ps.

With RB shorted in operation or a hundred times too short, the first benches
stopped with "N = 12: the loop left tracking after 2048 cycles" from the
lock-rule run, an exception that no other part of the bench caught, so no
figure was printed. The same block runs gave 517.7 ps in the random-jitter
run. The lock-rule run now reports such a loop as a lost lock, as the
jitter-transfer and lock-time runs already did (section 4). The shorted
bypass was not measured again, because the short resistor is the plainer
slip and gives the same result.

The committed patch, applied to a copy of commit 780bf4b, gave the same
30.752 ps at slow (8.1 CPU minutes). The patched copies were made with:

    rsync -a --exclude build --exclude .git ./ build/fc-NAME/
    cd build/fc-NAME && patch -p1 < PATCH
    mkdir -p build && ln -s ../../venv build/venv && make netlists
    signoff sim signoff/mikstrobeclock.toml model --corner CORNER --out build/sim-model-CORNER

## 4. Lock-rule runs that lose lock

`steady_record` raises `LoopNotLocked` when the steady loop leaves tracking,
in place of a ValueError. The model bench prints the lost lock on its log,
leaves out that rate's lock-rule figures, and prints no lock_false_flags at
all, so that the lock_false_lock row fails rather than pass on the other
rates. The figures of a clean run do not change. The test
`test_steady_record_of_a_loop_that_leaves_tracking_is_a_lost_lock` throws a
loop out of tracking at N = 12 and 16 with three times the typical DAC noise
of this fault, and holds it with three hundredths of it. It fails with the
old ValueError.

## 5. CF left out as a design change

CF (20 pF of MOS capacitance) could be removed as redundant with RG. The
table gives what that does, from the cells of commit 0f62083 with
`tests/faults/bias_filter.patch` applied in a copy, against the clean
cells (model bench on f3eef38, the cell benches on 0f62083). All figures
are schematic. The DCO supply figures are those that the model bench
measures at its 800 MHz setting, with the function that the dco bench uses
at its own setting. The dco bench itself was not run.

| Figure | Typical, clean | Typical, no CF | Slow, clean | Slow, no CF | Fast, clean | Fast, no CF |
|---|---:|---:|---:|---:|---:|---:|
| rj_ps (ps, limit 12) | 3.522 | 2.864 | 3.138 | 2.728 | | |
| rj_part_ps_bias (ps) | 0.057 | 0.257 | 0.033 | 0.163 | | |
| Bias source, L(1 MHz) (dBc/Hz) | -158.23 | -136.07 | -162.91 | -139.51 | | |
| jtf_bw_mhz, lowest | 0.7534 | 0.9093 | 0.8832 | 1.0273 | | |
| lock_time_us (limit 15) | 13.26 | 10.06 | 11.52 | 11.12 | | |
| supply_step_error_ps, worst (limit 25) | 519.96 | 208.79 | 9466.1 | 9477.2 | | |
| DCO supply, fast (ppm/mV) | 10.38 | 7.63 | 58.64 | 56.58 | | |
| DCO supply, settled (ppm/mV) | 12.18 | 12.18 | 53.77 | 53.77 | | |
| DAC current, fast, model bench (ppm/mV) | 16.65 | 12.20 | 114.68 | 110.61 | | |
| dacsupply fast, total (ppm/mV) | | | 103.39 | 97.82 | | |
| dacsupply settled, total (ppm/mV) | | | 63.26 | 63.26 | | |
| coldstart_settled (LSB, limit 0.25) | -0.116 | -0.177 | -0.090 | -0.154 | -0.162 | -0.221 |
| coldstart_restart_settled (LSB, limit 0.25) | 0.086 | 0.088 | 0.148 | 0.207 | 0.052 | -0.060 |
| bias_start | | | 1 | 1 | | |

Every row that these benches judge keeps its verdict. The noise and the
supply figures do not get worse, and the random-jitter estimate and the
supply step are lower without CF, which the run-to-run spread of the
bang-bang loop's bandwidth may account for in part. The cold start loses
margin at every corner, to 0.221 LSB of the 0.25 at fast. The dac,
dactoggle, dcorange and dco benches were not run without CF, nor the loop.
The change is not made in the cells here.

The runs were `signoff sim signoff/mikstrobeclock.toml BENCH --corner CORNER
--out build/sim-BENCH-CORNER` in the copy and in the worktree. The model
bench took 8.9 and 8.2 CPU minutes without CF at typical and slow, the
dacsupply bench 0.2 and the coldstart bench 0.3 a corner.

## 6. Open

- The bias_filter fault still escapes.
- The schematic's note beside RB gives a corner of 100 to 130 Hz with CB,
  and the note on the DCO current noise counts MBASE at 4.6 pF. Both date
  from the old base unit. With MBASE's present gates the corner is lower.
