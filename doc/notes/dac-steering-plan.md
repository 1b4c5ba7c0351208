# DAC: current-steering redesign plan

## 1. Topology

Every span source is on at all times and runs in strong inversion on one
quiet gate line, vgs. Each element steers its current with a pair of LVT
PMOS switches, one to vring and one to a dump node held at vring's level by a
flipped voltage follower. The line drives the dump switch directly and the
vring switch through a minimum inverter, so a high line sends the element's
current to vring, as before. The base source is a separate LVT mirror on its
own diode line, vbb. vbp drives a single copy device, whose drain sits on an
NMOS diode that nothing moves, so no device with its gate on vbp has its
drain on vring. A 20 pF MIM capacitor from vring to vss spreads what is left
of the switching edges over the ring's 5.6 ns pole.

The ports and their order are unchanged:
`unary30..unary0 binary4..binary0 vbp vring vdd vss`.

## 2. Devices

Every span source is a multiple of one LSB cell, pfet_01v8 W = 1.5, L = 10,
so unary and binary weights differ only in mult and share one model bin. The
table gives each device and the reason for its size. Figures marked (sim)
come from a short ngspice run of the device alone (build/explore/dev.cir,
schematic-level device models).

| Device      | Type           | Size                        | Reason |
|-------------|----------------|-----------------------------|--------|
| MSU0..30    | pfet_01v8      | 1.5 / 10, mult = 32         | 7.6 uA at tt. W/L = 0.15 per cell puts Vsg near 1.2 V and gm/I near 8.8 /V (sim) |
| MSB4..0     | pfet_01v8      | 1.5 / 10, mult = 16..1      | same cell, binary weights |
| MG          | pfet_01v8      | 1.5 / 10, mult about 300    | diode of vgs, same cell so the span tracks over corners; trimmed for 0.238 uA a cell at tt |
| MKA         | pfet_01v8      | 1.5 / 10, mult = 64         | keep-alive current into dump, so the follower conducts at code 1023 |
| MWU*, MWB*  | pfet_01v8_lvt  | W = 1.4 (unary, binary4 0.7, others 0.42), L = 0.35 | vring switch, 33 to 43 mV drop at 7.6 uA with the gate at 0 (sim); regular PMOS would drop 0.24 V |
| MDU*, MDB*  | pfet_01v8_lvt  | same as the vring switch    | dump switch, matched so the common node does not move |
| MIP*, MIN*  | pfet/nfet_01v8 | 0.84 / 0.15, 0.42 / 0.15    | element inverter, balanced so the rise and fall delays match |
| MBASE       | pfet_01v8_lvt  | 8 / 1, mult about 134       | base current, the bias unit, so the temperature slope of the bias carries over |
| MBD         | pfet_01v8_lvt  | 8 / 1, mult = 16            | diode of vbb, 144 uA keeps the line at about 450 ohm |
| MCOPY       | pfet_01v8_lvt  | 8 / 1, mult = 8             | the only gate on vbp, drain on the NMOS diode |
| MND, MNB, MNS, MNR, MNY | nfet_01v8 | L = 2, W in ratio 8:16:8:1:1 units of 4 | mirror of the bias current into the two lines and the dump follower; L = 2 for output resistance |
| MR          | pfet_01v8_lvt  | 8 / 4                       | replica diode from vring, sets vx = vring - Vsg at 9 uA |
| M1          | pfet_01v8_lvt  | 8 / 4                       | follower device, same current as MR, so dump = vring |
| M2          | nfet_01v8      | 20 / 0.5                    | shunt of the follower, sinks up to 260 uA |
| CRING       | cap_mim_m3_1   | about 20 pF                 | vring to vss, 5.6 ns with 280 ohm |

The cell has 180 element devices and 13 others, 193 transistors against 113
today, so the loop grows from about 420 to about 500 transistors.

## 3. Headroom

The vring switch and the source share vdd - vring. The table gives the
source's drain-source voltage at code 1023 from the DCO-level vring of the
ring retune note, less the switch drop, against the voltage at which the
source has lost 1 % of its current (sim).

| Condition          | vdd - vring (mV) | Switch (mV) | Source Vsd (mV) | 1 % point (mV) |
|--------------------|-----------------:|------------:|----------------:|---------------:|
| ss, 125 C, 1.71 V  | 396              | 43          | 353             | 358            |
| ff, 125 C, 1.71 V  | 373              | 33          | 340             | 357            |
| ff, -40 C, 1.89 V  | 675              | 25          | 650             | 422            |
| ss, -40 C, 1.71 V  | 482              | 36          | 446             | 346            |

At the two hot corners the sources are at the edge of saturation at code
1023. Their output conductance then lowers the gain near the top of the code
range by about 2 %, evenly for every step, so it is a gain error and not DNL.
The vring limit itself (1.36 V) is a ring and base property and is checked
on the DCO level.

