# mikstrobeclock

mikstrobeclock is a 600 to 800 MHz quadrature clock for the DRAM interface of a
memory controller, on SKY130 at 1.8 V ±5 % from -40 to 125 °C. It is a
bang-bang digital PLL that multiplies a 50 MHz reference by N = 12, 14 or 16
and gives four phases (clk0, clk90, clk180, clk270), each driving 100 fF. The
loop acquires in a high-gain gear and shifts in steps to a tracking gear whose
gains are set from the measured DCO gain, so that the tracking dynamics are
the same at every corner.

## 1. Block diagram

The reference is squared by the receiver and sampled against the divided
clock by a sense-amplifier phase detector. Its early/late bit drives the
proportional-integral filter in the 50 MHz logic, whose sigma-delta output sets
a current DAC that feeds a four-stage pseudo-differential ring. A 5-bit bank of
MIM capacitors on every ring node selects the band.

```
ref_in --50R--> refbuf --ref_clk--> bbpd --early--> logic: PI filter, gears, sigma-delta,
                                     ^               thermometer register, lock detect
                                     |                  | band[4:0]   | unary[30:0], binary[4:0]
                               div_p / div_n            v             v
                                     |             dco_core <-vring-- dac <-vbp-- bias
                                     |                                 +--bias_ready--> logic
                              div678 <-- div2 <-- outbuf (p1,p5)  | p0..p7
                                ^ nsel[1:0]         outbuf x4 --> clk0, clk90, clk180, clk270
```

| Cell | Function |
|---|---|
| refbuf | Receiver for the 50 Ω driven reference |
| bbpd | StrongARM latch, SR latch and retiming flop on the falling reference edge |
| div2 | TSPC divide-by-2 |
| div678 | Synchronous 6/7/8 counter, retimed by its own clock |
| dco_core | Four stages of two main and two cross-coupled inverters, 5-bit MIM bank on each node |
| dac | Base current and a 10-bit current-steering DAC (31 unary and 5 binary elements) into vring; raises bias_ready once its filters have closed |
| bias | Beta multiplier with start-up, temperature-compensating term and output filter |
| outbuf | Level-restoring differential stage and inverter chain |
| decap | MOS and MIM decoupling |

## 2. Results

The table gives every binding row of the specification with its figure, on
the schematic netlists. dco_core is drawn and passes DRC and LVS as a
block, but these rows still run the schematic ring; the extracted ring in
these benches is on the pending list. The figures come from the
clean-clone run of `.ci/run` with an empty HOME on commit a1e9ae1
(2026-12-22), which ended SIGNOFF OPEN. A row whose bench is not built, or
that is missed, is open and is listed in `signoff/pending`.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| Lowest frequency, band 31 at code 0 | at most 600 MHz | 321.33 MHz | 287.12 MHz | 392.72 MHz | dco bench, schematic |
| Highest frequency, band 0 at code 1023 | at least 800 MHz | 962.24 MHz | 825.56 MHz | 1122.72 MHz | dco bench, schematic |
| Least overlap of adjacent bands | at least 1.5 % | 5.97 % | 4.61 % | 6.12 % | dco bench, schematic |
| Loop reaches and holds lock on transistors | locked = 1 | 1 | 1 | 1 | loop bench, schematic, two-run form |
| Period jitter in lock at 800 MHz | at most 6 ps pp | 0.830 ps | 0.710 ps | 1.070 ps | loop bench, schematic, deterministic only |
| Power at 800 MHz | at most 35 mW at typical | 8.889 mW | 7.932 mW | 10.480 mW | loop bench, schematic |
| Integrated random jitter at 800 MHz | at most 12 ps rms | 3.522 ps | 3.138 ps | 3.178 ps | model bench, estimate |
| Jitter-transfer bandwidth, N = 12, 14, 16 | 0.5 to 2 MHz | 0.757, 0.774, 0.787 MHz | 0.903, 0.887, 0.927 MHz | 0.902, 0.848, 0.909 MHz | model bench |
| Jitter-transfer peaking, worst rate | at most 2 dB | 0.972 dB | 0.756 dB | 0.742 dB | model bench |
| Lock time from a 90 degree error, worst of 1,008 starts | at most 15 us | 13.26 us | 11.52 us | 12.40 us | model bench |
| Quadrature spacing error, worst of 30 samples | at most 4 degrees | 2.81 degrees | | | ring bench, schematic |
| Model against transistors | within 20 % | 0.98 % | 3.11 % | 0.76 % | loop bench, step run |
| Logic bench | no failed case, at least 6 cases | 0 of 21 failed | | | logic bench, RTL in Icarus around the model (no corners) |
| Logic reset test | no unknown output bit | 0 | | | logic bench, Icarus |
| Flow | no violation, no negative slack | open | | | flow bench not built |

