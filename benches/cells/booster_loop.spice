* DAC base booster loop gain and output noise
* ==============================================================================
* booster_loop.spice  DAC base booster loop gain and output noise
* ==============================================================================
* Run from build/booster/CORNER by make booster. Two copies of the DAC share
* the supply and the bias: xclosed as drawn, and xopen, whose booster input
* MINP sits on nsense, so the loop can be broken between nbase and nsense.
.include corner.spice
.include ../../xschem/bias.spice
.include ../../xschem/dac.spice
.include ../dac_open.spice

* ------------------------------------------------------------------------------
* Supply, bias, ring level and code
* ------------------------------------------------------------------------------
vsupply vdd 0 dc {vdd} ac 0
vground vss 0 0
renable vdd en 1k
xbias en vbp vdd vss bias
vunary0 unary0 vss {vdd * (floor((code + 0.5) / 32) > 0 ? 1 : 0)}
vunary1 unary1 vss {vdd * (floor((code + 0.5) / 32) > 1 ? 1 : 0)}
vunary2 unary2 vss {vdd * (floor((code + 0.5) / 32) > 2 ? 1 : 0)}
vunary3 unary3 vss {vdd * (floor((code + 0.5) / 32) > 3 ? 1 : 0)}
vunary4 unary4 vss {vdd * (floor((code + 0.5) / 32) > 4 ? 1 : 0)}
vunary5 unary5 vss {vdd * (floor((code + 0.5) / 32) > 5 ? 1 : 0)}
vunary6 unary6 vss {vdd * (floor((code + 0.5) / 32) > 6 ? 1 : 0)}
vunary7 unary7 vss {vdd * (floor((code + 0.5) / 32) > 7 ? 1 : 0)}
vunary8 unary8 vss {vdd * (floor((code + 0.5) / 32) > 8 ? 1 : 0)}
vunary9 unary9 vss {vdd * (floor((code + 0.5) / 32) > 9 ? 1 : 0)}
vunary10 unary10 vss {vdd * (floor((code + 0.5) / 32) > 10 ? 1 : 0)}
vunary11 unary11 vss {vdd * (floor((code + 0.5) / 32) > 11 ? 1 : 0)}
vunary12 unary12 vss {vdd * (floor((code + 0.5) / 32) > 12 ? 1 : 0)}
vunary13 unary13 vss {vdd * (floor((code + 0.5) / 32) > 13 ? 1 : 0)}
vunary14 unary14 vss {vdd * (floor((code + 0.5) / 32) > 14 ? 1 : 0)}
vunary15 unary15 vss {vdd * (floor((code + 0.5) / 32) > 15 ? 1 : 0)}
vunary16 unary16 vss {vdd * (floor((code + 0.5) / 32) > 16 ? 1 : 0)}
vunary17 unary17 vss {vdd * (floor((code + 0.5) / 32) > 17 ? 1 : 0)}
vunary18 unary18 vss {vdd * (floor((code + 0.5) / 32) > 18 ? 1 : 0)}
vunary19 unary19 vss {vdd * (floor((code + 0.5) / 32) > 19 ? 1 : 0)}
vunary20 unary20 vss {vdd * (floor((code + 0.5) / 32) > 20 ? 1 : 0)}
vunary21 unary21 vss {vdd * (floor((code + 0.5) / 32) > 21 ? 1 : 0)}
vunary22 unary22 vss {vdd * (floor((code + 0.5) / 32) > 22 ? 1 : 0)}
vunary23 unary23 vss {vdd * (floor((code + 0.5) / 32) > 23 ? 1 : 0)}
vunary24 unary24 vss {vdd * (floor((code + 0.5) / 32) > 24 ? 1 : 0)}
vunary25 unary25 vss {vdd * (floor((code + 0.5) / 32) > 25 ? 1 : 0)}
vunary26 unary26 vss {vdd * (floor((code + 0.5) / 32) > 26 ? 1 : 0)}
vunary27 unary27 vss {vdd * (floor((code + 0.5) / 32) > 27 ? 1 : 0)}
vunary28 unary28 vss {vdd * (floor((code + 0.5) / 32) > 28 ? 1 : 0)}
vunary29 unary29 vss {vdd * (floor((code + 0.5) / 32) > 29 ? 1 : 0)}
vunary30 unary30 vss {vdd * (floor((code + 0.5) / 32) > 30 ? 1 : 0)}
vbinary0 binary0 vss {vdd * (floor((code + 0.5) / 1) - 2 * floor((code + 0.5) / 2))}
vbinary1 binary1 vss {vdd * (floor((code + 0.5) / 2) - 2 * floor((code + 0.5) / 4))}
vbinary2 binary2 vss {vdd * (floor((code + 0.5) / 4) - 2 * floor((code + 0.5) / 8))}
vbinary3 binary3 vss {vdd * (floor((code + 0.5) / 8) - 2 * floor((code + 0.5) / 16))}
vbinary4 binary4 vss {vdd * (floor((code + 0.5) / 16) - 2 * floor((code + 0.5) / 32))}