## 4. Dump branch

The dump node takes the span current of every element that is off, 0 to
243 uA plus 15 uA from MKA. The replica diode MR draws 9 uA from vring and
sets vx = vring - Vsg. M1 carries the same 9 uA from dump and M2 sinks the
rest, so dump = vx + Vsg = vring to within the Vsd mismatch of MR and M1,
estimated at a few mV over code and corner (to be confirmed in simulation).
The 9 uA drawn from vring is constant and is made up by the base.

Each switching element moves its common node from one level to the other.
The charge C x dV that this takes is lost from vring on every turn-on, so
the dithered average shifts by sum(C) x dV / 40 ns. With about 55 fF of
common-node capacitance switching at 511/512, 0.1 LSB allows 17 mV, and the
design aims at 5 mV (0.03 LSB). MR and M1 at 8 / 4 give a mismatch sigma of
2.7 mV.

## 5. Switch drive

The line swings 0 to vdd. The dump switch gate is the line and the vring
switch gate is its inverse, so only the vring switch gate is delayed, by one
inverter (about 20 to 40 ps). On a rising line the dump switch opens first
and the current charges the common node until the vring switch closes; that
charge then goes to vring, so the element turns on at the line edge. On a
falling line both switches are briefly on and the current moves over as the
inverter output rises, about half an inverter delay late. The dithered error
is then about 63 LSB x 15 ps / 40 ns = 0.02 LSB at 511/512. The common node
rises by about 9 mV in a 30 ps gap, so the source stays saturated.

The vring switch feeds about 4 fC into vring on each edge of a unary element,
of opposite sign on turn-on and turn-off, so it averages out under
dithering. On 20 pF it is a 0.2 mV step.

## 6. Quiet lines

vbp drives only MCOPY, whose drain sits on the NMOS diode MND, so the vring
steps reach vbp only through two gate-drain capacitances in series, well
below 1 uV for a 2 mV step.

A step of vring moves the base source's drain and, through the common nodes,
every span source's drain. The charge Cgd x dVring that enters a line leaves
through its diode, and the current error integrates to
(I_line / I_diode) x Cgd x R_ring x dI, which is a delay of the code step.

| Line | Cgd on line | I_line / I_diode | Time constant | Equivalent delay |
|------|------------:|-----------------:|--------------:|-----------------:|
| vbb  | 0.32 pF     | 8.4              | about 3 ns    | 0.75 ns          |
| vgs  | 0.54 pF     | 4                | about 200 ns  | 0.6 ns, spread as a 0.3 % tail |

vgs carries about 100 pF of gate capacitance of its own, so it needs no MIM.
Against the old cell, whose base sat on vbp behind 12 kOhm with a 0.3 us
tail (an equivalent delay of about 19 ns), both lines settle within a
reference cycle or are too small to matter.

## 7. Mismatch

The kit gives pfet_01v8 a threshold mismatch of 5.86 mV um and no current
factor term. The LSB cell (15 um2) at gm/I = 8.8 /V has
sigma(I)/I = 8.8 x 5.86 / sqrt(15) = 1.33 %. A unary carry switches 32 cells
on and 31 off, so its sigma is 1.33 % x sqrt(63) = 0.105 LSB at tt, and
0.12 LSB at -40 C where gm/I rises to 10. With 31 carries in 30 samples the
chance that one falls below -0.5 LSB is about 0.3 %. The old LSB cell gave
12 % a cell and 0.95 LSB a carry.

## 8. Checks

| Check                                   | Bench                  | Limit                     |
|-----------------------------------------|------------------------|---------------------------|
| Static transfer, monotonic              | dac                    | existing row              |
| Worst DNL in 30 mismatch samples        | dac                    | above -0.5 LSB            |
| Dithered average against static mean, carries of 32, 16, 8, 4 and 1 | dactoggle | 0.1 LSB at every corner |
| clk0 period jitter dithering 511/512    | DCO level, 800 MHz     | below 1 ps peak to peak   |
| Range and vring at code 1023            | dco                    | existing rows, 1.36 V     |

## 9. Changes in the build

Three changes were made while building the cell (see the note on steering
cell attempts). Each element has a second inverter that drives the dump
switch, because the dump switch on the line itself left the dithered average
0.065 LSB high, and the cell has 265 transistors. The dump follower runs at
72 uA with MR and M1 at W = 64, L = 2 (M1 trimmed to W = 66), has a 10 pF
MIM on ny as its dominant pole, and takes its 96 uA keep-alive from ten base
units on vbb. MBASE is 133 units, which puts code 0 at typical near 1208 uA
with the follower's 72 uA drawn from vring. CRING is 5 pF, not 20 pF, so that
vring settles within the DCO sweep's 7 ns window.
