# div678: design

## 1. Design

div678 divides the div2 output by 6, 7 or 8. It holds four TSPC flops
(outputs n0 to n3), all clocked by clk on its rising edge, with the count
logic merged into the first stage of flops 0 and 3. The first stage of each
flop is a static CMOS gate in series with a clocked PMOS, and its node a_k is
taken by the flop on the rising edge, so n_k becomes a_k. Each flop thus
inverts its gate input.

The next-state logic is given below, with nn3 and sel1b from two inverters.

| Flop | Next state |
|---|---|
| 0 | a0 = !(nn3 (n2 + n1 (nsel0 + nsel1))) |
| 1 | a1 = !n0 |
| 2 | a2 = !n1 |
| 3 | a3 = !(n2 + n0 sel1b) |

With the inversion through nn3, the loop n0 to n3 counts as a Johnson
counter. nsel0 or nsel1 switches the n1 term
into flop 0 (ratios 7 and 8), and nsel1 removes the n0 term from flop 3
(ratio 8). The n1 and n0 terms also remove every other cycle of the state
graph, so no reset is needed.

outp is n2 inverted, so its edges come one clock-to-q delay and one inverter
after a rising clk edge, with no gating in the path. outn is outp inverted
and lags it by one inverter delay.

## 2. Ports

The port order below is the subcircuit order.

| Port | Direction | Function |
|---|---|---|
| clk | in | div2 outp, 300 to 450 MHz in the loop |
| nsel1, nsel0 | in | Static ratio select, 0 gives 6, 1 gives 7, 2 gives 8 |
| outp | out | Divided clock to the detector inp and the logic |
| outn | out | Complement of outp, to the detector inn |
| vdd, vss | supply | Digital supply (vddd) and ground |

## 3. Count sequence

The table gives one count cycle for each select value, starting after the
rising edge of outp. States are written n3 n2 n1 n0. nsel = 3 gives the same
cycle as nsel = 2.

| nsel | Ratio | States | outp | outp duty (%) |
|---|---|---|---|---|
| 0 | 6 | 0010 1011 0001 0101 0100 0110 | 111000 | 50.0 |
| 1 | 7 | 0010 1010 1011 0001 0101 0100 0110 | 1111000 | 57.1 |
| 2 | 8 | 0010 1010 1011 1001 1101 0101 0100 0110 | 11110000 | 50.0 |

An exhaustive check of all 16 states shows that every state joins the cycle
within 4 (ratio 6 and 7) or 5 (ratio 8) clock cycles. In the bench, each ratio
runs from two power-up states set by `.ic`, 0000 and 1100, the second of which
has the longest recovery for every ratio.

## 4. Devices

The cell has 56 transistors against a budget of 60, all with L = 0.15 um and
nf = 1.

| Group | Count | Sizes, W (um) |
|---|---|---|
| Flop 0 gate (5 inputs and clock PMOS) | 11 | PMOS 0.84, NMOS 0.42 |
| Flop 1 and 2 first stages | 6 | PMOS 0.84, NMOS 0.42 |
| Flop 3 gate (3 inputs and clock PMOS) | 7 | PMOS 0.84, NMOS 0.42 |
| Stage 2 of flops 0 to 3 | 12 | PMOS 0.42, NMOS 0.64 |
| Stage 3 of flops 0 to 3 | 12 | PMOS 0.84, NMOS 0.5 |
| Inverters nn3 and sel1b | 4 | PMOS 0.84, NMOS 0.42 |
| outp inverter | 2 | PMOS 2.0, NMOS 1.0 |
| outn inverter | 2 | PMOS 0.84, NMOS 0.42 |

## 5. Loads

The clk input load, found as for div2, is 10.0 fF at typical, 9.9 fF at slow
and 10.2 fF at fast. In the bench outp carries 30 fF (10 fF detector input
and an estimated 20 fF of logic and wire) and outn carries 10 fF.

## 6. Results

The figures come from `benches/cells/divider.spice`, where div2 and div678
run in cascade from a 0 to vdd clock through 50 ohm with 40 ps edges. Six
chains run together, one for each ratio and power-up state. The ratio is the
mean over four output periods, and div_ok is 1 only if every one of those
periods in all six chains is within 0.02 input periods of the expected
value. The delay runs from the clk pin of div2 to outp of div678 at half
supply, and the power is that of one chain (div2 and div678 with their loads)
at nsel = 2.

The table gives the results at 800 MHz input.

| Corner | Ratio, nsel 0 / 1 / 2 | Duty, nsel 0 / 1 / 2 (%) | Delay (ps) | Power (uW) | div_ok |
|---|---|---|---|---|---|
| typical | 12 / 14 / 16 | 49.9 / 57.1 / 50.0 | 426 | 81 | 1 |
| slow | 12 / 14 / 16 | 49.9 / 57.1 / 50.0 | 540 | 75 | 1 |
| fast | 12 / 14 / 16 | 49.9 / 57.0 / 49.9 | 352 | 88 | 1 |
| ss, 1.71 V, -40 C | 12 / 14 / 16 | 49.9 / 57.0 / 49.9 | 554 | 71 | 1 |
| ff, 1.71 V, 125 C | 12 / 14 / 16 | 49.9 / 57.1 / 50.0 | 399 | 77 | 1 |

The table gives the checks at the ends of the input range, 1.3 GHz (div678
at 650 MHz) and 600 MHz (div678 at 300 MHz).

| Corner | div_ok_max | Delay at 1.3 GHz (ps) | div_ok_min |
|---|---|---|---|
| typical | 1 | 425 | 1 |
| slow | 1 | 540 | 1 |
| fast | 1 | 351 | 1 |
| ss, 1.71 V, -40 C | 1 | 555 | 1 |
| ff, 1.71 V, 125 C | 1 | 398 | 1 |

Alone, driven through 50 ohm with 40 ps edges, div678 divides exactly at 1.3 GHz and at
100 MHz at slow, so it has twice the speed it needs and leakage sets no limit
in the loop.

## 7. Hazards

- When a flop output stays high across a rising edge, its stage 3 conducts
  briefly through the clock NMOS before stage 2 has fallen. n2 then dips to
  1.40 V at slow and 1.53 V at fast. The outp inverter does not pass it (outp
  stays within 6 mV of the rail). Stage 3 NMOS must stay weak against stage 2
  if the cell is resized.
- Flop outputs float while clk is low, for up to 1.7 ns in the loop.
- The select inputs must be static while the divider runs. After a change
  the counter recovers as from any other start state, within five clk
  cycles.
