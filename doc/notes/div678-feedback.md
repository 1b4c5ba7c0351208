# div678: choice of the feedback gates

## 1. Failure

The feedback was chosen by an exhaustive search over small gates on four
inverting TSPC flops, scoring each candidate on the state graph alone. A
candidate passed when every one of the 16 states ran into a single cycle of
6, 7 or 8 states. The cheapest pass needed 52 transistors, with
a0 = !(n0 nsel1 + n2 nn3) and a2 = !(n1 (nn3 + nsel0)). Its /8 cycle has 8
states, but no flop output is a clean divided clock. n3 ran 10001100 and n0
ran 10001010, so the output would have given two or three rising edges per
count cycle, and the logic's edge counter and the phase detector would have
seen the wrong rate. It was caught at logic level, before a netlist was
drawn.

## 2. Fix

The search was run again with one more condition, that at least one flop
output rises exactly once per cycle in every mode. Single-literal and
two-literal gates on flops 1 to 3, and select gating in stage 2 of any flop,
were allowed as well. The cheapest passing set is the one in the cell
(a0 = !(nn3 (n2 + n1 (nsel0 + nsel1))) and a3 = !(n2 + n0 sel1b)), at
56 transistors with the output buffers. Every flop output then rises once per
cycle.

The search also showed that, with flops 1 to 3 as a plain shift chain, no
gate on flop 0 gives a self-starting /6, and a self-starting /8 needs the
complement of n3 in that gate. Flop 3 therefore carries the second gate, and
nn3 comes from an inverter.
