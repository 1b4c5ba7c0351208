# dco_core: design

## 1. Design

dco_core is a four-stage pseudo-differential ring on the supply node vring,
which the DAC feeds with current. Each stage has two main inverters and a
cross-coupled pair. Stage k drives A(k+1) from A(k) and B(k+1) from B(k),
and the pair holds A(k+1) and B(k+1) apart. The loop closes crossed
(A4 = B0, B4 = A0), so the eight nodes step by 45 degrees. The nodes are
named by phase so that p(k) and p(k+4) are complementary.

| Node | p0 | p1 | p2 | p3 | p4 | p5 | p6 | p7 |
|------|----|----|----|----|----|----|----|----|
| Ring | A0 | B1 | A2 | B3 | B0 | A1 | B2 | A3 |

With this naming every main inverter drives p((k+5) mod 8) from p(k) and
every cross-coupled pair joins p(k) and p(k+4). PMOS sources and bodies are
on vring and NMOS sources on vss.

Each node carries a binary 5-bit bank. Bit i is an nfet_01v8_lvt switch
from the node to 2^i MIM units, whose bottom plates are on vss. The switch
gate is band_i at vddd logic levels. Band 0 (all switches off) is the
fastest and band 31 the slowest. The switch is on the node side because an
off unit with the MIM on the node drives its floating plate below vss.

## 2. Ports

The port order below is the subcircuit order.

| Port          | Direction | Function                                       |
|---------------|-----------|------------------------------------------------|
| vring         | inout     | Ring supply, fed with current by the DAC       |
| band4..band0  | in        | Band bits, 0 or vddd, high adds capacitance    |
| p0..p7        | inout     | Ring nodes, p(k) lags p0 by 45k degrees        |
| vss           | supply    | Ground                                         |

## 3. Devices

The cell holds 72 transistors and 40 MIM capacitors and no resistor. Every
transistor is drawn in the fingers of the table (the ring floorplan note,
section 1). The schematic gives each finger as a device of its own width
(mult = fingers, nf = 1), because ngspice picks the kit's bin by the total
width when nf is set and then evaluates the device per finger, which put
the lvt band switch in a bin whose Pclm goes negative (the note on device
binning). Each finger therefore carries its own drain junction, more than
the folded drawing. The table gives the devices.

| Device             | Type          | W (um)        | L (um) | Fingers | Count |
|--------------------|---------------|---------------|-------:|--------:|------:|
| Main PMOS          | pfet_01v8_lvt | 16            | 0.35   | 4       | 8     |
| Main NMOS          | nfet_01v8_lvt | 6             | 0.15   | 2       | 8     |
| Cross-coupled PMOS | pfet_01v8_lvt | 7.2           | 0.35   | 2       | 8     |
| Cross-coupled NMOS | nfet_01v8_lvt | 3.6           | 0.15   | 2       | 8     |
| Bank switch, bit 0 | nfet_01v8_lvt | 0.42          | 0.15   | 1       | 8     |
| Bank switch, bit i > 0 | nfet_01v8_lvt | 0.21 x 2^i | 0.15   | 1 for bit 1, else 2 | 32 |
| Bank unit, bit i   | cap_mim_m3_1  | 1.8 x 1.8, MF = 2^i (7.6 fF a unit) | | | 40 |

The PMOS devices are lvt because the regular device has a threshold near
1 V, while vring must stay at or below vdd - 0.35 V. Both NMOS devices are
lvt, because the lower threshold lowers vring at a given current and so
raises the frequency in band 0 (section 5). The cross-coupled NMOS must be
lvt as well: with an lvt main NMOS and a regular cross-coupled one, the ring
stays in the latched state at typical. The lengths are the minimum of each
device, because twice the minimum costs too much speed at the slow corner.
The cross-coupled PMOS is 0.45 of the main PMOS and the cross-coupled NMOS
0.6 of the main NMOS, which is the weakest pair that still leaves the
latched state within 30 ns at every corner. The bank switches are half their
first width (0.21 um a unit) to halve the off drain on the node in band 0,
while bit 0 keeps the minimum width. The 31 units give about twice the
fixed node capacitance.

## 4. Frequency against ring current

