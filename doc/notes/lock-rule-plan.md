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
fixed in `lock_detect`. The presets of
the transistor loop bench's wrapper are reset values and bypass the write
floors.

The tracking gear is reached by a fixed schedule. After reset release the
logic loads its presets on two edges, the capture holds the integrator until
the first sign change (26 or 27 decisions with a quarter-period start), and
the gears then step every `DWELL` decisions (16). Kp starts at 1 % of the
frequency (Kp K / f) and halves eight times to 3.9e-5, and the ninth step
sets the tracking gains (Kp K / f of 2.8e-5 by design, Kp / Ki of 128),
because a further halving would fall below the tracking Kp.
The gear list is therefore 1e-2, 5e-3, 2.5e-3, 1.25e-3, 6.25e-4, 3.125e-4,
1.56e-4, 7.8e-5, 3.9e-5 and the tracking gain, nine steps in 144 cycles,
and tracking starts 2 + 26 + 144 = 172 or 173 cycles after reset release
(the unit test of the logic bench and the model give both). A noiseless start
then raises the flag after one window and the decision that ends its last
run, 237 to 240 cycles from release.

The balance rule is dropped. A balance test passes any loop that slips with
a period that divides the window, because such a loop spends equal time on
each side of the edge, and in steady lock the ring's flicker noise
correlates the decisions so that 53 % of 64-decision windows fail it (DR-18).

The rule sits in `lock_detect`, which takes the per-cycle edge count as a new
input from `freq_counter`. The model's bit-true copy in
`mikstrobeclock/model/logic.py` takes the same count from the plant, which
counts the divider's rising edges and delays them by the synchroniser's two
cycles. `tests/rtl/tb_model_compare.sv` holds the two together, decision by
decision, with edge counts that include toggles, slips and stray values.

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
- A reference beyond the DAC's reach at either end, with the DAC held at code
  0 or 1023, from 1e-4 to 1e-2 beyond.
- A frequency error beyond the capture range (6 %).
- A divider that stops (no edges): the edge sum leaves its pair in two cycles.

A reference beyond a DAC end by less than about the tracking step (2.8e-5 of
the frequency) is held in phase by the proportional path and is a lock. Just
above that, the loop slips once in many thousand cycles and can look locked
for longer than a window, and the loss rule then drops the flag after two
slips.

A locked loop must flag within the schedule and one window when the noise is
low (the logic bench's 4 ps white jitter), and the transistor loop bench must
still see its flag within its bounds (section 7).

## 5. Lock time in the model bench

`lock_time_us` is the worst of 1,008 starts at each corner: the three rates,
168 starts each with the reference a quarter period early and 168 with it a
quarter period late, each from the preset band and the calibrated code with
the corner's noise. Every start has its own noise seed, so the starts are
independent and the worst of 1,008 stands for one start in a thousand. A
start whose flag does not rise within 2,000 cycles, or whose lock slips in
the 256 cycles after it, is a failure. The bench also prints the missed-lock
rate of every rate from a steady-lock run of 65,536 cycles
(`lock_missed_pct_nN`), and the flags raised over the slipping cases of
section 4 at every rate (`lock_false_flags`, one value a rate, held to 0 by
the project row `lock_false_lock`), both with the corner's noise. The
slipping cases in the bench are frequency steps of 1/P at the start of
tracking for P = 16, -24, 32, -48, 64, -96, 128, -192, 256 and 1,024, the
DAC held at code 1023 with the target 1e-4, 1e-3 and 1e-2 beyond it and at
code 0 with 1e-4 and 1e-3, and the target 6 % beyond the preset band's top,
about 837 windows at each rate.

## 6. Results

The table gives the model bench's lock figures at each corner, model with
noise sources from the schematic's block runs (an estimate from simulated
sensitivities and device noise), from `signoff sim
signoff/mikstrobeclock.toml model --corner CORNER --out
build/sim-model-CORNER` on commit 912569e. The whole bench took 11.4, 8.8 and
9.9 CPU minutes at typical, slow and fast while the machine was shared; the
lock time and the rates alone took 1.3 CPU minutes at typical (58 s and
19 s, run alone on the same noise).

