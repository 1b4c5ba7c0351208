# vbp kicked by vring through the base mirror

The DAC's base source (134 bias units, W = 1072 um at L = 1 um) has its gate
on vbp and its drain on vring. Every code step moves vring by a few mV, and
the source's gate-drain capacitance (about 0.3 pF) passes a share of that step
to vbp. With only 1.8 pF of filter capacitance beside the mirror's own gate
capacitance (about 9 pF), a 10 mV step on vring moved vbp by about 0.25 mV,
which is 0.2 % of the base current. vbp then recovered through the 74 kOhm
filter resistor with a time constant near 0.8 us.

In the loop deck the DAC lines sit at 0 during the operating point and take
the preset at the first reference edge, because d_cosim gives its outputs only
after an event. That step and the sigma-delta's dither then drove a creep of
the DCO frequency that lasted microseconds (attempt 1 in loop-attempts.md).

An open-loop run of the whole deck (zero gains, band 3, code 600.5, typical)
measured clk0 in 25 ns windows:

| Output filter | 25 to 50 ns | 275 to 300 ns | bias bench current at 10 us |
|---|---|---|---|
| 74 kOhm, 1.8 pF MIM | 845.17 MHz | 845.99 MHz | within 2 % |
| 74 kOhm, 72 pF MIM | 847.32 MHz | 847.40 MHz | not run |
| 12 kOhm, 72 pF MIM | 847.32 MHz | 847.40 MHz | 5.1 of 10.2 uA |
| 12 kOhm, 36 pF MIM | 847.12 MHz | 847.29 MHz | 9.74 of 10.18 uA (4.3 % short) |
| 12 kOhm, 18 pF MIM | 846.82 MHz | 847.05 MHz | 10.18 uA, settled at 5.8 us |

A large capacitor also slows the start, because the core can only slew it
with its own few tens of uA. The filter is now about 12 kOhm with 18 pF
(10 units of 30 x 30 um), which cuts the creep to a quarter and keeps the start
within the bench's 10 us. The rest of the creep, about 0.03 % in 250 ns, is
left to the loop's integrator.
