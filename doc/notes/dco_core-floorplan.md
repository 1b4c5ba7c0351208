# dco_core-floorplan.md  Ring and bank floorplan, wire loads

## 1. Floorplan

The ring is drawn as four stage cells in a 2 x 2 pinwheel around the centre
of the block. Stage k holds the two halves A(k) and B(k), mirrored about the
stage's own centre line, and each half holds the main inverter that drives
its node, the cross-coupled inverter that drives it, the node's bank switches
and the node's bank. The transistors face the centre and the banks face
outwards, so each stage drives the next one clockwise over a short link and
the banks never lie between two stages. A quarter turn maps every stage on
the next one, so every node has the same routes, the same neighbours and the
same bank.

The table gives the nodes, buffers and buffer outputs of each stage.

| Stage | Nodes | Buffers (inp, inn) | Buffer outputs |
|---|---|---|---|
| 0 | p0 (A0), p4 (B0) | (p0, p4), (p4, p0) | clk0, clk180 |
| 1 | p5 (A1), p1 (B1) | (p1, p5), (p5, p1) | divclk, dummy5 |
| 2 | p2 (A2), p6 (B2) | (p2, p6), (p6, p2) | clk90, clk270 |
| 3 | p7 (A3), p3 (B3) | (p3, p7), (p7, p3) | dummy3, dummy7 |

Each node thus meets one inp and one inn, as the buffer's connection rule
requires. The two buffers of a stage sit at its outer edge between its two
banks. The crossed closure (A4 = B0) swaps the two tracks of the link from
stage 3 to stage 0 with one via pair. The other three links carry the same
via pair without the swap, so that every node passes the same vias.

The divider's tap is divclk, from the buffer on (p1, p5) in stage 1 to div2
outside the ring. The outputs dummy3, dummy5 and dummy7 run the same length
to loads equal to div2's clock input, so that the eight buffers see the same
load.

### 1.1 Stage half

Every device is folded as the schematic gives it, with the drain inside, so
the netlist's junction areas are those of the drawing.

| Device | W/L (um) | Fingers | Footprint (um) |
|---|---|---|---|
| Main PMOS, pfet_01v8_lvt | 16/0.35 | 4 of 4 | 4.5 x 4.4 |
| Main NMOS, nfet_01v8_lvt | 6/0.15 | 2 of 3 | 2.0 x 3.4 |
| Cross-coupled PMOS, pfet_01v8_lvt | 7.2/0.35 | 2 of 3.6 | 2.4 x 4.0 |
| Cross-coupled NMOS, nfet_01v8_lvt | 3.6/0.15 | 2 of 1.8 | 2.0 x 2.2 |
| Bank switches, bits 4 to 0, nfet_01v8_lvt | 3.36, 1.68, 0.84, 0.42, 0.42 /0.15 | 2, 2, 2, 1, 1 | one row, 9 x 2.2 |

A half with its well spacing takes about 8 x 13 um, so a stage is about
16 x 13 um and the four stages fill a core of about 30 x 30 um.

### 1.2 Bank

The 31 units of 1.8 x 1.8 um and five dummies form a 6 x 6 array at a pitch
of 2.64 um (capm.2a spacing of 0.84 um) on one met3 bottom plate on vss,
about 16.3 um square with the met3 enclosure. Met4 straps join the top
plates of each bit to a via stack that comes down to the bit's switch
source. The switch row lies along the bank's inner edge, so the node reaches
all five drains with one met1 strap.

## 2. Kit wire capacitance

The values come from the kit's Magic technology file
(`$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`, extract style ngspice),
which will extract the drawn ring. Area values are in aF/um^2, perimeter
(fringe) values in aF/um for each edge of a wire. The coupling to a wire
alongside is the sidewall value divided by the sum of the spacing and the
offset, in aF/um.