The DCO's current path was repaired for supply rejection and matching
(`doc/notes/dco-supply-rejection.md`), and the ring was resized to carry the
wire loads of its floorplan, 21 fF a node (`doc/notes/dco_core-floorplan.md`,
`doc/notes/dco_core-design.md`). Every folded transistor is now simulated as
one device a finger, because ngspice picks the kit's model bin by the total
width when nf is set (`doc/notes/device-binning.md`). The table gives the
supply and mismatch figures of the same CI run (schematic; the phase error is
the model driven by the current path's measured response).

| Figure | Typical | Slow | Fast | Source |
|---|---|---|---|---|
| 800 MHz setting (band, code) | 3, 489 | 0, 635 | 7, 470 | dco bench |
| Frequency change within 100 ns of a 10 mV vdda step | 10.50 ppm/mV | 65.36 ppm/mV | 9.38 ppm/mV | dco bench (`supply_fast_ppm_per_mv`) |
| Frequency change once settled | 12.31 ppm/mV | 60.63 ppm/mV | 10.52 ppm/mV | dco bench (`supply_settled_ppm_per_mv`) |
| clk0 delay after a 10 mV vddd step | -0.196 ps/mV | -0.246 ps/mV | -0.132 ps/mV | dco bench (`vddd_delay_ps_per_mv`) |
| DAC current within 100 ns of the step | 16.6 ppm/mV | 114.6 ppm/mV | 14.6 ppm/mV | model bench |
| Phase error after a 10 mV vdda step, +10 / -10 mV (at most 25 ps) | 494.6 / 520.2 ps | 9,261 / 9,465 ps, slips | 410.1 / 434.1 ps | model bench, pending |
| Top of the range under mismatch, mean less 3 sigma of 30 (at least 800 MHz) | | 804.86 MHz | | dcorange bench |
| Bottom of the range under mismatch, mean plus 3 sigma of 30 (at most 600 MHz) | | | 409.69 MHz | dcorange bench |

Before the repair the same step moved the ring by 84.1, 110.1 and
83.1 ppm/mV within 100 ns and by 265.9, 241.6 and 286.1 ppm/mV settled
(dco bench on commit f2c2633), and the top of the range under mismatch at
slow was 772.76 MHz (10 samples). The settled part now stays within what the
tracking integrator follows, but the fast part still slips the loop at slow
and leaves hundreds of picoseconds at typical and fast, so the two
supply-step rows stay on the pending list with their three attempts. A
vddd step also moves the ring itself, by -18 to -27 ppm/mV before the
repair, through the output buffers' input load (the dco bench's log); no
row holds it yet.

The lock rule holds in steady lock: a window fails with a rate of 16 to
17 % at typical, 19 to 20 % at slow and 16 to 18 % at fast
(`lock_missed_pct`). No slipping record of the model raised the flag at any
corner or rate (`lock_false_lock`). Before the lock rule's end guard, the
record with the DAC held at code 1023 and the target 1e-5 beyond it raised
one flag at fast at N = 12 and 16, because the ring's drift let the loop
track for about 1,500 cycles with the integrator within two codes of its
end (`doc/notes/lock-end-guard.md`). The lock time is
the worst of 1,008 independent starts, which lies below the 0.999 point of
the lock time with a probability of 0.999^1008 = 0.37. It scatters by about
1 us from one seed set to the next (`doc/notes/lock-rule-plan.md`, section
11). The model's figures of one seed set also move with small changes of
their inputs (`doc/notes/dac-sweep-convergence.md`). The stretch rows were
printed: random jitter met the 10 ps at every corner, and the quadrature
error missed the 2 degrees in 6 of 30 samples.

