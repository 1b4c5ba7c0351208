* ring.spice  Quadrature spacing of the DCO level near 800 MHz
* ==============================================================================
* ring.spice  Quadrature spacing of the DCO level near 800 MHz
* ==============================================================================

.include spice/dco.spice

.param band   = 2
.param code   = 512
.param vstart = 1.2

.options klu method=trap xtrtol=7 reltol=2e-3 vntol=1e-4 abstol=1e-10

* ------------------------------------------------------------------------------
* Supplies, band and DAC lines
* ------------------------------------------------------------------------------
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
ven  en   0 {vdd}

vband4 band4 0 {vdd*(floor(band/16) - 2*floor(band/32))}
vband3 band3 0 {vdd*(floor(band/8) - 2*floor(band/16))}
vband2 band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband1 band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband0 band0 0 {vdd*(band - 2*floor(band/2))}

vu30 u30 0 {vdd*min(1, max(0, floor(code/32) - 30))}
vu29 u29 0 {vdd*min(1, max(0, floor(code/32) - 29))}
vu28 u28 0 {vdd*min(1, max(0, floor(code/32) - 28))}
vu27 u27 0 {vdd*min(1, max(0, floor(code/32) - 27))}
vu26 u26 0 {vdd*min(1, max(0, floor(code/32) - 26))}
vu25 u25 0 {vdd*min(1, max(0, floor(code/32) - 25))}
vu24 u24 0 {vdd*min(1, max(0, floor(code/32) - 24))}
vu23 u23 0 {vdd*min(1, max(0, floor(code/32) - 23))}
vu22 u22 0 {vdd*min(1, max(0, floor(code/32) - 22))}
vu21 u21 0 {vdd*min(1, max(0, floor(code/32) - 21))}
vu20 u20 0 {vdd*min(1, max(0, floor(code/32) - 20))}
vu19 u19 0 {vdd*min(1, max(0, floor(code/32) - 19))}
vu18 u18 0 {vdd*min(1, max(0, floor(code/32) - 18))}
vu17 u17 0 {vdd*min(1, max(0, floor(code/32) - 17))}
vu16 u16 0 {vdd*min(1, max(0, floor(code/32) - 16))}
vu15 u15 0 {vdd*min(1, max(0, floor(code/32) - 15))}
vu14 u14 0 {vdd*min(1, max(0, floor(code/32) - 14))}
vu13 u13 0 {vdd*min(1, max(0, floor(code/32) - 13))}
vu12 u12 0 {vdd*min(1, max(0, floor(code/32) - 12))}
vu11 u11 0 {vdd*min(1, max(0, floor(code/32) - 11))}
vu10 u10 0 {vdd*min(1, max(0, floor(code/32) - 10))}
vu9  u9  0 {vdd*min(1, max(0, floor(code/32) - 9))}
vu8  u8  0 {vdd*min(1, max(0, floor(code/32) - 8))}
vu7  u7  0 {vdd*min(1, max(0, floor(code/32) - 7))}
vu6  u6  0 {vdd*min(1, max(0, floor(code/32) - 6))}
vu5  u5  0 {vdd*min(1, max(0, floor(code/32) - 5))}
vu4  u4  0 {vdd*min(1, max(0, floor(code/32) - 4))}
vu3  u3  0 {vdd*min(1, max(0, floor(code/32) - 3))}
vu2  u2  0 {vdd*min(1, max(0, floor(code/32) - 2))}
vu1  u1  0 {vdd*min(1, max(0, floor(code/32) - 1))}
vu0  u0  0 {vdd*min(1, max(0, floor(code/32) - 0))}
vb4  b4  0 {vdd*(floor(code/16) - 2*floor(code/32))}
vb3  b3  0 {vdd*(floor(code/8) - 2*floor(code/16))}
vb2  b2  0 {vdd*(floor(code/4) - 2*floor(code/8))}
vb1  b1  0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb0  b0  0 {vdd*(floor(code/1) - 2*floor(code/2))}

