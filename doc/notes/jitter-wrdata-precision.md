# jitter-wrdata-precision.md  wrdata prints time to nine significant digits

## 1. Hazard

ngspice 45 writes `wrdata` columns with nine significant digits by default
(`1.00000000e-13`). At 4.5 us this resolves time to 0.01 ps, which is small
against the 6 ps period jitter limit but coarse for timing checks at the
femtosecond level. Two solver steps closer than the last digit print with
the same time, and a waveform with repeated times cannot be interpolated.

## 2. Handling

`zero_crossings` merges samples with equal times and keeps the later one.
`read_wrdata` accepts equal times and rejects a time that decreases.

## 3. Recommendation

A bench that writes waveforms for jitter should put `set numdgt=15` in its
`.control` block before `wrdata`. With it ngspice 45 prints sixteen
significant digits (`1.000000000000000e-13`), checked with a short sine
deck on this machine.
