# decap-sizing.md  Supply decoupling cell datasheet

## 1. Design

One decap instance is placed on each supply domain. It holds seven
cap_mim_m3_1 units of 30 x 30 um (one instance with MF = 7, since 30 um is
the largest side the kit allows) and two thin-oxide MOS capacitors that are
meant to sit under the MIM. The NMOS has its gate on vdd and the PMOS its
gate on vss, both with W = 100 um, L = 2 um and nf = 20, so each finger is
5 x 2 um and the channel resistance stays low into the GHz range.

## 2. Check

The testbench drives the cell from an AC source at the corner's supply and
takes the capacitance from the imaginary part of the current. The table
gives the result at each corner.

| Corner | C at 1 MHz (pF) | C at 200 MHz (pF) |
|---|---|---|
| typical | 15.85 | 15.85 |
| slow | 17.37 | 17.37 |
| fast | 14.41 | 14.41 |
| ss, 1.71 V, -40 C | 17.40 | 17.40 |
| ff, 1.71 V, 125 C | 14.35 | 14.35 |

The MIM part alone is 12.7 pF at nominal capacitance and 11.3 pF at the low
capacitance corner, so the 10 pF minimum holds even without the MOS devices.
The nominal total also confirms that ngspice applies the MF multiplier of the
kit capacitor (one unit is 1.82 pF).
