# Lock rule: plan

## 1. Design

The lock flag rises when, in the tracking gear, `LOCK_WINDOW` consecutive
decisions (64) pass four tests together and the run of equal decisions in
progress at the window's end then ends within `LOCK_RUN`. The table gives
the tests and the registers that set them.

| Test | Register | Default | Rejects |
|---|---|---|---|
| no run of equal decisions longer than `LOCK_RUN`, the run at the window's end included | LOCK_RUN (20) | 48 | slow slips, a DAC held at an end |
| at least `LOCK_CHANGES` sign changes in the window | LOCK_CHANGES (21) | 6 | slips with a period above about 21 cycles |
| the divider edges less the reference cycles, summed from the window's start, take at most two adjacent values | none | | slips with a period up to about 32 cycles |
| the integrator is off code 0 and code 1023, and has been for `RAIL_HOLD` cycles | none (128) | | a DAC held at an end, however slowly it slips |

A run longer than `LOCK_RUN` (counted from its start, which may lie before
the window), a third value of the edge sum or a cycle with the integrator in
code 0 or 1023 starts a new window on that edge. A window that ends with too
few sign changes starts a new one after its last decision. A window that
passes waits for the next sign change, and the flag rises on it when the
hold off the ends is complete. The hold counts from the preset load, so it
costs nothing on a start, where the schedule and a window take at least 236
cycles.

Once raised, the flag holds until a loss event. The table gives the loss
rules.

| Loss rule | Set by | Catches |
|---|---|---|
| `LOSS_RUN` equal decisions (6,000) in tracking | LOSS_RUN (10) | a loop that has left lock (DR-3) |
| two divider edges slipped over back-to-back 256-cycle counter windows | none | a fast frequency step |
| a third value of the edge sum since the flag rose | none | a second slip under the flag (the first where the count toggles), a detector that does not follow the phase |
| the integrator in code 0 or 1023 while locked | none | a target that drifts past an end |
| no flag within 4,096 tracking cycles | none | a loop that never passes, for example at a DAC end |

Every loss event restarts the sequence from the band search, as before, and
counts in LOSS_COUNT.

The edge sum uses the frequency counter's count of divider edges in each
reference cycle, which the logic already has in ref_clk after the Gray
synchroniser. The counter samples the Gray count a clock-to-q and a clock
tree after the reference edge (0.3 to 10 ns), while the divider's rising edge
sits within a few picoseconds of the reference edge in lock, so in hardware
the count read at each reference edge takes one value (one edge a cycle).
Only a counter that samples at the edge itself would see the count toggle
between two adjacent values. Either way the edge sum stays within two
adjacent values in lock, one slip moves it by one, so a window that sees
both sides of a slip fails and two slips in one window always fail, and a
stopped divider fails the test within two cycles. The model's counter
samples after a delay drawn from each run's seed between 0.3 and 10 ns, and
the rule's outcome does not depend on it (section 9, LOCK-5).

The table gives the lock registers. Writes below a floor take the floor.
The ceilings depend on the other registers, so they apply to the values in
use, which are the values read back, and the three registers can be written
in any order.

| Register | Address | Width | Reset | Legal range |
|---|---:|---:|---:|---|
| LOCK_WINDOW | 9 | 9 bits | 64 | 8 to 511 |
| LOCK_CHANGES | 21 | 8 bits | 6 | 5 to LOCK_WINDOW - 1 |
| LOCK_RUN | 20 | 9 bits | 48 | 1 to LOCK_WINDOW - LOCK_CHANGES |
| LOSS_RUN | 10 | 13 bits | 6,000 | 16 to 8,191 |

The floor of 5 sign changes rejects, by the sign changes alone, a loop that
slips with a period of half the window, which gives four. A run bound above
LOCK_WINDOW - LOCK_CHANGES could only act through a run that enters the
window, because a window with LOCK_CHANGES sign changes cannot hold a longer
one. The hold (128 cycles) and the lock timeout (4,096 tracking cycles) are
fixed in `lock_detect`. The presets of the transistor loop bench's wrapper
are reset values and bypass the write floors.

The tracking gear is reached by a fixed schedule. After reset release the
logic loads its presets on two edges, the capture holds the integrator until
the first sign change (26 or 27 decisions with a quarter-period start), and
the gears then step every `DWELL` decisions (16). Kp starts at 1 % of the
frequency (Kp K / f) and halves eight times to 3.9e-5, and the ninth step
sets the tracking gains (Kp K / f of 2.0e-5 by design, 2.8e-5 before the ring
was resized, Kp / Ki of 128),
because a further halving would fall below the tracking Kp. The gear list
is therefore 1e-2, 5e-3, 2.5e-3, 1.25e-3, 6.25e-4, 3.125e-4, 1.56e-4,
7.8e-5, 3.9e-5 and the tracking gain, nine steps in 144 cycles. Ki is Kp / 16
down to gear 5 and quarters on each of the last three halvings, so Kp / Ki is
about 32, 64 and 128 in gears 6 to 8 (`KI_TAPER`, section 11). Tracking
starts 2 + 26 + 144 = 172 or 2 + 27 + 144 = 173 cycles after reset release
(the unit test of the logic bench and the model give both). A noiseless
start then raises the flag after one window and the decision that ends its
last run, 237 to 240 cycles from release.

The balance rule is dropped. A balance test passes any loop that slips with
a period that divides the window, because such a loop spends equal time on
each side of the edge, and in steady lock the ring's flicker noise
correlates the decisions so that 53 % of 64-decision windows fail it (DR-18).

The rule sits in `lock_detect`, which takes the per-cycle edge count as a new
input from `freq_counter`. The model's bit-true copy in
`mikstrobeclock/model/logic.py` takes the same count from the plant, which
counts the divider's rising edges and delays them by the synchroniser's two
cycles, and the integrator's ends from the filter. `tests/rtl/tb_model_compare.sv`
holds the two together, decision by decision, with edge counts that include
toggles, slips and stray values, and with cases that reach an integrator
end, the timeout and a slip in lock.

