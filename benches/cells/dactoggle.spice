* ==============================================================================
* dactoggle.spice  DAC average current under code dithering
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, bias and code
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0
renable vdd en 1k
xbias en vbp vdd vss bias

* The code is a voltage that toggles between two neighbouring codes with
* 100 ps ramps. Each line is the register bank's level at the code below and
* the code above, mixed by the fraction, so every line that changes ramps
* over the same 100 ps and enters through 1 kOhm.
vcode code 0 pulse(511 512 10n 100p 100p 19.9n 40n)
.func lineval(k, n) {u(floor(n / 32) - k - 0.5)}
.func bitval(j, n) {floor(n / 2**j) - 2 * floor(n / 2**(j + 1))}
bunary0  unary0_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(0, floor(v(code))) + (v(code) - floor(v(code))) * lineval(0, floor(v(code)) + 1))
bunary1  unary1_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(1, floor(v(code))) + (v(code) - floor(v(code))) * lineval(1, floor(v(code)) + 1))
bunary2  unary2_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(2, floor(v(code))) + (v(code) - floor(v(code))) * lineval(2, floor(v(code)) + 1))
bunary3  unary3_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(3, floor(v(code))) + (v(code) - floor(v(code))) * lineval(3, floor(v(code)) + 1))
bunary4  unary4_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(4, floor(v(code))) + (v(code) - floor(v(code))) * lineval(4, floor(v(code)) + 1))
bunary5  unary5_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(5, floor(v(code))) + (v(code) - floor(v(code))) * lineval(5, floor(v(code)) + 1))
bunary6  unary6_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(6, floor(v(code))) + (v(code) - floor(v(code))) * lineval(6, floor(v(code)) + 1))
bunary7  unary7_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(7, floor(v(code))) + (v(code) - floor(v(code))) * lineval(7, floor(v(code)) + 1))
bunary8  unary8_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(8, floor(v(code))) + (v(code) - floor(v(code))) * lineval(8, floor(v(code)) + 1))
bunary9  unary9_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(9, floor(v(code))) + (v(code) - floor(v(code))) * lineval(9, floor(v(code)) + 1))
bunary10 unary10_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(10, floor(v(code))) + (v(code) - floor(v(code))) * lineval(10, floor(v(code)) + 1))
bunary11 unary11_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(11, floor(v(code))) + (v(code) - floor(v(code))) * lineval(11, floor(v(code)) + 1))
bunary12 unary12_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(12, floor(v(code))) + (v(code) - floor(v(code))) * lineval(12, floor(v(code)) + 1))
bunary13 unary13_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(13, floor(v(code))) + (v(code) - floor(v(code))) * lineval(13, floor(v(code)) + 1))
bunary14 unary14_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(14, floor(v(code))) + (v(code) - floor(v(code))) * lineval(14, floor(v(code)) + 1))
bunary15 unary15_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(15, floor(v(code))) + (v(code) - floor(v(code))) * lineval(15, floor(v(code)) + 1))
bunary16 unary16_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(16, floor(v(code))) + (v(code) - floor(v(code))) * lineval(16, floor(v(code)) + 1))
bunary17 unary17_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(17, floor(v(code))) + (v(code) - floor(v(code))) * lineval(17, floor(v(code)) + 1))
bunary18 unary18_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(18, floor(v(code))) + (v(code) - floor(v(code))) * lineval(18, floor(v(code)) + 1))
bunary19 unary19_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(19, floor(v(code))) + (v(code) - floor(v(code))) * lineval(19, floor(v(code)) + 1))
bunary20 unary20_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(20, floor(v(code))) + (v(code) - floor(v(code))) * lineval(20, floor(v(code)) + 1))
bunary21 unary21_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(21, floor(v(code))) + (v(code) - floor(v(code))) * lineval(21, floor(v(code)) + 1))
bunary22 unary22_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(22, floor(v(code))) + (v(code) - floor(v(code))) * lineval(22, floor(v(code)) + 1))
bunary23 unary23_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(23, floor(v(code))) + (v(code) - floor(v(code))) * lineval(23, floor(v(code)) + 1))
bunary24 unary24_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(24, floor(v(code))) + (v(code) - floor(v(code))) * lineval(24, floor(v(code)) + 1))
bunary25 unary25_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(25, floor(v(code))) + (v(code) - floor(v(code))) * lineval(25, floor(v(code)) + 1))
bunary26 unary26_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(26, floor(v(code))) + (v(code) - floor(v(code))) * lineval(26, floor(v(code)) + 1))
bunary27 unary27_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(27, floor(v(code))) + (v(code) - floor(v(code))) * lineval(27, floor(v(code)) + 1))
bunary28 unary28_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(28, floor(v(code))) + (v(code) - floor(v(code))) * lineval(28, floor(v(code)) + 1))
bunary29 unary29_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(29, floor(v(code))) + (v(code) - floor(v(code))) * lineval(29, floor(v(code)) + 1))
bunary30 unary30_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * lineval(30, floor(v(code))) + (v(code) - floor(v(code))) * lineval(30, floor(v(code)) + 1))
bbinary0 binary0_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * bitval(0, floor(v(code))) + (v(code) - floor(v(code))) * bitval(0, floor(v(code)) + 1))
bbinary1 binary1_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * bitval(1, floor(v(code))) + (v(code) - floor(v(code))) * bitval(1, floor(v(code)) + 1))
bbinary2 binary2_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * bitval(2, floor(v(code))) + (v(code) - floor(v(code))) * bitval(2, floor(v(code)) + 1))
bbinary3 binary3_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * bitval(3, floor(v(code))) + (v(code) - floor(v(code))) * bitval(3, floor(v(code)) + 1))
bbinary4 binary4_source vss v = {vdd} * ((1 - (v(code) - floor(v(code)))) * bitval(4, floor(v(code))) + (v(code) - floor(v(code))) * bitval(4, floor(v(code)) + 1))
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
rbinary0 binary0_source binary0 1k
rbinary1 binary1_source binary1 1k
rbinary2 binary2_source binary2 1k
rbinary3 binary3_source binary3 1k
rbinary4 binary4_source binary4 1k

