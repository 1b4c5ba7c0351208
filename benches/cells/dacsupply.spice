* ==============================================================================
* dacsupply.spice  DAC current against the analog supply, by path
* ==============================================================================
.options reltol=1e-6 abstol=1e-13 vntol=1e-9 method=gear

* ------------------------------------------------------------------------------
* Supply, bias and code
* ------------------------------------------------------------------------------
* vring and the code are those of the 800 MHz setting of each corner in the
* dco bench (band 4, 8 and 1 at typical, fast and slow), with vring taken
* between the sweep's reads at the band ends. The supply steps by 10 mV with
* a 1 ns edge at 10 ns.
.param vring_fixed = {vdd > 1.85 ? 1.132 : (vdd > 1.75 ? 1.186 : 1.273)}
.param code_fixed = {vdd > 1.85 ? 411 : (vdd > 1.75 ? 365 : 460)}
vsupply vdd 0 pwl(0 {vdd} 10n {vdd} 11n {vdd + 0.01})
vground vss 0 0
renable vdd en 1k
xbias en vbp vdd vss bias

* The code lines are driven at the nominal supply, as the logic's own supply
* does not step.
vcode code 0 {code_fixed}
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
* DAC into a fixed vring
* ------------------------------------------------------------------------------
xdac unary30 unary29 unary28 unary27 unary26 unary25 unary24 unary23 unary22 unary21 unary20 unary19 unary18 unary17 unary16 unary15 unary14 unary13
+ unary12 unary11 unary10 unary9 unary8 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0 binary4 binary3 binary2 binary1 binary0 vbp vring ready vdd vss dac
vmeas_ring vring ring 0
vring_hold ring vss {vring_fixed}

* ------------------------------------------------------------------------------
* Path holds for the split
* ------------------------------------------------------------------------------
* Each hold ties one line to a fixed offset from its reference through a
* resistor that is 1 TOhm when open and 1 mOhm when closed. A closed hold
* removes every path that reaches the current through that line.
rhold_vbp   vbp        hold_vbp 1e12
vhold_vbp   vdd        hold_vbp 0
rhold_nd    xdac.nd    hold_nd  1e12
vhold_nd    hold_nd    vss      0
rhold_vbb   xdac.vbb   hold_vbb 1e12
vhold_vbb   vdd        hold_vbb 0
rhold_vgs   xdac.vgs   hold_vgs 1e12
vhold_vgs   vdd        hold_vgs 0
rhold_vx    xdac.vx    hold_vx  1e12
vhold_vx    ring       hold_vx  0
rhold_span  xdac.vspan hold_span 1e12
vhold_span  vdd        hold_span 0

.control
set num_threads=1

* ==============================================================================
* Operating point and hold levels
* ==============================================================================
op
set vnom = "$&v(vdd)"
let step = 0.01
let current_op = i(vmeas_ring)
let supply_ua = -i(vsupply) * 1e6
let level = v(vdd) - v(vbp)
alter vhold_vbp dc = level
let level = v(xdac.nd)
alter vhold_nd dc = level
let level = v(vdd) - v(xdac.vbb)
alter vhold_vbb dc = level
let level = v(vring) - v(xdac.vx)
alter vhold_vx dc = level
let level = v(vdd) - v(xdac.vgs)
alter vhold_vgs dc = level
let level = v(vdd) - v(xdac.vspan)
alter vhold_span dc = level
let base_vsd = v(vdd) - v(xdac.nbase)
let cascode_vsd = v(xdac.nbase) - v(vring)
let current_ua = current_op * 1e6
echo "dacsupply_current_ua = $&current_ua"
echo "dacsupply_supply_ua = $&supply_ua"
echo "dacsupply_base_vsd_v = $&base_vsd"
echo "dacsupply_cascode_vsd_v = $&cascode_vsd"
let unit_ua = -1e6 * @m.xbias.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
let copy_ua = -1e6 * @m.xdac.xmcopy.msky130_fd_pr__pfet_01v8_lvt[id]
let nb_ua = 1e6 * @m.xdac.xmnb.msky130_fd_pr__nfet_01v8[id]
let ns_ua = 1e6 * @m.xdac.xmns.msky130_fd_pr__nfet_01v8[id]
let base_ua = -1e6 * @m.xdac.xmbase.msky130_fd_pr__pfet_01v8_lvt[id]
let booster_ua = 1e6 * @m.xdac.xmtail.msky130_fd_pr__nfet_01v8[id]
let diode_vsd = v(vdd) - v(xdac.nbd)
let booster_v = v(xdac.vboost)
echo "dacsupply_booster_ua = $&booster_ua"
echo "dacsupply_diode_vsd_v = $&diode_vsd"
echo "dacsupply_booster_v = $&booster_v"
echo "dacsupply_unit_ua = $&unit_ua"
echo "dacsupply_copy_ua = $&copy_ua"
echo "dacsupply_nb_ua = $&nb_ua"
echo "dacsupply_ns_ua = $&ns_ua"
echo "dacsupply_base_ua = $&base_ua"