The model bench measures its own inputs at each corner: the DCO sweeps for
the three rates, the DAC's transfer at every code, the ring's impulse
sensitivity function from 32 charge kicks and its device noise from `.noise`
at 32 bias points of the cycle (`doc/notes/ring-noise.md`), the bias and DAC
current noise through the measured df/dI, and the receiver, detector and
divider noise as noise voltage over slew (`doc/notes/loop-noise-sources.md`).
The kit's poly resistors carry no thermal noise in ngspice's `.noise`, so
each noise deck adds every kit resistor's 4kT/R from a linear stand-in at
its operating point, corner and temperature (`doc/notes/resistor-noise.md`).
The sampled model then runs with seeded noise sequences after gain
calibration. Every random-jitter figure is an estimate from simulated
sensitivities and device noise. The table gives the parts of the random
jitter as the bench printed them in the run above, in ps. The remainder is
what no linear part explains (mostly the bang-bang quantisation), and the
parts and the remainder add in quadrature to the total. The phase noise by
source is drawn in `doc/plots/phase_noise_typical.png`.

| Part | Typical | Slow | Fast |
|---|---:|---:|---:|
| Ring, flicker | 0.945 | 1.432 | 0.730 |
| DAC | 2.701 | 1.917 | 2.466 |
| Ring, white | 1.315 | 1.430 | 1.086 |
| Detector | 0.209 | 0.047 | 0.113 |
| Divider | 0.073 | 0.103 | 0.084 |
| Bias | 0.057 | 0.033 | 0.054 |
| Reference | 0.028 | 0.042 | 0.024 |
| Remainder | 1.559 | 1.435 | 1.510 |
| Total (rj_ps) | 3.522 | 3.138 | 3.178 |

The loop bench takes the specification's two-run form at every corner,
because a full transistor run takes about 50 minutes. Two zero-gain runs of
the whole transistor loop, 32 LSB either side of the code that two DCO
sweeps give for 800 MHz, each read over ten divider periods, give the loop's
own DCO line, and a third zero-gain run whose phase error creeps through the
detector's decision point gives the detector's balance point in the loop's
frame. A settling run with the oscillator and dividers behavioural, fitted to
that line, starts in the acquisition gear with the reference 0.5 ns after
the divider, shifts gears every 16 cycles and takes lock by the lock rule
with a window of 64 decisions (flag at cycles 438, 469 and 211 at typical,
slow and fast). A start whose preset lies one acquisition Kp from the target
parks the phase, and the integrator's step after 256 equal decisions takes
it back to the target, so the run is bounded at 640 cycles. Two runs of ten reference cycles on transistors alone,
started in lock at the settled code with the reference 150 ps to either
side, show 16 clock cycles in every divider period and a correction of the
right sign, and give the period jitter and power. A third transistor run of
24 cycles from the 0.5 ns start in the acquisition gear is compared with the
model. Period jitter is the deterministic jitter of a noiseless run. Every
whole-loop deck carries a 1 TOhm node shunt so that its operating point
converges at every corner. The shunt loads the filtered gate lines of the
bias and DAC and moves the loop's DCO by 8 LSB at typical and 13 at slow,
which the bench's own zero-gain runs measure
(`doc/notes/loop-operating-point.md`).

The model error on the step response (`model_error_pct`) is the rms
difference between the model's and the transistors' phase error at each
reference edge from the same start, as a percentage of the transistor run's
starting error. Where a run reaches lock, each sequence is first taken about
its own mean over the last 32 cycles. The model takes the loop's own DCO
line, the detector's balance point and the vring lag that the bench
measures at that corner (`doc/notes/model-agreement.md`). Once, in the
tracking gear at the product's gains from a 15 ps step at typical, the model
differed from the transistors by 16.28 % (`make model-tracking` on commit
1da5dec, `runs/model-tracking/`).

