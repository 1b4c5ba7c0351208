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

## Attempts on copies of the stalled decks

Each deck was run on its own with one option added, and the table gives how
its operating point ended. The decks are the zero-gain run at code 588 and
the step run at slow, and for the last option also the zero-gain run at
code 524 at slow, the step runs at typical and fast and a zero-gain run at
fast.

| Option added | Zero-gain run, code 588, slow | Step run, slow | Other decks |
|---|---|---|---|
| none | transient op | dynamic gmin | |
| `itl1=400` | transient op | | |
| `gminsteps=40` | transient op | | |
| `itl1=400 gminsteps=40` | transient op | | |
| `gmin=1e-11` | dynamic gmin | transient op | |
| `gmin=1e-10` | | transient op | |
| `gmin=1e-11 itl1=300` | | transient op | |
| no KLU | | transient op | |
| `rshunt=1e10` | transient op | | |
| `gmin=1e-11 rshunt=1e12` | | dynamic gmin | |
| `rshunt=1e12` | dynamic gmin | dynamic gmin | all four converged (typical step by true gmin stepping) |

Taking back, one at a time, each change of the DAC (the span switch's body,
the ready inverter, the ready bridge into the logic, the release capacitor)
left the zero-gain run at code 588 failing, while taking back all of them
together let it converge, so no single part of the change is the cause. The
stepping sits near its edge on this circuit, and a small change decides it.

## Fix

Every whole-loop deck (`loop_deck` in `mikstrobeclock/loopdeck.py`) carries
`.options rshunt=1e12`, a 1 TOhm shunt from every node to ground. It draws
about 1 pA a volt, and on the bias and DAC gate lines behind their 10 to
20 MOhm filter resistors it moves the DCO more than a first estimate of one
LSB: in the clean-clone CI run on commit 1070924 the settling run's code
ended 8 LSB below the DCO sweep's code for 800 MHz at typical (381.5 against
389.7) and 13 LSB below at slow (543.1 against 556.3), where the runs
without the shunt ended within 1 LSB of it. Every deck of the loop bench
carries the shunt, and the bench takes its DCO line from its own zero-gain
runs, so the model and the transistor runs see the same line, but the step
run now starts with the loop's own frequency error of a few LSB (the right
panel of the lock picture rises for two cycles before it falls). The shunt
is a simulator aid, not part of the IP, and it should give way to a start
state that converges without it, for example node sets from a converged
zero-gain run of the same deck. A gmin of 1e-11 alone would have loaded no gate line, but it broke the
step run. A later change to the DAC or the bias should be checked at slow
first.