## 2. Statistics behind the numbers

The figures in this section are model runs (`mikstrobeclock/model`) with the
typical corner's DCO tables and noise sources from the model bench's block
runs on the schematic (`signoff sim signoff/mikstrobeclock.toml model --corner
typical`, commit 7d1bc59), with this lock detector in the working tree. The
noise is an estimate from simulated sensitivities and device noise. Steady
lock is 65,536 tracking cycles after a settle of 2,048, seed 1, at each rate.
The detector sigma was 4.31, 4.23 and 4.25 ps at N = 12, 14 and 16. These
runs were short scripts around the model's `SampledLoop` and `LockDetect`,
with the same starts and slipping cases as `mikstrobeclock/model/lockrates.py`,
and are not kept; the model bench re-makes the figures of section 6.

The table gives the decision statistics in steady lock.

| Statistic | N = 12 | N = 14 | N = 16 |
|---|---:|---:|---:|
| 64-decision windows failing the old balance rule | 53.1 % | 51.8 % | 52.7 % |
| mean run of equal decisions | 4.87 | 4.82 | 4.95 |
| longest run | 166 | 163 | 163 |
| runs of 32 or more | 223 | 219 | 216 |
| runs of 64 or more | 36 | 32 | 34 |
| sign changes per 64 decisions, mean | 13.0 | 13.1 | 12.7 |
| sign changes per 128 decisions, 1 % point | 6 | 6 | 7 |
| values taken by the edge sum | 2 | 2 | 2 |
| integrator change over 64 cycles, rms | 0.044 LSB | 0.047 LSB | 0.050 LSB |

The long runs are the flicker noise's slow frequency wander, which the
tracking integrator follows at about 0.2 ppm a cycle. They rule out a tight
run bound: with a bound of 32 a window restarts about once every 300 cycles.

Loops that slip were made in three ways, each at N = 12 and 16 with the
typical noise:

- a frequency step of 1/P at the start of tracking, P = 8 to 4,096 cycles,
  which the tracking integrator takes tens of thousands of cycles to follow,
  so the loop slips every P cycles for the 3,000 cycles recorded;
- the DCO table scaled down by about 6 %, so that the target lies beyond the
  preset band's code 1023 and beyond the capture range from the calibrated
  code, with slips every 5 to 15 cycles (4,000 cycles from reset release);
- the integrator preset at code 1023 or 0 with the target beyond that end by
  3e-5 to 1e-2 of the frequency, so the DAC is held at its end and the loop
  slips every 86 to about 500,000 cycles (6,000 cycles from reset release).

A slipping loop gives runs of about half its slip period, because the phase
turns through a whole divider period and the detector reads early for half
of it. The table gives what each test alone lets through with a 64-decision
window over these records (302,000 cycles, about 4,700 windows).

| Test alone | Passes (false lock) |
|---|---|
| edge sum | steps with P of 32 and more, every DAC-end case |
| 6 sign changes in 64 | steps with P of 24 and less, the case beyond capture |
| runs of at most 48 | steps with P up to 96, the case beyond capture, most DAC-end cases |
| all three | none |

The edge sum covers periods up to about half the window, 32 cycles, and the
sign changes cover periods above 2 W / M, about 21 cycles, so the two
overlap by a factor of 1.5. The run bound covers slow slips, whose crossing
of the edge chatters under noise and can give six sign changes in a few
cycles: a window that starts in such chatter must end inside the run that
follows, and the bound of 48 then leaves at least 16 cycles of chatter for
it to pass.

## 3. Rates and the choice of window

The missed-lock rate is the share of back-to-back windows in steady lock that
fail the rule, with the run that enters each window counted. A window that
fails costs less than its length, because a long run restarts the window at
once. The false-lock rate is the share of windows on slipping loops that
raise the flag.

The 64-decision window was chosen over a first choice of 128 decisions, run
bound 96 and 10 sign changes, whose missed-lock rate was lower (3.3 to 3.7 %
against 13.6 to 14.2 % at typical) but whose lock time at the slow corner
was 15.36 us against the 15 us limit (section 6). The slow starts are set by
single runs of 285 to 397 equal decisions soon after the shift, while the
phase error stays on one side at 20 to 37 ps and the tracking integrator
catches up at 0.002 LSB a cycle. No run bound helps those starts (bounds of
96, 127 and 160 gave the same worst start of 701 cycles in a replay of 1,008
recorded typical starts), because a window that holds such a run also has too
few sign changes, so the lock time is the end of that run plus one window.

The table compares the candidates on the same records: the 0.1 % point of
the time to the flag from starts spread every 61 cycles over steady lock, the
worst of the 1,008 recorded typical starts (cycles from reset release, with
tracking from cycle 172 or 173), the missed-lock rate at typical and the
slips that pass.

| W | R | M | Steady, 0.1 % point | Worst start | Missed-lock | Slips passed |
|---|---|---|---|---|---|---|
| 256 | 64 | none | 738 to 792 | | | none |
| 128 | 32 | none | 491 to 639 | | 40 to 43 % | none |
| 128 | 48 | none | 369 to 382 | | 17 to 18 % | P = 64, 96 |
| 64 | 32 | none | 247 to 266 | | 25 to 26 % | P = 32 to 64 |
| 128 | 96 | 10 | 299 to 300 | 701 | 3.3 to 3.7 % | none |
| 128 | 64 | 4 | 299 to 300 | | | P = 64 |
| 96 | 72 | 8 | 267 to 280 | 669 | | none |
| 80 | 64 | 7 | 251 to 252 | 653 | | none |
| 64 | 48 | 6 | 200 to 236 | 637 | 13.6 to 14.2 % | none |
| 64 | 56 | 6 | | 637 | 11.7 to 11.9 % | none |

