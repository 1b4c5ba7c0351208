* ==============================================================================
* pll.spice  Whole PLL: receiver, detector, DCO, dividers and decoupling
* ==============================================================================
* The logic sits outside this level. It reads ref_clk, early and div_p, and
* drives band, nsel and the DAC's switch lines, and waits for ready.

.subckt pll ref_in vdda vddd vss en nsel1 nsel0 band4 band3 band2 band1 band0
+ unary30 unary29 unary28 unary27 unary26 unary25 unary24 unary23 unary22 unary21 unary20 unary19 unary18 unary17 unary16 unary15 unary14 unary13 unary12 unary11 unary10 unary9 unary8 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0
+ binary4 binary3 binary2 binary1 binary0
+ ref_clk early div_p div_n clk0 clk90 clk180 clk270 ready

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
xref ref_in ref_clk vddd vss refbuf
xpd ref_clk div_p div_n early vddd vss bbpd
xdco vdda vddd vss en band4 band3 band2 band1 band0
+ unary30 unary29 unary28 unary27 unary26 unary25 unary24 unary23 unary22 unary21 unary20 unary19 unary18 unary17 unary16 unary15 unary14 unary13 unary12 unary11 unary10 unary9 unary8 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0
+ binary4 binary3 binary2 binary1 binary0
+ clk0 clk90 clk180 clk270 divclk ready dco
xdiv2 divclk div2_p div2_n vddd vss div2
xdiv678 div2_p nsel1 nsel0 div_p div_n vddd vss div678
xdecap_a vdda vss decap
xdecap_d vddd vss decap

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
* reference clock: 150 um of met2 to the detector and the logic
cw_ref_clk ref_clk vss 15f
* divider to detector: 60 um of met2
cw_div2_p div2_p vss 6f
cw_div2_n div2_n vss 6f
cw_div_p div_p vss 8f
cw_div_n div_n vss 8f
* detector decision to the logic: 150 um of met2
cw_early early vss 15f
.ends pll