The table gives the frequency in bands 0 and 31 and the mean vring with an
ideal current into vring (ring_dev.spice) for the first ring (regular NMOS,
cross-coupled inverters at 0.6, unfolded devices, full-width switches), with
a 10 fF estimate a node for the output buffer gate and its wire. Section 5
gives the present ring with the floorplan's loads. The slow corner runs at
1.71 V and the fast corner at 1.89 V, though the ring sees vring only.

| Corner  | Temp (C) | I (mA) | Band 0 (MHz) | Band 31 (MHz) | Ratio | vring, band 0 (V) |
|---------|---------:|-------:|-------------:|--------------:|------:|------------------:|
| typical | 27       | 1.0    | 811          | 254           | 3.19  | 1.140             |
| typical | 27       | 1.4    | 983          | 334           | 2.94  | 1.256             |
| typical | 27       | 1.8    | 1124         | 410           | 2.74  | 1.359             |
| typical | -40      | 1.4    | 1088         | 361           | 3.01  | 1.251             |
| typical | 125      | 1.4    | 864          | 302           | 2.86  | 1.243             |
| slow    | 125      | 1.0    | 707          | 209           | 3.39  | 1.186             |
| slow    | 125      | 1.4    | 850          | 276           | 3.08  | 1.321             |
| slow    | 125      | 1.8    | 967          | 341           | 2.84  | 1.442             |
| slow    | -40      | 1.4    | 1036         | 324           | 3.20  | 1.332             |
| fast    | -40      | 1.0    | 936          | 318           | 2.94  | 1.067             |
| fast    | -40      | 1.4    | 1142         | 407           | 2.81  | 1.166             |
| fast    | -40      | 1.8    | 1313         | 496           | 2.65  | 1.255             |
| fast    | 125      | 1.4    | 855          | 333           | 2.57  | 1.171             |

Frequency rises as about I^0.55 in band 0 and I^0.8 in band 31, so a 12 %
frequency span at band 0 needs a current span of about 23 %. At a fixed
current the ring slows by 1.22 to 1.33 from -40 C to 125 C. vring is set
mainly by the current (about 0.28 V per mA) and hardly by the band.

## 5. Top of the range with the floorplan's loads

Every ring node carries 21 fF of wire from the ring's floorplan
(the ring floorplan note, section 3), in place of the former 2.5 fF, and the
divider clock and the dummy branches 9 fF. The binding case is band 0 at
code 1023 at the slow corner. The target there is at least 835 MHz on the
schematic with these loads, with vring at most 1.32 V, which leaves three
sigma of a repaired full-scale current (a frequency sigma of about 0.4 %)
and 3 % for the difference between floorplan and extraction. Band 31 at
code 0 at the fast corner must stay at most 560 MHz, and the least band
overlap at least 3 % at every corner.

The figures of this section were made with folded devices (nf = 2 or 4)
that ngspice evaluated with the bins of the total width. With each finger
its own device, band 0 at slow with an ideal 1.36 mA runs at 803.3 MHz in
place of 852.9 MHz (the note on device binning), and the CI run on the
commit of that change gives the ring's figures with the DAC.

### 5.1 Levers on the ring's side

The loads alone cost the former ring about 13 % at band 0. Each lever was
first measured with an ideal current of 1.36 mA into vring at the slow
corner in band 0, which is the DAC's full-scale current there (the former
ring ran at 830.0 MHz at 1.36 mA with 2.5 fF in this deck, against
831.3 MHz in the dco bench). The runs took the form of
`benches/cells/ring_load.spice` (eight outbuf copies, 100 fF on each
output, 21 fF a node), in plain ngspice on the schematic netlist of commit
05d8f2c edited for each variant. The chosen variant gave 852.922 MHz there
and in the ringload bench alike. The first row
and the rows from the lvt main NMOS to the regular 3 um cross-coupled NMOS
ran with 40 fF on each buffer output, which moves the frequency by less
than 0.01 % (830.034 against 830.036 MHz for the former ring). The start
columns give the escape from the latched state in the ringstart form
(1.0 mA, band 31, 60 ns) with 21 fF a node, and "latched" means no start
within 60 ns. The table gives every variant at 21 fF. A first pass with a
provisional 17 fF a node at 1.4 mA gave the same ranking (former ring
755.4 MHz, folded 780.4 MHz, folded with an lvt main NMOS 833.1 MHz, with
both NMOS devices lvt 818.1 MHz).