* ------------------------------------------------------------------------------
* DCO level, divider clock input and clock loads
* ------------------------------------------------------------------------------
xdco vdda vddd 0 en band4 band3 band2 band1 band0
+ u30 u29 u28 u27 u26 u25 u24 u23 u22 u21 u20 u19 u18 u17 u16 u15 u14 u13 u12 u11 u10 u9 u8 u7 u6 u5 u4 u3 u2 u1 u0
+ b4 b3 b2 b1 b0
+ clk0 clk90 clk180 clk270 divclk ready dco
xdiv2 divclk div2_p div2_n vddd 0 div2

* div678's clock input, estimate
cw_div2_p div2_p 0 10f

cload_clk0   clk0   0 100f
cload_clk90  clk90  0 100f
cload_clk180 clk180 0 100f
cload_clk270 clk270 0 100f

* ------------------------------------------------------------------------------
* Running start
* ------------------------------------------------------------------------------
* vring and the ring nodes are held on a travelling wave at vstart in the
* operating point, because a ring held still there sits about 0.17 V low and
* its start would step vring.
.ic v(xdco.vring)={vstart}
+ v(xdco.p0)={vstart*1.0000} v(xdco.p1)={vstart*0.8536} v(xdco.p2)={vstart*0.5000}
+ v(xdco.p3)={vstart*0.1464} v(xdco.p4)={vstart*0.0000} v(xdco.p5)={vstart*0.1464}
+ v(xdco.p6)={vstart*0.5000} v(xdco.p7)={vstart*0.8536}

* ------------------------------------------------------------------------------
* Band and code search, then the measured run
* ------------------------------------------------------------------------------
.control
set num_threads=1

* Values pass from run to run as strings, because every tran starts a new
* plot and the vectors of the last one drop out of reach.

* scout at bands 2 and 6, code 512
tran 10p 8.5n 0 25p
let half = 0.5*v(vdda)[0]
meas tran scout_a when v(clk0)=$&half rise=2 td=2n
meas tran scout_b when v(clk0)=$&half rise=4 td=2n
meas tran scout_vr avg v(xdco.vring) from=2n to=8.5n
let scout_period = (scout_b - scout_a)/2
set half = "$&half"
set period_low = "$&scout_period"
set vring_low = "$&scout_vr"

alterparam band = 6
reset
tran 10p 8.5n 0 25p
meas tran scout_a when v(clk0)=$half rise=2 td=2n
meas tran scout_b when v(clk0)=$half rise=4 td=2n
meas tran scout_vr avg v(xdco.vring) from=2n to=8.5n
let period_low = $period_low
let period_high = (scout_b - scout_a)/2
let vstart_pick = 0.5*($vring_low + scout_vr)

* period is close to linear in band, and the code moves the frequency by
* about 12 % over its range
let band_step = (period_high - period_low)/4
let band_pick = floor(2 + (1.25e-9 - period_low)/band_step + 0.5)
if band_pick < 0
  let band_pick = 0
end
if band_pick > 31
  let band_pick = 31
end
let period_pick = period_low + (band_pick - 2)*band_step
let code_pick = floor(512 + 1023*ln(period_pick/1.25e-9)/0.12 + 0.5)
if code_pick < 0
  let code_pick = 0
end
if code_pick > 1023
  let code_pick = 1023
end
set band_pick = "$&band_pick"
set code_pick = "$&code_pick"
set vstart_pick = "$&vstart_pick"
echo "ring_band = $band_pick"
echo "ring_code = $code_pick"
alterparam band = $band_pick
alterparam code = $code_pick
alterparam vstart = $vstart_pick
reset

* measured run
tran 10p 18n 0 25p
meas tran run_a when v(clk0)=$half rise=2 td=4n
meas tran run_b when v(clk0)=$half rise=10 td=4n
meas tran run_idda avg i(vdda) from=$&run_a to=$&run_b
meas tran run_iddd avg i(vddd) from=$&run_a to=$&run_b
let ring_f_mhz = 8/(run_b - run_a)/1e6
let vdda_power_mw = -1e3*run_idda*v(vdda)[0]
let vddd_power_mw = -1e3*run_iddd*v(vddd)[0]
echo "ring_f_mhz = $&ring_f_mhz"
echo "vdda_power_mw = $&vdda_power_mw"
echo "vddd_power_mw = $&vddd_power_mw"
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata ring_clocks.txt v(clk0) v(clk90) v(clk180) v(clk270)
.endc
.end