## 4. Cases the rule must reject

- A loop that slips every P cycles for P from 8 to 4,096, including P = 16,
  32 and 64, which divide the window and pass a balance rule.
- A reference beyond the DAC's reach at either end, with the integrator at
  code 0 or 1023, from 1e-6 to 1e-2 beyond, and a code path that is stuck
  with the DCO a little off the target.
- A frequency error beyond the capture range (6 %).
- A divider that stops (no edges): the edge sum leaves its pair in two cycles.
- A detector whose decisions do not follow the phase.

Within about 1e-4 of a DAC end the DCO's slow frequency wander in the model
carries the target in and out of reach, so the loop is truly phase-locked
for stretches of thousands of cycles with the integrator off its end, and
slips when the wander carries the target out again. The rule may raise the
flag in such a stretch, but the flag must fall before the loop slips under
it. In the model it does, because the integrator reaches its end before
each slip and that is a loss. A target that lies beyond the end for good
never raises the flag, because the integrator then sits at the end.

A locked loop must flag within the schedule, one window and the run that
ends it when the noise is low (the logic bench's 4 ps white jitter), and the
transistor loop bench must still see its flag within its bounds (section 7).

## 5. Lock time in the model bench

`lock_time_us` is the worst of 1,008 independent starts at each corner: the
three rates, 168 starts each with the reference a quarter period early and
168 with it a quarter period late, each from the preset band and the
calibrated code with the corner's noise and its own noise seed. The worst of
N independent starts lies below the true 0.999 point of the lock time with
probability 0.999^N, which is 0.365 for N = 1,008, so the figure is an
estimate of about the 0.999 point (it is the 0.9993 point's median) and not
a bound on it. A bound at 95 % confidence would need about 3,000 starts
without a failure, three times the present lock part of the bench, and is
left out to keep the bench near its CPU budget. A start whose flag does not
rise within 2,000 cycles, or whose lock slips in the 256 cycles after it, is
a failure.

The bench also prints, at every rate and with the corner's noise:

- the missed-lock rate (`lock_missed_pct_nN`), the share of back-to-back
  windows of a steady-lock run of 65,536 cycles that fail the rule, each
  followed to the end of its trailing run;
- the share of windows that fail right after a failed one
  (`lock_repeat_pct_nN`), because failures come in clusters and the missed
  rate alone overstates how fast a start locks;
- the flags raised over the slipping loops (`lock_false_flags`, held to 0 by
  the project row `lock_false_lock`), the number of slipping loops, each its
  own start and noise seed (`lock_slip_starts_nN`, 22), and the divider slips
  they hold (`lock_slips_nN`).

The slipping loops are frequency steps of 1/P at the start of tracking for
P = 16, -24, 32, -48, 64, -96, 128, -192, 256 and 1,024 (2,500 cycles each),
the integrator at code 1023 with the target 3e-6, 1e-5, 3e-5, 1e-4, 1e-3
and 1e-2 beyond it and at code 0 with the target 3e-6 to 1e-3 beyond it
(20,000 cycles each), and the target 6 % beyond the preset band's top. Every
record has its own noise seed, and the edge counter samples after a delay
drawn from that seed between 0.3 and 10 ns.

## 6. Results

The table gives the model bench's lock figures at each corner, model with
noise sources from the schematic's block runs (an estimate from simulated
sensitivities and device noise), from `signoff sim
signoff/mikstrobeclock.toml model --corner CORNER --out
build/sim-model-CORNER` on commit 7732907 (later commits change no code
that the model bench runs). The CPU is the whole bench's, run two at a
time.

| Figure | Typical | Slow | Fast |
|---|---:|---:|---:|
| lock_time_us, worst of 1,008 starts | 13.50 | 14.50 | 12.22 |
| lock_missed_pct, N = 12 | 17.71 | 24.76 | 13.80 |
| lock_missed_pct, N = 14 | 18.20 | 24.07 | 14.38 |
| lock_missed_pct, N = 16 | 18.49 | 24.07 | 13.50 |
| lock_repeat_pct, N = 12, 14, 16 | 50.83, 49.46, 51.32 | 50.99, 49.19, 53.25 | 48.94, 48.98, 47.10 |
| lock_false_flags at each rate, of 22 slipping records | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| lock_slips at N = 12, 14, 16 in those records | 1,965, 1,655, 1,863 | 2,013, 1,539, 1,676 | 1,902, 1,794, 1,969 |
| failed starts (no flag within 2,000 cycles, or a slip after it) | 0 | 0 | 0 |
| whole bench, CPU minutes | 9.9 | 9.0 | 9.9 |

The first rule (commit 912569e) gave 12.32, 14.08 and 12.10 us and missed
13.6 to 14.2 %, 18.9 to 19.3 % and 9.9 to 10.7 % of windows. The trailing
run raises the missed-lock rate, because a window that passed before now
fails when its last run outlasts the bound, and adds a few cycles to each
lock. The lock time at slow rose by 0.42 us and stays inside the limit. The
hold off the ends costs nothing on a start.

The logic bench (`signoff sim signoff/mikstrobeclock.toml logic --corner
typical`, commit 7732907) passed all 20 cases and the 449 checks of its unit
test. From override presets at N = 16 the flag rose at cycle 259, 65 cycles
after the tracking gear began at cycle 194. The loops that slip every 64 and
every 200 cycles, and the one with the target 0.1 % beyond code 1023, raised
no flag in 6,000 cycles, and the new case with the integrator at code 1023
or 0 and the target 1e-5 beyond raised none either and ended its tracking
run with the lock timeout's loss. Cold starts locked 6,949 to 6,993 cycles
from reset, and 9,007 where the gain was measured again at codes 128 and
640.

## 7. Transistor loop bench

The loop bench starts from presets with a window of 32 decisions. The
wrapper's presets (`logic_presets`) ask for the default rule's share of sign
changes in that window, rounded up and no fewer than the register's floor,
so 5 in 32, and leave LOCK_RUN at its reset value of 48, which the logic
holds at 32 - 5 = 27 in use. The loop bench's start replayed in the model
with those values (typical DCO table of the tests, band 4, acquisition Kp
K / f 2.5e-3, tracking 2.8e-5, dwell 16, no noise, starts of +0.5, -0.5 and
+0.2 ns with the preset on the target code and 1 LSB either side) reached
tracking at cycle 119 to 126 and raised the flag at cycle 152 to 160 with
the rule of section 1 (151 to 158 before the trailing run and the hold),
inside the full run's 200 cycles less the 33 it needs after the flag and
the settling run's 400. The hold of 128 cycles from the preset load ends
before the first window can pass. The same replay gave the same cycles with
3 in 32 and run bounds of 29 and 48. With the rule of commit 912569e, 10 in
32 (the share of the first choice of 10 in 128, unscaled) left one start
(-0.5 ns, +1 LSB) at cycle 222. The replay is the test
`test_loop_bench_start_locks_within_the_full_run`.
The transistor loop bench was not run again with this rule. Its own
constants need no change, but its comment on LOCK_WINDOW still describes
the balance rule.

## 8. Attempts

The table lists the attempts that failed, with the figure that each gave.

| Attempt | Figure | Cause | Fix |
|---|---|---|---|
| Balance within a quarter of 64 decisions | 53 % of windows missed, lock time 12.42 us with a geometric tail (DR-18) | flicker noise correlates the decisions | this rule |
| Run bound alone, W = 128 or 256 | 0.1 % point of 491 to 792 cycles after tracking | flicker runs of 32 to 166 in steady lock | sign changes in place of a tight run bound |
| Run bound alone, W = 64 or 128 with R = 32 to 48 | slips with P = 32 to 96 passed | a slip period below 2 R gives short runs | sign changes and the edge sum |
| W = 128, R = 96, M = 10, first bench run (commit 4ba8fa6) | 12.96 us at typical, worst of 1,008 starts | the 1,008 starts shared 168 noise seeds across rates and signs, so the worst starts were one seed at every rate | a seed for every start (commit 9f37601) |
| W = 128, R = 96, M = 10, independent starts (commit 1751037) | 13.60 us at typical, 15.36 us at slow | single long runs after the shift plus a 128-decision window | window of 64 (commit 912569e) |
| W = 64, R = 48, M = 6, flag at the window's end (commit b90c72e) | with the integrator held at code 1023 or 0 and the target 1e-6 to 3e-5 beyond, 1 to 4 of 7 to 57 slips came with a flag raised since the slip before (typical noise, N = 16, section 9) | a window that ends inside the run after a slow edge crossing passes, and the integrator's end was not seen | trailing run, integrator ends (commit b96a3dd) |
| Hold off the ends of 256 cycles | flag rises in the DAC-end records unchanged, and 256 cycles from the preset load would delay the transistor loop bench's flag past cycle 167 | the loop is truly locked for stretches of up to 170,000 cycles off the end, longer than any hold | hold of 128, loss on an end or a slip in lock |
| Edge sum in lock checked over spans of 2,048 cycles | with random decisions and the DCO 5e-5 off, the flag stood 99 % of 200,000 cycles over 43 slips with 7 losses (slow noise, N = 16) | where the count takes one value, one slip moves the edge sum by one, which a span that starts again allows | the edge sum held within two values from the flag on (commit 7732907) |

## 9. Review findings

An independent review of this plan, made on the first choice of window (128
decisions, run bound 96, 10 sign changes) with a simple model of its own,
gave seven findings. Each was settled on the built rule with the project's
bit-true model. The study runs are `python -m mikstrobeclock.model.lockstudy
BLOCK_RUNS STUDY ...`, where BLOCK_RUNS is the `block_runs.pkl` that the
model bench leaves in `build/sim-model-CORNER/spec/model/CORNER/model/`, at
N = 16 unless stated. They are outside CI, model with noise from the
schematic's block runs (an estimate from simulated sensitivities and device
noise), and count slips as the edge sum reaching a third value.

