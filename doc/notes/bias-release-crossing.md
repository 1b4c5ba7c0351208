# Cold start at ss, 125 C with low passives

## 1. Miss

The crossing slow_passives_low (ss, 1.71 V, 125 C, resistors and capacitors
at their low corner) misses the project row `coldstart_settled`. The DAC
current is -0.430 LSB off its final value 512 cycles after ready, against
the row's 0.25 LSB, and it takes 318.8 us from ready to come within 0.25 LSB
(`signoff sim runs/crossings.toml coldstart --corner slow_passives_low --out
build/sim-cs` on commit 80c1182, schematic, 0.35 CPU minutes). The restart
reads -0.202 LSB and holds its row. Almost all of the error is in MBASE's
current (-0.495 LSB at the start of the gain windows).

## 2. Cause

The error is mostly in the DAC, not in the bias cell. MBASE sits behind the
cascode MBC, whose gate line vcasb is filtered by RCB and CCB. At this
crossing vcasb is still about 0.3 mV above ncb when the DAC's release node
passes 0.65 V (28.4 us), because MFASTC has not finished pulling it down.
After the release vcasb decays with RCB and CCB over about 0.5 ms. MBASE
runs at 0.19 V from source to drain here (1.83 mA, vring at 1.435 V), and a
fit over the run gives -0.0083 LSB per uV on MBASE's drain and -0.083 LSB
per uV on vbase. At the gain start MBASE's drain was 48 uV high and vbase
1.1 uV high, which accounts for -0.40 and -0.09 LSB of the -0.49 LSB.

vbp adds a smaller share. It is 3.2 uV above its final value when the bias
cell's release node passes 0.65 V (23.4 us). Of that, 1.5 uV is vpg still
settling and 1.7 uV is vbp lagging vpg through MFAST's rising resistance.
After the release MFAST passes another 56 aC into vbp as its gate rises to
vdd, which lifts vbp by 2 uV on its 27 pF, so vbp is 4.9 uV high at the gain
start. It then decays with RF and CF.

The split was measured by shorting one filter at a time in the bench's own
deck. The deck is `cold_start.sp` of the run in section 1 (commit 80c1182,
schematic), with one device line changed, run with ngspice to 1.2 ms (4 to
5 CPU seconds each). The figures are taken as the bench takes them, against
the mean from 1185 to 1199 us, with the crossings read at the saved points.

| Deck | Largest error from 512 cycles after ready (LSB) | vcasb at the gain start (uV) | vbp at the gain start (uV) |
|---|---:|---:|---:|
| as drawn | -0.430 | +220.5 | +4.90 |
| RCB at L = 1 um (vcasb follows ncb) | -0.163 | +7.5 | +4.90 |
| RF at L = 1 um (vbp follows vpg) | -0.328 | +169.7 | +0.11 |

With vbp ideal the row still misses, and with vcasb ideal it holds. A perfect
bias release therefore cannot mend the row at this crossing.

## 3. Release capacitor tries

The same deck was run with the release capacitors enlarged. The DAC's
32 x 32 um plate exceeds the kit's 30 um MIM limit and serves here only as a
what-if.

| Deck | Bias release (us) | DAC release (us) | ready (us) | Largest error from 512 cycles after ready (LSB) |
|---|---:|---:|---:|---:|
| as drawn (0.9 and 1.0 pF) | 24.07 | 29.07 | 29.54 | -0.430 |
| bias CTIME 30 x 30 um (1.8 pF) | 43.44 | 28.46 | 29.53 | -0.372 |
| DAC CTIME 32 x 32 um (2.0 pF) | 24.24 | 52.24 | 53.60 | -0.129 |
| both doubled | 43.48 | 51.48 | 53.59 | -0.088 |
| both four times | 82.78 | 97.78 | 101.33 | +0.064 |

A larger CTIME in the bias cell alone leaves the miss at -0.372 LSB. It also
puts the bias release after the DAC's, so ready would rise while the bias
filter is still bypassed. A later DAC release lets MFASTC bring vcasb to
within a microvolt of ncb (0.3 uV at the release), and the row holds. The
bias change then only trims vbp's share.

## 4. Both release capacitors doubled

Both capacitors were doubled on commit 18001ad: the bias cell's CTIME at
30 x 30 um (1.8 pF) and a second 22.6 x 22.6 um plate CTIME2 beside the DAC's
CTIME (2.0 pF in all). The cold-start bench ran at the three corners with
`signoff sim signoff/mikstrobeclock.toml coldstart --corner C --out
build/w2-coldstart-C` and at the four crossings with `signoff sim
runs/crossings.toml coldstart --corner X --out build/w2-coldstart-X`. The
commit was reverted in 5185c08, because the DAC change lies outside the bias
cell. The figures before are from the same commands on commit 80c1182. All
are schematic, and each run took 0.32 to 0.45 CPU minutes.

The table gives each figure before and after the change.

