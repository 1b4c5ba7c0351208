# DAC base source with gain-boosted cascode

This was a standalone design of a boosted base source, made on the DAC as
it stood before the supply repair. Its subcircuit, decks and make target
(`spice/basesource.spice`, `benches/cells/basesource*.spice`, `make
basesource`) are in the history at commit 8706ddf and not in the tree,
because they replace MBASE in a copy of the old DAC netlist. The booster
that was then built into the repaired DAC, and why it was left out, are in
section 9 of the note on the DCO's supply rejection.

## 1. Design

The subcircuit `basesource` (spice/basesource.spice) is a drop-in for the
DAC's base source MBASE. MBASE is lengthened to L = 2 and feeds vring through
a wide LVT cascode MCAS. An amplifier holds MBASE's drain vm at vref, which
sits 0.21 to 0.24 V below vdd, so MBASE sees the same drain-source voltage
whatever vring does and its drain follows the supply. The cascode sits in
its own n-well tied to vm, which removes its body effect and lets it work
with 0.16 V across it at slow.

The amplifier is an NMOS pair (MINP on vm, MINN on vref) with an LVT PMOS
mirror load and a tail copied from the DAC's mirror line nd. Its output vcas
drives the cascode gate, and the gate capacitance of MCAS with CC sets the
dominant pole. When vm falls, MINP draws less current, vcas rises, the
cascode draws less from vm and vm returns.

The reference is vdd less the drop of a sink current across RREF
(res_high_po over an n-well on vdd). The sink MSINK is cascoded by MSCAS.
Its gate sits on ndf, a copy of nd filtered by RND and CND, because nd
itself follows vdd by about 15 mV/V through MCOPY and an unfiltered sink
moved vref with the supply (section 7). CREF ties vref to vdd for fast
edges. The booster draws 60 to 71 uA over the corners.

## 2. Ports

The port order below is the subcircuit order.

| Port  | Direction | Function                                        |
|-------|-----------|-------------------------------------------------|
| vdd   | supply    | Analog supply (vdda)                            |
| vring | out       | Ring supply, base current output                |
| vbase | in        | Filtered base gate line (RB and CB in the DAC)  |
| nd    | in        | The DAC's NMOS mirror line (diode MND)          |
| vss   | supply    | Ground                                          |

## 3. Devices

The subcircuit holds the devices below. The reason for each size stands
beside it in the netlist.

| Device        | Type          | Size                               | Nets (d g s b or ends)       |
|---------------|---------------|------------------------------------|------------------------------|
| MBASE         | pfet_01v8_lvt | W = 8, L = 2, mult = 625           | vm vbase vdd vdd             |
| MCAS          | pfet_01v8_lvt | W = 8, L = 1, mult = 600           | vring vcas vm vm (own well)  |
| RND           | res_xhigh_po  | W = 0.35, L = 136 (1 MOhm)         | nd ndf, body vss             |
| CND           | pfet_01v8     | W = 10, L = 10, mult = 20          | vss ndf vss vss              |
| RREF          | res_high_po   | W = 1, L = 26 (7.4 to 10.5 kOhm)   | vdd vref, body vdd           |
| MSCAS         | nfet_01v8_lvt | W = 20, L = 1, mult = 16           | vref nd ns vss               |
| MSINK         | nfet_01v8     | W = 16, L = 8, mult = 2            | ns ndf vss vss               |
| CREF          | cap_mim_m3_1  | 30 x 30 um                         | vdd vref                     |
| MTAIL         | nfet_01v8     | W = 4, L = 2, mult = 4             | tail nd vss vss              |
| MINP, MINN    | nfet_01v8     | W = 20, L = 2, mult = 2            | vcas vm tail, vdiode vref tail |
| MLOADP, MLOADN| pfet_01v8_lvt | W = 16, L = 2, mult = 4            | vcas vdiode vdd, vdiode vdiode vdd |
| CC            | pfet_01v8_lvt | W = 10, L = 10, mult = 2           | vdd vcas vdd vdd             |

MBASE's reference MBD must be drawn at the same length and current density,
that is W = 8, L = 2, mult = 72, and MKA (the dump feed on vbb) is scaled
by the same ratio to W = 8, L = 2, mult = 45. The test copy of the DAC makes
both changes.

## 4. Results