* ==============================================================================
* Settled and fast sensitivity, with the holds closed one by one
* ==============================================================================
* Settled: operating points at vdd and vdd + 10 mV. Fast: the current 100 ns
* after the step less the same interval of a run without the step. Each
* transient starts from a fresh operating point at the nominal supply,
* because a transient started after the operating point at vdd + 10 mV began
* from a slightly different state and read up to 40 ppm/mV off.
let high_level = v(vdd) + step
set vhigh = "$&high_level"
foreach index 0 1 2 3 4 5 6
  if $index = 1
    alter rhold_vbp = 1e-3
  end
  if $index = 2
    alter rhold_vx = 1e-3
  end
  if $index = 3
    alter rhold_nd = 1e-3
  end
  if $index = 4
    alter rhold_vbb = 1e-3
  end
  if $index = 5
    alter rhold_vgs = 1e-3
  end
  if $index = 6
    alter rhold_span = 1
  end

  alter @vsupply[pwl] = [ 0 $vnom 1 $vnom ]
  op
  let low = i(vmeas_ring)
  let base_low = @m.xdac.xmbc.msky130_fd_pr__pfet_01v8_lvt[id]
  set plot_low = $curplot
  alter @vsupply[pwl] = [ 0 $vhigh 1 $vhigh ]
  op
  let settled = 1e6 * (i(vmeas_ring) - {$plot_low}.low) / {$plot_low}.low / 10
  echo "dacsupply_settled_$index = $&settled"
  if $index = 0
    let base_high = @m.xdac.xmbc.msky130_fd_pr__pfet_01v8_lvt[id]
    let settled_base = 1e6 * (base_high - {$plot_low}.base_low) / {$plot_low}.low / 10
    echo "dacsupply_settled_base = $&settled_base"
  end

  alter @vsupply[pwl] = [ 0 $vnom 1 $vnom ]
  op
  save all @m.xdac.xmbc.msky130_fd_pr__pfet_01v8_lvt[id]
  tran 0.05n 110n 0 0.5n
  meas tran flat_before find i(vmeas_ring) at=10n
  meas tran flat_after find i(vmeas_ring) at=110n
  let drift = flat_after - flat_before
  let base_path = @m.xdac.xmbc.msky130_fd_pr__pfet_01v8_lvt[id]
  meas tran flat_base_before find base_path at=10n
  meas tran flat_base_after find base_path at=110n
  let base_drift = flat_base_after - flat_base_before
  set plot_flat = $curplot
  op
  alter @vsupply[pwl] = [ 0 $vnom 10n $vnom 11n $vhigh ]
  tran 0.05n 110n 0 0.5n
  meas tran before find i(vmeas_ring) at=10n
  meas tran after find i(vmeas_ring) at=110n
  let fast = 1e6 * ((after - before) - {$plot_flat}.drift) / before / 10
  echo "dacsupply_fast_$index = $&fast"
  if $index = 0
    let base_path = @m.xdac.xmbc.msky130_fd_pr__pfet_01v8_lvt[id]
    meas tran base_before find base_path at=10n
    meas tran base_after find base_path at=110n
    let fast_base = 1e6 * ((base_after - base_before) - {$plot_flat}.base_drift) / before / 10
    echo "dacsupply_fast_base = $&fast_base"
  end
end

* ==============================================================================
* Full scale and its compliance
* ==============================================================================
alter rhold_vbp = 1e12
alter rhold_vx = 1e12
alter rhold_nd = 1e12
alter rhold_vbb = 1e12
alter rhold_vgs = 1e12
alter rhold_span = 1e12
alter @vsupply[pwl] = [ 0 $vnom 1 $vnom ]
alter vcode dc = 1023
op
let full_ua = 1e6 * i(vmeas_ring)
echo "dacsupply_full_ua = $&full_ua"
alter vring_hold dc = 1.0
op
let low_ua = 1e6 * i(vmeas_ring)
set plot_low = $curplot
alter vring_hold dc = 1.34
op
let compliance = 100 * (1e6 * i(vmeas_ring) / {$plot_low}.low_ua - 1)
echo "dacsupply_compliance_pct = $&compliance"
.endc
.end
