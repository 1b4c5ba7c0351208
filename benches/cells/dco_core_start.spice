* dco_core_start.spice  dco_core leaves the latched state, band 31, low current
* ==============================================================================
* dco_core_start.spice  dco_core leaves the latched state, band 31, low current
* ==============================================================================

.param iring  = 1.0m
.param vstart = 1.1

Xring vring band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 0 dco_core

* bench stimulus, ideal current in place of the DAC
Iring 0 vring dc {iring}

Vband4 band4 0 dc {vdd}
Vband3 band3 0 dc {vdd}
Vband2 band2 0 dc {vdd}
Vband1 band1 0 dc {vdd}
Vband0 band0 0 dc {vdd}

* output buffer input (9.7 fF) and the estimated route to it outside the block (3.6 fF)
Cload0 p0 0 13.3f
Cload1 p1 0 13.3f
Cload2 p2 0 13.3f
Cload3 p3 0 13.3f
Cload4 p4 0 13.3f
Cload5 p5 0 13.3f
Cload6 p6 0 13.3f
Cload7 p7 0 13.3f

* ------------------------------------------------------------------------------
* Latched start state
* ------------------------------------------------------------------------------
* Each pair starts equal and neighbours opposite, a DC solution of the eight
* main inverters. The switched-in plates start at their node voltage.
.ic v(vring)={vstart}
+ v(p0)={vstart} v(p4)={vstart} v(p2)={vstart} v(p6)={vstart}
+ v(p1)=0 v(p5)=0 v(p3)=0 v(p7)=0

* ------------------------------------------------------------------------------
* Start and frequency
* ------------------------------------------------------------------------------
.control
set num_threads=1
option method=trap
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
let core_start = 0
let core_f_mhz = 0
if (swing_max - swing_min) > 0.8
  let core_start = 1
  let core_f_mhz = 2/(tlast - tfirst)/1e6
end
let tbreak_ns = tbreak*1e9
echo "core_start = $&core_start"
echo "core_f_mhz = $&core_f_mhz"
echo "core_break_ns = $&tbreak_ns"
.endc
.end
