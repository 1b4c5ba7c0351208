# rtl-loop-logic.md  Loop filter logic datasheet

## 1. Design

The loop core (`loop_core`) turns the detector's early/late bit into the DAC
code on the rising edge of ref_clk (50 MHz). It holds a proportional-integral
filter (`pi_filter`), the gear schedule that steps its gains from acquisition
to tracking (`gear_shift`), a first-order sigma-delta modulator that also
registers the DAC switch lines (`sigma_delta`) and the lock detector
(`lock_detect`). The top `mikstrobeclock_logic` wraps it with the frequency
counter, band search, gain calibration, sequencer and registers, which are
described in `logic-plan.md`; the top holds the core in load, with the
preset and gains it chooses, outside the loop-running state.

A decision sampled on a rising edge sets the code that leaves the flops on the
same edge, so the loop delay is one reference cycle. The 31 unary lines, the 5
binary lines and `code[9:0]` all leave one register bank, so no decoder glitch
reaches the DAC. `binary` is the low five bits of that bank and `code` is for
observation.

## 2. Ports

The loop core has the following ports. Gains are in units of 2^-14 LSB. The
top's ports and registers are in the README.

| Port | Dir | Width | Function |
|---|---|---|---|
| clk | in | 1 | ref_clk, rising edge |
| rst_n | in | 1 | Asynchronous reset, active low |
| load | in | 1 | Load the preset and restart the gears on this edge |
| early | in | 1 | 1 when the divider edge led the reference (code goes down) |
| edges | in | 4 | Divider edges counted in the last reference cycle, from the frequency counter |
| count_error | in | 1 | Slip of two divider edges, from the top |
| integrator_preset | in | 24 | Integrator loaded on a load edge, Q10.14 |
| kp_acq, kp_track, ki_track | in | 22 | Gains |
| dwell | in | 8 | Reference cycles per gear |
| ki_taper | in | 3 | Ki quarters on the halvings that bring Kp within 2^ki_taper of kp_track |
| lock_window | in | 9 | Lock window in cycles |
| lock_run | in | 9 | Longest run of equal decisions that a lock window may hold |
| lock_changes | in | 8 | Sign changes that a lock window needs |
| loss_run | in | 13 | Equal decisions that signal loss |
| code, unary, binary | out | 10, 31, 5 | DAC code and switch lines |
| lock, loss, loss_event | out | 1 | Lock flag, loss flag (until the next load) and loss pulse |
| gear, tracking | out | 4, 1 | Gear index and tracking flag |

## 3. Filter and sigma-delta

The integrator holds 10 integer and 14 fractional bits as an unsigned code
value from 0 to 1023 + 16383/16384. With d = -1 when `early` is 1 and +1
otherwise, each cycle computes

    integrator <- clamp(integrator + Ki d, 0, 1023 + 16383/16384)
    level       = clamp(integrator + Kp d, 0, 1023.0)

where `level` uses the updated integrator. The level is limited to 1023.0 so
the sigma-delta sum never carries past 10 bits. The modulator adds its 14-bit
residue to the level, registers the top 10 bits as the code and keeps the low
14 bits as the next residue. The code therefore takes the two codes nearest the
level and averages to it exactly for any level from 0 to 1023.0.

## 4. Gear schedule

After a load the filter is in gear 0 with Kp = kp_acq and Ki = 0, and the
dwell counter stands still, until the decisions first change sign or 256
decisions have passed (phase capture, `logic-plan.md` section 5). Ki then
becomes Kp/16. At the end of every dwell, if half the present Kp is still
above kp_track, Kp is halved and Ki is set to the new Kp/16, or, when the
halved Kp is at most kp_track times 2^ki_taper, Ki is quartered with
ki_track as its floor. Otherwise Kp becomes kp_track, Ki becomes ki_track
and `tracking` is set. The reasons for the taper are in the note "Lock
rule: plan", section 11. The integrator is kept across every step. Halving
stops at gear 14 so that the tracking gear index fits in 4 bits. Shifts use
a right shift, so each halving truncates.

The plan's gains at K/f = 1.17e-4 (Kp K/f of 1 % and 2.4e-5) are kp_acq =
1400342, kp_track = 3361 and ki_track = 3361/128 = 26. Their ratio is 417, so
the rule gives 8 halvings and one final step, 9 steps in all. The shift takes
144 cycles from the end of the capture at a dwell of 16 and 72 at a dwell of
8. The unit testbench prints the schedule below (dwell 16, ki_taper 3, cycles counted
from the end of the capture, Ki in gear 0 once the capture has ended).

