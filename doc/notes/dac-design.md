# DAC: design

## 1. Design

The DAC feeds the ring supply vring from vdd with a fixed base current and a
10-bit segmented span. The base source MBASE is 134 copies of the bias unit
(pfet_01v8_lvt, W = 8, L = 1) on vbp, so it mirrors the bias current
directly and rises with temperature as the bias does. The span elements are gate-switched PMOS sources built from one LSB
cell (pfet_01v8, W = 0.42, L = 0.5): 32 cells for each of the 31 unary
elements and 16, 8, 4, 2 and 1 cells for the binary bits. Each element has
its own driver, an inverter whose low rail is vbsw, so the source gate sits
at vbsw when the line is high and at vdd when it is low.

The switched sources take their gate voltage from a local rail vbsw rather
than vbp. vbp reaches the DAC through the bias filter resistor, and gate
charge put on that node would move the base current for microseconds.
MSPAN copies the bias current into the NMOS mirror MSPANN and MRAILN, which
drives the diode MRAIL (960 cells, about 230 uA at typical). CRAIL (5 pF MIM) decouples vbsw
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
| MBASE         | pfet_01v8_lvt | W = 8, L = 1, mult = 134  | 1     |
| MSPAN         | pfet_01v8_lvt | W = 205, L = 1, nf = 10   | 1     |
| MSPANN, MRAILN| nfet_01v8     | W = 120, L = 1            | 2     |
| MRAIL         | pfet_01v8     | W = 0.42, L = 0.5, mult = 960 | 1 |
| MS* sources   | pfet_01v8     | W = 0.42, L = 0.5, mult = weight in LSB | 36 |
| MP* drivers   | pfet_01v8     | W = 0.42, L = 0.15        | 36    |
| MN* drivers   | nfet_01v8     | W = 1.5, L = 0.15         | 36    |
| CRAIL         | cap_mim_m3_1  | 50 x 50 um (5 pF)         | 1     |

## 4. Results

The cell bench drives vring into a stand-in for the ring, 0.87 V in series
with 280 ohm, which follows the ring's vring against current at typical. The
bias cell drives vbp. The table gives the figures at each corner and crossing
(ss at -40 C and 1.71 V, ff at 125 C and 1.71 V).

| Corner            | Code 0 (uA) | Code 1023 (uA) | LSB (uA) | Span (%) | DNL (LSB)     | Monotonic | vdd - vring at 1023 (mV) |
|-------------------|------------:|---------------:|---------:|---------:|---------------|-----------|-------------------------:|
| typical           | 1208.5      | 1452.0         | 0.238    | 20.1     | -0.01 / +0.01 | yes       | 523                      |
| slow              | 1171.7      | 1410.2         | 0.233    | 20.4     | -0.02 / +0.01 | yes       | 445                      |
| fast              | 1333.6      | 1596.6         | 0.257    | 19.7     | -0.01 / +0.01 | yes       | 573                      |
| ss, -40 C         | 875.7       | 1050.3         | 0.171    | 19.9     | -0.01 / +0.01 | yes       | 546                      |
| ff, 125 C, 1.71 V | 1677.4      | 1953.1         | 0.269    | 16.4     | -0.11 / +0.09 | yes       | 293                      |

The stand-in models the typical ring. At ff the ring needs about 80 mV less
vring for the same current, so the last row understates the headroom, and the
span loss there comes from the stand-in. The headroom limit is checked on the
DCO level instead (see the note on the ring retune), where vring at code 1023
is 1.337 V at ff, 125 C, 1.71 V against the 1.36 V limit.

On the DCO level at typical the span is 10.7 % of frequency at band 0,
12.2 % at band 3 (where 800 MHz falls at typical) and 14.0 % at band 9.

## 5. Limits and open items

- Under dithering across a multiple of 32 the average current drops by
  about 7 LSB (see the note on code activity).
- The code-1023 current is set by the ring's headroom at ss, 125 C and at
  ff, 125 C, 1.71 V, and the window between 840 MHz and the headroom limit is
  about +-3 % of current. Any change to the ring's sizes needs MBASE and MSPAN
  checked again on the DCO level.
- Mismatch has not been simulated. The unary element of 32 cells has an
  estimated sigma of about 1 LSB, so the major carries are the first place to
  look in a mismatch run.
