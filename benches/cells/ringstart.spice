* ringstart.spice  dco_core start-up from the latched state
* ==============================================================================
* ringstart.spice  dco_core start-up from the latched state
* ==============================================================================

.param iring  = 1.0m
.param band   = 31
.param vstart = 1.1

* ------------------------------------------------------------------------------
* Ring core and output buffers
* ------------------------------------------------------------------------------
Xring vring band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 0 dco_core

* bench stimulus, ideal current in place of the DAC
Iring 0 vring dc {iring}

Vddd vddd 0 dc {vdd}

Vband4 band4 0 dc {1.8*(floor(band/16)-2*floor(band/32))}
Vband3 band3 0 dc {1.8*(floor(band/8)-2*floor(band/16))}
Vband2 band2 0 dc {1.8*(floor(band/4)-2*floor(band/8))}
Vband1 band1 0 dc {1.8*(floor(band/2)-2*floor(band/4))}
Vband0 band0 0 dc {1.8*(band-2*floor(band/2))}

Xbuf0 p0 p4 out0 vddd 0 outbuf
Xbuf1 p1 p5 out1 vddd 0 outbuf
Xbuf2 p2 p6 out2 vddd 0 outbuf
Xbuf3 p3 p7 out3 vddd 0 outbuf
Xbuf4 p4 p0 out4 vddd 0 outbuf
Xbuf5 p5 p1 out5 vddd 0 outbuf
Xbuf6 p6 p2 out6 vddd 0 outbuf
Xbuf7 p7 p3 out7 vddd 0 outbuf

* wire load from the ring's floorplan, as in the DCO level
Cwire0 p0 0 21f
Cwire1 p1 0 21f
Cwire2 p2 0 21f
Cwire3 p3 0 21f
Cwire4 p4 0 21f
Cwire5 p5 0 21f
Cwire6 p6 0 21f
Cwire7 p7 0 21f

* clock and divider load on each buffer
Cout0 out0 0 100f
Cout1 out1 0 100f
Cout2 out2 0 100f
Cout3 out3 0 100f
Cout4 out4 0 100f
Cout5 out5 0 100f
Cout6 out6 0 100f
Cout7 out7 0 100f

* ------------------------------------------------------------------------------
* Latched start state
* ------------------------------------------------------------------------------
* Each pair starts equal and neighbours opposite (p0 = p4 high, p1 = p5 low),
* which is a DC solution of the eight-inverter loop. No differential kick is
* given. Plates of switched-in units start at their node voltage.
.ic v(vring)={vstart}
+ v(p0)={vstart} v(p4)={vstart} v(p2)={vstart} v(p6)={vstart}
+ v(p1)=0 v(p5)=0 v(p3)=0 v(p7)=0
+ v(xring.plate0_0)={vstart*band/31} v(xring.plate0_1)={vstart*band/31} v(xring.plate0_2)={vstart*band/31}
+ v(xring.plate0_3)={vstart*band/31} v(xring.plate0_4)={vstart*band/31}
+ v(xring.plate4_0)={vstart*band/31} v(xring.plate4_1)={vstart*band/31} v(xring.plate4_2)={vstart*band/31}
+ v(xring.plate4_3)={vstart*band/31} v(xring.plate4_4)={vstart*band/31}
+ v(xring.plate2_0)={vstart*band/31} v(xring.plate2_1)={vstart*band/31} v(xring.plate2_2)={vstart*band/31}
+ v(xring.plate2_3)={vstart*band/31} v(xring.plate2_4)={vstart*band/31}
+ v(xring.plate6_0)={vstart*band/31} v(xring.plate6_1)={vstart*band/31} v(xring.plate6_2)={vstart*band/31}
+ v(xring.plate6_3)={vstart*band/31} v(xring.plate6_4)={vstart*band/31}

* ------------------------------------------------------------------------------
* Runs at the lowest and highest ring current
* ------------------------------------------------------------------------------
.control
set num_threads=1
option method=trap

* lowest current, slowest band
tran 4p 60n 0 4p uic
let vdiff = v(p0) - v(p4)
* A ring that stays latched fails these measures, so each starts defined
let tbreak = 0
let tfirst = 0
let tlast = 0
meas tran tbreak when vdiff=0.5 cross=1
meas tran swing_max max vdiff from=50n to=60n
meas tran swing_min min vdiff from=50n to=60n
meas tran tfirst when vdiff=0 rise=1 td=45n
meas tran tlast when vdiff=0 rise=3 td=45n
let ring_start_low = 0
let ring_low_f_mhz = 0
if (swing_max - swing_min) > 0.8
  let ring_start_low = 1
  let ring_low_f_mhz = 2/(tlast - tfirst)/1e6
end
set start_low = "$&ring_start_low"
set f_low = "$&ring_low_f_mhz"
let tbreak_ns = tbreak*1e9
set break_low = "$&tbreak_ns"

* highest current, fastest band
alterparam iring = 2.0m
alterparam band = 0
alterparam vstart = 1.5
reset
tran 4p 60n 0 4p uic
let vdiff = v(p0) - v(p4)
* A ring that stays latched fails these measures, so each starts defined
let tbreak = 0
let tfirst = 0
let tlast = 0
meas tran tbreak when vdiff=0.5 cross=1
meas tran swing_max max vdiff from=50n to=60n
meas tran swing_min min vdiff from=50n to=60n
meas tran tfirst when vdiff=0 rise=1 td=45n
meas tran tlast when vdiff=0 rise=3 td=45n
let ring_start_high = 0
let ring_high_f_mhz = 0
if (swing_max - swing_min) > 0.8
  let ring_start_high = 1
  let ring_high_f_mhz = 2/(tlast - tfirst)/1e6
end

echo "ring_start_low = $start_low"
echo "ring_low_f_mhz = $f_low"
echo "ring_low_break_ns = $break_low"
echo "ring_start_high = $&ring_start_high"
echo "ring_high_f_mhz = $&ring_high_f_mhz"
let tbreak_ns = tbreak*1e9
echo "ring_high_break_ns = $&tbreak_ns"
.endc
.end