### 9.1 DAC end and slow open-loop crossings (LOCK-1, serious)

The finding holds for the rule of commit b90c72e. Its rule was replayed on
records of the loop with the integrator preset at code 1023 or 0, the
target beyond that end, the loss rules off so that the code stays stuck at
the end as in a code path that is stuck, typical noise (detector sigma
4.3 ps) and 7.0 ps (5.5 ps of white detector jitter added). The table gives
the slips that came with a flag raised since the slip before, of all slips.
These replays were scripts that are not kept, and the records of 1e-5 and
above at code 1023 and of 1e-4 at code 0 hold fewer than 20 slips.

| Beyond the end | Code 1023, 4.3 ps | Code 1023, 7.0 ps | Code 0, 4.3 ps | Code 0, 7.0 ps |
|---|---|---|---|---|
| 1e-6 (600,000 cycles) | 1 of 57 | 3 of 57 | 0 of 137 | 0 of 137 |
| 3e-6 (500,000 cycles) | 1 of 24 | 4 of 24 | 2 of 29 | 2 of 29 |
| 1e-5 (400,000 cycles) | 1 of 15 | 1 of 15 | 2 of 30 | 2 of 30 |
| 3e-5 (300,000 cycles) | 1 of 7 | 3 of 7 | 1 of 32 | 1 of 32 |
| 1e-4 (100,000 cycles) | 0 of 11 | 0 of 11 | 0 of 12 | 1 of 12 |

