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
| SETTLE | preset (512) | bias settles, `SETTLE` cycles (512, 10.2 us) | count reached |
| SEARCH | 512 | band search | search done |
| CAL    | 256, then 768 | gain calibration | done: PRESET, or FAILED |
| PRESET | calibrated | one load edge with the calibrated preset and gains | next edge |
| RUN    | loop | phase capture, acquisition, shift, tracking, lock | loss event: SEARCH |
| FAILED | 512 held | status bit `cal_failed` | restart or reset |

The filter, sigma-delta and lock detector are held in load outside RUN, so
the DAC code is exactly the one given. A write of CONTROL that changes N or
sets the restart bit restarts at SEARCH (at PRESET with the override bit), and
a restart during SETTLE waits for its end. A loss event in RUN restarts at
SEARCH. With the override bit the band, preset and gains come from the
registers and SEARCH and CAL are skipped; the transistor loop runs start this
way with a settle time of zero, so the presets load on the two edges after
reset release and the first decision is taken on the third.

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
within about 1/W of the reference rate the phase between them hardly moves
in the window, and the error can reach about 2/W in s, as for a plain count.

## 3. Band search

Successive approximation on band[4:0] (band 0 fastest) with the DAC at code
512, each trial after 16 settling cycles and one 256-cycle window. A bit
stays set when the count is at least 256. The result b is the highest band
whose mid-code frequency is at or above the target. b is then counted again,
and its neighbour on the other side of the target (b+1 if b counted at least
256, else b-1) is counted, and the band whose count is nearer 256 is kept
(DR-5). Seven windows, 1,904 cycles. A count of 1 in 256 is 0.39 % of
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

One 48-by-24-bit restoring divider serves the three divisions, one quotient
bit a cycle. The target is unreachable, and the state is FAILED, when
measured_gain is not positive, Kp_track overflows its 22 bits, or the
preset lies outside codes 0 to 1023 (the straight line through codes 256
and 768 extrapolated to the DAC's ends). Kp_acq saturates at 2^22 - 1.
At the typical gain, measured_gain is about 63,000 and Kp_track about 3,360.

## 5. Loop start: phase capture

After each load the gear logic holds Ki at zero and does not count the dwell
until the decisions first change sign. Only then does Ki become Kp/16 and
the shift schedule of the plan begin (dwell 16, Kp and Ki halving together,
last step Kp_track and Ki = Kp/128).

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
is balanced within a quarter. Loss is an equal-decision run of `LOSS_RUN`
(96, from the second review's 0.3 % step case) or, in RUN, a 256-cycle
counter window off 256 by two edges or more. A loss event restarts at
SEARCH; the `loss` output and the sticky STATUS bit stay set until STATUS
is written, and LOSS_COUNT counts events.

## 7. Registers

24-bit data, 5-bit address, written on the ref_clk edge with `reg_write`,
read combinationally.

| Address | Name | Access | Reset | Content |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0x4 | [0] override, [2:1] nsel (N = 12, 14, 16), [3] restart (write 1, reads 0) |
| 1 | BAND | rw | 16 | band in override |
| 2 | CODE | rw | 512.0 | integrator preset in override (10.14) |
| 3 | KP_ACQ | rw | 1,400,342 | acquisition Kp in override |
| 4 | KP_TRACK | rw | 3,361 | tracking Kp in override |
| 5 | KI_TRACK | rw | 26 | tracking Ki in override |
| 6 | TRACK_GAIN | rw | 25,770 | tracking Kp K / f, units of 2^-30 |
| 7 | ACQ_GAIN | rw | 10,737,418 | acquisition Kp K / f, units of 2^-30 |
| 8 | DWELL | rw | 16 | cycles per gear |
| 9 | LOCK_WINDOW | rw | 64 | decisions per lock window |
| 10 | LOSS_RUN | rw | 96 | equal decisions for loss |
| 11 | SETTLE | rw | 512 | bias settle cycles after reset |
| 12 | STATUS | ro, write clears loss | | [0] lock, [1] loss seen, [2] cal_failed, [3] tracking, [6:4] state, [11:8] gear, [16:12] band, [18:17] nsel |
| 13 | MEASURED_K | ro | | A768 - A256 |
| 14 | CAL_KP_TRACK | ro | | calibrated tracking Kp |
| 15 | CAL_KP_ACQ | ro | | calibrated acquisition Kp |
| 16 | CAL_KI_TRACK | ro | | calibrated tracking Ki |
| 17 | CAL_PRESET | ro | | calibrated integrator preset |
| 18 | LOSS_COUNT | ro, write of STATUS clears | | loss events, saturating at 255 |
| 19 | COUNT | ro | | edges in the last counter window |
