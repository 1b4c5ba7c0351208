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

The cell holds 72 transistors and 40 MIM capacitors and no resistor.

| Device             | Type          | W (um)        | L (um) | Count |
|--------------------|---------------|---------------|-------:|------:|
| Main PMOS          | pfet_01v8_lvt | 16            | 0.35   | 8     |
| Main NMOS          | nfet_01v8     | 6             | 0.15   | 8     |
| Cross-coupled PMOS | pfet_01v8_lvt | 9.6           | 0.35   | 8     |
| Cross-coupled NMOS | nfet_01v8     | 3.6           | 0.15   | 8     |
| Bank switch, bit i | nfet_01v8_lvt | 0.42 x 2^i    | 0.15   | 40    |
| Bank unit, bit i   | cap_mim_m3_1  | 1.8 x 1.8, MF = 2^i (7.6 fF a unit) | | 40 |

The PMOS devices are lvt because the regular device has a threshold near
1 V, while vring must stay at or below vdd - 0.35 V. The lengths are the
minimum of each device, because twice the minimum costs too much speed at
the slow corner. The cross-coupled devices are 0.6 of the main ones so that
the ring leaves the latched state at every corner. The 31 units give about
twice the fixed node capacitance.

## 4. Frequency against ring current

The table gives the frequency in bands 0 and 31 and the mean vring with an
ideal current into vring (ring_dev.spice). Each node carries a 10 fF
estimate for the output buffer gate and its wire. The slow corner runs at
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

## 5. Operating currents

The binding case is band 0 at the highest code in the slow corner at
125 C. It needs at least 1.37 mA for 840 MHz, and vring reaches the
1.36 V limit at 1.53 mA. The DAC is therefore aimed at 1.40 mA at code 0
and 1.72 mA at code 1023 in the typical corner, which leaves about 5 % on
each side of that window when the DAC current falls to 0.84 of typical in
the slow corner. The fastest case, band 31 at code 0 in the fast corner at
-40 C, then runs near 470 MHz against the 570 MHz limit. A middle band gives
800 MHz at typical near 1.55 mA, about 2.8 mW from the 1.8 V supply.

## 6. Start-up

ringstart.spice starts the ring from the latched state (p0 = p2 = p4 = p6 at
vring, the others at 0) with no differential kick, once at 1.0 mA in band 31
and once at 2.0 mA in band 0, with eight outbuf copies and a 4 fF wire
estimate per node. A run counts as started when p0 - p4 swings by more than
0.8 V over 50 to 60 ns. The escape time is when p0 - p4 first crosses 0.5 V.
The table gives the results.

| Corner          | Low start | Low f (MHz) | Escape (ns) | High start | High f (MHz) | Escape (ns) |
|-----------------|----------:|------------:|------------:|-----------:|-------------:|------------:|
| typical         | 1         | 255         | 12.5        | 1          | 1207         | 3.3         |
| slow            | 1         | 209         | 22.2        | 1          | 1036         | 4.8         |
| fast            | 1         | 319         | 9.2         | 1          | 1412         | 2.7         |
| slow at -40 C   | 1         | 245         | 13.3        | 1          | 1277         | 2.9         |
| fast, 125 C, 1.71 V | 1     | 269         | 14.7        | 1          | 1050         | 4.3         |

The escape grows from numerical noise alone, so the times are upper bounds.
A real ring leaves sooner.

## 7. Open points

The characterisation uses an ideal current source and a load estimate. The
figures must be repeated with the DAC and bias cells and, after layout,
with the extracted ring, which runs at 0.45 to 0.8 of the schematic. The
band-0 margin at the slow corner (about 5 % in frequency at the vring
limit) is the first figure that extraction will eat, and the ring or the
vring limit will need another look then. Ring noise has not been simulated.

The output buffers were later resized for quadrature matching, and each
node now carries about 9.7 fF of buffer input in place of the 10 fF
estimate's 6 fF. The dco bench with the DAC and bias then put band 0 at
code 1023 at 831 MHz at the slow corner, 3.9 % above 800 MHz. The ring's
own share of the quadrature error under mismatch is small (about 0.5
degrees of spacing deviation against 0.9 from the buffers), as the ring
quadrature note records.