The figures come from `make basesource CORNER=<corner>` on commit 45ba9f7.
They are schematic figures. The target builds a copy of the DAC
netlist under build/basesource with MBASE replaced and MBD and MKA resized,
and the bias cell drives vbp. The deck
benches/cells/basesource.spice holds vring with a voltage source at 1.20 V
(typical), 1.31 V (slow) and 1.17 V (fast) and reads the base current apart
from the DAC's. Every supply figure is in ppm of the whole DAC current per
mV of vdda. A step figure is the change between a run with a 10 mV vdda step
(1 ns edge at 20 ns) and the same run without it, read 100 ns and 1 us after
the step. Both decks together take 33 to 41 s of CPU a corner.

The table gives the operating point and the fast supply figures at code 1023
and code 400.

| Figure                                   | Typical | Slow   | Fast   | Target |
|------------------------------------------|--------:|-------:|-------:|-------:|
| DAC current, code 1023 (uA)              | 1455.0  | 1417.4 | 1613.7 |        |
| Base current (uA)                        | 1272.4  | 1242.3 | 1410.8 |        |
| Booster current (uA)                     | 62.9    | 59.6   | 70.8   | 100    |
| MBASE Vsd (mV)                           | 214     | 236    | 207    |        |
| MCAS Vsd (mV)                            | 386     | 164    | 513    |        |
| Base step, code 1023, 100 ns (ppm/mV)    | 2.89    | 4.59   | 2.42   | 3      |
| Base step, code 1023, 1 us (ppm/mV)      | 3.37    | 4.37   | 3.35   | 3      |
| Base step, code 400, 100 ns (ppm/mV)     | 3.24    | 5.13   | 2.71   | 3      |
| Base step, code 400, 1 us (ppm/mV)       | 3.77    | 4.90   | 3.75   | 3      |
| DAC step, code 1023, 100 ns (ppm/mV)     | 3.85    | 44.73  | 0.25   |        |
| DAC step, code 400, 100 ns (ppm/mV)      | -0.92   | 17.93  | -2.78  |        |
| Base current drop, vring 1.0 to 1.34 V (%) | 0.006 | 0.017  | 0.005  | 0.5    |

The DAC current at code 1023 is within 1.6 % of the cell today (1451.5,
1395.5 and 1620.6 uA in the DAC design note).

The rest of the DAC adds about 40 ppm/mV at slow and code 1023, where the
span sources are at the edge of saturation (the DAC design note, section 5),
so the base source is no longer the DAC's largest supply path there.

The small-signal sensitivity of the base current to vdda is given below
(.ac with vdd as the source and the gate line held by CB, code 1023). Code
400 reads 10 to 13 % higher, because the figure is taken against the smaller
DAC current.

| Frequency       | Typical | Slow  | Fast  | Target |
|-----------------|--------:|------:|------:|-------:|
| 10 kHz          | 12.1    | 11.4  | 13.0  | 5      |
| 100 kHz         | 2.5     | 5.6   | 2.3   | 5      |
| 1 MHz           | 12.5    | 50.9  | 9.6   | 5      |
| Largest, 10 Hz to 100 MHz | 280 | 668 | 295 | 5   |

Below about 10 kHz the figure follows the mirror line through the RND and
CND filter (17 us). The whole DAC reads 298 to 342 ppm/mV at 10 Hz at every
corner, which is the bias and the mirror chain and not the base source. Above
1 MHz the booster runs out of loop gain. Near 100 MHz the current is mostly
capacitive, since 1 pF between vdd and vring alone carries about 450 ppm/mV
of the DAC current there, and MCAS's drain junction and overlap are of that
order.

The deck benches/cells/basesource_loop.spice runs the subcircuit alone on
a mirror line fed by an ideal 72 uA source and the same base filter as
the DAC. It breaks the loop at the
amplifier input with 1 MH and 1 F for the loop gain, stands linear resistors
of the corner's kit values in for RREF and RND in the noise run, and starts
a copy whose gate line sits on vbb, as the DAC's bypass holds it, from a
1 us supply ramp.

