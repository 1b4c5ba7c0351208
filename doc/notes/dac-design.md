# DAC: design

## 1. Design

The DAC feeds the ring supply vring from vdd with a fixed base current and a
10-bit segmented span. The base source MBASE is 200 copies of the bias unit
(pfet_01v8_lvt, W = 8, L = 1) on vbp, so it mirrors the bias current
directly. The span elements are gate-switched PMOS sources built from one LSB
cell (pfet_01v8, W = 0.42, L = 0.5): 32 cells for each of the 31 unary
elements and 16, 8, 4, 2 and 1 cells for the binary bits. Each element has
its own driver, an inverter whose low rail is vbsw, so the source gate sits
at vbsw when the line is high and at vdd when it is low.

The switched sources take their gate voltage from a local rail vbsw rather
than vbp. vbp reaches the DAC through the bias filter resistor, and gate
charge put on that node would move the 2 mA base current for microseconds.
MSPAN copies the bias current into the NMOS mirror MSPANN and MRAILN, which
drives the diode MRAIL (960 cells, 300 uA). CRAIL (5 pF MIM) decouples vbsw
to vdd. The span is trimmed by the W of MSPAN alone.

Every unary line is high when code[9:5] exceeds its index, so the lines form
a thermometer code and the unary part is monotonic by construction.

## 2. Ports

The port order below is the subcircuit order.

| Port              | Direction | Function                                     |
|-------------------|-----------|----------------------------------------------|
| unary30..unary0   | in        | Thermometer lines for code[9:5], 32 LSB each |
| binary4..binary0  | in        | code[4:0], 16 to 1 LSB                       |
| vbp               | in        | PMOS gate bias from the bias cell            |
| vring             | inout     | Ring supply, current output                  |
| vdd, vss          | supply    | Analog supply (vdda) and ground              |

## 3. Devices

The cell has 113 transistors and one MIM capacitor.

| Device        | Type          | Size                      | Count |
|---------------|---------------|---------------------------|------:|
| MBASE         | pfet_01v8_lvt | W = 8, L = 1, mult = 200  | 1     |
| MSPAN         | pfet_01v8_lvt | W = 240, L = 1, nf = 10   | 1     |
| MSPANN, MRAILN| nfet_01v8     | W = 120, L = 1            | 2     |
| MRAIL         | pfet_01v8     | W = 0.42, L = 0.5, mult = 960 | 1 |
| MS* sources   | pfet_01v8     | W = 0.42, L = 0.5, mult = weight in LSB | 36 |
| MP*, MN* drivers | pfet_01v8, nfet_01v8 | W = 0.42, L = 0.15 | 72 |
| CRAIL         | cap_mim_m3_1  | 50 x 50 um (5 pF)         | 1     |

## 4. Results

The table gives the current into a 500 ohm bench load standing for the ring,
with the bias cell driving vbp. The crossings are ss at -40 C and 1.71 V, and
ff at 125 C and 1.71 V.

| Corner       | Code 0 (uA) | Code 1023 (uA) | LSB (uA) | Span (%) | DNL (LSB)      | Monotonic | vdd - vring at 1023 (mV) |
|--------------|------------:|---------------:|---------:|---------:|----------------|-----------|-------------------------:|
| typical      | 1949.8      | 2233.9         | 0.278    | 14.6     | -0.02 / +0.02  | yes       | 683                      |
| slow         | 1643.3      | 1895.4         | 0.246    | 15.3     | -0.02 / +0.01  | yes       | 762                      |
| fast         | 2320.1      | 2640.1         | 0.313    | 13.8     | -0.03 / +0.03  | yes       | 570                      |
| ss, -40 C    | 1731.0      | 1974.0         | 0.238    | 14.0     | -0.02 / +0.01  | yes       | 723                      |
| ff, 125 C, 1.71 V | 2172.6 | 2477.5         | 0.298    | 14.0     | -0.07 / +0.05  | yes       | 471                      |

The codes 511 and 512 give 2093.0 and 2093.3 uA at typical. The span is about
14.6 % of the base current, aimed at 12 % of ring frequency on the assumption
that the ring frequency goes as the current to the power 0.8. It must be set
again from the measured ring, by the W of MSPAN.

## 5. Limits and open items

- Under dithering across a multiple of 32 the average current drops by
  15 LSB (see the note on code activity).
- The 500 ohm load only stands in for the ring. The headroom at code 1023
  must be checked again with dco_core, against the 350 mV minimum.
- Mismatch has not been simulated. The unary element of 32 cells has an
  estimated sigma of about 1 LSB, so the major carries are the first place to
  look in a mismatch run.
