# Model against the transistor loop

## 1. Method

The loop bench runs the sampled model (`mikstrobeclock/model`) from the same
start as a transistor run at the same corner: the band and preset code from
the corner's DCO sweep, the run's own gains, dwell and lock window, and the
run's first measured phase error. The model's DCO is the band's line between
the sweep's codes 256 and 768, its detector a sign with no noise and no
offset, and its logic the bit-true copy of the RTL. The transistor run is the
two-run form's step run: 24 reference cycles from a 0.5 ns start in the
acquisition gear, the whole loop on transistors with the RTL in d_cosim. The
full run (`make lock-full`) is compared the same way over all its cycles.

The figure `model_error_pct` is the rms difference between the two phase
errors at each reference edge, as a percentage of the transistor run's
starting error. Where the run reaches lock, each sequence is first taken
about its own mean over the last 32 cycles, because the model leaves out the
detector's static phase offset.

## 2. Results

The table gives the figures of the loop bench on the schematic netlists.

| Corner | Run | model_error_pct | Code offset of the whole loop (LSB) |
|---|---|---:|---:|
| typical | step run, `signoff sim ... loop --corner typical` | 8.68 | -0.43 |
| slow | step run, the same at slow | 18.98, then 15.82 with the start fixed (see below) | +2.54 |
| fast | step run, the same at fast | 12.88 | -2.43 |
| typical | full run of the CI run on commit 1e289ad, replayed | 4.9 | |

The full-run figure was computed afterwards from that run's trace and
waveforms with the same function.

## 3. Findings

- The first version converted the start's time error into divider phase at
  the frequency of the logic's reset code (512) rather than the preset code,
  which moved the model's start by 1.5 % of the error. The slow step run gave
  18.98 % with it and 15.82 % without it (the same run, replayed).
- The largest remaining difference is the DCO frequency at the preset code:
  the whole loop runs up to 2.5 LSB away from the DCO sweep, so the
  transistor phase drifts up to 5 ps a cycle before the first decision acts,
  where the model's does not. A sweep point at the preset code itself does
  not help, since the sweep there differs from its own line in the other
  direction (slow, band 1: 800.55 MHz at code 665 against 800.13 MHz on the
  line).
- In lock the transistor phase error settles about 47 ps from zero at
  typical (reference minus divider at half supply), the detector's balance
  point on the skewed divider edges. The model balances at zero.
