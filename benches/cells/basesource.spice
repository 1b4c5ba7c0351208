* Base source with gain-boosted cascode in the DAC, supply figures
* ==============================================================================
* basesource.spice  DAC with the boosted base source, supply figures
* Run from build/basesource/CORNER by make basesource, which writes corner.spice
* and the DAC copy dacbase with MBASE replaced.
.include corner.spice
.include ../dacbase.spice
.include ../../xschem/bias.spice
.include ../../../spice/basesource.spice
.param code=1023 step=0

* ------------------------------------------------------------------------------
* Supply, bias, ring level and code
* ------------------------------------------------------------------------------
vsupply vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 20n {vdd} 21n {vdd + step})
vground vss 0 0
renable vdd en 1k
xbias en vbp vdd vss bias
vring vring 0 {vring}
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
xdac unary30 unary29 unary28 unary27 unary26 unary25 unary24 unary23 unary22 unary21 unary20 unary19 unary18 unary17 unary16 unary15 unary14 unary13 unary12 unary11 unary10 unary9 unary8 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0
+ binary4 binary3 binary2 binary1 binary0 vbp vring ready vdd vss dacbase

.control
set num_threads=1

* ==============================================================================
* Each code: operating point, supply step, small signal
* ==============================================================================
foreach code 1023 400
  alterparam code = $code
  alterparam step = 0
  reset
  op
  let idac = i(vring)
  let ibase = -i(v.xdac.vbasemeas)
  let iboost = i(v.xdac.vboostsup) - ibase
  let vsd_base = v(vdd) - v(xdac.xbase.vm)
  let vsd_cas = v(xdac.xbase.vm) - v(vring)
  let ua_dac = idac * 1e6
  let ua_base = ibase * 1e6
  let ua_boost = iboost * 1e6
  set idac_value = "$&idac"
  let mv_base = vsd_base * 1e3
  let mv_cas = vsd_cas * 1e3
  echo "bs_ua_dac_$code = $&ua_dac"
  echo "bs_ua_base_$code = $&ua_base"
  echo "bs_ua_booster_$code = $&ua_boost"
  echo "bs_vsd_base_mv_$code = $&mv_base"
  echo "bs_vsd_cas_mv_$code = $&mv_cas"

  * no step and 10 mV step, so the integration error cancels
  tran 0.2n 1.02u
  let quiet_base = -i(v.xdac.vbasemeas)
  let quiet_dac = i(vring)
  meas tran qb100 find quiet_base at=121n
  meas tran qb1u find quiet_base at=1.02u
  meas tran qd100 find quiet_dac at=121n
  meas tran qd1u find quiet_dac at=1.02u
  set qb100_value = "$&qb100"
  set qb1u_value = "$&qb1u"
  set qd100_value = "$&qd100"
  set qd1u_value = "$&qd1u"
  alterparam step = 0.01
  reset
  tran 0.2n 1.02u
  let moved_base = -i(v.xdac.vbasemeas)
  let moved_dac = i(vring)
  meas tran mb100 find moved_base at=121n
  meas tran mb1u find moved_base at=1.02u
  meas tran md100 find moved_dac at=121n
  meas tran md1u find moved_dac at=1.02u
  let step_base_100 = 1e6 * (mb100 - $qb100_value) / $idac_value / 10
  let step_base_1u = 1e6 * (mb1u - $qb1u_value) / $idac_value / 10
  let step_dac_100 = 1e6 * (md100 - $qd100_value) / $idac_value / 10
  let step_dac_1u = 1e6 * (md1u - $qd1u_value) / $idac_value / 10
  echo "bs_step_base_ppm_mv_100n_$code = $&step_base_100"
  echo "bs_step_base_ppm_mv_1u_$code = $&step_base_1u"
  echo "bs_step_dac_ppm_mv_100n_$code = $&step_dac_100"
  echo "bs_step_dac_ppm_mv_1u_$code = $&step_dac_1u"

  * small signal with vdd as the source, in ppm of the DAC current per mV
  alterparam step = 0
  reset
  ac dec 10 10 100meg
  let ac_base = 1e3 * mag(i(v.xdac.vbasemeas)) / $idac_value
  let ac_dac = 1e3 * mag(i(vring)) / $idac_value
  meas ac ac_base_max max ac_base
  meas ac ac_base_10k find ac_base at=10k
  meas ac ac_base_100k find ac_base at=100k
  meas ac ac_base_1meg find ac_base at=1meg
  meas ac ac_dac_10 find ac_dac at=10
  meas ac ac_dac_10k find ac_dac at=10k
  echo "bs_ac_base_ppm_mv_max_$code = $&ac_base_max"
  echo "bs_ac_base_ppm_mv_10k_$code = $&ac_base_10k"
  echo "bs_ac_base_ppm_mv_100k_$code = $&ac_base_100k"
  echo "bs_ac_base_ppm_mv_1meg_$code = $&ac_base_1meg"
  echo "bs_ac_dac_ppm_mv_10_$code = $&ac_dac_10"
  echo "bs_ac_dac_ppm_mv_10k_$code = $&ac_dac_10k"
end

* ==============================================================================
* Base current against vring, code 1023
* ==============================================================================
alterparam code = 1023
reset
dc vring 1.0 1.34 0.02
let ib = -i(v.xdac.vbasemeas)
let last = length(ib) - 1
let comp = 100 * (ib[0] - ib[last]) / ib[0]
echo "bs_base_drop_pct_1v0_1v34 = $&comp"
.endc
.end
