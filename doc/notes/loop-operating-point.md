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
`.options gmin=1e-11`, ten times ngspice's default conductance across the
junctions. It leaks about 10 pA a volt a junction, four orders below a DAC
LSB (0.23 uA at slow), and adds nothing to the filtered gate lines of the
bias and DAC, whose nodes reach only gates, capacitors and resistor bodies.
A shunt from every node (`rshunt`) was not taken, because 1 pA drawn from a
gate line behind 20 MOhm moves it by 20 uV, about an LSB of DAC current.
That the 1e10 shunt failed where 1e12 converged shows that the stepping is
near its edge on this circuit, so a later change to the DAC or bias should
be checked at slow first.