| Gear | Cycle | Kp units | Kp LSB | Kp K/f | Ki units | Ki LSB | Kp/Ki |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 0 | 1400342 | 85.4701 | 1.000e-2 | 87521 | 5.34186 | 16.0 |
| 1 | 16 | 700171 | 42.7350 | 5.000e-3 | 43760 | 2.67090 | 16.0 |
| 2 | 32 | 350085 | 21.3675 | 2.500e-3 | 21880 | 1.33545 | 16.0 |
| 3 | 48 | 175042 | 10.6837 | 1.250e-3 | 10940 | 0.66772 | 16.0 |
| 4 | 64 | 87521 | 5.3419 | 6.250e-4 | 5470 | 0.33386 | 16.0 |
| 5 | 80 | 43760 | 2.6709 | 3.125e-4 | 2735 | 0.16693 | 16.0 |
| 6 | 96 | 21880 | 1.3354 | 1.562e-4 | 683 | 0.04169 | 32.0 |
| 7 | 112 | 10940 | 0.6677 | 7.812e-5 | 170 | 0.01038 | 64.4 |
| 8 | 128 | 5470 | 0.3339 | 3.906e-5 | 42 | 0.00256 | 130.2 |
| 9 | 144 | 3361 | 0.2051 | 2.400e-5 | 26 | 0.00159 | 129.3 |

A ninth halving would give 2735 units, below kp_track, so the final step
lowers Kp by a factor of 0.61 instead of 0.5.

## 5. Lock and loss

Lock is judged only in the tracking gear. From the cycle after the last gear
step, windows of `lock_window` decisions are judged. A window passes when no
run of equal decisions in it (counted from the run's start, which may lie
before the window) is longer than `lock_run`, when at least `lock_changes`
of its decisions after the first differ from the one before, and when the
sum of `edges - 1` from the window's start takes at most two adjacent
values. A run past `lock_run` or a third value of the sum starts a new
window on that edge, and a window that ends with too few sign changes starts
a new one after its last decision. `lock` is asserted on the edge that
samples the last decision of the first window that passes and stays asserted
until a loss event or a load. The reasons and the rates are in the note
"Lock rule: plan". A balance rule (the sum of d within lock_window/4) was
used before and failed about half its windows in steady lock with the
corner's noise.

A loss event occurs in the tracking gear on the edge that samples the
`loss_run`-th equal decision, or on `count_error`, whether or not `lock` is
asserted. A run that begins during the shift and is still going when
tracking starts therefore counts from its start. On a loss event `lock`
drops, `loss` is set and the gears restart on the same edge; the top then
reloads the core (override) or starts the band search again.

## 6. Reset and load

`rst_n` resets every flop at once. The outputs then read code 512 (unary lines
0 to 15 on, binary 0), gear 0 and lock, loss and tracking 0. The top
synchronises the release with two flops and holds `load` on the first two
rising edges after `rst_n` rises; with the override set and a settle time
of zero, the first decision is sampled on the third edge. The clock must
therefore run during the release.

## 7. d_cosim wrapper

`benches/cosim/loop_logic.sv` wraps the top for ngspice d_cosim with Icarus
(`simulation="ivlng"`). It instantiates the top with the override set from
reset, a settle time of zero and the bench's presets as register reset
values, so a bench can set them with `iverilog -P`. The table gives the
parameters and their defaults.

| Parameter | Default | Meaning |
|---|---:|---|
| BAND_PRESET | 16 | band |
| NSEL_PRESET | 2 | /8, N = 16 |
| INTEGRATOR_PRESET | 8388608 | 512.0 |
| KP_ACQ | 1400342 | Kp K/f = 1 % at K/f = 1.17e-4 |
| KP_TRACK | 3361 | Kp K/f = 2.4e-5 at K/f = 1.17e-4 |
| KI_TRACK | 26 | KP_TRACK/128 |
| DWELL | 8 | cycles per gear |
| LOCK_WINDOW | 64 | cycles |
| LOCK_CHANGES | 6 | sign changes a lock window needs |
| LOSS_RUN | 96 | equal decisions |

The Icarus shim gives the first pin of a port to its most significant bit and
takes ports in declaration order. The wrapper has one 4-bit input port and an
output vector split into two ports of 27 and 32 bits (see
rtl-cosim-port-width.md), so the instance pins run as follows.

| Pins | Signals in pin order |
|---|---|
| inputs | rst_n early ref_clk div |
| outputs 0 to 17 | lock loss gear3 gear2 gear1 gear0 nsel1 nsel0 band4 ... band0 binary4 ... binary0 |
| outputs 18 to 48 | unary30 ... unary0 |
| outputs 49 to 58 | code9 ... code0 |

The divider input takes div_p, so the slip rule counts the real divider in
the transistor runs. The model line names the compiled file exactly, with
its suffix and relative to the directory ngspice runs in:

    .model loop_logic d_cosim simulation="ivlng" sim_args=["build/rtl/loop_logic.vvp"]

The file is made with
`iverilog -g2012 -o build/rtl/loop_logic.vvp rtl/*.sv benches/cosim/loop_logic.sv`.

## 8. Verification

The unit testbench `benches/logicbench/unit_test.sv` runs in the `logic`
bench, and its failures count there. It drives the top with the override
from reset, writes the presets during a 16-cycle settle time, and checks
the loop delay, the fraction width, the tracking Ki, the sigma-delta
average, saturation, the capture, the gear schedule, the lock window and
the loss rules, and that no output is unknown and the switch lines match the
code on every cycle. `tests/rtl/run.sh` lints the RTL with Verilator,
synthesises it with Yosys (read_slang) and runs `tests/rtl/cosim_smoke.spice`
under ngspice; it exits non-zero if any stage fails.