| Variant, from the former ring | f (MHz) | vring (V) | Start, typical (ns) | Start, slow (ns) |
|---|---|---|---|---|
| former ring, 2.5 fF | 830.0 | 1.306 | | |
| former ring, 21 fF | 722.7 | 1.306 | 14.1 | 22.0 |
| devices folded (nf 2 or 4) | 745.6 | 1.332 | 15.3 | 20.4 |
| folded, main NMOS lvt | 796.2 | 1.279 | latched | 57.4 |
| folded, main NMOS lvt, main PMOS 14 um | 789.9 | 1.308 | | |
| folded, main NMOS lvt, main PMOS 12 um | 777.2 | 1.342 | | |
| folded, main NMOS lvt 5 um | 769.9 | 1.316 | | |
| folded, main NMOS lvt, main PMOS 20 um | 796.3 | 1.233 | | |
| folded, main NMOS lvt 8 um | 827.3 | 1.227 | latched | latched |
| folded, main NMOS lvt 10 um | 840.6 | 1.192 | latched | latched |
| folded, main NMOS lvt 12 um | 839.2 | 1.171 | | |
| folded, main NMOS lvt 14 um | 838.2 | 1.150 | | |
| folded, main NMOS lvt 10 um, cross NMOS 6 um | 773.0 | 1.183 | | |
| folded, main NMOS lvt 10 um, cross PMOS 8 um | 869.2 | 1.201 | latched | latched |
| folded, main NMOS lvt 10 um, cross NMOS 3 um | 859.0 | 1.194 | latched | latched |
| folded, switches at half width | 763.9 | 1.332 | 13.5 | |
| folded, both NMOS lvt | 781.7 | 1.272 | 12.2 | |
| folded, both NMOS lvt, 8 and 4.8 um | 773.4 | 1.216 | 11.4 | |
| folded, both NMOS lvt, switches at half width | 801.2 | 1.273 | 12.4 | 17.7 |
| as above, cross PMOS 8 um | 835.2 | 1.281 | 12.9 | 24.4 |
| as above, cross PMOS 8 um, cross NMOS 3.3 um | 847.0 | 1.283 | | 27.9 |
| as above, cross PMOS 8 um, cross NMOS 3 um | 859.1 | 1.286 | 18.5 | 37.3 |
| as above, cross PMOS 7.2 um (chosen) | 852.9 | 1.285 | 14.4 | 28.1 |

Folding halves the drain junction on the node and is taken because the
drawing will be folded in any case. An lvt main NMOS gives the most speed,
because it lowers vring at a given current, but against the regular
cross-coupled NMOS it holds the latched state, and a wider one makes that
worse. With both NMOS devices lvt the ratio is restored and the ring starts
as before. A wider main PMOS lowers vring at the same frequency, and a
narrower one costs frequency and raises vring. Half-width bank switches gain
about 2.5 % in frequency from the smaller fixed load. The last step
is the cross-coupled PMOS. At 0.45 of the main PMOS the ring still leaves
the latched state within 30 ns at slow, while 8 um with a 3 um NMOS pushed
that to 37 ns, too close to the bench's 45 ns.

### 5.2 The present ring

The table gives the present ring with an ideal current (runs `signoff sim
signoff/mikstrobeclock.toml ringload --corner C`, commit 6d0f580,
schematic, about 0.35 CPU minutes each).

| Corner | 1.2 mA (MHz, V) | 1.36 mA (MHz, V) | 1.5 mA (MHz, V) |
|---|---|---|---|
| slow | 796.4, 1.231 | 852.9, 1.285 | 898.8, 1.330 |
| typical | 912.4, 1.158 | 979.5, 1.205 | 1034.2, 1.244 |
| fast | 1020.5, 1.083 | 1097.1, 1.124 | 1159.9, 1.158 |

At the slow corner the ring reaches 835 MHz at about 1.31 mA, so the DAC's
full-scale current there leaves about 4 % of current beyond the target. The
former ring with the same loads ran at 722.7 MHz at 1.36 mA, 789.2 MHz at
1.6 mA and 839.4 MHz at 1.8 mA (vring 1.306, 1.380 and 1.439 V). It would
have needed about 1.78 mA for 835 MHz, 31 % more full-scale current, at a
vring of about 1.43 V, which is past the DAC's compliance of 1.34 V at slow.
The ring's side therefore carries the whole repair, and the full-scale
current stays as it is.