| Layer | Area to substrate | Fringe to substrate | Area to layer below | Fringe to layer below | Sidewall, offset (um) |
|---|---|---|---|---|---|
| li1 | 36.99 | 40.70 | 55.3 (diffusion) | 44.27 (diffusion) | 25.5, 0.14 |
| met1 | 25.78 | 40.57 | 114.20 (li1) | 59.50 (li1) | 44, 0.25 |
| met2 | 17.5 | 37.76 | 133.86 (met1) | 67.05 (met1) | 50, 0.30 |
| met3 | 12.37 | 40.99 | 86.19 (met2), 34.54 (met1) | 69.85 (met2), 54.81 (met1) | 74, 0.40 |
| met4 | 8.42 | 36.68 | 84.03 (met3) | 70.52 (met3) | 94, 0.57 |

The kit's OpenRCX table for met2 over substrate gives 0.105 fF/um of
coupling at the minimum spacing of 0.14 um, against 0.114 fF/um from the
Magic values, so the two agree.

## 3. Wire load of a ring node

Each part below takes the area value of the layer beneath it over its whole
length and the full fringe of both edges, with no shielding by the
neighbours, and counts the coupling to its neighbours as capacitance to
ground. The table gives the parts of one node.

| Part | Layer | Length (um) | Width (um) | Over, neighbours | aF/um | C (fF) |
|---|---|---|---|---|---|---|
| Drain straps of the four inverters | li1 | 14 | 0.17 | diffusion, sources at 0.5 um both sides | 178 | 2.5 |
| Drain straps of the four inverters | met1 | 14 | 0.23 | diffusion, sources at 0.5 um both sides | 211 | 3.0 |
| Link to the next stage | met3 | 20 | 0.3 | met1, 1 um both sides | 226 | 4.6 |
| Gate straps, next stage and own cross pair | li1 | 12 | 0.17 | field, 0.5 um one side | 128 | 1.6 |
| Route to the bank switches | met2 | 15 | 0.14 | field, 0.42 um one side | 147 | 2.3 |
| Switch drain strap | met1 | 8 | 0.23 | diffusion, 0.5 um one side | 153 | 1.3 |
| Routes to the two buffer inputs | met2 | 2 x 12 | 0.14 | field, 0.42 um one side | 147 | 3.6 |
| Via stacks, six places | | | | | | 0.9 |
| Sum | | | | | | 19.8 |

The node carries 21 fF in `spice/dco.spice` (`cw_p0` to `cw_p7`), which
rounds the sum up. The two nodes of a stage run side by side on the link
with a vss track between them, because the coupling between complementary
nodes would count twice.

Nothing of a MIM unit sits on the node. The bottom plates are on vss and the
top plates are on the bank's own net behind the switch. An off switch leaves
its drain junction and its gate overlap on the node, and the schematic's
device model holds both.

The bank's own net of each bit carries the switch's source stack (about
1.0 fF) and 2.64 um of met4 over the met3 plate for each unit (0.44 fF a
unit), that is 1.4, 1.9, 2.8, 4.5 and 8.0 fF for bits 0 to 4. It is not in
the netlist, because these nets lie inside dco_core and the drawn block will
bring its own. Its effect was measured with these capacitors added inside a
copy of the netlist, in the ring_load deck at the slow corner and 1.36 mA
(commit 6d0f580). Band 0 does not move. Band 1 falls from 811.4 to
807.1 MHz, so the step from band 0 to band 1, where the least overlap lies
at every corner, grows by 0.55 points, and the least overlap at slow would
fall from 5.21 % to about 4.7 %. Bands 15, 16 and 31 fall by 2.9 %, 2.2 %
and 3.8 %, which lowers the bottom of the range.

## 4. Other nets

| Net | Route | C (fF) |
|---|---|---|
| vring | 2 um met3 strap around the ring and from the DAC, 140 um over met1 (25.0 fF) | 30 |
| divclk | 40 um of met2 over met1 from the buffer to div2 (8.9 fF) | 9 |
| dummy3, dummy5, dummy7 | the same route as divclk | 9 |

The ringstart bench carries the same 21 fF a node.