* ------------------------------------------------------------------------------
* Closed and open copies
* ------------------------------------------------------------------------------
vringclosed vring_closed 0 {vring}
xclosed unary30 unary29 unary28 unary27 unary26 unary25 unary24 unary23 unary22 unary21 unary20 unary19 unary18 unary17 unary16 unary15 unary14 unary13 unary12 unary11 unary10 unary9 unary8 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0 binary4 binary3 binary2 binary1 binary0
+ vbp vring_closed ready_closed vdd vss dac
vringopen vring_open 0 {vring}
xopen unary30 unary29 unary28 unary27 unary26 unary25 unary24 unary23 unary22 unary21 unary20 unary19 unary18 unary17 unary16 unary15 unary14 unary13 unary12 unary11 unary10 unary9 unary8 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0 binary4 binary3 binary2 binary1 binary0
+ vbp vring_open ready_open vdd vss dac_open
lbreak xopen.nbase xopen.nsense 1meg
cbreak xopen.nsense inject 1
vinject inject 0 dc 0 ac 0
hsense nout 0 vringclosed 1

.control
set num_threads=1

* ==============================================================================
* Operating point
* ==============================================================================
op
let ua_closed = i(vringclosed) * 1e6
let ua_open = i(vringopen) * 1e6
let booster_ua = 1e6 * @m.xclosed.xmtail.msky130_fd_pr__nfet_01v8[id]
let base_vsd = v(vdd) - v(xclosed.nbase)
let diode_vsd = v(vdd) - v(xclosed.nbd)
let cascode_vsd = v(xclosed.nbase) - v(vring_closed)
echo "booster_dac_ua = $&ua_closed"
echo "booster_open_ua = $&ua_open"
echo "booster_current_ua = $&booster_ua"
echo "booster_base_vsd_v = $&base_vsd"
echo "booster_diode_vsd_v = $&diode_vsd"
echo "booster_cascode_vsd_v = $&cascode_vsd"

* ==============================================================================
* Loop gain, broken at the booster input
* ==============================================================================
alter vinject ac = 1
ac dec 20 10 1g
let loop = -v(xopen.nbase) / v(xopen.nsense)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_dc_db find loop_db at=10
meas ac loop_unity_hz when loop_db=0
meas ac loop_deg_unity find loop_deg when loop_db=0
let unity_mhz = loop_unity_hz / 1e6
let margin = 180 + loop_deg_unity
echo "booster_loop_gain_db = $&loop_dc_db"
echo "booster_loop_unity_mhz = $&unity_mhz"
echo "booster_phase_margin_deg = $&margin"
alter vinject ac = 0

* ==============================================================================
* Output current noise, DAC total against the booster
* ==============================================================================
noise v(nout) vsupply dec 1 1k 10meg 1
setplot previous
let total = onoise_spectrum * 1e12
let booster_sq = onoise.m.xclosed.xminp.msky130_fd_pr__nfet_01v8^2 + onoise.m.xclosed.xminn.msky130_fd_pr__nfet_01v8^2
let booster_sq = booster_sq + onoise.m.xclosed.xmloadp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xclosed.xmloadn.msky130_fd_pr__pfet_01v8_lvt^2
let booster_sq = booster_sq + onoise.m.xclosed.xmtail.msky130_fd_pr__nfet_01v8^2
let booster = sqrt(booster_sq) * 1e12
let base = onoise.m.xclosed.xmbase.msky130_fd_pr__pfet_01v8_lvt * 1e12
let cascode = onoise.m.xclosed.xmbc.msky130_fd_pr__pfet_01v8_lvt * 1e12
foreach index 2 3 4
  let at_total = total[$index]
  let at_booster = booster[$index]
  let at_base = base[$index]
  let at_cascode = cascode[$index]
  let decade = 10^($index + 3)
  echo "booster_noise_hz = $&decade"
  echo "booster_noise_total_pa = $&at_total"
  echo "booster_noise_booster_pa = $&at_booster"
  echo "booster_noise_mbase_pa = $&at_base"
  echo "booster_noise_mbc_pa = $&at_cascode"
end
.endc
.end
