# rtl-loop-logic.md  Loop filter logic datasheet

## 1. Design

The loop logic turns the detector's early/late bit into the DAC code on the
rising edge of ref_clk (50 MHz). The top module `mikstrobeclock_logic` holds a
proportional-integral filter (`pi_filter`), the gear schedule that steps its
gains from acquisition to tracking (`gear_shift`), a first-order sigma-delta
modulator that also registers the DAC switch lines (`sigma_delta`) and the
lock detector (`lock_detect`). Band and divider selection are registers loaded
from presets at reset, to be driven later by the band search and sequencer.

A decision sampled on a rising edge sets the code that leaves the flops on the
same edge, so the loop delay is one reference cycle. The 31 unary lines, the 5
binary lines and `code[9:0]` all leave one register bank, so no decoder glitch
reaches the DAC. `binary` is the low five bits of that bank and `code` is for
observation.

## 2. Ports

The top module has the following ports. Gains are in units of 2^-14 LSB.

| Port | Dir | Width | Function |
|---|---|---|---|
| ref_clk | in | 1 | Reference clock, rising edge |
| rst_n | in | 1 | Asynchronous reset, active low |
| early | in | 1 | 1 when the divider edge led the reference (code goes down) |
| band_preset | in | 5 | Band loaded at reset |
| nsel_preset | in | 2 | Divider select loaded at reset (0, 1, 2 for /6, /7, /8) |
| integrator_preset | in | 24 | Integrator loaded at reset, Q10.14 |
| kp_acq | in | 22 | Acquisition Kp |
| kp_track | in | 22 | Tracking Kp |
| ki_track | in | 22 | Tracking Ki |
| dwell | in | 8 | Reference cycles per gear (0 gives 256) |
| lock_window | in | 9 | Lock window in cycles (0 gives 512) |
| loss_run | in | 9 | Equal decisions that signal loss, 1 to 511 |
| code | out | 10 | DAC code |
| unary | out | 31 | unary[i] = code[9:5] > i |
| binary | out | 5 | code[4:0] |
| band | out | 5 | Band bank select |
| nsel | out | 2 | Divider select |
| lock | out | 1 | Lock flag |
| loss | out | 1 | Sticky loss flag |
| gear | out | 4 | Gear index, 0 in acquisition |
| tracking | out | 1 | Set from the last gear step |

The presets are sampled while the logic loads after reset and are otherwise
ignored. `GAIN_WIDTH` (default 22) sets the gain width and must not exceed 24.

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

The filter starts in gear 0 with Kp = kp_acq and Ki = kp_acq/16. At the end of
every dwell, if half the present Kp is still above kp_track, Kp is halved and
Ki is set to the new Kp/16. Otherwise Kp becomes kp_track, Ki becomes ki_track
and `tracking` is set. The integrator is kept across every step. Halving stops
at gear 14 so that the tracking gear index fits in 4 bits. Shifts use a right
shift, so each halving truncates.

The plan's gains at K/f = 1.17e-4 (Kp K/f of 1 % and 2.4e-5) are kp_acq =
1400342, kp_track = 3361 and ki_track = 3361/128 = 26. Their ratio is 417, so
the rule gives 8 halvings and one final step, 9 steps in all. The shift takes
144 cycles at a dwell of 16 and 72 cycles at a dwell of 8. The testbench
prints the schedule below (dwell 16).

| Gear | Cycle | Kp units | Kp LSB | Kp K/f | Ki units | Ki LSB | Kp/Ki |
|---:|---:|---:|---:|---:|---:|---:|---:|
| 0 | 0 | 1400342 | 85.4701 | 1.000e-2 | 87521 | 5.34186 | 16.0 |
| 1 | 16 | 700171 | 42.7350 | 5.000e-3 | 43760 | 2.67090 | 16.0 |
| 2 | 32 | 350085 | 21.3675 | 2.500e-3 | 21880 | 1.33545 | 16.0 |
| 3 | 48 | 175042 | 10.6837 | 1.250e-3 | 10940 | 0.66772 | 16.0 |
| 4 | 64 | 87521 | 5.3419 | 6.250e-4 | 5470 | 0.33386 | 16.0 |
| 5 | 80 | 43760 | 2.6709 | 3.125e-4 | 2735 | 0.16693 | 16.0 |
| 6 | 96 | 21880 | 1.3354 | 1.562e-4 | 1367 | 0.08344 | 16.0 |
| 7 | 112 | 10940 | 0.6677 | 7.812e-5 | 683 | 0.04169 | 16.0 |
| 8 | 128 | 5470 | 0.3339 | 3.906e-5 | 341 | 0.02081 | 16.0 |
| 9 | 144 | 3361 | 0.2051 | 2.400e-5 | 26 | 0.00159 | 129.3 |

A ninth halving would give 2735 units, below kp_track, so the final step
lowers Kp by a factor of 0.61 instead of 0.5.

## 5. Lock and loss