The DAC raises `bias_ready` once the bias and DAC filters have closed,
69.7, 95.0 and 50.1 us after the enable at typical, slow and fast (36 to
135 us at the crossings), and from 512 cycles after it the DAC current is
within 0.16 LSB of its final value at every corner, also after the enable
falls and rises again (project rows `coldstart_settled` and
`coldstart_restart_settled`: -0.067, 0.100 and -0.091 LSB, and 0.116, 0.151
and 0.101 LSB at typical, slow and fast). The release capacitors were
doubled so that the DAC's cascode line settles before its bypass opens at
ss, 125 C with low passives (`doc/notes/bias-release-crossing.md`). The
settling tail that the design review reported (DR-19) is the simulator's
tolerance, not the circuit (`doc/notes/cold-start.md`, `runs/cold-start/`).

Two project rows are recorded outside CI by `make recorded` on commit
80279b7 (`runs/recorded/summary.md`): the DCO dither jitter at typical,
0.24 ps against 1 ps, and the zero-gain startup drift, 0.4544, 0.3397 and
0.248 LSB against 0.2, which stays on the pending list. The detector's
offset and polarity and its crossings are pending too. The full transistor
lock at typical (`make lock-full` on commit f3eef38, `runs/lock-full/`,
schematic) locked at cycle 441 after a parked capture's integrator step,
with 0.847 ps of period jitter (deterministic only), 8.891 mW and the model
within 3.73 % of the run. The block benches at the crossings (`make
crossings` on commit d55db52, `runs/crossings/summary.md`, schematic)
missed 8 of 92 lines: the detector's offset and polarity at every
crossing, and the DAC's DNL at ss, 125 C with low passives, -0.613 LSB
with the DAC monotonic. All are on the pending list. The later change of
the release capacitors acts only at start-up, so the full lock stands for
the circuits as they are. The ring's white noise was checked by a seeded
transient on the ring as it stands (`make ring-noise-check` on commit
f3eef38, `runs/ring-noise-check/`): 14.27 Hz^2/Hz against the estimate's
16.94, -0.75 dB (`doc/notes/ring-noise.md`, section 6).

The logic bench closes the RTL around the sampled loop model with the
typical corner's DCO table and 4 ps rms of detector jitter. Its 21 cases
passed: cold starts at N = 12, 14 and 16, gain tables of 0.6 and 1.5 times
typical, references beyond both ends of the range ending in
calibration-failed, a 0.3 % frequency step flagged and relocked, a change of
N, 20,000 tracking cycles with no loss, loops that slip and a DAC held at an
end that never flag lock, a lock within the schedule and one window, the
lock registers' limits, and a bias-ready that comes late. The reset test
found no unknown output bit. Four of the five planted faults were caught:
the integrator's sign (logic bench), the sequencer ignoring `bias_ready`
(logic bench), the ring's cross-coupled inverters cut (`ring_start_low`)
and the DAC's base-line filter resistor RB drawn a hundred times too short
(`base_filter_short`, `rj_integrated` 517.7, 30.75 and 812.3 ps at typical,
slow and fast, model estimate; `doc/notes/fault-dac-filter.md`). The bias
filter capacitor left out is no longer caught: the DAC's own gate-line
filters keep the bias core's noise out, and `rj_integrated` reads 2.86,
2.73 and 2.61 ps with it left out. That fault stays in as a listed miss on
the pending list.

## 3. Logic

The logic runs on ref_clk. After reset it waits for `bias_ready` from the
DAC, which rises once the bias and DAC filters have closed, and then counts
`SETTLE` cycles. A fall of `bias_ready` in any state returns it to the
settle. It then finds the band by successive approximation with the DAC at
mid-code, counts the divider over 2048 reference cycles at codes 256 and 768
to measure the DCO gain, and sets the loop gains, so that Kp K / f is the
register value at every corner and rate, and the integrator, to the code
that the two counts put the target at. The loop then closes in the
acquisition gear. The integrator is held until the decisions first change
sign, and the gears shift every `DWELL` cycles down to the tracking gains.
A preset about one Kp off parks the phase, since the proportional step then
cancels the frequency error on one side. Kp alone pulls in half a reference
cycle within 50 decisions, so at every 256th equal decision the integrator
takes one Kp step in their direction, up to three times, and the gears start
after 1,024 decisions at most.
Each gear halves Kp. Ki is Kp / 16 in the early gears and quarters on the
halvings that bring Kp within 2^`KI_TAPER` of the tracking Kp, never below
the tracking Ki, so the tracking gear starts with its integrator near the
value that it will hold.

