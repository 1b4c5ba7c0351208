# div2: design

## 1. Design

div2 halves the restored DCO clock for div678. It is a true single-phase
clock (TSPC) flop of the Yuan and Svensson type whose inverted output q is fed
back as its data, followed by two inverters. q changes on every rising clk
edge, so both output edges are timed from rising edges and the input duty has
no effect on the output duty.

The flop has three stages:

- Stage 1 (M1 to M3) is a clocked inverter. s1 follows the complement of q
  while clk is low and can only be pulled down while clk is high.
- Stage 2 (M4 to M6) precharges s2 while clk is low and discharges it on the
  rising edge if s1 is high.
- Stage 3 (M7 to M9) drives q, which holds dynamically while clk is low.

outp is q inverted and clocks div678. outn is outp inverted and drives a
dummy load equal to the div678 clock input, so both inverters carry the same
load. outn lags outp by one inverter delay.

## 2. Ports

The port order below is the subcircuit order.

| Port | Direction | Function |
|---|---|---|
| clk | in | Full-swing clock from the outbuf copy on (p1, p5) |
| outp | out | Divided clock to the div678 clock input |
| outn | out | Complement of outp, to a dummy load of the same value |
| vdd, vss | supply | Digital supply (vddd) and ground |

## 3. Devices

The cell has 13 transistors against a budget of 14, all with L = 0.15 um and
nf = 1.

| Device | Type | W (um) | Role |
|---|---|---|---|
| M1, M2 | pfet_01v8 | 0.6 | stage 1 pull-up, data then clock |
| M3 | nfet_01v8 | 0.42 | stage 1 pull-down |
| M4 | pfet_01v8 | 0.5 | stage 2 precharge |
| M5, M6 | nfet_01v8 | 0.9 | stage 2 evaluate (s1, clk) |
| M7 | pfet_01v8 | 1.2 | stage 3 pull-up |
| M8, M9 | nfet_01v8 | 0.6 | stage 3 pull-down (clk, s2) |
| M10, M11 | pfet / nfet | 1.0 / 0.5 | q to outp |
| M12, M13 | pfet / nfet | 1.0 / 0.5 | outp to outn |

The stage 3 pull-up is stronger than its pull-down, and stage 2 is wider than
stage 3's NMOS, so the two-stage q rise keeps pace with the one-stage q fall
and the duty stays near 50 %.

## 4. Loads

The clock input load is the charge drawn from an ideal source over a rising
edge, divided by the supply. Every other odd-pair outbuf copy must drive a
dummy of this value.

| Corner | clk input load (fF) |
|---|---|
| typical | 2.8 |
| slow | 2.8 |
| fast | 2.9 |

In the divider bench outp drives div678 (10 fF) plus an estimated 3 fF of
wire, and outn drives a 13 fF dummy.

## 5. Results

The divider bench (`benches/cells/divider.spice`) drives the cascade with a
0 to vdd clock through 50 ohm with 40 ps edges. The table gives the outp duty
at 800 MHz and at 1.3 GHz, the top input frequency (1.1 times the highest DCO
frequency at the slow corner).

| Corner | Duty at 800 MHz (%) | Duty at 1.3 GHz (%) | Ratio at 0.6, 0.8 and 1.3 GHz |
|---|---|---|---|
| typical | 50.4 | 50.7 | exact |
| slow | 51.4 | 52.2 | exact |
| fast | 49.8 | 49.6 | exact |
| ss, 1.71 V, -40 C | 50.1 | 50.0 | exact |
| ff, 1.71 V, 125 C | 50.7 | 51.2 | exact |

With 20 fF on each output and no divider behind it, the cell divides
correctly at 2.0 GHz at slow, 1.5 times the top frequency. Its power is part
of the cascade figure in the div678 datasheet.

## 6. Notes

q floats while clk is low. At the lowest divider input in the loop (600 MHz)
that is 0.8 ns, and the cell also divides correctly at 100 MHz at slow, so
leakage sets no limit. A stopped clock leaves q at any level, and the cell
resumes dividing on the next edges with no reset.