The rule raised the flag 860 to 3,400 times in each record of 3e-6 to 3e-5,
because the model's slow frequency wander brings the target within reach
for stretches of up to about 170,000 cycles, in which the integrator
leaves its end and the loop is truly locked. No hold off the end can tell
such a stretch from the approach to a slip, so the fix is in three parts:
the window restarts while the integrator is in code 0 or 1023 and the flag
waits 128 cycles off the ends, the run in progress at a window's end must
end within LOCK_RUN, and a locked loop loses lock when its integrator
reaches an end or its edge sum leaves its pair (section 1). The lock
timeout ends a tracking run that never flags.

The table gives the rule of section 1 (commit 7732907) on the same cases
with the whole logic, losses and restarts included, `lockstudy dac_end
--end 1023|0 --cycles 400000 --errors 1e-6 3e-6 1e-5 3e-5 1e-4 --seeds 11|12
[--jitter-ps 5.5]`: slips under a high flag of all slips, and the flag's
rises.

| Beyond the end | Code 1023, 4.3 ps | Code 1023, 7.0 ps | Code 0, 4.3 ps | Code 0, 7.0 ps |
|---|---|---|---|---|
| 1e-6 | 0 of 86 (14) | 0 of 78 (15) | 0 of 126 (6) | 0 of 184 (9) |
| 3e-6 | 0 of 146 (13) | 0 of 93 (15) | 0 of 194 (7) | 0 of 97 (7) |
| 1e-5 | 0 of 673 (12) | 0 of 81 (14) | 0 of 150 (9) | 0 of 134 (10) |
| 3e-5 | 0 of 85 (13) | 0 of 554 (11) | 0 of 126 (9) | 0 of 87 (10) |
| 1e-4 | 0 of 269 (2) | 0 of 423 (3) | 0 of 296 (0) | 0 of 244 (0) |

