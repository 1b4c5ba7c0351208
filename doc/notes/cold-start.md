# Cold start: DAC current after the bias starts

After a supply ramp the DAC current is within 0.25 LSB of its final value
from the moment the DAC raises bias_ready, at every corner, and the logic
waits for that signal before it searches the band. The tail that the design
review reported (DR-19: a 150 to 180 us time constant after the filter
releases, +27 LSB when the gain windows start at 48 us and +15 LSB when
they end at 130 us) came from the simulator's tolerances. Two small
physical tails were found on the way and removed: the leakage of the span
bypass switch at 125 C, and the bias filter closing before the core had
settled at ff, 125 C.

## 1. Bench

The cold-start bench (`benches/coldstart.py`, bench `coldstart`) runs in two
steps at each corner.

1. Ring load. The DCO level without bias and DAC (`spice/dco.spice` with
   vring as a port, dco_core, the eight output buffers, div2 and the clock
   loads) runs at band 16 with vring forced to vdd - 0.70, - 0.60, - 0.50 and
   - 0.40 V, 30 ns to settle and 20 ns averaged at each level. A straight
   line I = (V - V0) / R through the four average currents is the ring's
   load on vring in the second step. A 1 ms transient cannot carry the
   oscillating ring, so this stand-in is a bench element only.
2. Cold start. The bias and DAC at code 512 drive that load from a 1 us
   supply ramp, with en following the supply through 1 kOhm. en falls at
   1200 us and rises again at 1250 us, and the run ends at 1650 us. Every
   current into vring is saved (the ring load, MBASE, the replica MR and the
   sum of the 36 vring switches), with the lines vbp, vpg, both release
   nodes, vbb, vbase, vgs, vspan, nd, ready, vring and dump.

The final value is the mean over the 14 us before en falls, and for the
restart over the 14 us before the end. One LSB is a 32nd of the static
current step from code 512 to 544 into the same load. Tolerances are
reltol = 1e-5, vntol = 1 nV and abstol = 0.1 pA (section 2). The gain
windows are read where the logic puts them, 2416 reference cycles after
ready (the settle and seven band windows of 272 cycles), and they last two
windows of 2064 cycles.

The table gives the figures of `make cold-start` on commit 27faa5a
(`runs/cold-start/figures.txt`, schematic netlists). The release times are
where each release node passes 0.65 V, and ready is its crossing of vdd/2.

| Figure | Typical | Slow | Fast |
|---|---:|---:|---:|
| Ring load V0 (V) | 0.882 | 0.828 | 0.912 |
| Ring load R (Ohm) | 252.0 | 328.9 | 185.9 |
| Largest misfit of the line (uA) | 25.5 | 21.1 | 28.1 |
| LSB at code 512 (uA) | 0.2398 | 0.2259 | 0.2682 |
| Bias release (us) | 30.00 | 39.63 | 22.65 |
| DAC release (us) | 33.76 | 44.46 | 25.39 |
| ready rises (us) | 35.62 | 46.45 | 27.18 |
| Gain windows start (us) | 83.94 | 94.77 | 75.50 |
| Error at the start of the gain windows (LSB) | -0.077 | -0.058 | -0.106 |
| Error at their end (LSB) | -0.083 | -0.069 | -0.108 |
| Drift across the gain windows (LSB) | -0.005 | -0.012 | -0.002 |
| Settling to 0.25 LSB after ready (us) | 0 | 0 | 0 |
| Largest error from 512 cycles after ready (LSB) | -0.083 | -0.069 | -0.109 |
| ready falls after en falls (us) | 0.22 | 0.30 | 0.17 |
| ready rises after en rises (us) | 34.56 | 45.54 | 26.08 |
| Largest error from 512 cycles after ready, restart (LSB) | +0.052 | +0.089 | +0.041 |

Each run takes 0.4 to 0.7 CPU minutes. The two project rows
`coldstart_settled` and `coldstart_restart_settled` hold the largest error
from 512 cycles after ready within 0.25 LSB, so sign-off runs the bench at
the three corners for about 1.7 CPU minutes. The crossings configuration
holds the same rows, and `signoff sim runs/crossings.toml coldstart --corner
NAME` gave the figures below on the same circuits (commit e717aaa).

| Figure | ss, -40 C, 1.71 V | ff, 125 C, 1.71 V | ss, 125 C, low R and C | ff, -40 C, 1.89 V, high R and C |
|---|---:|---:|---:|---:|
| Bias release (us) | 53.01 | 16.82 | 22.81 | 38.07 |
| DAC release (us) | 60.90 | 19.00 | 26.37 | 41.34 |
| ready rises (us) | 60.63 | 19.56 | 27.50 | 44.36 |
| Drift across the gain windows (LSB) | -0.042 | +0.002 | +0.002 | -0.025 |
| Largest error from 512 cycles after ready (LSB) | -0.071 | -0.140 | -0.113 | -0.065 |
| The same after the restart (LSB) | +0.072 | +0.064 | -0.021 | +0.090 |

