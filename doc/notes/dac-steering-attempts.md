# DAC: steering cell attempts

The figures below come from the schematic of the steering cell in plain
ngspice runs of the dithering bench (benches/cells/dactoggle.spice) at
typical, with only the 511/512 carry, unless said otherwise.

## 1. Dump follower without compensation

The first follower had MR and M1 at W = 8, L = 4 with 9 uA each, M2 at
W = 20, L = 0.5 and no capacitor on ny. The loop has two high-impedance
nodes, ny and dump, and dump carries about 1 pF of switch and source
junctions. It oscillated, dump swung between 0.64 and 1.6 V, and the
dithered average read 4.8 LSB high.

The fix gives the loop a dominant pole of 10 pF on ny (CY) and raises the
follower current to 72 uA (MR and M1 at W = 64, L = 2), which moves the
second pole, gm of M1 over the dump capacitance, above the loop's crossover.
M2 was widened to W = 40 so that ny stays near vx. A step of 8 uA into dump
now settles within about 20 ns, against 10 to 40 mV of ringing at 5 pF.

## 2. Dump level

With MR and M1 equal, dump sat 5.8 mV above vring at code 511 (8.5 mV at
code 0, 2.7 mV at code 1023), because M1's Vsd is about 0.5 V lower than
the diode's. An ideal dump source at vring + 20 mV against one at vring moved
the dithered average from 0.067 to 0.221 LSB, a sensitivity of 0.0077 LSB a
mV (about 73 fF of common-node capacitance switching each 40 ns). M1 at
W = 66 against 64 brings the offset at code 511 to within about 1 mV at
typical and slow.

## 3. Dump switch on the line itself

The planned element drove the dump switch from the line and the vring switch
from one inverter. With an ideal dump at vring it read 0.067 LSB high, and
0.063 LSB with an inverter of twice the width, so the inverter's delay was
not the cause. The dump switch turns off when the rising line passes about
0.74 V (vring plus the switch drop less |Vt|), and the vring switch turns off
half an inverter delay after the falling line passes mid-rail. The element
is therefore on for longer than the line, by an amount that grows with the
line's edge time. A second inverter per element now drives the dump switch,
so both switch gates switch from sharp edges one inverter apart. With it the
error read 0.004 LSB, within the bench's resolution of 0.011 LSB. It costs
72 transistors, and the cell went from the planned 193 to 265.

## 4. Vring capacitor of 20 pF

With 20 pF on vring (5.6 ns with the ring) the DCO sweep read 780.6 MHz at
band 0, code 1023, at ss, 125 C, 1.71 V, and vring 1.284 V, against
856.0 MHz and 1.312 V with 5 pF. Each setting of the sweep starts from an
operating point with the ring nodes preset and measures from 7 ns on, and at
5.6 ns vring had not yet settled. The 20 pF run of the dithering bench read
0.029, 0.061 and 0.023 LSB at typical, slow and fast (signoff sim, schematic).
CRING is now 5 pF (1.4 ns).
