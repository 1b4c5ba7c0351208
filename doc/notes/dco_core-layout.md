# dco_core-layout.md  Drawn ring and banks

## 1. Drawing

dco_core is drawn by `layout/dco_core.tcl` (`make layout`, about 1 s), which
writes `build/gds/dco_core.gds`. Every device comes from the kit's Magic
generators. The MIM unit is the kit's cap_mim_m3_1 at 1.8 x 1.8 um, which the
generator accepts once its own lower limit (2 um) is passed as 1.8 um; the
kit's rule capm.1 allows 1 um.

The block is a 2 x 2 pinwheel of one stage cell placed at 0, 90, 180 and 270
degrees about the block centre, so every stage has the same routes and
neighbours. A stage holds two halves, A and B, which are one cell placed
once as drawn and once mirrored about the stage's centre line. A half holds
the main and cross-coupled inverters of its node, its eight bank switches and
its 31-unit bank below them. Each node leaves its stage eastward on met3 and
enters the next stage on met4 through one via3 in a link cell. The link from
stage 3 to stage 0 swaps the two tracks and keeps the one via3 on each, so
every node passes the same vias. The input jogs on met4 are of equal length
for A and B, and complementary tracks run 3 um apart.

The table gives the layers.

| Layer | Use |
|---|---|
| li1, met1 | Device contacts, gate straps, vring and vss rails, band lines |
| met2 | Drain straps, node risers, main-gate links, band ring around the block |
| met3 | Node outputs, MIM bottom plate (one sheet a bank, on vss) |
| met4 | Node inputs, MIM top-plate straps by bit |

The PMOS devices are folded as the floorplan gives them (4 and 2 fingers).
The NMOS devices and bank switches are drawn one device a finger, as the
schematic lists them, because at L = 0.15 um the generator alternates the
gate contacts of a two-finger device, which leaves no route for its sources.
The drawing's drain junctions are therefore those of the schematic.

## 2. Results

`signoff run signoff/dco_core.toml` ends SIGNOFF PASS (16 s wall time): no
DRC error in the kit's KLayout deck or in Magic's full rules, LVS match, and
the row core_start at every corner. The area is 6336.2 um^2
(dco_core.area_um2).

The table gives the capacitance of each ring node in the extracted netlist
(`signoff extract signoff/dco_core.toml`, capacitance only), summed over every
capacitor on the node, couplings included.

| Node | p0 | p1 | p2 | p3 | p4 | p5 | p6 | p7 |
|---|---|---|---|---|---|---|---|---|
| C (fF) | 22.31 | 22.20 | 22.31 | 22.50 | 22.19 | 22.31 | 22.20 | 22.91 |

The mean is 22.37 fF and the spread 0.71 fF. p3 and p7 carry the crossed
link. The nodes are above the budget of about 16 fF a node.

## 3. Attempts

| Attempt | Cause | Fix |
|---|---|---|
| Devices overlapped, ports shorted | the placement step read the parent cell after the generator had changed Magic's current cell | parent cell taken before the generator runs |
| Own Tcl procedure `port` | it hid Magic's command of the same name | renamed |
| capm.2b_a, capm.11, m3.3cd | bank top-plate stacks 0.75 um from the MIM | bank rows moved 0.65 um away from the stacks |
| met3.6 | met3 islands of the via stacks under 0.24 um^2 | 0.5 um pads |
| m1.2 | bit 4's two gate vias too close, source bar narrower than its via pad | band lines raised 0.15 um, bar as wide as the pad |
