# Lock rule: plan

## 1. Design

The lock flag rises when, in the tracking gear, `LOCK_WINDOW` consecutive
decisions (128) pass three tests together:

| Test | Register | Default | Rejects |
|---|---|---|---|
| no run of equal decisions longer than `LOCK_RUN` | LOCK_RUN | 96 | slow slips, a DAC held at an end |
| at least `LOCK_CHANGES` sign changes in the window | LOCK_CHANGES | 10 | slips with a period from about 26 to 256 cycles |
| the divider edges less the reference cycles, summed from the window's start, take at most two adjacent values | none | | slips with a period up to about 64 cycles |

A run longer than `LOCK_RUN` or a third value of the edge sum starts a new
window at once. A window that ends with too few sign changes starts a new one
at its end. Once raised, the flag holds until a loss event, and the loss
rules are unchanged (a slip of two edges over back-to-back 256-cycle windows,
or `LOSS_RUN` equal decisions, the design review's DR-3).

The edge sum uses the frequency counter's per-cycle edge count, which the
logic already has in ref_clk after the Gray synchroniser. In lock the
divider's rising edge sits at the reference edge, so the count read at each
reference edge toggles between two adjacent values and never reaches a third.
One slip moves the pair by one, so a window that sees the toggle on both sides
of a slip fails, and two slips in one window always fail. The test needs no
knowledge of where the synchroniser samples, and a stuck divider fails it
within two cycles.

The balance rule is dropped. A balance test passes any loop that slips with a
period that divides the window, because such a loop spends equal time on each
side of the edge, and in steady lock the ring's flicker noise correlates the
decisions so that 53 % of 64-decision windows fail it (DR-18).

The rule sits in `lock_detect`, which takes the per-cycle edge count as a new
input from `freq_counter`. The model's bit-true copy in
`mikstrobeclock/model/logic.py` takes the same count from the plant, which
counts the divider's rising edges and delays them by the synchroniser's two
cycles.

## 2. Statistics behind the numbers

All figures in this section are model runs (`mikstrobeclock/model`) with the
typical corner's DCO tables and noise sources from the model bench's block
runs on the schematic (`signoff sim signoff/mikstrobeclock.toml model --corner
typical`, commit 7d1bc59), with the lock detector of this plan in the working
tree. The noise is an estimate from simulated sensitivities and device noise.
Steady lock is 65,536 tracking cycles after a settle of 2,048, seed 1, at each
rate. The detector sigma was 4.31, 4.23 and 4.25 ps at N = 12, 14 and 16.

The table gives the decision statistics in steady lock.

| Statistic | N = 12 | N = 14 | N = 16 |
|---|---:|---:|---:|
| 64-decision windows failing the old balance rule | 53.1 % | 51.8 % | 52.7 % |
| mean run of equal decisions | 4.87 | 4.82 | 4.95 |
| longest run | 166 | 163 | 163 |
| runs of 32 or more | 223 | 219 | 216 |
| runs of 64 or more | 36 | 32 | 34 |
| sign changes per 128 decisions, mean | 26.1 | 26.4 | 25.7 |
| sign changes per 128 decisions, 1 % point | 6 | 6 | 7 |
| values taken by the edge sum | 2 | 2 | 2 |
| integrator change over 64 cycles, rms | 0.044 LSB | 0.047 LSB | 0.050 LSB |

The long runs are the flicker noise's slow frequency wander, which the
tracking integrator follows about 0.2 ppm a cycle. They rule out a tight run
bound: with a bound of 32 the rule restarts about once every 300 cycles.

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
turns through a whole divider period and the detector reads early for half of
it. The table gives what each test alone lets through over these records
(about 300,000 cycles).

| Test alone | Passes (false lock) |
|---|---|
| edge sum | steps with P of 64 and more, every DAC-end case |
| 10 sign changes in 128 | steps with P of 24 and less, the case beyond capture |
| runs of at most 96 | steps with P up to 192, the case beyond capture, the DAC-end cases with 1e-3 and 1e-2 |
| all three | none |

The edge sum covers periods up to about half the window and the sign changes
cover periods above 2 W / M, about 26 cycles, so the two overlap by a factor of
2.5. The run bound covers the slow slips whose single crossing of the edge
chatters under noise and could give ten sign changes in one window.

## 3. Expected rates

The missed-lock rate is the share of 128-decision windows in steady lock that
fail the rule, with the run that enters the window counted. At typical it is
3.3 %, 3.7 % and 3.5 % at N = 12, 14 and 16 (510 windows each). The
false-lock rate is the share of windows on slipping loops that raise the flag,
and none of about 2,300 windows raised it, so it is below about 1.3e-3 with
95 % confidence.

The time to the flag from starts spread every 61 cycles over the steady-lock
record was 128 cycles at the median, 256 at the 1 % point and 300 at the 0.1 %
point (313 worst of 1,070 starts). The model reaches the tracking gear 172 or
173 cycles after reset release (two load edges, the phase capture and ten
gears of 16 cycles), so from a steady start the lock time would be near 475
cycles, 9.5 us. Independent windows at 3.5 % would give 173 + 3 x 128 = 557
cycles at 1e-3.

Starts from the calibrated code do worse, because the integrator has not yet
settled when tracking begins. Over 1,008 starts with independent noise
(section 5) 94.3 % locked on the first window, and the worst took 680
cycles: in the slowest starts a single run of 285 to 397 equal decisions
follows the shift, while the phase error stays on one side at 20 to 37 ps
and the tracking integrator catches up at 0.002 LSB a cycle. No choice of
the run bound changes these starts (bounds of 96, 127 and 160 gave the same
worst start of 701 cycles in a replay of the recorded decisions), because a
window that holds such a run also has too few sign changes.

The table compares the candidates that were tried on the same records.

| W | R | M | Time to flag, 0.1 % point (cycles) | Missed-lock | Slips passed |
|---|---|---|---|---|---|
| 256 | 64 | none | 738 to 792 | | none |
| 128 | 32 | none | 491 to 639 | 40 to 42 % | none |
| 128 | 48 | none | 369 to 382 | | P = 64, 96 |
| 64 | 32 | none | 247 to 266 | 25 to 26 % | P = 32 to 64 |
| 128 | 64 | 8 | 299 to 300 | 8.0 % | none |
| 128 | 96 | 8 | 299 to 300 | 2.6 % | none |
| 128 | 96 | 10 | 299 to 300 | 3.5 % | none |
| 128 | 64 | 4 | 299 to 300 | | P = 64 |
| 128 | none | 8 | 256 | | none on these records, but see the chatter case above |

## 4. Cases the rule must reject

- A loop that slips every P cycles for P from 8 to 4,096, including P = 32,
  64 and 128, which divide the window and pass a balance rule.
- A reference beyond the DAC's reach at either end, with the DAC held at code
  0 or 1023, from 3e-5 to 1e-2 beyond.
- A frequency error beyond the capture range (6 %).
- A divider that stops (no edges): the edge sum leaves its pair in two cycles.

A locked loop must flag within the schedule and one window when the noise is
low (the logic bench's 4 ps white jitter), and the transistor loop bench must
still see its flag within its bounds.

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
about 418 windows at each rate.
