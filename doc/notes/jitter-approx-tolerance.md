# jitter-approx-tolerance.md  pytest.approx passes any picosecond figure

## 1. Failure

A check of the spur conversion against the time-domain jitter of a
phase-modulated clock still passed after the factor of 2 in the spur formula
was removed from a scratch copy, although the result had dropped from
2.81 ps to 1.99 ps. The rms absolute jitter and N-cycle checks passed the same
kind of error.

## 2. Cause

`pytest.approx(expected, rel=...)` keeps its default absolute tolerance of
1e-12 unless `abs` is given, and a value passes on either tolerance. Every
jitter figure in seconds is within 1e-12 of any other below a few ps.

## 3. Fix

Every relative check in the jitter and waveform tests sets `abs=0`, and
absolute checks give `abs` in picoseconds (`abs=0.01 * PS`). After the
change, each planted slip in a scratch copy failed at least one test: spur
factor of 2, sign of the absolute jitter, swapped edge, duty cycle taken as
low time, period jitter taken as twice the standard deviation, N off by one,
jitter density divided by f0 squared instead of w0 squared, integrated jitter
doubled, a 1 % error in rms N-cycle jitter and a 0.5 % error in rms absolute
jitter.