| Figure | Typical | Slow | Fast |
|---|---:|---:|---:|
| lock_time_us, worst of 1,008 starts | 12.32 | 14.08 | 12.10 |
| lock_missed_pct, N = 12 | 13.59 | 19.16 | 10.56 |
| lock_missed_pct, N = 14 | 13.69 | 19.26 | 10.65 |
| lock_missed_pct, N = 16 | 14.17 | 18.87 | 9.87 |
| lock_false_flags at each rate, of 837 windows | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 |
| failed starts (no flag within 2,000 cycles, or a slip after it) | 0 | 0 | 0 |

With no flag in 837 windows at each of three rates, the false-lock rate is
below about 1.2e-3 a window at each corner with 95 % confidence. The slow
corner has the most noise at the detector (about 5.1 ps) and the lowest
tracking bandwidth (0.85 MHz), so it misses most windows and has the longest
lock time, 0.92 us inside the limit.

The logic bench (`signoff sim signoff/mikstrobeclock.toml logic --corner
typical`, commit 912569e) passed all 19 cases. From override presets at
N = 16 the flag rose 64 cycles after the tracking gear began, and the loops
that slip every 64 and every 200 cycles, and the one held at code 1023 with
the target 0.1 % beyond it, raised no flag in 6,000 cycles while their
divider slipped 94, 30 and -15 edges. Cold starts locked 6,948 to 6,989
cycles from reset, and 9,006 where the gain was measured again at codes 128
and 640.

## 7. Transistor loop bench

The loop bench starts from presets with a window of 32 decisions. The
wrapper's presets (`logic_presets`) now ask for the default rule's share of
sign changes in that window, 3 in 32, and leave the run bound at 48. The
loop bench's start replayed in the model (typical DCO table of the tests,
band 4, acquisition Kp K / f 2.5e-3, tracking 2.8e-5, dwell 16, no noise,
starts of +0.5, -0.5 and +0.2 ns with the preset on the target code and 1 LSB
either side) reached tracking at cycle 119 to 126 and raised the flag at
cycle 151 to 158, inside the full run's 200 cycles less the 33 it needs
after the flag and the settling run's 400. The unscaled 6 in 32 gave the
same cycles, and 10 in 32 (the share of the first choice of 10 in 128,
unscaled) left one start (-0.5 ns, +1 LSB) at cycle 222. The replay is the
test `test_loop_bench_start_locks_within_the_full_run`, which fails with 10
in 32. The loop bench's own constants need no change, but its comment on
LOCK_WINDOW still describes the balance rule.

## 8. Attempts

The table lists the attempts that failed, with the figure that each gave.

| Attempt | Figure | Cause | Fix |
|---|---|---|---|
| Balance within a quarter of 64 decisions | 53 % of windows missed, lock time 12.42 us with a geometric tail (DR-18) | flicker noise correlates the decisions | this rule |
| Run bound alone, W = 128 or 256 | 0.1 % point of 491 to 792 cycles after tracking | flicker runs of 32 to 166 in steady lock | sign changes in place of a tight run bound |
| Run bound alone, W = 64 or 128 with R = 32 to 48 | slips with P = 32 to 96 passed | a slip period below 2 R gives short runs | sign changes and the edge sum |
| W = 128, R = 96, M = 10, first bench run (commit 4ba8fa6) | 12.96 us at typical, worst of 1,008 starts | the 1,008 starts shared 168 noise seeds across rates and signs, so the worst starts were one seed at every rate | a seed for every start (commit 9f37601) |
| W = 128, R = 96, M = 10, independent starts (commit 1751037) | 13.60 us at typical, 15.36 us at slow | single long runs after the shift plus a 128-decision window | window of 64 (commit 912569e) |