At ss, -40 C ready crosses vdd/2 0.3 us before the DAC's release node
reaches 0.65 V, because the bypass inverter switches lower at the cold
corner. The error from ready on still stays within 0.25 LSB there.

What is left is almost all in the base source (-0.11 of -0.08 LSB at
typical at the gain start). vbp sits 3.4 to 3.6 uV above its final value
then and returns with the bias filter's time constant of about 0.4 ms. With
at most 0.042 LSB of drift across the gain windows the measured gain moves
by less than 0.01 %.

## 2. Cause of the reported tail

The tail was traced by elimination with hand decks of the bias and DAC on
the cells of commit 7d1bc59, from the same 1 us ramp to 1.2 ms at typical
and code 768, into the DAC bench's ring stand-in (0.87 V and 280 Ohm). Each
run took about 6 CPU seconds. The table gives the DAC current error against
its value at 1.19 ms.

| Run | 48 us (LSB) | 130 us (LSB) | 300 us (LSB) |
|---|---:|---:|---:|
| ngspice default tolerances (reltol 1e-3) | -6.04 | -4.32 | -2.10 |
| code 512 | -2.68 | -2.19 | -1.09 |
| code 512, vring held at 1.2424 V | +1.82 | +1.78 | -0.89 |
| RF shorted | -0.54 | +0.28 | +0.79 (200 us) |
| RB shorted | -5.26 | -3.19 | -1.92 (200 us) |
| RS shorted | +2.14 | +0.14 | -0.86 (200 us) |
| RF, RB and RS shorted | -0.55 | +0.40 | +0.79 (200 us) |
| reltol 2e-3, vntol 0.1 mV, abstol 0.1 nA (the DCO sweep's) | -2.51 | +0.24 | +3.31 |
| reltol 1e-3, vntol 10 uV, abstol 10 pA (the noise decks') | +0.91 | +1.29 | +1.36 |
| reltol 1e-4 | -0.085 | -0.147 | -0.159 |
| reltol 1e-5, vntol 1 nV, abstol 0.1 pA | -0.165 | -0.165 | -0.149 |
| reltol 1e-6, same | -0.167 | -0.166 | -0.149 |

The sign and size of the tail change with the load, the code and the
solver's tolerances, and a run with every filter shorted still wanders by a
LSB. At the default reltol a node is accepted within about 1 mV, against
the 21 uV on vbase that moves the current by an LSB, and nd, a diode node
with a time constant of nanoseconds, sat 0.5 mV off at 48 us and 0.1 mV off
at 200 us with the DCO sweep's tolerances. The filter capacitors hold each accepted error
for their own time constants (0.4 to 1.4 ms), so the current drifts back
over hundreds of microseconds. From reltol 1e-4 down the runs agree, and
1e-5 and 1e-6 agree within 0.003 LSB. The tail of DR-19 is therefore the
simulator's tolerance, not the circuit.

The bench `coldstartloose` is the cold-start bench at ngspice's default
tolerances. In the record of section 1 at typical it gave +1.60 LSB at the
start of the gain windows, +0.94 LSB at their end and +2.35 LSB after the
settle, a drift that would read K 0.13 % low, against -0.077, -0.083 and
-0.083 LSB at the bench's own tolerances. On commit 1f57201, with the first
release capacitors, it gave +4.91 LSB at 48 us and +3.23 LSB at 130 us. Any deck that measures the DCO current or frequency to an LSB
after a start must use tolerances near reltol 1e-5.

## 3. Physical tails and their fixes

### 3.1 Span switch leakage at slow

At the bench's tolerances the slow corner still showed a tail: -0.413 LSB
at 48 us and -0.381 at 130 us, 368 us from ready to 0.25 LSB, with vspan
0.084 mV above its final value at 48 us (`signoff sim ... coldstart --corner
slow` with the DAC of commit 5d66421 but MFASTS's body still on vss,
schematic). The
span bypass switch MFASTS was an NMOS on the substrate, so its drain
junction on vspan leaked at 125 C. While the switch is on, vgs drives
vspan. Once it opens, the leakage flows through RS and pulls vspan to
-0.091 mV with the span filter's time constant. The table gives the runs
of the same deck at slow with MFASTS changed.

| MFASTS | 48 us (LSB) | 130 us (LSB) | 300 us (LSB) | vspan - vgs at the end (mV) |
|---|---:|---:|---:|---:|
| W = 1, body on vss (as it was) | -0.413 | -0.381 | -0.293 | -0.0907 |
| junction areas and perimeters set to zero | -0.120 | -0.132 | -0.118 | -0.0035 |
| W = 0.42, body on vss | -0.288 | -0.274 | -0.218 | -0.0497 |
| W = 1, body on vgs | -0.105 | -0.119 | -0.109 | +0.0006 |

MFASTS now sits in its own p-well in deep n-well with its body on vgs, as
the PMOS switches and clamps have their wells on the diode side. Its
junctions on the filtered line then sit at zero bias. The p-well to deep
n-well junction hangs on vgs, which MG drives, and is not in the netlist.
With it, `make cold-start` on commit 1f57201 gave a largest error from 512
cycles after ready of -0.153, -0.120 and -0.208 LSB at typical, slow and
fast.

### 3.2 Bias filter closing early at ff, 125 C

With the first release capacitors (0.45 pF in the bias, 0.5 pF in the DAC)
the crossing at ff, 125 C, 1.71 V gave -0.252 LSB from 512 cycles after
ready, past the row's 0.25 LSB, and 62 us from ready to 0.25 LSB (`signoff
sim runs/crossings.toml coldstart --corner fast_hot` on commit 52169c1,
schematic). The bias filter released at 9.5 us, while vpg was still 5 uV
above its final value and moving, and MFAST's falling conductance let vbp
lag it by 4 uV more. vbp then kept about 11 uV for the filter's 0.4 ms. The
table gives runs of the same deck with the release changed.

| Change | Bias release (us) | ready (us) | Largest error from 512 cycles after ready (LSB) |
|---|---:|---:|---:|
| none (MFAST W = 1, release capacitors 0.45 and 0.5 pF) | 9.5 | 11.5 | -0.252 |
| MFAST W = 0.42 | 9.5 | 11.7 | -0.505 |
| MFAST W = 4 | 9.4 | 11.4 | -0.403 |
| both release capacitors doubled | 16.8 | 19.6 | -0.140 |
| both doubled, MFAST W = 4 | 16.7 | 19.5 | -0.210 |

Both release capacitors are now doubled (21.2 x 21.2 um, 0.9 pF, in the
bias and 22.6 x 22.6 um, 1.0 pF, in the DAC), so the filters close once the
core has settled to about a microvolt. ready comes 8 to 21 us later than
before, and the error from 512 cycles after ready fell at every corner
(section 1).

## 4. Bias ready

The DAC's release node is charged only while vbp carries current and opens
the base and span bypasses last, 2.2 to 7.9 us after the bias release. A
minimum inverter on the existing bypass line drives the DAC's new output
ready, which therefore rises once both filters run on their own and falls
within 0.4 us of en falling. The logic takes it through two flops. Its
settle state waits for ready and then counts `SETTLE` cycles, and a fall of
ready in any state returns it to the settle state, so a relock after a loss
of the bias settles again. Because the DAC current is within 0.25 LSB of its
final value from ready on at every corner, the reset value of `SETTLE` stays
512 cycles (10.24 us) as margin. The logic bench's case `bias_ready_late`
holds ready low for 3000 cycles after reset, then checks the settle of 512
to 515 cycles, the lock, the return to the settle within four cycles of
ready falling in lock, and the relock (`signoff sim
signoff/mikstrobeclock.toml logic`, 18 cases, none failed).

The transistor loop runs start with the bias running. The d_cosim wrapper
sets the flops' reset value high (`READY_RESET`), so with a settle of zero
the presets load on the same edges as before. A settling deck built at
typical with the same presets gave a logic trace identical to that of
commit 7d1bc59 (200 ns), and the whole-loop deck one whose first edge is
stamped 1 ps earlier and is otherwise the same (40 ns).

## 5. Limits

- The ring load is a straight line fitted over 0.3 V and misses the
  measured points by up to 28 uA, about 2 % of the current. It sets only
  how vring follows the current, so it does not bear on the settling.
- The bench holds code 512. The gain windows at codes 256 and 768 step
  vring by about 17 mV, which the base source's gate-drain capacitance
  passes to vbase (the DAC design note gives 0.2 % of the step), so a
  calibration run with the code sequence would show that kick as well.
- The residual of about 0.1 LSB decays with the bias filter's 0.4 ms and
  the base filter's 1.4 ms, so the final values at 1.2 ms and 1.65 ms are
  within a few hundredths of an LSB of the true end.
- The loop bench was not rerun on these circuits. Its deck still builds
  and runs (section 4), and the d_cosim smoke run passes.
- The model bench was not rerun. `measure_current_noise` at the typical
  operating point (band 4, code 564, vring 1.231 V) gave the same bias and
  DAC densities before and after the DAC's ready inverter and MFASTS's
  p-well (DAC 563.6, 105.4 and 43.5 Hz^2/Hz at 10 kHz, 100 kHz and 1 MHz),
  and the release capacitors sit at vdd in the operating point.
- The DAC bench at typical on commit c0eb821 gives a worst DNL over its
  30 mismatch samples of -0.363 LSB (sample 10), where the DAC design note
  had -0.265 LSB. The same sample on the cells of commit 7d1bc59 gives
  -0.365 LSB, so the older figure predates that commit. The design note now
  gives the new run.