The lock flag rises in the tracking gear on a window of `LOCK_WINDOW`
decisions with no run of equal decisions longer than `LOCK_RUN`, at least
`LOCK_CHANGES` sign changes, no divider slip in the frequency counter's
per-cycle edge count, and the integrator 16 codes or more off both ends of
the DAC for at least 128 cycles. It rises when the run in progress at the
window's end ends within `LOCK_RUN`. The guard keeps the flag from a loop
that drift holds near an end for a while before it runs out of range. The
band search leaves the calibrated code hundreds of codes from either end. A loss event starts the band search again. The
table gives the loss rules.

| Loss rule | Catches |
|---|---|
| `LOSS_RUN` equal decisions in tracking | a loop that has left lock |
| a slip of two divider edges over back-to-back 256-cycle counter windows | a fast frequency step |
| a second value of the edge sum after the flag rose, beyond the two adjacent values of lock | a slip under the flag, a detector that does not follow the phase |
| the integrator at code 0 or 1023 while locked | a target that has drifted past an end |
| no flag within 4,096 tracking cycles | a loop that never passes the rule |

A reference that no band reaches ends in the calibration-failed state with
the DAC held at mid-code and `cal_failed` set. Writing a new N to CONTROL
restarts the sequence. A cold start takes about 7,000 reference cycles
(140 us) after `bias_ready`, and the loop itself locks within about 250 to
680 cycles of the calibrated start. The reasons and numbers behind each
part are in `doc/notes/logic-plan.md`, `doc/notes/lock-rule-plan.md` and
`doc/notes/cold-start.md`.

The register port has a 5-bit address and 24-bit data. A write takes effect
on the rising ref_clk edge with `reg_write` high, and reads are
combinational. The three lock registers are limited against each other in
the values in use, which are the values read back, so they can be written
in any order. The table lists the registers.

| Address | Name | Access | Reset | Content |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0x4 | [0] override, [2:1] nsel (N = 12, 14, 16; 3 is ignored), [3] restart (write 1, reads 0), [4] skip the phase capture |
| 1 | BAND | rw | 16 | band in override |
| 2 | CODE | rw | 512.0 | integrator preset in override, 10 integer and 14 fraction bits |
| 3 | KP_ACQ | rw | 1,400,342 | acquisition Kp in override, units of 2^-14 LSB |
| 4 | KP_TRACK | rw | 2,801 | tracking Kp in override |
| 5 | KI_TRACK | rw | 21 | tracking Ki in override |
| 6 | TRACK_GAIN | rw | 21,475 | tracking Kp K / f, units of 2^-30 (2.0e-5) |
| 7 | ACQ_GAIN | rw | 10,737,418 | acquisition Kp K / f, units of 2^-30 (1 %) |
| 8 | DWELL | rw | 16 | reference cycles per gear, at least 1 |
| 9 | LOCK_WINDOW | rw | 64 | decisions per lock window, 8 to 511 |
| 10 | LOSS_RUN | rw | 6,000 | equal decisions that make a loss, at least 16 |
| 11 | SETTLE | rw | 512 | settle cycles counted from `bias_ready` |
| 12 | STATUS | ro, a write clears the loss history | | [0] lock, [1] loss seen, [2] cal_failed, [3] tracking, [6:4] state, [7] gain measured at codes 128 and 640, [11:8] gear, [16:12] band, [18:17] nsel |
| 13 | MEASURED_K | ro | | measured gain, 2^29 K / f |
| 14 | CAL_KP_TRACK | ro | | calibrated tracking Kp |
| 15 | CAL_KP_ACQ | ro | | calibrated acquisition Kp |
| 16 | CAL_KI_TRACK | ro | | calibrated tracking Ki |
| 17 | CAL_PRESET | ro | | calibrated integrator preset |
| 18 | LOSS_COUNT | ro | | loss events since the last write of STATUS, up to 255 |
| 19 | COUNT | ro | | divider edges in the last counter window |
| 20 | LOCK_RUN | rw | 48 | longest run of equal decisions in a lock window, 1 to LOCK_WINDOW less LOCK_CHANGES |
| 21 | LOCK_CHANGES | rw | 6 | sign changes a lock window needs, 5 to LOCK_WINDOW less 1; writes below 5 take 5 |
| 22 | KI_TAPER | rw | 3 | Ki quarters on the halvings that bring Kp within 2^KI_TAPER of the tracking Kp; 0 keeps Kp / 16 in every acquisition gear |