Lock is judged only in the tracking gear. From the cycle after the last gear
step, decisions are summed as d over consecutive windows of `lock_window`
cycles. A window is balanced when the magnitude of its sum is at most
lock_window/4 (16 for 64, which is at least 24 decisions of each kind). `lock`
is asserted on the edge that samples the last decision of the first balanced
window and stays asserted until a loss event. With the default window the
earliest lock is 64 cycles after the last step, 138 cycles after rst_n rises
at a dwell of 8 and 210 at the default dwell of 16. A limit of lock_window/8
was tried first. After the shift the integrator can sit up to about half a
tracking Kp from the right code, so the first window often summed to 10 and
lock waited for the next one (behavioural loop at the typical corner, dwell
16: first window -10, lock past cycle 250).

The detector counts runs of equal decisions at all times. A loss event occurs
on the edge that samples the `loss_run`-th equal decision while `tracking` is
set, whether or not `lock` is asserted. A run that begins during the shift and
is still going when tracking starts therefore counts from its start. The
default of 96 lies above the runs of about 32 equal decisions met in normal
tracking and below the run of about 167 that a 0.3 % frequency step gives,
which a limit of 256 would miss.

On a loss event `lock` drops and `loss` is set on the same edge. The gear
schedule restarts at gear 0 with the integrator kept, and lock can be asserted
again after the new shift and a balanced window. `loss` stays set until reset,
so `lock` and `loss` can both read 1 after a relock.

## 6. Reset and load

`rst_n` resets every flop at once. The outputs then read code 512 (unary lines
0 to 15 on, binary 0), band 16, nsel 2, gear 0 and lock, loss and tracking 0.
The release is synchronised by two flops. The presets are loaded on the first
two rising edges after `rst_n` rises, during which the code is the preset's
integer part, and the first decision is sampled on the third edge. The clock
must therefore run during the release.

## 7. d_cosim wrapper

`benches/cosim/loop_logic.sv` wraps the top for ngspice d_cosim with Icarus
(`simulation="ivlng"`). The presets are parameters, so a bench can set them
with `iverilog -P`. The table gives the parameters and their defaults, which
are integers in the units of section 2.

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
| LOSS_RUN | 96 | equal decisions |

The Icarus shim gives the first pin of a port to its most significant bit and
takes ports in declaration order. The wrapper has one 3-bit input port and an
output vector split into two ports of 27 and 32 bits (see
rtl-cosim-port-width.md), so the instance pins run as follows.

| Pins | Signals in pin order |
|---|---|
| inputs | rst_n early ref_clk |
| outputs 0 to 17 | lock loss gear3 gear2 gear1 gear0 nsel1 nsel0 band4 ... band0 binary4 ... binary0 |
| outputs 18 to 48 | unary30 ... unary0 |
| outputs 49 to 58 | code9 ... code0 |

The model line names the compiled file exactly, with its suffix and relative to
the directory ngspice runs in:

    .model loop_logic d_cosim simulation="ivlng" sim_args=["build/rtl/loop_logic.vvp"]

The file is made with
`iverilog -g2012 -o build/rtl/loop_logic.vvp rtl/*.sv benches/cosim/loop_logic.sv`.

## 8. Verification

`tests/rtl/run.sh` compiles and runs `tests/rtl/tb_logic.sv` with Icarus,
lints the RTL with Verilator, synthesises it with Yosys (read_slang) and runs
`tests/rtl/cosim_smoke.spice` under ngspice. It exits non-zero if any stage
fails. The testbench checks are listed below with the result of the last run.

| Case | Check | Result |
|---|---|---|
| Loop delay | late then early decision from 512.0 with Kp 16 and Ki 1 LSB gives codes 529 and 496 on the sampling edges | pass |
| Fraction width | Ki of 1 unit moves the integrator by exactly 1 unit (2^-14 LSB) per decision over 300 decisions | pass |
| Tracking Ki | Ki of 26 units accumulates 10400 units (0.634766 LSB) over 400 decisions, exact every cycle | pass |
| Sigma-delta | 1024-cycle average within 1/1024 of 511.25, 511.0, 0.5, 1022.75, 300.2998, 100.0003 and 1023.5 (clamped to 1023.0), code on the two nearest values | pass |
| Saturation | integrator held at 0 and at 1023 + 16383/16384 under 40 equal decisions, code never wraps | pass |
| Gears | 9 steps at cycles 16k (dwell 16) and 8k (dwell 8), gains as in section 4, tracking held | pass |
| Lock | windows summing to +10 and -10 do not lock, -8 locks on its last decision, 192 cycles after the shift | pass |
| Loss | runs of 32 and 95 keep lock, the 96th equal decision drops lock and sets loss, gears restart, relock keeps loss, reset clears it | pass |
| Loss before lock | a run of 96 in tracking before lock gives loss, a run during the shift does not until tracking starts | pass |
| Outputs | no X or Z on any output and unary/binary equal to the decoded code on every cycle after reset | pass |

The last run made 416 checks with no failures. The d_cosim smoke run (50 MHz
clock, `early` alternating on the falling edge, reset released at 95 ns) read
code 533, 509, 512, 512 and 512 at 0.5, 1, 2, 3 and 3.99 us, with the same
values from the unary and binary pins, gear 5 at 1 us, gear 9 and lock at
3.99 us, band 16 and nsel 2.