| Figure | Typical | Slow | Fast | slow_cold | fast_hot | slow_passives_low | fast_passives_high |
|---|---:|---:|---:|---:|---:|---:|---:|
| Bias release, before (us) | 29.65 | 40.66 | 21.00 | 53.48 | 16.40 | 23.37 | 34.18 |
| Bias release, after (us) | 55.86 | 77.20 | 39.46 | 101.58 | 29.98 | 43.04 | 65.78 |
| DAC release, before (us) | 35.56 | 48.40 | 25.36 | 71.77 | 19.50 | 28.36 | 40.78 |
| DAC release, after (us) | 65.97 | 90.83 | 46.66 | 135.78 | 34.92 | 51.26 | 77.39 |
| ready, before (us) | 37.48 | 50.53 | 27.12 | 71.43 | 20.05 | 29.53 | 43.75 |
| ready, after (us) | 69.73 | 95.00 | 50.08 | 134.97 | 35.99 | 53.54 | 83.23 |
| ready delay (us) | +32.3 | +44.5 | +23.0 | +63.5 | +15.9 | +24.0 | +39.5 |
| coldstart_error_after_settle_lsb, before | -0.116 | -0.090 | -0.162 | -0.087 | -0.234 | -0.430 | -0.086 |
| coldstart_error_after_settle_lsb, after | -0.067 | +0.100 | -0.091 | -0.056 | -0.136 | -0.088 | +0.088 |
| Settling to 0.25 LSB after ready, before (us) | 0 | 0 | 0 | 0 | 0 | 318.81 | 0 |
| Settling to 0.25 LSB after ready, after (us) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| coldstart_restart_error_after_settle_lsb, before | +0.086 | +0.148 | +0.052 | +0.092 | +0.107 | -0.202 | +0.119 |
| coldstart_restart_error_after_settle_lsb, after | +0.116 | +0.151 | +0.101 | +0.107 | +0.149 | +0.108 | +0.136 |
| ready after en rises, before (us) | 36.53 | 49.85 | 25.97 | 68.92 | 19.30 | 28.82 | 42.59 |
| ready after en rises, after (us) | 68.78 | 94.33 | 48.93 | 132.46 | 35.24 | 52.83 | 82.07 |

Every line holds with the change, and the worst margin over both rows rises
from -0.180 LSB (a miss) to 0.099 LSB. The restart errors rise by up to 0.05
LSB but stay within 0.151 LSB. At slow_cold ready still rises 0.8 us before
the DAC's release node reaches 0.65 V, as before (the note on the cold
start, section 1). Without the change fast_hot stands at -0.234 LSB, 0.016
LSB inside its row.

The bias bench (`signoff sim signoff/mikstrobeclock.toml bias --corner C
--out build/w2-bias-C`, 0.03 CPU minutes each) hardly moves, because it
reads the current at 10 us and later, with MFAST still on. The table gives
each figure as before / after, on the same commits.

| Figure | Typical | Slow | Fast |
|---|---:|---:|---:|
| bias_start | 1 / 1 | 1 / 1 | 1 / 1 |
| bias_start_ua (uA) | 8.3297 / 8.3308 | 8.3929 / 8.3947 | 8.9100 / 8.9103 |
| bias_ua (uA) | 8.339 / 8.339 | 8.4251 / 8.4251 | 8.9114 / 8.9114 |
| bias_settle_us (us) | 5.985 / 5.971 | 6.714 / 6.704 | 4.753 / 4.741 |
| bias_off_na (nA) | 0.0204 / 0.0204 | 1.111 / 1.111 | 0.0024 / 0.0022 |
| vbp_off_margin_mv (mV) | 0.195 / 0.195 | 0.292 / 0.292 | 0.139 / 0.139 |

The lock-time row starts from a preset band, so a later ready only
lengthens the calibration after power-up.

## 5. Open

- The loop, model and DAC benches were run again with the change in the
  sign-off (section 6).
- At this crossing the final value that the bench takes at 1.2 ms is not
  yet final. vcasb still sits 48 uV above ncb there, against 5 uV once vcasb
  has settled before the release, so the error as drawn reads a little low.
- MFAST's charge after the release (about 2 uV on vbp) remains with either
  capacitor. The note on the cold start (section 3.2) found both a wider and
  a narrower MFAST worse at ff, 125 C, so its size was left alone.
- The release capacitors sit at vdd in the operating point, as before, so
  the loop's figures do not depend on them.

## 6. Applied

The change is in the cells as two plates of each capacitor (`MF=2`): the
bias cell's CTIME at 2 x 21.2 x 21.2 um (1.8 pF) and the DAC's at 2 x 22.6
x 22.6 um (2.0 pF), so both keep their former plate. The cold-start bench
gives the table below (`signoff sim signoff/mikstrobeclock.toml coldstart
--corner C` and `signoff sim runs/crossings.toml coldstart --corner X`,
schematic netlists, working tree after commit 4d92f58).

| Corner | Bias release (us) | DAC release (us) | ready (us) | Error after settle (LSB) | Restart error (LSB) |
|---|---:|---:|---:|---:|---:|
| typical | 56.01 | 65.97 | 69.73 | -0.067 | 0.116 |
| slow | 77.60 | 90.83 | 95.00 | 0.100 | 0.151 |
| fast | 39.47 | 46.66 | 50.08 | -0.091 | 0.101 |
| slow_cold | 102.12 | 135.78 | 134.97 | -0.055 | 0.107 |
| fast_hot | 29.98 | 34.92 | 35.99 | -0.136 | 0.149 |
| slow_passives_low | 43.05 | 51.26 | 53.54 | -0.088 | 0.108 |
| fast_passives_high | 66.13 | 77.39 | 83.23 | 0.088 | 0.135 |
