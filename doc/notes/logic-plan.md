# Calibrating logic: plan

The loop logic runs on ref_clk (50 MHz). After reset it waits for the bias,
finds the band, measures the DCO gain, sets the loop gains and the integrator
from that measurement, and closes the loop in the acquisition gear. This note
gives the plan of each part with the numbers that it relies on. The figures
quoted from runs are model runs (`mikstrobeclock/model`) on the typical
corner's DCO table of the schematic.

## 1. Sequence

| State  | Code | What happens | Leaves when |
|--------|------|--------------|-------------|
| SETTLE | preset (512) | waits for bias_ready, then `SETTLE` cycles (512, 10.2 us) | count reached with the bias ready |
| SEARCH | 512 | band search | search done |
| CAL    | 256, then 768 | gain calibration | done: PRESET, or FAILED |
| PRESET | calibrated | one load edge with the calibrated preset and gains | next edge |
| RUN    | loop | phase capture, acquisition, shift, tracking, lock | loss event: SEARCH |
| FAILED | 512 held | status bit `cal_failed` | restart or reset |

The filter, sigma-delta and lock detector are held in load outside RUN, so
the DAC code is exactly the one given. The input bias_ready comes from the
DAC cell, which raises it once both filter bypasses have opened and drops it
whenever vbp carries no current. It passes two flops, and the settle count
starts only while it is high. A fall of bias_ready in any state sends the
sequencer back to SETTLE, clears the search and calibration, and so restarts
the whole sequence once the bias is back. The cold-start bench measures the
DAC current within 0.25 LSB of its final value from bias_ready on at every
corner (`doc/notes/cold-start.md`), so the 512 cycles are margin. A write of CONTROL that changes N or
sets the restart bit restarts at SEARCH, and a loss event in RUN does the
same. A restart during SETTLE takes effect at its end, which goes to SEARCH
anyway. With the override bit the band, preset and gains come from the
registers, SEARCH and CAL are skipped, and both a restart and a loss go to
PRESET. The override bit takes effect only at a restart or during SETTLE, so
the band and gains never change under a running loop. The register reset
values are parameters of the top: the transistor loop runs instantiate it
with the override set, the bench's band, preset and gains, a settle time
of zero and the bias-ready flops leaving reset high (`READY_RESET`), so the
presets load on the two edges after reset release and the first decision is
taken on the third.

## 2. Frequency counter

A 4-bit Gray counter on the divider output (div_p, f/N, 50 MHz in lock) is
brought into ref_clk by two flops. Because one bit changes per edge, the
synchronised value is the old or the new count, and the increment per
reference cycle (0 to 3 at the extremes of the range) is the difference of
two successive reads modulo 16. The divider-domain reset is released through
two flops on the divider clock.

A window of W = 2^k reference cycles gives two figures:

- `count`, the divider edges in the window (W at the target rate);
- `slope_sum` = sum over the second half of the running count minus the sum
  over the first half. For a divider at s edges per reference cycle this is
  s (W/2)^2, so a 2048-cycle window gives 2^20 s.

The slope sum averages the read quantisation over the whole window instead
of taking it at the two ends, so its error is about 13 counts rms against
2^20 when the divider and the reference beat quickly. When the divider runs
within a few edges per window of the reference rate, the phase between them
hardly moves in the window and the error reaches 1.9/W in s, twice the worst
of a plain count (a brute-force search over rates and phases gives 1.89/W
within one edge, 0.49/W at two edges off, 0.21/W at four and 0.09/W at
eight). The gain calibration avoids that case (section 4).

In RUN the windows run back to back, each starting on the read that ends
the one before, so their counts add up to the edges over the whole run.

## 3. Band search

Successive approximation on band[4:0] (band 0 fastest) with the DAC at code
512, each trial after 16 settling cycles and one 256-cycle window. A bit
stays set when the count is at least 256. The result b is the highest band
whose mid-code frequency is at or above the target. b is then counted again,
and its neighbour on the other side of the target (b+1 if b counted at least
256, else b-1, with no neighbour beyond band 0 or 31) is counted, and the
band whose count is nearer 256 is kept, b on a tie (DR-5). Seven windows, 1,904 cycles. A count of 1 in 256 is 0.39 % of
frequency, about 33 codes at the typical gain, against band steps of 2.2 to
6.5 %.

## 4. Gain calibration

