# Loop bench: calibrated preset and the captured step run

## 1. Design

Every run of the loop bench (the behavioural settling run, the transistor
step, balance and short runs, and the full run of `--form full` that
`make lock-full` uses) presets the integrator to the code at which the
loop's own zero-gain line gives 800 MHz, as the gain calibration would. The
line comes from the two zero-gain runs of the whole transistor loop at the
dco bench's code -32 and +32 LSB. The bench prints this code as
`preset_code` and its distance from the dco bench's code as
`preset_below_dco_lsb`, and refuses a code more than 16 LSB outside the two
runs. Each transistor run starts vring on the zero-gain runs' vring line at
the preset code.

The step run stays at 24 reference edges from a 0.5 ns reference phase
step in the acquisition gear (Kp K / f of 2.5e-3, 50 ps of phase a cycle).
From the calibrated preset the proportional step alone pulls the phase in,
so the first change of decision falls near edge 12 and leaves ten decided
edges of bang-bang settling, two more than required. A smaller step would
shorten the run but raise `model_error_pct`, whose base is the starting
error, so the 0.5 ns step and the run length were kept. The step run
therefore costs what it did, and the settling run is shorter (lock flag
near cycle 191 in place of 438 at typical).

The bench prints three figures of the step run and fails (exit 1, after
drawing its picture) unless the first change exists and at least eight
bang-bang cycles follow it. The table defines them.

| Figure | Definition |
|---|---|
| `first_change_edge` | edge from reset release whose detector decision first differs from the one before, -1 for none |
| `integrator_release_edge` | first edge with Ki above zero in the logic trace |
| `bang_bang_cycles` | decided edges after the first change, up to the first run of more than 6 equal decisions (twice the acquisition gear's limit-cycle run of 3) |

`model_error_pct` is unchanged in definition and is taken on this run. The
lock picture names its run above both panels (`git describe --always
--dirty`, the bench command, the corner and the run folder), and marks the
settling run's integrator release and lock flag, and the step run's first
change of decision, integrator release and bang-bang span.

## 2. Cause of the parked runs

The dco bench's code for 800 MHz lay 21.0, 31.4 and 13.3 LSB above the
loop line's code at typical, slow and fast, close to one acquisition Kp
(21.7, 29.6 and 20.7 LSB). The line of the whole loop sits below the DCO
sweep's because of the 1 TOhm node shunt and the loop's own supplies and
loads. With the preset about one Kp high and the divider first, the
proportional step cancelled the frequency error, the phase stopped moving
and the 24-edge step run never reached a change of decision. The figure
then compared only the DCO line and the vring lag (0.98, 3.11 and 0.76 %
on commit a1e9ae1). The full run parked for 256 cycles in the same way,
until the integrator's Kp step after 256 equal decisions.

The parked start stays covered where it is cheap: the model test
`test_preset_one_kp_off_parks_until_the_integrator_step` (both signs, four
start phases) and the logic bench case `preset_one_kp_off_steps_back`,
which holds the RTL around the model at the typical table with the preset
one acquisition Kp above the target and the divider first. In that case
the integrator took one step of -87.78 LSB at the 256th decision, the
capture ended 23 cycles later, and the loop locked at cycle 488 on code
559.28 against the target's 559.28.

## 3. Results

The table gives the loop bench on the schematic netlists,
`signoff sim signoff/mikstrobeclock.toml loop --corner <corner>` on commit
c515b79 (typical) and c8a778a (slow and fast, the same bench). The CPU is
the bench's own count on a shared machine.

| Figure | Typical | Slow | Fast |
|---|---:|---:|---:|
| dco bench code, preset code (LSB) | 474.81, 453.80 | 528.69, 497.28 | 447.27, 433.90 |
| Preset below the dco bench's code, acquisition Kp (LSB) | 21.0, 21.73 | 31.41, 29.64 | 13.36, 20.75 |
| `first_change_edge` | 12 | 12 | 12 |
| `integrator_release_edge` | 13 | 13 | 13 |
| `bang_bang_cycles` | 10 | 10 | 10 |
| `model_error_pct` | 0.30 | 12.57 | 8.65 |
| `model_error_plain_pct` | 9.35 | 12.16 | 10.33 |
| Detector balance (ps), vring lag (ns) | 45.96, 3.855 | 25.57, 5.994 | 51.50, 3.153 |
| Settling run lock flag (cycle), `locked` | 191, 1 | 196, 1 | 191, 1 |
| `period_jitter_pp_ps`, `power_mw` | 0.83, 8.889 | 0.71, 7.932 | 1.07, 10.48 |
| CPU (minutes) | 14.5 | 7.9 | 9.8 |

At fast the model follows the transistors within 8 ps up to edge 16, where
the transistors' error of 56.3 ps lay 4.8 ps past the balance point and
the model's 48.9 ps fell 2.6 ps short of it. The two then decided
differently for one edge, and the rest of the run differs by about one
limit-cycle swing. One such flipped decision near the balance point moves
the figure by about 8 %, as found in Model against the transistor loop,
section 3.
The typical figure is lower than on commit bb39f30 (8.59 %), where the run
also captured, because there no decision flipped.

## 4. Attempts

The table lists what was tried on the way, with its outcome.

| Attempt | Outcome |
|---|---|
| Logic bench case with the preset one Kp high, started from the override presets | The register writes ran the DCO at the reset band and code and left the phase on the divider-late side. The proportional step then went up, the phase slipped through the edge and the capture ended after 25 cycles (no park) |
| The same with the plant's phase set a quarter cycle early once the sequencer reached its run state | The decision latched before the phase was set was late, the next one early, so the capture ended on that sign change after one cycle |
| First a zero-gain override at the target with the divider placed a quarter cycle first, then the presets and a restart | Parks for 256 decisions, one integrator step of -Kp, lock (the case as committed) |

## 5. Open

- The step run's figure at slow and fast depends on a decision near the
  balance point. The balance run's gap (48.5 to 54.5 ps at fast) is the
  margin a finer balance run would tighten.
- `make lock-full` has not been rerun from the calibrated preset.
- The lock pictures of these runs were not committed. The README's
  picture comes from the CI run.