The table gives the dco bench with the bias and DAC (runs `signoff sim
signoff/mikstrobeclock.toml dco --corner C --out build/sim-dco-C`, commit
5394da6, schematic).

| Corner | range_low (MHz) | range_high (MHz) | vring, band 0, code 1023 (V) | band_overlap (%) | divider_clock_duty (%) | divider_clock_swing (%) | CPU (min) |
|---|---|---|---|---|---|---|---|
| typical | 328.81 | 1015.31 | 1.233 | 5.44 | 48.80 to 50.24 | 105.35 to 106.45 | 4.0 |
| slow | 278.19 | 856.17 | 1.292 | 5.21 | 48.16 to 49.92 | 104.44 to 105.07 | 3.7 |
| fast | 418.08 | 1217.49 | 1.193 | 5.44 | 49.14 to 50.06 | 105.32 to 107.09 | 4.4 |

Band 0 at code 1023 at slow runs at 856.2 MHz with vring at 1.292 V, 2.5 %
above the 835 MHz target. Band 31 at code 0 at fast runs at 418.1 MHz
against 560 MHz, and the least overlap is 5.21 %.

### 5.3 Ring bench and power

The table gives the ring bench (runs `signoff sim
signoff/mikstrobeclock.toml ring --corner C --out build/sim-ring-C`, commit
5394da6, schematic), which also ran its 30 mismatch samples at each corner.

| Corner | Band, code | f (MHz) | quadrature_systematic (deg) | Worst of 30 samples (deg) | Samples above 2 deg | vdda power (mW) | CPU (min) |
|---|---|---|---|---|---|---|---|
| typical | 4, 341 | 800.2 | 0.0054 | 3.07 | 11 | 3.55 | 4.9 |
| slow | 1, 644 | 793.0 | 0.0155 | 3.61 | 12 | 3.21 | 4.5 |
| fast | 10, 576 | 793.0 | 0.0122 | 2.97 | 6 | 4.19 | 7.3 |

The locked quadrature row (typical) is met with 0.93 degrees to spare,
against 3.02 degrees in the clean-clone run on commit bb39f30, but the
stretch row is now missed by 11 of 30 samples against 3. The spread has
grown with the resized ring, and it has not yet been split between the
ring and the buffers.

At typical the ring runs at 800.2 MHz in band 4 at code 341. In band 4 the
ring_load deck gives 760.7 MHz at 1.2 mA and 825.1 MHz at 1.36 mA (`signoff
sim signoff/mikstrobeclock.toml ringload --corner typical --at band=4`,
0.3 CPU minutes, commit 6d0f580), so the ring draws about 1.30 mA at 800 MHz, 2.3 mW from
the 1.8 V supply, with vring near 1.17 V. The vdda power of bias, DAC and
ring is 3.55 mW, against 3.53 mW with the former ring.

### 5.4 Noise and the loop

The lvt NMOS changes the ring's noise, so the model bench was run on the
resized ring (`signoff sim signoff/mikstrobeclock.toml model --corner
typical --out build/sim-model-typical`, commit 6c51036, schematic, 6.3 CPU
minutes). Every random-jitter figure below is an estimate from simulated
sensitivities and device noise. The table compares it with the former
ring, whose random jitter, bandwidth, peaking and lock time come from the
clean-clone run on commit bb39f30, and whose phase noise and DCO gain come
from the model bench on commit b4400d4 (the ring noise note and the note on
the DCO current noise).

| Figure, typical | Former ring | Resized ring |
|---|---|---|
| Ring flicker, L(1 MHz) | -106.1 dBc/Hz | -116.9 dBc/Hz |
| Ring white, L(1 MHz) | -110.8 dBc/Hz | -110.3 dBc/Hz |
| rj_ps | 4.319 | 2.313 |
| Ring flicker part | 2.786 ps | 0.585 ps |
| DCO gain at N = 16 | 92.2 kHz/LSB | 93.6 kHz/LSB |
| jtf_bw_mhz, N = 12, 14, 16 | 0.928, 0.959, 0.956 | 2.020, 2.100, 2.185 |
| jtf_peaking_db, worst rate | 0.694 | 0.627 |
| lock_time | 13.24 us | 9.8 us |

The same bench at slow and fast (`--corner slow` and `--corner fast`, same
commit, 6.0 and 6.6 CPU minutes) gave the figures below.