| Figure                                   | Typical | Slow  | Fast  | Target   |
|------------------------------------------|--------:|------:|------:|---------:|
| Loop gain at 10 Hz (dB)                  | 36.4    | 34.3  | 37.4  |          |
| Unity-gain frequency (MHz)               | 18.2    | 8.6   | 21.5  |          |
| Phase margin (degrees)                   | 68.9    | 79.1  | 68.4  | 60       |
| Supply, mirror line held, 10 Hz (ppm/mV) | 48.9    | 41.6  | 57.8  | 5        |
| Supply, mirror line held, 10 kHz (ppm/mV) | 2.2    | 3.6   | 2.0   | 5        |
| Supply, mirror line held, 100 kHz (ppm/mV) | 2.7   | 6.7   | 2.5   | 5        |
| Supply, mirror line held, 1 MHz (ppm/mV) | 16.4    | 57.0  | 15.9  | 5        |
| Booster noise, 1 kHz (pA/rtHz)           | 255     | 251   | 284   | MBASE    |
| MBASE noise, 1 kHz (pA/rtHz)             | 38.4    | 39.0  | 37.2  |          |
| Booster noise, 1 MHz (pA/rtHz)           | 28.0    | 30.8  | 28.6  | MBASE    |
| MBASE noise, 1 MHz (pA/rtHz)             | 13.9    | 15.5  | 12.9  |          |
| Start-up, current 20 us after the ramp (%) | -80.8 | -67.9 | -82.9 |          |
| Start-up, 100 us (%)                     | -0.25   | -0.28 | -0.19 |          |
| Start-up, 2 ms (%)                       | -0.004  | -0.015 | -0.007 |         |

The supply rows of this deck take the mirror line from an ideal current
source, so they show the base source without MCOPY's supply dependence. In
ppm of the source's own current, they read 2.0 to 3.6 ppm/mV at 10 kHz. At
10 Hz the base line follows vbb, below the RB and CB corner, so that figure
also holds the supply dependence of MNB and MBD, which belongs to the mirror
chain.

The noise is an estimate from `.noise` with the kit's device noise and linear
stand-ins for the two resistors. The deck also prints each device's share of
the output noise current, given below in pA/rtHz at 1 kHz and 1 MHz.

| Device         | Typical 1 kHz | Slow 1 kHz | Fast 1 kHz | Typical 1 MHz | Slow 1 MHz | Fast 1 MHz |
|----------------|-----:|-----:|-----:|-----:|-----:|-----:|
| MBASE          | 38.4 | 39.0 | 37.2 | 13.9 | 15.5 | 12.9 |
| RND            | 202  | 206  | 213  | 1.9  | 1.7  | 2.3  |
| MSINK          | 94.0 | 82.7 | 114.7 | 20.9 | 22.7 | 21.3 |
| MINP           | 84.8 | 79.2 | 102.6 | 9.7  | 10.7 | 10.0 |
| MINN           | 86.5 | 81.2 | 104.1 | 9.8  | 10.9 | 10.1 |
| MLOADP, MLOADN | 15.4, 14.9 | 16.2, 15.6 | 16.6, 16.1 | 4.7, 4.6 | 5.6, 5.5 | 4.7, 4.6 |
| RREF           | 10.6 | 11.6 | 10.7 | 10.5 | 11.5 | 10.7 |

RND's thermal noise reaches the output through MSINK's gate, below the
filter's corner of about 9 kHz.

The drain of MCAS puts a junction of 0.92 pF (typical, 1.11 pF at slow) on
vring, from the operating point, against about 0.2 pF for MBASE today by
width. Its overlap capacitance to vcas adds to it. MBASE's gate is 36 pF on
vbase at typical, so the vbase filter's time constant grows by about a
quarter unless CB is cut by as much.

## 5. Taking it into the DAC

The DAC schematic takes the devices of section 3 flat, with their own net
names (vm, vcas, vref, ns, ndf, tail, vdiode), none of which the DAC uses
today. That keeps the DAC a leaf cell, so the sign-off library does not
change. The changes to the schematic's own devices are listed below.

| Device | Today                                  | Change                                   |
|--------|----------------------------------------|------------------------------------------|
| MBASE  | W = 8, L = 1, mult = 133, drain vring  | W = 8, L = 2, mult = 625, drain vm       |
| MBD    | W = 8, L = 1, mult = 16                | W = 8, L = 2, mult = 72                  |
| MKA    | W = 8, L = 1, mult = 10                | W = 8, L = 2, mult = 45                  |
| CB     | W = 10, L = 10, mult = 250             | may lose about 36 pF (65 units) to MBASE's gate |

MCAS needs its own n-well on vm, RREF sits over an n-well on vdd, and CND's
n-well is on vss. The DAC's cell bench, the dithering bench and the DCO
sweep must be run again, and the cold-start bench shows whether RND's
17 us delays the settle.

## 6. Mismatch

With the review's coefficient of 16 mV um for pfet_01v8_lvt and gm/Id of
MBASE at 11.0 (typical), 9.8 (slow) and 12.1 (fast), from the operating point
of the DAC deck, the current ratio of MBASE (10000 um2) to MBD (1152 um2) has
a sigma of 0.49 to 0.60 %, taking the coefficient for each device alone. MBD
sets most of it. For 0.3 % at gm/Id 11, MBD needs about 5200 um2 at MBASE's
density, which is 4.5 times its current, or MBASE and MBD must both be drawn
longer. No mismatch run of the subcircuit has been made.

