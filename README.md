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
| dac | Base current and a 10-bit current-steering DAC (31 unary and 5 binary elements) into vring |
| bias | Beta multiplier with start-up, temperature-compensating term and output filter |
| outbuf | Level-restoring differential stage and inverter chain |
| decap | MOS and MIM decoupling |

## 2. Results

The table gives every binding row of the specification with the figure that
the sign-off run printed. The figures come from `signoff run
signoff/mikstrobeclock.toml` on a clean clone on 2026-12-20, on the schematic
netlists (no layout yet). A row whose bench is not built is open and is listed
in `signoff/pending`. In that run the lock runs hit the bench's time limit,
which has since been raised. The loop rows therefore come from the lock runs
in `doc/notes/loop-attempts.md` (attempt 2, no lock flag by cycle 182 at
typical, 203 at slow and 162 at fast, when the runs were stopped), and power
on transistors is not measured yet.

| Row | Limit | Typical | Slow | Fast | Source |
|---|---|---|---|---|---|
| Lowest frequency, band 31 at code 0 | at most 600 MHz | 298.9 MHz | 251.8 MHz | 391.2 MHz | dco bench, schematic |
| Highest frequency, band 0 at code 1023 | at least 800 MHz | 1029.3 MHz | 869.4 MHz | 1269.7 MHz | dco bench, schematic |
| Least overlap of adjacent bands | at least 1.5 % | 5.30 % | 5.51 % | 5.13 % | dco bench, schematic |
| Loop reaches and holds lock on transistors | locked = 1 | no lock | no lock | no lock | loop bench, schematic (see below) |
| Period jitter in lock at 800 MHz | at most 6 ps pp | not measured | not measured | not measured | needs lock |
| Power at 800 MHz | at most 35 mW at typical | not measured yet | | | loop bench, schematic (see below) |
| Integrated random jitter at 800 MHz | at most 12 ps rms | open | | | model bench not built |
| Jitter-transfer bandwidth and peaking | 0.5 to 2 MHz, 2 dB | open | | | model bench not built |
| Lock time from a 90 degree error | at most 15 us | open | | | model bench not built |
| Quadrature spacing error, 30 samples | at most 4 degrees | open | | | ring bench not built |
| Model against transistors | within 20 % | open | | | model not built |
| Logic bench, reset test, flow | no failure, no negative slack | open | | | logic and flow benches not built |

The DCO covers 600 to 800 MHz at every corner. Its tuning curves at the typical
corner (`doc/plots/dco_tuning_typical.png`) were drawn by the dco bench in that
run.

The loop locks at cycle 209 with every block replaced by its behavioural model
(loop bench with `--behavioural`, typical corner, model). On transistors it
does not lock yet at any corner. Each DAC code step disturbs the bias line,
which relaxes over about a microsecond, so the DCO keeps drifting after the
acquisition faster than the tracking gear can follow. The runs and the next
step are in `doc/notes/loop-attempts.md`.

## 3. Use

The project needs the machine's EDA tools on PATH (ngspice with its Icarus
bridge ivlng, xschem, Icarus Verilog, Verilator, Yosys) and SKY130A under
`PDK_ROOT`. Sign-off uses the `signoff` command, which the project does not
contain. Only a last line of SIGNOFF PASS from `signoff run` means signed off;
SIGNOFF OPEN means that every failing item is on the pending list
`signoff/pending`.

The main job, the closed loop on transistors at the typical corner, sets up
the Python environment, netlists the cells from xschem and compiles the logic
before it runs. It prints its figures and writes the lock transient to
`build/signoff/mikstrobeclock.sim.loop/spec/loop/typical/lock_transient.png`:

    make lock

The tests (measurement code, logic testbench, lint and synthesis) run with

    make test

and continuous integration runs `.ci/run`, which calls `make test` and then
`signoff run` on every configuration in `signoff/`.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf cells, one schematic each |
| spice | Hand-written levels above the cells, with wire-load estimates |
| rtl | Synthesisable SystemVerilog of the loop logic |
| benches | Sign-off benches, cell testbenches, d_cosim wrapper and behavioural models |
| mikstrobeclock | Python measurement code (waveforms, jitter, DCO tables, logic trace, plots) |
| tests | Unit tests, logic testbench and test cases |
| signoff | Sign-off configuration, locked limits and the pending list |
| doc | Design review table, datasheet notes and design notes |