| Figure | Slow | Fast |
|---|---|---|
| Ring flicker, L(1 MHz) | -114.7 dBc/Hz | -118.3 dBc/Hz |
| Ring white, L(1 MHz) | -109.4 dBc/Hz | -112.1 dBc/Hz |
| rj_ps | 2.206 | 2.065 |
| Ring flicker part | 0.712 ps | 0.440 ps |
| jtf_bw_mhz, N = 12, 14, 16 | 2.213, 2.218, 2.393 | 2.697, 2.551, 2.706 |
| jtf_peaking_db, worst rate | 0.367 | 0.613 |
| lock_time | 8.28 us | 7.56 us |

The ring's flicker noise falls by about 11 dB with the lvt NMOS, and the
random jitter nearly halves. The jitter-transfer bandwidth then rises above
the 2 MHz limit of its locked row at every rate and every corner. The DCO gain is nearly the
same, so the rise comes from the bang-bang detector, whose gain goes as the
inverse of the jitter at its input. The loop's tracking gains must come down
by about a factor of 2.2 to 2.7 to bring the bandwidth back near 1 MHz,
which the loop and the model own, and until then the row is missed. The ring's noise is not made worse to hold the
bandwidth.

## 6. Start-up

ringstart.spice starts the ring from the latched state (p0 = p2 = p4 = p6 at
vring, the others at 0) with no differential kick, once at 1.0 mA in band 31
and once at 2.0 mA in band 0, with eight outbuf copies and the floorplan's
21 fF a node. A run counts as started when p0 - p4 swings by more than
0.8 V over 50 to 60 ns. The escape time is when p0 - p4 first crosses 0.5 V.
The table gives the results (runs `signoff sim signoff/mikstrobeclock.toml
ringstart --corner C`, commit 5394da6, schematic, about 0.45 CPU minutes
each).

| Corner          | Low start | Low f (MHz) | Escape (ns) | High start | High f (MHz) | Escape (ns) |
|-----------------|----------:|------------:|------------:|-----------:|-------------:|------------:|
| typical         | 1         | 279.2       | 14.4        | 1          | 1205.5       | 4.9         |
| slow            | 1         | 231.7       | 27.5        | 1          | 1041.0       | 7.9         |
| fast            | 1         | 337.5       | 8.2         | 1          | 1358.5       | 3.0         |

The escape grows from numerical noise alone, so the times are upper bounds.
A real ring leaves sooner. The same start, run with plain ngspice on the
netlist of commit 5394da6 and the kit's models at the two crossings, gave
escapes of 12.9 ns (band 31) and 3.7 ns (band 0) at ss, 1.71 V, -40 C, and
15.4 and 5.7 ns at ff, 1.71 V, 125 C, and the ring started in all four.

## 7. Open points

The wire loads are estimates from a floorplan, and the figures must be
repeated on the extracted ring, which is known to run well below its bare
schematic. At the slow top the ring runs 7.0 % above 800 MHz, which holds
the 3 % for the difference between floorplan and extraction and three
sigma (1.2 %) of a repaired full-scale current, with 2.5 % to spare. The
mismatch of the present bias and DAC (a frequency sigma of 2.4 %, the
design review, DR-23) is larger than that, and the margin holds only once
they are repaired.

The ring's devices changed (lvt NMOS, weaker cross-coupled PMOS, folding,
half-width switches). The model bench has been run again (section 5.4), and
its jitter-transfer bandwidth row is now missed at every corner until the
loop's tracking gains come down. The loop bench (lock, period jitter, power
and the model's agreement) has not been run on the resized ring, and the
split of the wider quadrature spread between ring and buffers has not been
made. The cold-start rows still hold (`signoff sim
signoff/mikstrobeclock.toml coldstart --corner C`, commit 6c51036: -0.084,
-0.070 and -0.109 LSB settled, 0.052, 0.090 and 0.041 LSB after a restart,
at typical, slow and fast). The bank's own nets per bit (1.4 to 8.0 fF, the
ring floorplan note, section 3) are not in the netlist.

The output buffers were resized for quadrature matching, and each node
carries about 9.7 fF of buffer input. The ring's own share of the
quadrature error under mismatch was small with the former ring (about 0.5
degrees of spacing deviation against 0.9 from the buffers), as the ring
quadrature note records.
