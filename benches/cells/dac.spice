* ==============================================================================
* dac.spice  Current DAC transfer and monotonicity bench
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, bias and code
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
renable vdd en 1k
xbias en vbp vdd vss bias

* The code is a swept voltage. Each input line is decoded from it as the
* register bank would drive it and enters through 1 kOhm.
vcode code 0 0
bunary0  unary0_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 0.5)
bunary1  unary1_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 1.5)
bunary2  unary2_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 2.5)
bunary3  unary3_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 3.5)
bunary4  unary4_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 4.5)
bunary5  unary5_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 5.5)
bunary6  unary6_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 6.5)
bunary7  unary7_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 7.5)
bunary8  unary8_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 8.5)
bunary9  unary9_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 9.5)
bunary10 unary10_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 10.5)
bunary11 unary11_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 11.5)
bunary12 unary12_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 12.5)
bunary13 unary13_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 13.5)
bunary14 unary14_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 14.5)
bunary15 unary15_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 15.5)
bunary16 unary16_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 16.5)
bunary17 unary17_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 17.5)
bunary18 unary18_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 18.5)
bunary19 unary19_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 19.5)
bunary20 unary20_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 20.5)
bunary21 unary21_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 21.5)
bunary22 unary22_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 22.5)
bunary23 unary23_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 23.5)
bunary24 unary24_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 24.5)
bunary25 unary25_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 25.5)
bunary26 unary26_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 26.5)
bunary27 unary27_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 27.5)
bunary28 unary28_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 28.5)
bunary29 unary29_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 29.5)
bunary30 unary30_source vss v = {vdd} * u(floor((v(code) + 0.5) / 32) - 30.5)
bbinary0  binary0_source vss v = {vdd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
bbinary1  binary1_source vss v = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
bbinary2  binary2_source vss v = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
bbinary3  binary3_source vss v = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
bbinary4  binary4_source vss v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
runary0  unary0_source unary0 1k
runary1  unary1_source unary1 1k
runary2  unary2_source unary2 1k
runary3  unary3_source unary3 1k
runary4  unary4_source unary4 1k
runary5  unary5_source unary5 1k
runary6  unary6_source unary6 1k
runary7  unary7_source unary7 1k
runary8  unary8_source unary8 1k
runary9  unary9_source unary9 1k
runary10 unary10_source unary10 1k
runary11 unary11_source unary11 1k
runary12 unary12_source unary12 1k
runary13 unary13_source unary13 1k
runary14 unary14_source unary14 1k
runary15 unary15_source unary15 1k
runary16 unary16_source unary16 1k
runary17 unary17_source unary17 1k
runary18 unary18_source unary18 1k
runary19 unary19_source unary19 1k
runary20 unary20_source unary20 1k
runary21 unary21_source unary21 1k
runary22 unary22_source unary22 1k
runary23 unary23_source unary23 1k
runary24 unary24_source unary24 1k
runary25 unary25_source unary25 1k
runary26 unary26_source unary26 1k
runary27 unary27_source unary27 1k
runary28 unary28_source unary28 1k
runary29 unary29_source unary29 1k
runary30 unary30_source unary30 1k
rbinary0  binary0_source binary0 1k
rbinary1  binary1_source binary1 1k
rbinary2  binary2_source binary2 1k
rbinary3  binary3_source binary3 1k
rbinary4  binary4_source binary4 1k

* ------------------------------------------------------------------------------
* DAC into a ring stand-in
* ------------------------------------------------------------------------------
xdac unary30 unary29 unary28 unary27 unary26 unary25 unary24 unary23 unary22 unary21 unary20 unary19 unary18 unary17 unary16 unary15 unary14 unary13
+ unary12 unary11 unary10 unary9 unary8 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0 binary4 binary3 binary2 binary1 binary0 vbp vring ready vdd vss dac
* ring stand-in: 0.87 V plus 280 ohm, the ring's vring against current at typical
vmeas_ring vring ring 0
rring ring ring_knee 280
vring_knee ring_knee vss 0.87

* ------------------------------------------------------------------------------
* Logic input on ready
* ------------------------------------------------------------------------------
* ready enters the logic through a bridge, as in the loop deck. Keep it, because
* an event-driven instance makes ngspice start each sweep point from the last
* one. Under the HSPICE compatibility mode a purely analog sweep solves every
* point as a new operating point, from the devices' initial voltages. The
* sweep then took 3.6 times the Newton iterations and 28 gmin steppings at
* typical.
aready [ready] [ready_logic] to_digital
.model to_digital adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)

* The LSB is 2e-4 of the full current, so the default reltol of 1e-3 let a
* point solved afresh land up to 5 LSB off. At ff, 1.89 V and -40 C with high
* passives codes 1 to 3 read a DNL of -1.68 LSB that way, and 0.0013 LSB with
* these tolerances.
.options reltol=1e-6 abstol=1e-13 vntol=1e-7

.control
set num_threads=1

* ==============================================================================
* Transfer over every code
* ==============================================================================
dc vcode 0 1023 1
let current = i(vmeas_ring) * 1e6
let last = length(current) - 1
let lsb = (current[last] - current[0]) / last
let steps = (current[1, last] - current[0, last - 1]) / lsb
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let dac_ua_0 = current[0]
let dac_ua_1 = current[1]
let dac_ua_511 = current[511]
let dac_ua_512 = current[512]
let dac_ua_1023 = current[last]
let dac_lsb_ua = lsb
let dac_span_pct = 100 * (current[last] - current[0]) / current[0]
let dac_dnl_min_lsb = step_min - 1
let dac_dnl_max_lsb = step_max - 1
let dac_monotonic = 0
if step_min > 0
  let dac_monotonic = 1
end
let vring_1023_v = v(vring)[last]
let dac_headroom_mv = (v(vdd)[last] - v(vring)[last]) * 1e3

echo "dac_ua_0 = $&dac_ua_0"
echo "dac_ua_1 = $&dac_ua_1"
echo "dac_ua_511 = $&dac_ua_511"
echo "dac_ua_512 = $&dac_ua_512"
echo "dac_ua_1023 = $&dac_ua_1023"
echo "dac_lsb_ua = $&dac_lsb_ua"
echo "dac_span_pct = $&dac_span_pct"
echo "dac_dnl_min_lsb = $&dac_dnl_min_lsb"
echo "dac_dnl_max_lsb = $&dac_dnl_max_lsb"
echo "dac_monotonic = $&dac_monotonic"
echo "vring_1023_v = $&vring_1023_v"
echo "dac_headroom_mv = $&dac_headroom_mv"
.endc
.end
