# Operating point of the whole loop at slow

## Failure

After the DAC gained its bias-ready inverter and the span bypass switch its
own p-well (`doc/notes/cold-start.md`), the loop bench at slow
(`signoff sim signoff/mikstrobeclock.toml loop --corner slow`, commit
4b5aa28 and the lock-window change after it, schematic) stalled in its
zero-gain run at code 588: dynamic gmin stepping, true gmin stepping and
source stepping all failed, and ngspice's transient op had used 13 CPU
minutes when the run was stopped. The run at code 524 of the same bench
converged by dynamic gmin stepping, as both runs had before the DAC change.

## Attempts on a copy of the stalled deck

| Option added | Operating point |
|---|---|
| `itl1=400` | every stepping failed, transient op |
| `gminsteps=40` | spice3 gmin and source stepping failed, transient op |
| `itl1=400 gminsteps=40` | the same |
| `rshunt=1e10` | every stepping failed, transient op |
| `gmin=1e-11` | dynamic gmin stepping converged |
| `rshunt=1e12` | dynamic gmin stepping converged |

## Fix

Every whole-loop deck (`loop_deck` in `mikstrobeclock/loopdeck.py`) carries
`.options rshunt=1e12`, a 1 TOhm shunt from every node to ground. It carries
about 1 pA a volt, five orders below a DAC LSB (0.23 uA at slow), and a
tenth of what the bias filter's 20 MOhm would let through at 50 uV of
error. That the 1e10 shunt failed where 1e12 converged shows that the
stepping is near its edge on this circuit, so a later change to the DAC or
bias should be checked at slow first.