## 7. Open items and attempts

- **Supply step.** The base step is 4.4 to 5.1 ppm/mV at slow and 3.4 to
  3.8 ppm/mV 1 us after the step at typical and fast, against a target of 3.
  In a diagnostic run of the slow step (earlier version, same booster), about
  30 uV of MBASE's Vsd for a 10 mV step came from the loop's finite gain with
  MCAS at 0.16 V, and about 12 uV from vref, where MSCAS's gate follows nd.
  A second gain stage or a cascode gate bias above nd is the next step, and
  a cascoded MCOPY removes most of the vref part.
- **Noise.** The booster is 6.4 to 7.6 times MBASE's noise at 1 kHz and twice
  it at 1 MHz. MBASE's gds (0.6 /V of its current) turns the reference and
  amplifier noise straight into current. RND and CND exist only because nd
  follows vdd through the uncascoded MCOPY. Once the mirror chain is
  cascoded, as the repair plan for the DCO current path intends, MSINK's
  gate can go back on nd, which removes the largest share at 1 kHz and the
  start-up delay below. MSINK and the pair then need about four times their
  gate area, and a reference sink derived from the quiet base line was
  considered but not tried, because it would have a stuck state with vref
  at vdd.
- **Start-up.** The base current is 68 to 83 % low 20 us after the ramp and
  within 0.3 % by 100 us, because ndf charges through RND. The DAC's bypass
  releases at 19 to 61 us, so RND needs a bypass on the same release line, or
  the cold-start bench must show that the settle still fits.
- **Current level.** With 600 units of MBASE the DAC current at code 1023
  was 2 to 4 % below the cell today, because MBASE runs at 0.21 to 0.24 V.
  625 units restore it (commit 45ba9f7).
- **Range and capacitance.** MCAS adds about 0.7 pF of junction on vring. At
  L = 0.5 and mult = 300 it halves, and the slow step 1 us after the edge
  rose from 4.4 to 4.8 ppm/mV in one such run of an earlier version.

The design went through the attempts below. Their figures come from short
runs of earlier versions of the same decks (schematic), which were not kept.

| Attempt | Figure | Cause | Fix |
|---------|--------|-------|-----|
| NMOS pair with regular PMOS loads | vcas at 0.57 V at slow, loop saturated | regular PMOS Vsg of 1.14 V at slow | LVT loads |
| Cascode W = 320 um, L = 0.5 | cascode Vsg 0.74 V, out of headroom | strong inversion | wider, with its own n-well, finally 4800 um at L = 1 |
| Sink gates on nd, unfiltered | 24.5 ppm/mV step at typical in the DAC | nd follows vdd by 15 mV/V through MCOPY | sink gate on a filtered copy ndf |
| MSINK, MSCAS and MTAIL gates on ndf | ndf followed vdd by 3.3 mV/V at 10 kHz at slow, also with CND turned from an NMOS into a PMOS gate | MSCAS's gate-drain capacitance onto ndf | MSCAS and MTAIL gates on nd |
| Pair at L = 4, W = 40, CREF a PMOS gate, then a 1.8 pF MIM | vref 2 mV behind vdd 5 ns after the step at slow, with either | the pair's gate charge kicks vref (the PMOS gate also sat in depletion at 0.22 V) | MIM capacitor and a smaller pair, below |
| Same pair, CREF 7 pF MIM | kick cut to 0.7 mV, but base step 13 ppm/mV 100 ns after the step at slow | vref recovers through RREF and CREF in about 80 ns | pair at L = 2, W = 20 and CREF 1.8 pF |
| Loads at L = 4, W = 32 | phase margin 43 degrees at slow | mirror pole near 10 MHz, estimated from the loads' gate area | loads at L = 2 |
| CC of 6.8 pF | base step 15 ppm/mV 100 ns after the step at slow | loop unity gain at 5.5 MHz | CC of 1.7 pF |
| RND of 10 MOhm | booster noise 11 to 14 times MBASE at 1 kHz, start-up 5.7 % low at 500 us | RND's thermal noise and its 170 us time constant | RND of 1 MOhm |
| Kit decks without the kit's spinit | slow run stopped in a BSIM parameter check | ngbehavior=hsa not set | the make target writes .spiceinit |
