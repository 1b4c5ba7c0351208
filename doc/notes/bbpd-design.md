# bbpd: bang-bang phase detector

## 1. Function

bbpd compares the divider output with the reference clock. At each rising
edge of clk a StrongARM latch compares inp with inn. A NAND SR latch holds the
decision while the StrongARM latch precharges, and an output latch that is
open while clk is low passes it to early. The SR latch acts as the master of
that latch, so early changes only on the falling edge of clk and is stable
for the rising edge at which the logic samples it. early is 1 when the
divider edge came before the clk edge (inp already above inn, DCO fast).

## 2. Ports

The cell has the ports below, in netlist order.

| Port | Direction | Description |
|---|---|---|
| clk | in | reference clock from refbuf, 50 MHz, full swing |
| inp | in | divider output (div_p), full swing |
| inn | in | complementary divider output (div_n) |
| early | out | decision, full swing, drives about 20 fF |
| vdd | supply | 1.8 V |
| vss | supply | ground |

## 3. Circuit

The cell has 35 devices, all 1.8 V core devices, listed by group below.

| Group | Devices | W/L (um) |
|---|---|---|
| Input inverters | 2 x (P 1.0/0.34, N 0.5/0.34) | channel length trims the timing offset |
| StrongARM tail | N 2.0/0.15, nf = 2 | |
| Input pair | 2 x N 2.0/0.15, nf = 2 | gates swapped after the inverters |
| Bleeders, drain to tail | 2 x N 0.42/1.0, gate clk | |
| Regeneration pair | 2 x N 1.0/0.15, 2 x P 1.0/0.15 | |
| Precharge, outputs and drains | 4 x P 0.5/0.15 | |
| NAND SR latch | 4 x P 0.75/0.15, 4 x N 1.0/0.15 | setb and resetb on the grounded NMOS |
| clkb inverter | P 1.0/0.15, N 0.5/0.15 | |
| Output latch | TG 0.5/0.15, inverter P 2.0, N 1.0, clocked keeper 4 x 0.42/0.15 | |

The StrongARM latch commits only after the side that started first has pulled
its output down by about a threshold, so it samples its inputs about 55 ps
after the clk edge. The input inverters delay inp and inn by about the same
time, which puts the flip point near zero skew at the ports. A divider edge
that turns an input device off in the middle of a decision would leave that
drain node floating, and the bleeders keep it tied to the tail.

## 4. Performance

The figures below come from the schematic in the cell bench. The timing
offset is the skew of the divider edge (crossing of inp and inn) against the
clk edge (50 %) at which early flips, positive when the divider is late. It is
the mean over a search after an early = 0 decision and one after an early = 1
decision, and the hysteresis is their difference.

| Figure | typical | slow | fast | ss -40 C | ff 125 C 1.71 V |
|---|---|---|---|---|---|
| Timing offset (ps) | 0.5 | 8.3 | -4.5 | -12.7 | 7.1 |
| Hysteresis (ps) | 0.2 | 1.5 | 0.3 | 0.1 | 0.2 |
| clk fall to early rise (ps) | 169 | 207 | 142 | not toggled | 154 |
| clk fall to early fall (ps) | 194 | 253 | 148 | 269 | 175 |
| 1 mV resolved, +1 mV / -1 mV (ps) | 620 / 595 | 942 / 961 | 400 / 377 | 769 / 790 | 710 / 682 |
| Input load, each input (fF) | 3.3 | 3.3 | 3.3 | 3.0 | 3.4 |
| clk load (fF) | 13.8 | 13.7 | 13.9 | 12.9 | 14.4 |
| Input edge at the port, 10-90 % (ps) | 64 | 73 | 58 | 76 | 66 |

The polarity table below gives early for each divider skew. The expected
value is 1 for a negative skew and 0 for a positive one.

| Divider skew (ps) | -100 | -10 | -2 | 2 | 10 | 100 |
|---|---|---|---|---|---|---|
| typical | 1 | 1 | 1 | 0 | 0 | 0 |
| slow | 1 | 1 | 1 | 1 | 0 | 0 |
| fast | 1 | 1 | 0 | 0 | 0 | 0 |
| ss -40 C | 1 | 0 | 0 | 0 | 0 | 0 |
| ff 125 C 1.71 V | 1 | 1 | 1 | 1 | 0 | 0 |

Each wrong entry is a skew that lies inside that corner's offset. At ss -40 C
the -10 ps cycle gave 0, so early did not toggle and one rise delay was not
measured.

A divider skew within 0.02 ps of the flip point splits setb and resetb by 90 %
of the supply 0.73 ns after the clk edge at typical, and early was at a rail
1 ns after the falling edge in every corner. The input
load is the charge drawn through one input over its rising edge, divided by
the supply, and the clk load is found the same way.

## 5. Limits

The timing offset meets the 5 ps budget at typical but not over the corners.
The aperture is a discharge at full gate drive and grows with temperature,
while the inverter delay follows process and hardly moves with temperature,
so the offset rises with temperature and with slow process. The offset is a
fixed phase between the reference and the divider in lock, so it does not
change the detector gain or the loop dynamics. Options that would remove it
are listed in bbpd-aperture.md with the figures of each attempt.

The static 1 mV test is made at the trip point of the input inverters (about
0.75 V), because at mid-supply both inverter outputs sit at a rail and the
latch does not fire. The input inverters switch below mid-supply, so a
divider whose rising and falling edges differ in speed will shift the offset
a little.

## 6. Bench

benches/cells/bbpd.spice drives clk from a 50 ohm source with 80 ps edges,
and inp and inn from 50 ohm sources through an inverter each, standing for
the divider output stage, with 8 fF of wire on each input and 20 fF on early.
One cycle calibrates the path skew of the divider stand-in. Six cycles with
skews of -100, 100, -10, 10, -2 and 2 ps then check the polarity, the
retiming and both clk-to-early delays, and two bisections find the flip point.
A second detector with a fixed differential input of 1 mV gives the static
resolution time. The first cycle starts from the operating point and is left
out of the retiming check. Before that change the check flagged it once at
ss -40 C, which is the only retiming error seen.