* ------------------------------------------------------------------------------
* DAC into a ring stand-in
* ------------------------------------------------------------------------------
xdac unary30 unary29 unary28 unary27 unary26 unary25 unary24 unary23 unary22 unary21 unary20 unary19 unary18 unary17 unary16 unary15 unary14 unary13
+ unary12 unary11 unary10 unary9 unary8 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0 binary4 binary3 binary2 binary1 binary0 vbp vring ready vdd vss dac
* ring stand-in: 0.87 V plus 280 ohm, the ring's vring against current at typical
vmeas_ring vring ring 0
rring ring ring_knee 280
vring_knee ring_knee vss 0.87

* One LSB is 1.8e-4 of the current and the row must resolve 0.1 LSB, about
* 2e-5. reltol is cut to 1e-5 and abstol to 1 pA, and the step is held at
* 100 ps or less. Toggling between two equal codes on these settings reads
* about 0.002 LSB off the static value, which is the resolution of the figure.
.options reltol=1e-5 abstol=1e-12 vntol=1e-8 method=trap

.control
set num_threads=1
* ==============================================================================
* LSB from the end codes
* ==============================================================================
* A value carried from one analysis to the next passes through a string of
* seven digits, 1 nA at this current. Each current is therefore kept as whole
* uA and the remainder, which keeps 0.1 pA.
alter @vcode[pulse] = [ 0 0 10n 100p 100p 19.9n 40n ]
op
let coarse = floor(i(vmeas_ring) * 1e6)
let fine = i(vmeas_ring) * 1e6 - coarse
set coarse_0 = "$&coarse"
set fine_0 = "$&fine"
alter @vcode[pulse] = [ 1023 1023 10n 100p 100p 19.9n 40n ]
op
let coarse = floor(i(vmeas_ring) * 1e6)
let fine = i(vmeas_ring) * 1e6 - coarse
let lsb = ((coarse - $coarse_0) + (fine - $fine_0)) * 1e-6 / 1023
set lsb = "$&lsb"

* ==============================================================================
* Static mean and dithered average for each carry
* ==============================================================================
* The code toggles every 20 ns from 10 ns on. The average is taken over five
* periods from 220 ns, from plateau to plateau. From the second period on,
* each period's average agrees with the last ones of an 820 ns run within
* 1e-4 LSB (carry 511 at typical and slow, 527 at slow), so a longer settle
* only repeats.
set worst = 0
foreach low 511 527 519 515 512
  let high = $low + 1
  set high = "$&high"
  alter @vcode[pulse] = [ $high $high 10n 100p 100p 19.9n 40n ]
  op
  let coarse = floor(i(vmeas_ring) * 1e6)
  let fine = i(vmeas_ring) * 1e6 - coarse
  set coarse_high = "$&coarse"
  set fine_high = "$&fine"
  alter @vcode[pulse] = [ $low $high 10n 100p 100p 19.9n 40n ]
  op
  let coarse = floor(i(vmeas_ring) * 1e6)
  let fine = i(vmeas_ring) * 1e6 - coarse
  set coarse_low = "$&coarse"
  set fine_low = "$&fine"
  tran 10p 420n 0 100p
  meas tran average avg i(vmeas_ring) from=220n to=420n
  let mean_coarse = ($coarse_low + $coarse_high) / 2
  let mean_fine = ($fine_low + $fine_high) / 2
  let error = ((average * 1e6 - mean_coarse) - mean_fine) * 1e-6 / $lsb
  echo "carry_$low error (LSB) $&error"
  let magnitude = abs(error)
  if magnitude > $worst
    set worst = "$&magnitude"
  end
end
echo "dactoggle_err_lsb = $worst"
.endc
.end