At the slow corner's noise (detector sigma 5.1 ps, `--errors 3e-6 1e-5
3e-5`, seeds 301 and 302) the counts were 0 of 229, 93 and 116 slips at code
1023 and 0 of 16, 94 and 66 at code 0, with 3 to 19 rises a record. The
slip counts include the reacquisitions after each loss, and the record at
code 0 and 3e-6 at slow holds fewer than 20 slips. The runs took 6.8 CPU
minutes together.

No slip came under a high flag in any record. The flag rose in the locked
stretches and fell before the next slip, on the integrator reaching its
end, so the outcome does not rest on the edge-sum check in lock, which a
counter that samples after the edge lets pass one slip. The logic bench's new case `dac_end_never_locks`
(integrator at code 1023 or 0, target 1e-5 beyond, 4 ps white jitter, no
wander) raised no flag in 6,000 cycles and ended each tracking run with the
lock timeout.

### 9.2 Statistics of the lock time and the rates (LOCK-2, moderate)

Every start already had its own noise seed (commit 9f37601), and each
slipping record now has its own as well. The lock time is stated as the
worst of 1,008 independent starts, with the probability 0.999^1008 = 0.365
that this worst lies below the true 0.999 point (section 5), in the bench's
printed description and here. N was not raised, because the bench already
takes 9.0 to 9.9 CPU minutes a corner, of which the lock time takes 1.2 and
the rates 0.7 (71 s and 43 s at slow, run alone on commit 7732907), and
3,000 starts would add about 2.4.
The bench prints the share of windows that fail right after a failed one
next to the missed-lock rate: 49 to 53 % at typical and slow, against a
missed-lock rate of 18 to 25 %, so failures cluster as the review found and
independent windows give no bound on the lock time. False flags are counted
per slipping record (22 a rate, 0 flags at every corner) with the slips each
holds, not per window.

### 9.3 LOSS_RUN (LOCK-3, moderate)

Steady lock at the slow corner's noise, the corner with most detector noise,
over 8 seeds of 500,000 tracking cycles after a settle of 2,048 (4,000,000
cycles, 80 ms), `lockstudy BLOCK_RUNS_SLOW steady --cycles 500000 --seeds
101 102 103 104 105 106 107 108` on commit c9f1405, 2.3 CPU minutes. The
table gives how often runs of equal decisions reached each length.

| Run of at least | Runs | Mean interval |
|---:|---:|---:|
| 48 (LOCK_RUN) | 6,690 | 598 cycles (12 us) |
| 128 | 371 | 10,800 cycles (0.22 ms) |
| 166 | 98 | 40,800 cycles (0.82 ms) |
| 192 | 38 | 105,000 cycles (2.1 ms) |
| 256 | 1 | 4,000,000 cycles (80 ms) |
| 384 and 6,000 | 0 | beyond 80 ms |

The longest run in each seed was 201 to 302 decisions. No loss event came in
the 4,000,000 cycles and the flag never fell. Commit c9f1405 checked the
edge sum in lock over 2,048-cycle spans, but with the model's counter
sampling at the edge one slip trips that check and the one of section 1
alike, so the figure holds for both. No run reached 384 in 80 ms, so the
false-loss interval of the default LOSS_RUN of 6,000, 20 times the longest
run seen, lies beyond what this run can resolve. The rule keeps LOCK_RUN
(48) < longest run in lock (about 300) < LOSS_RUN (6,000). The run bound is
meant to be exceeded in lock, which costs a window, while LOSS_RUN must
never be.

The same study at the typical and fast corners' noise (seeds 111 and 112,
and 121 and 122, 500,000 cycles each, commit 7732907, 0.5 CPU minutes each)
gave longest runs of 223 and 201, and 180 and 195, no run of 256, and no
loss event with the flag never down. This also shows that the edge-sum and
integrator-end checks in lock give no false loss in steady lock at any
corner's noise.

### 9.4 A detector that does not follow the phase (LOCK-4, minor)

Random decisions with the loop closed from the calibrated code and the DCO
5e-5 or 2.4e-4 off the target, slow noise, 200,000 cycles, `lockstudy
BLOCK_RUNS_SLOW blind --cycles 200000 --errors 5e-5 2.4e-4 --seeds 201`.
The table gives the rule of commit c9f1405, which checked the edge sum in
lock over spans of 2,048 cycles, and the rule of section 1 (commit 7732907).
The model's counter here samples at the reference edge, so a slip shows at
once (section 9.5). A loss in the model restarts the gears only, where the
logic restarts the whole sequence from the band search.

| DCO off by | Rule | Slips | Flag rises | Losses | Time with the flag high |
|---|---|---:|---:|---:|---:|
| 5e-5 | spans of 2,048 cycles | 43 | 8 | 7 | 99.1 % |
| 2.4e-4 | spans of 2,048 cycles | 60 | 18 | 17 | 98.1 % |
| 5e-5 | section 1 | 321 | 208 | 208 | 77.7 % |
| 2.4e-4 | section 1 | 1,738 | 166 | 184 | 42.4 % |

The rule of commit b90c72e had no loss rule that one slip could trip, so its
flag, once risen 214 cycles after the start, stood over every slip, as the
review found. Random decisions have short runs and many sign changes, so the
windows pass and the flag still rises after each restart. With the edge sum
held within two values from the flag on, each episode ends at the next slip
(mean 750 cycles at 5e-5), and in the logic the band search that follows
every loss keeps the flag down for about 6,400 cycles more. Where the
counter samples after the edge and the count takes one value, the episode
ends at the second slip. The check raised no loss in steady lock (section
9.3).

### 9.5 The edge test's description (LOCK-5, minor)

Section 1 is corrected: in hardware the counter samples 0.3 to 10 ns after
the reference edge and the count in lock takes one value. The model's
counter now samples after a delay drawn from each record's seed in that
range (`SampledLoop(count_delay=...)`), and a test shows one count in lock
with a delay and the toggle without. The rates do not depend on it:
`lockstudy BLOCK_RUNS_TYPICAL count_delay --seeds 1` gave the same
missed-lock rate (18.49 %), repeated-failure share (51.32 %), false flags
(0 of 22 records) and slips (1,863) with the seeded delays and with none. The
cocotb plant drives the divider edges into the RTL's own counter, which
samples at the reference edge, so the logic bench keeps the toggling case.

### 9.6 Register edge values (LOCK-6, minor)

Section 1 gives the widths, reset values and legal ranges. `regs.sv` floors
LOCK_CHANGES at 5 and LOCK_RUN at 1 on a write and holds LOCK_CHANGES below
LOCK_WINDOW and LOCK_RUN within LOCK_WINDOW - LOCK_CHANGES in the values in
use. The logic bench's register case checks the floors and the ceilings in
both orders of writing. The lock timeout (no flag within 4,096 tracking
cycles is a loss, which restarts the sequence and counts in LOSS_COUNT) sits
in `lock_detect`, so the sequencer and the top are unchanged.

### 9.7 Schedule count (LOCK-7, minor)

Section 1 gives the gear list and where the cycle counts come from: 2 load
edges, a capture of 26 or 27 decisions, nine steps of 16 (eight halvings
and the final step, 144 cycles), so tracking from cycle 172 or 173, and one
window and the decision that ends its last run, 237 to 240 cycles in a
noiseless start. The plan's 236 was the tracking cycle plus the window.

## 10. Lock time on the circuits with bias-ready

The clean-clone CI run on commit 1070924, after the DAC's bias-ready change
and the doubled release capacitors moved each corner's DCO tables and noise
slightly, gave a lock time of 13.98, 15.28 and 12.60 us at typical, slow and
fast (model bench, worst of 1,008 independent starts, schematic block runs).
The slow corner misses the 15 us limit by 0.28 us and the row is pending.
Its tail is the one described in section 8: a single run of several hundred
equal decisions right after the last gear step while the tracking
integrator catches up, so the next lever is the hand-over from the last
gear (for example the integrator's gain in the last acquisition gears),
not the lock window.

## 11. Hand-over to the tracking gear

### 11.1 Cause of the slow tail

The figures in this section are model runs on the block runs of the model
bench (`signoff sim signoff/mikstrobeclock.toml model --corner CORNER --out
build/sim-model-CORNER` on commit 65872f5, which reproduced the CI figures
of section 10 exactly), schematic, with noise that is an estimate from
simulated sensitivities and device noise.

Traces of the worst slow starts show the tracking gear beginning with its
integrator well off the value it later holds. Over 180 slow starts the
integrator at the tracking step was off the mean of the integrator 800 to
1,200 cycles later by -1.9 to +2.1 tracking Kp at the 1 % and 99 % points,
and by 2.7 at most. The last acquisition gear has a Kp of 1.39 tracking Kp
and Kp / Ki of 16, so each gear lasts one integrator time constant (16
cycles) and hands on a part of its own limit cycle's spread. A tracking
gear that starts with the integrator more than its Kp off holds the phase on
one side, here at 20 to 25 ps, until the integrator has slewed back at
Kp / 128 a cycle. In the worst start (N = 16, seed 948, reference early,
764 cycles) the integrator began 1.27 tracking Kp off, the first run lasted
about 190 cycles, and the integrator then overshot into runs of 80 and 120
decisions before a window passed.

Part of the tail is the tracking loop itself. Starts taken every 61 cycles
over steady lock at slow (six records of 65,536 cycles, N = 12, 14 and 16,
6,114 starts, each with its incoming run) raised the flag within 415
cycles at the 99.9 % point and 537 at most, so even a perfect hand-over
leaves a lock time near 172 + 415 = 587 cycles (11.7 us) at the 0.999
point. Within it the DCO's frequency wander at slow moves the needed
integrator by up to two tracking Kp within a few hundred cycles, which the
tracking gear follows through long runs of its own. The traces and the
steady-lock starts were scratch scripts around the model's `SampledLoop`
and `LockDetect` and are not kept.

### 11.2 Design

Ki now quarters, in place of following Kp / 16, on each halving that brings
Kp within 2^`KI_TAPER` of the tracking Kp, and never falls below the
tracking Ki. The table gives the new register. The tracking gains, the
schedule and its cycle counts are unchanged.

| Register | Address | Width | Reset | Legal range |
|---|---:|---:|---:|---|
| KI_TAPER | 22 | 3 bits | 3 | 0 (no taper) to 7 |

The calibrated acquisition and tracking Kp differ by a factor of 357 at
every corner and rate (the registers ACQ_GAIN and TRACK_GAIN), so with the
reset value the taper applies to gears 6, 7 and 8 at every corner, whose
Kp / Ki become about 32, 64 and 128. The last acquisition gear then has Kp
and Ki of about 1.4 times the tracking gains, and the step to tracking
scales both alike.
The first six gears keep Kp / 16, which pulls in the calibrated preset's
error of a few LSB, as before (DR-1, where Ki quartered in every gear, is
not repeated). The loop bench's presets (Kp K / f of 2.5e-3) reach the
taper at their last three halvings as well.

`gear_shift` holds the rule and the model's `GearShift` its bit-true copy.
`tests/test_model_logic.py` checks the Ki sequence for tapers of 0, 1, 2, 3
and 7 and at the tracking Ki's floor, the plan gains' Kp / Ki through the
gears, and the RTL against the model with tapers of 0, 3 and 7. The logic
bench's unit test prints and checks the schedule with tapers of 3, 0 and 7,
and its register case checks KI_TAPER's reset value, read-back and width.

### 11.3 Results

The table gives the model bench's figures before (commit 65872f5) and with
the taper (commit ac3ac7e; later commits change nothing in what the model
bench computes), `signoff sim signoff/mikstrobeclock.toml model --corner CORNER
--out build/sim-model-CORNER-taper`, model with schematic block runs. Random
jitter is an estimate from simulated sensitivities and device noise. The
typical and slow runs went side by side, and the CPU is the whole bench's.

| Figure | Typical before | Typical | Slow before | Slow | Fast before | Fast |
|---|---:|---:|---:|---:|---:|---:|
| lock_time_us, worst of 1,008 starts | 13.98 | 13.24 | 15.28 | 13.46 | 12.60 | 10.08 |
| lock_missed_pct, N = 12, 14, 16 | 18.69, 19.57, 19.57 | 19.47, 19.96, 20.45 | 23.39, 23.97, 25.83 | 23.09, 23.97, 25.05 | 13.60, 15.07, 15.26 | 14.29, 14.58, 14.97 |
| lock_repeat_pct, N = 12, 14, 16 | 51.31, 51.50, 50.50 | 52.26, 52.94, 51.20 | 52.30, 53.47, 50.00 | 52.54, 54.29, 51.95 | 48.92, 46.10, 46.79 | 48.63, 46.98, 46.41 |
| lock_false_flags, each rate | 0 | 0 | 0 | 0 | 0 | 0 |
| lock_slips, N = 12, 14, 16 | 1,868, 1,685, 1,793 | 1,627, 1,826, 1,832 | 1,922, 1,569, 1,574 | 1,873, 1,681, 1,591 | 1,806, 1,784, 1,740 | 1,811, 1,898, 1,770 |
| failed starts | 0 | 0 | 0 | 0 | 0 | 0 |
| rj_ps at 800 MHz | 4.316 | 4.323 | 4.536 | 4.528 | 3.552 | 3.588 |
| jtf_bw_mhz, N = 12, 14, 16 | 0.943, 0.952, 0.944 | 0.932, 0.956, 0.955 | 0.844, 0.888, 0.921 | 0.878, 0.885, 0.930 | 1.244, 1.353, 1.283 | 1.243, 1.353, 1.305 |
| jtf_peaking_db, N = 12, 14, 16 | 0.638, 0.583, 0.613 | 0.731, 0.559, 0.554 | 0.526, 0.658, 0.602 | 0.650, 0.773, 0.542 | 0.633, 0.513, 0.535 | 0.613, 0.381, 0.624 |
| whole bench, CPU minutes | 7.7 | 8.3 | 7.7 | 7.7 | 9.8 | 9.9 |

The tracking gains are the same, so the jitter, jitter-transfer and rate
figures move only because their runs pass through the new acquisition
before the settle of 2,048 cycles and so see the same noise from another
loop state. The jitter transfer at slow and N = 14 with seeds 1 and 2
(`jitter_transfer` of `mikstrobeclock/model/figures.py` with the start's
KI_TAPER set by a scratch script, 14 to 18 CPU seconds a run) gave 0.888
and 0.916 MHz with peaking of 0.658 and 0.638 dB without the taper, and
0.885 and 0.928 MHz with 0.773 and 0.560 dB with it, so the peaking moves
either way by about 0.1 dB with the seed and has no trend.

The logic bench (`signoff sim signoff/mikstrobeclock.toml logic --corner
typical --out build/sim-logic`, commit 10a789b, 0.7 CPU minutes) passed all
21 cases and the 530 checks of its unit test. From override presets at
N = 16 the tracking gear began at cycle 194 and the flag rose at cycle 260
(259 before), and the cold starts locked 6,939 to 6,987 cycles from reset.
The transistor loop bench at slow (`signoff sim signoff/mikstrobeclock.toml
loop --corner slow --out build/sim-loop-slow`, commit 750c429, 8.2 minutes
and 14.8 CPU minutes) raised the flag of its settling run at cycle 205, as
before, with a model agreement of 0.38 % and 0.969 ps of peak-to-peak
period jitter, deterministic only, in its short transistor runs.

### 11.4 Attempts

The worst of 1,008 starts scatters from one seed set to the next by about
1 us, so the candidates were compared on three sets of the model bench's
slow starts, first seeds 0 (the bench's own), 10,000 and 20,000, with the
99.9 % point of the 3,024 starts together. The kept runs are `python -m
mikstrobeclock.model.lockstudy BLOCK_RUNS_SLOW start --ki-taper T --seeds 0
10000 20000` (about 87 CPU seconds a seed set). The other candidates were
scratch scripts that replaced the model's gear rule and are not kept, and
some of them were run on the bench's seed set only. The scratch runs give
the 99.9 % point of the 3,024 starts together, and the kept study gives
each set's own (631, 613 and 696 cycles with KI_TAPER 3, and 699, 719 and
745 without). Cycles count from reset release, and 750 cycles is the 15 us
limit.

| Attempt | Worst start, cycles | 99.9 % point | Outcome |
|---|---|---:|---|
| no taper (`--ki-taper 0`, the rule before) | 764, 763, 806 | 744 | the tail of section 10 |
| three Ki gears after the Kp halvings, Kp at tracking and Ki of Kp / 16, / 32 and / 64, 16 cycles each | 706 (bench seeds) | | 49 cycles on the median start, 99 % point 585 against 539 |
| the same with 32-cycle Ki gears | 741 (bench seeds) | | slower still |
| the same from Ki of Kp / 8 | 757 (bench seeds) | | no better |
| Kp / Ki of 8 in every acquisition gear | 1,350 (bench seeds, N = 14) | | worse, cause not studied |
| DWELL doubled on gears 7 and 8, or tripled on gear 8 | 985 (bench seeds) | | worse, cause not studied |
| taper from gear 5 (KI_TAPER 4), floored at the tracking Ki | 761, 607, 812 | 678 | worse than 2 and 3 |
| KI_TAPER 2 | 673, 616, 703 | 615 | as good as 3 within the scatter |
| KI_TAPER 3 | 673, 620, 717 | 636 | chosen |
| KI_TAPER 2 with Ki down by 16 on each step | 672, 657, 718 | 675 | no better |
| KI_TAPER 3 with a dwell of 8 on gears 0 to 4 | 706, 599, 586 | 585 | 40 cycles off every start, but a per-gear dwell is new logic |
| KI_TAPER 2 with DWELL 12 | 569, 596, 622 | 562 | best tail, 36 cycles off every start |
| KI_TAPER 3 with DWELL 12 | 638, 624, 895 | 618 | one start of 895 cycles; 640 at typical and fast (bench seeds) |

KI_TAPER 3 was chosen over 2 because the two are alike within the scatter
and 3 makes the last step to tracking a plain scaling of both gains. A
shorter DWELL takes 36 cycles off every start. With KI_TAPER 3 it gave one
start of 895 cycles (17.9 us) in 3,024, whose trace shows a clean hand-over
followed by a DCO frequency excursion of about two tracking Kp that held
one run of about 560 decisions. The transistor loop bench already found
that a dwell of 8 leaves the integrator behind after a 0.5 ns start, and a
new DWELL reset value would need the cold starts and the loop bench again,
so DWELL stays at 16.

Two more seed sets (first seeds 30,000 and 40,000) gave worst starts of
668 and 890 cycles with KI_TAPER 3, 661 and 749 without the taper, 687 and
604 with KI_TAPER 3 and DWELL 12, and 612 and 769 with KI_TAPER 2 and DWELL
12. Over the five sets (5,040 starts) one start passed 750 cycles with the
taper and three without. The 890-cycle start (N = 16, seed 40986,
reference early) also handed over cleanly and then followed a DCO
frequency excursion of about two tracking Kp through a run of about 350
decisions, with the phase out to 85 ps. Without the taper the same start
locked at cycle 567.

The model bench starts from the code that the DCO table gives for the
target, while the logic's calibration leaves an error of a few LSB. The
same slow starts with the integrator preset 3 LSB above or below that code
(scratch script, seed sets 0, 10,000 and 20,000) gave the worst starts in
the table below, in cycles.

| Preset | No taper | KI_TAPER 3 |
|---|---|---|
| 3 LSB low | 754, 722, 740 | 835, 667, 717 |
| 3 LSB high | 727, 719, 755 | 632, 642, 788 |

The taper lowered the 99.9 % point of each seed set by 40 to 150 cycles
here as well (727 to 575 and 721 to 666 with the preset low, 692 to 555 and
706 to 662 with it high, the second figure of each pair over the sets
10,000 and 20,000 together), but the single worst start stayed near 750
cycles. The worst of them (835 cycles, N = 14, seed 354, reference early,
preset low) began tracking 1.5 tracking Kp off and then followed the DCO's
frequency wander through runs of 80 to 170 decisions, while the same start
without the taper locked at cycle 243.

### 11.5 Open

With the taper the slow lock time is 13.46 us on the bench's starts. Four
other seed sets gave 12.40, 14.34, 13.36 and 17.80 us, against a floor of
about 11.7 us for a perfect hand-over (section 11.1), and with a preset 3
LSB off one start in 1,008 reached 16.7 us. The start past 15 us with the
taper (one in 5,040, against three without) met a DCO frequency excursion
in the tracking gear after a clean hand-over, so the figure of a set of
1,008 starts can still land above the limit when the block runs change.
More margin has to come from a shorter schedule or from the tracking
gear's response to the DCO's wander, which the tracking gains fix. DWELL 12
with KI_TAPER 2 gave 11.4 to 15.4 us at slow over five seed sets, and a
shorter dwell must also pass the logic bench's cold starts and the
transistor loop bench before it is taken.
