# outbuf-level-restorer.md  Output buffer level restorer datasheet

## 1. Design

The buffer takes two complementary ring nodes that swing from 0 to vring
(0.6 to 1.36 V) and gives a full-swing clock on vddd. A PMOS differential pair
(M2, M3) with a PMOS tail (M1, gate at vss) compares the two nodes, and an
NMOS mirror (M4, M5) turns the pair current into the single-ended node
`restore`. Because the pair sits below a PMOS tail, it still switches fully at
a 0.6 V swing, where NMOS gates driven from the ring would barely conduct.
A weak PMOS keeper (M6) feeds the mirror diode so that the mirror never
turns fully off between edges. Two inverters (M7 to M10) drive the load.
The cell has 10 transistors.

The table gives the device sizes (L and W in um).

| Device | Type | W | L | nf | Role |
|---|---|---|---|---|---|
| M1 | pfet_01v8 | 6 | 0.3 | 1 | tail, gate at vss |
| M2, M3 | pfet_01v8 | 4 | 0.15 | 1 | input pair (inp, inn) |
| M4 | nfet_01v8 | 3 | 0.45 | 1 | mirror diode |
| M5 | nfet_01v8 | 2.85 | 0.45 | 1 | mirror output, 0.95:1 centres the duty |
| M6 | pfet_01v8 | 1.26 | 0.5 | 1 | keeper into the mirror diode |
| M7, M8 | pfet / nfet | 4 / 2.3 | 0.15 | 1 | first inverter, NMOS width trims the duty |
| M9, M10 | pfet / nfet | 20 / 7.5 | 0.15 | 4 / 3 | output inverter for 100 fF |

The tail, pair, mirror and keeper are sized for the quadrature spacing
under mismatch, as the ring quadrature note records. The output is in phase
with inp. The ring node stand-in in the testbench is a trapezoid with 150 ps
edges through 1 kohm into 50 fF, which gives 10-90 % node edges of about
170 ps.

## 2. Connection rule

The load on inn is 1 to 2 fF larger than on inp, because the drain of M3
swings the full supply and its gate-drain capacitance sees the Miller
effect. Every ring node must therefore drive exactly one inp and one inn. The
copies on (p_k, p_k+4) and (p_k+4, p_k) do this for all eight nodes, so each
node carries the same load (about 9 to 10 fF from the two copies).

## 3. Results

Figures are from the schematic with kit junction areas, 100 fF load, over
vring = 0.6, 0.9 and 1.3 V at 800 and 600 MHz. The table gives the range over
those six cases at each corner. Power is for one copy at vring = 0.9 V and
800 MHz, load included.

| Corner | Duty (%) | Rise 20-80 % (ps) | Fall 20-80 % (ps) | Delay (ps) | Power (uW) | inp load (fF) | inn load (fF) |
|---|---|---|---|---|---|---|---|
| typical | 49.3 to 50.0 | 55.2 | 53.1 | 227 to 236 | 785 | 3.7 to 4.0 | 5.0 to 5.9 |
| slow | 49.4 to 50.1 | 68.3 | 70.1 | 279 to 292 | 675 | 3.9 to 4.3 | 5.0 to 5.9 |
| fast | 49.3 to 49.9 | 46.0 | 43.1 | 182 to 191 | 950 | 3.7 to 3.8 | 5.1 to 5.7 |
| ss, 1.71 V, -40 C | 49.4 to 51.0 | 66.5 | 56.1 | 283 to 296 | 607 | 3.3 to 3.6 | 4.4 to 6.2 |
| ff, 1.71 V, 125 C | 50.0 to 50.8 | 59.9 | 59.3 | 219 to 231 | 773 | 4.1 to 4.5 | 5.3 to 5.6 |

The delay runs from the crossing of inp and inn to the output at half supply.
The input load is the charge drawn over one input edge, less the stand-in
node capacitance, divided by the swing. The figures at typical, slow and
fast come from `signoff sim signoff/mikstrobeclock.toml outbuf --corner C`,
and those at the two crossings from the same deck with the temperature and
supply changed. The sizes of section 4 drew 560 uW at typical. The checks
with a 10 fF load and with 300 ps source edges were made on those sizes and
have not been repeated.

## 4. Failures and attempts

1. An NMOS-input DCVSL was rejected before a full bench. At 0.6 V on the gate
   and 0.9 V on the drain, nfet_01v8_lvt (W = 1, L = 0.15) gives 2 uA at
   typical and 0.11 uA at ss -40 C, against about 115 uA from a minimum PMOS
   load, so the stage cannot flip at the low end of vring.
2. The first PMOS-pair cut (tail W = 1, no keeper, inverters 1.5/0.6 and 10/4)
   gave 45.3 to 47.4 % duty and 92 to 97 ps rise at typical. The output
   inverter was too small for 100 fF. It was widened to 16/6 with a 4/1.6
   first inverter.
3. That version gave 49.6 to 50.7 % at typical but 53.5 % at ss -40 C,
   vring = 1.3 V, 800 MHz. Cause: while M2 is off the mirror diode discharges
   below threshold, and at high input common mode the pair current at ss
   -40 C is small, so recharging it delays the falling edge of `restore`.
   With a 4 um pair that edge came 87 ps after the input crossing at
   vring = 0.6 V and 145 ps after it at 1.3 V. Fix: keeper M6, which brought
   the duty spread over vring at that corner from 2.5 to 3.4 points down to
   about 1.6.
4. The keeper gate was tried on inp, to add the missing 1.5 fF to that input.
   The loads then matched within 0.5 fF, but the keeper turned off at high
   vring and the duty at ss -40 C rose to 52.3 to 56.0 %. An NMOS injector
   from vdd with its gate on inp gave 54.0 to 57.7 %. Both were dropped, and
   the input pair was narrowed from 3 to 2 um, which cut the imbalance from
   1.6 to about 1 fF.
5. With kit junction areas the 20-80 % fall at slow reached 78 to 80 ps
   against the 80 ps limit (output NMOS 6 um). M10 was widened to 7.5 um and
   M9 to 20 um, and M8 to 2.3 um to recentre the duty.
6. Under the kit's mismatch the four buffers set most of the quadrature
   error, 5.31 degrees in the worst of 30 samples against the 4 degree
   limit. The tail was widened to 6 um for speed at `restore`, the pair to
   4 um, the mirror to 3 and 2.85 um at L = 0.45 and the keeper to 1.26 um,
   which gave 2.4 to 2.5 degrees. The attempts are in the ring quadrature
   note.