The states in STATUS are 0 settle, 1 band search, 2 gain calibration,
3 preset, 4 loop running and 5 calibration failed. With the override bit
set, the band, preset and gains come from the registers, the search and
calibration are skipped, and a restart or a loss reloads the presets. The
override bit takes effect at the next restart. The transistor loop runs start this way, with a
settle time of zero, because calibration takes more than a hundred
microseconds of simulated time.

## 4. Use

The project needs the machine's EDA tools on PATH (ngspice with its Icarus
bridge ivlng, xschem, Icarus Verilog, Verilator, Yosys) and SKY130A under
`PDK_ROOT`, and takes numpy, scipy, matplotlib, pytest and cocotb from PyPI
into its own environment. Sign-off uses the `signoff` command, which the project does not
contain. Only a last line of SIGNOFF PASS from `signoff run` means signed off;
SIGNOFF OPEN means that every failing item is on the pending list
`signoff/pending`.

The main job, the closed loop on transistors at the typical corner in the
two-run form, sets up the Python environment, netlists the cells from xschem
and compiles the logic before it runs (about 10 minutes, up to three cores).
It prints the loop figures and the path of its lock-transient picture, whose
two panels show the behavioural settling run and the transistor step run
with the model's phase error from the same start:

    make lock

Longer runs are make targets whose results are committed under `runs/`,
failures too, each with the command, commit and date that made it. The table
lists them.

| Target | Run | Result |
|---|---|---|
| `make lock-full` | the full transistor lock run at the typical corner, 50 minutes to over two hours of one core | `runs/lock-full/` |
| `make model-tracking` | the model against the transistor loop in the tracking gear from a 15 ps step, typical, about 16 CPU minutes | `runs/model-tracking/` |
| `make recorded` | the zero-gain startup drift at every corner and the DCO dither jitter at typical, about 60 CPU minutes | `runs/recorded/` |
| `make cold-start` | the bias and DAC from a supply ramp past 1 ms at every corner, and at ngspice's default tolerances at typical | `runs/cold-start/` |
| `make crossings` | the block benches at the crossings of the supply and temperature ranges, about an hour on two cores | `runs/crossings/` |
| `make ring-noise-check` | the ring's white noise by a seeded transient of the DCO level at typical, against the ISF estimate, about 80 minutes of one core | `runs/ring-noise-check/` |

The tests (measurement code, the model against the RTL, lint, synthesis and
a d_cosim smoke run) run with

    make test

and continuous integration runs `.ci/run`, which calls `make test` and then
`signoff run` on every configuration in `signoff/`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf cells, one schematic each |
| spice | Hand-written levels above the cells, with wire-load estimates |
| rtl | Synthesisable SystemVerilog of the logic |
| benches | Sign-off benches, cell testbenches, the logic bench (cocotb cases, unit and reset tests), d_cosim wrapper and behavioural models |
| mikstrobeclock | Python measurement code (waveforms, jitter, DCO tables, quadrature, noise sources, logic trace, plots) and the sampled loop model |
| tests | Unit tests, test cases with their generators, and planted faults |
| signoff | Sign-off configuration, locked limits and the pending list |
| doc | Design review table, datasheet notes, design notes and plots |
| runs | Recorded results of the longer make targets, with their configuration |
