# refbuf-receiver.md  Reference receiver datasheet

## 1. Design

The receiver is a chain of four inverters (8 transistors) between the 50 ohm
driven reference pin and the clock for the phase detector and the logic. The
reference is a 0 to 1.8 V square wave at 50 MHz with 1 ns edges, so the first
stage sees a slow input and dominates the added jitter. That stage is made
wide to lower its noise, and the later stages only restore the edges for the
load, which is estimated at 75 fF (25 fF latch clock and 50 fF wire and
logic). The output is in phase with the input.

The table gives the device sizes (L = 0.15 um throughout).

| Stage | PMOS W (um) | NMOS W (um) | Output node |
|---|---|---|---|
| 1 | 20 (nf 4) | 10 (nf 2) | stage1 |
| 2 | 24 (nf 5) | 10 (nf 2) | stage2 |
| 3 | 24 (nf 5) | 10 (nf 2) | stage3 |
| 4 | 20 (nf 4) | 8 (nf 2) | out |

## 2. Jitter estimate

The jitter is an estimate, not a transient result. A second copy of the cell
is held at its switching point through 50 ohm, and `.noise` integrates the
voltage noise at `stage1` from 10 kHz to 100 GHz. That rms voltage divided by
the 20-80 % slew rate of `stage1` in the transient gives the rms time jitter
added by the source resistor and the first stage. The later stages see edges
that are several times faster and are not included.

## 3. Results

Figures are from the schematic with kit junction areas. The table lists them
at each corner.

| Corner | Delay rise (ps) | Delay fall (ps) | Rise 20-80 % (ps) | Fall 20-80 % (ps) | Input load (fF) | Jitter estimate (fs rms) |
|---|---|---|---|---|---|---|
| typical | 150 | 223 | 37.2 | 29.8 | 37.8 | 120 |
| slow | 182 | 258 | 43.1 | 39.2 | 37.6 | 161 |
| fast | 101 | 170 | 31.5 | 22.8 | 38.5 | 102 |
| ss, 1.71 V, -40 C | 192 | 367 | 48.3 | 31.7 | 34.9 | 124 |
| ff, 1.71 V, 125 C | 139 | 183 | 35.2 | 32.3 | 39.6 | 138 |

Delays are measured from the input at 0.9 V to the output at half supply.
The input load is the charge through the 50 ohm source over one rising edge
divided by 1.8 V.

## 4. Attempts

The first sizing had a 4/2 um first stage and a 16/6 um output stage. It gave
268 fs at typical, too close to the 0.3 ps budget. Widening stage 1 to 12/6
gave 154 fs, and 20/10 with wider middle stages gave 120 fs for 38 fF of input
load. A 30/15 first stage reached 101 fs at 57 fF and was not kept.
