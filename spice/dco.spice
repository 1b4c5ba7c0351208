* ==============================================================================
* dco.spice  DCO level: bias, DAC, ring core and output buffers
* ==============================================================================
* Pairs (p0,p4), (p2,p6), (p4,p0) and (p6,p2) give clk0, clk90, clk180 and clk270.
* The odd pairs drive identical buffer copies so that every ring node carries the
* same load. The copy on (p1,p5) clocks div2 and the others end in dummy loads
* made of the same gates as div2's clock input.

.subckt dco vdda vddd vss en band4 band3 band2 band1 band0
+ unary30 unary29 unary28 unary27 unary26 unary25 unary24 unary23 unary22 unary21 unary20 unary19 unary18 unary17 unary16 unary15 unary14 unary13 unary12 unary11 unary10 unary9 unary8 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0
+ binary4 binary3 binary2 binary1 binary0
+ clk0 clk90 clk180 clk270 divclk ready

* ------------------------------------------------------------------------------
* Bias, DAC and ring
* ------------------------------------------------------------------------------
xbias en vbp vdda vss bias
xdac unary30 unary29 unary28 unary27 unary26 unary25 unary24 unary23 unary22 unary21 unary20 unary19 unary18 unary17 unary16 unary15 unary14 unary13 unary12 unary11 unary10 unary9 unary8 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0
+ binary4 binary3 binary2 binary1 binary0 vbp vring ready vdda vss dac
xcore vring band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 vss dco_core

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
xbuf0 p0 p4 clk0   vddd vss outbuf
xbuf2 p2 p6 clk90  vddd vss outbuf
xbuf4 p4 p0 clk180 vddd vss outbuf
xbuf6 p6 p2 clk270 vddd vss outbuf
xbuf1 p1 p5 divclk vddd vss outbuf
xbuf3 p3 p7 dummy3 vddd vss outbuf
xbuf5 p5 p1 dummy5 vddd vss outbuf
xbuf7 p7 p3 dummy7 vddd vss outbuf

* ------------------------------------------------------------------------------
* Dummy loads equal to div2's clock input
* ------------------------------------------------------------------------------
* Gate area of div2's clock transistors (pfet 1.1 um, nfet 1.5 um at 0.15 um),
* drawn as one device of each kind with source and drain on its rail
xdummy3_p vddd dummy3 vddd vddd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 nf=1 ad=0.32 as=0.32 pd=2.8 ps=2.8
xdummy3_n vss  dummy3 vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.44 as=0.44 pd=3.6 ps=3.6
xdummy5_p vddd dummy5 vddd vddd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 nf=1 ad=0.32 as=0.32 pd=2.8 ps=2.8
xdummy5_n vss  dummy5 vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.44 as=0.44 pd=3.6 ps=3.6
xdummy7_p vddd dummy7 vddd vddd sky130_fd_pr__pfet_01v8 l=0.15 w=1.1 nf=1 ad=0.32 as=0.32 pd=2.8 ps=2.8
xdummy7_n vss  dummy7 vss  vss  sky130_fd_pr__nfet_01v8 l=0.15 w=1.5 nf=1 ad=0.44 as=0.44 pd=3.6 ps=3.6

* ------------------------------------------------------------------------------
* Wire loads (estimates)
* ------------------------------------------------------------------------------
* Taken from the ring's floorplan at the kit's Magic extraction values. Per
* node the parts add up to 19.8 fF (drain straps 5.5, link to the next stage
* 4.6, gate straps 1.6, bank route 2.3, switch drain strap 1.3, buffer routes
* 3.6, vias 0.9), rounded up to 21 fF.
cw_p0 p0 vss 21f
cw_p1 p1 vss 21f
cw_p2 p2 vss 21f
cw_p3 p3 vss 21f
cw_p4 p4 vss 21f
cw_p5 p5 vss 21f
cw_p6 p6 vss 21f
cw_p7 p7 vss 21f
* vring: 2 um met3 strap around the ring and from the DAC, 140 um over met1
cw_vring vring vss 30f
* divider clock: 40 um of met2 over met1 from the buffer to div2
cw_divclk divclk vss 9f
* dummy branches: the same route as the divider clock
cw_dummy3 dummy3 vss 9f
cw_dummy5 dummy5 vss 9f
cw_dummy7 dummy7 vss 9f
.ends dco