Two 2048-cycle windows, at codes 256 and 768, each after 16 settling cycles.
With A256 and A768 their slope sums and G the register value of the target
Kp K / f in units of 2^-30 (25,770 for 2.4e-5, 10,737,418 for 1 %):

    measured_gain = A768 - A256                      = 2^29 K / f
    Kp_track      = G_track 2^13 / measured_gain      (units of 2^-14 LSB)
    Ki_track      = Kp_track / 128 (shift)
    Kp_acq        = G_acq 2^13 / measured_gain
    preset        = 256 + 512 (2^20 - A256) / measured_gain   (code, 14 fraction bits)

The preset is formed from the magnitude of 2^20 - A256 and its sign, and
must lie within 0 and 1023.0.

When either window counts within 8 edges of 2048, the target lies within
about 56 codes of that code (at the slow-like gain) and the slope sum could
be off by 2/W, up to 2.7 % of the gain. The pair is then measured again at
codes 128 and 640, which are at least 72 codes from the target, and the
preset takes 128 as its base. STATUS bit 7 shows which pair was used.

One 48-by-24-bit restoring divider serves the three divisions, one quotient
bit a cycle. The target is unreachable, and the state is FAILED, when
measured_gain is not positive, Kp_track overflows its 22 bits, or the
preset lies outside codes 0 to 1023 (the straight line through codes 256
and 768 extrapolated to the DAC's ends). Kp_acq saturates at 2^22 - 1.
At the typical gain, measured_gain is about 63,000 and Kp_track about 3,360.

## 5. Loop start: phase capture

After each load the gear logic holds Ki at zero and does not count the dwell
until the decisions first change sign, or for 256 decisions at most. Only
then does Ki become Kp/16 and the shift schedule of the plan begin (dwell
16, Kp and Ki halving together while the halved Kp stays above Kp_track,
so from 1 % the eighth halving leaves Kp at 2,735 units and the last step
sets Kp_track, 3,361, and Ki = Kp/128). The bound is needed because a
frequency error equal to the acquisition Kp parks the phase, so the sign
never changes. CONTROL bit 4 skips the capture, for a start that is already
in phase; the transistor runs of ten cycles started in lock use it.

Reason: the phase at the end of calibration is arbitrary, up to half a
divider period. Pulling a phase error of e cycles in with Ki = Kp/16 charges
the integrator by e/16 of the frequency whatever Kp is, so a half-cycle
error leaves it 3 % off, which the halving gears can only unwind through
cycle slips. In model runs at 800 MHz with 4 ps rms detector jitter, starts
at 20 phases spread over the cycle locked at cycles 209 to 593 with one
loss event in four starts and a slipping false lock in eight without the
capture, and at cycles 214 to 372 with no loss event and no false lock with
it.

## 6. Lock and loss

Lock is taken when, in tracking, a window of `LOCK_WINDOW` decisions (64)
holds no run of equal decisions longer than `LOCK_RUN` (48), at least
`LOCK_CHANGES` sign changes (6), no slip of the divider, seen as the count
of divider edges less the reference cycles leaving its two adjacent values,
and no cycle with the integrator in code 0 or 1023, and the run in progress
at the window's end then ends within `LOCK_RUN`. The integrator must have
been off both ends for 128 cycles. Once locked, a slip of the divider or the
integrator reaching an end is a loss, and so is a tracking run of 4,096
cycles without the flag (the note "Lock rule: plan").

Loss is a slip of the divider against the reference. From the first
tracking edge the counter runs back-to-back 256-cycle windows and adds up
each window's count less 256. In lock the phase stays within a divider
period, so the sum stays within one edge of zero however long the loop
tracks, and a sum of two edges is a loss. A 0.3 % step moves one window
by only 0.77 edge, but slips a whole period every 333 cycles, so the sum
reaches two within about 670 cycles. A run of `LOSS_RUN` equal decisions
(6,000) is kept as a backstop for a detector that stops deciding; steps
that the loop absorbs without a slip give runs of up to about 4,300, and
normal tracking with 5.65 ps rms at the detector gives runs of 96 and more
about once a millisecond. Both rules act in the tracking gear only.

A loss event restarts at SEARCH. The `loss` output and the STATUS bit stay
set until STATUS is written, and LOSS_COUNT counts events.

## 7. Registers

The register table is in the README (section 3). Data are 24 bits wide at a
5-bit address. DWELL, LOCK_WINDOW, LOSS_RUN and LOCK_RUN keep floors of 1,
8, 16 and 1, because a zero would stall the gears, make every tracking cycle
a loss or let no lock window pass, and LOCK_CHANGES keeps a floor of 5.
LOCK_CHANGES is held below LOCK_WINDOW and LOCK_RUN within LOCK_WINDOW less
LOCK_CHANGES in the values in use and read back. A CONTROL write with nsel 3
leaves N unchanged.
