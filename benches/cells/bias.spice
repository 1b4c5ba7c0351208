* ==============================================================================
* bias.spice  Bias current, start-up and shut-off bench
* ==============================================================================
.options method=trap

* ------------------------------------------------------------------------------
* Supply ramp and enable
* ------------------------------------------------------------------------------
* The supply ramps from zero in 1 us with en following it, as at power-up.
* en falls at 12 us to check the shut-off.
vsupply vdd 0 pwl(0 0 1u {vdd})
vground vss 0 0
venable enable_source 0 pwl(0 0 1u {vdd} 12u {vdd} 12.05u 0)
renable enable_source en 100

* ------------------------------------------------------------------------------
* Bias and its loads
* ------------------------------------------------------------------------------
xbias en vbp vdd vss bias

* unit mirror, as in the DAC, into a bench load
xmirror out vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=1 mult=1 m=1
vmeas_out out out_load 0
rload out_load vss 20k

* gate load of the DAC (MCOPY, 8 units) into a ring stand-in
xdac ring vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=4 nf=1 mult=8 m=8
rring ring vss 1k

.control
set num_threads=1

* ==============================================================================
* Start-up from the supply ramp, then shut-off
* ==============================================================================
tran 10n 18u 0 10n
meas tran start_a avg i(vmeas_out) from=9.5u to=10u
meas tran off_a find i(vmeas_out) at=17.5u
meas tran off_supply_a find i(vsupply) at=17.5u
meas tran vbp_off find v(vbp) at=17.5u
meas tran vdd_end find v(vdd) at=17.5u
let settle_level = 0.95 * start_a
meas tran settle_s when i(vmeas_out)=settle_level rise=1
let value = start_a * 1e6
set bias_start_ua = "$&value"
let value = settle_s * 1e6
set bias_settle_us = "$&value"
let value = abs(off_a) * 1e9
set bias_off_na = "$&value"
let value = abs(off_supply_a) * 1e9
set supply_off_na = "$&value"
set vbp_off_v = "$&vbp_off"
let value = (vdd_end - vbp_off) * 1e3
set vbp_off_margin_mv = "$&value"
set supply = "$&vdd_end"

* ==============================================================================
* Operating point at the corner
* ==============================================================================
* The ramps are held at their final values for the static runs.
alter @vsupply[pwl] = [ 0 $supply 1 $supply ]
alter @venable[pwl] = [ 0 $supply 1 $supply ]
op
let bias = i(vmeas_out) * 1e6
set bias_ua = "$&bias"
let value = v(vbp)
set vbp_v = "$&value"
let value = v(ring)
set vring_v = "$&value"
let start = $bias_start_ua
let bias_start = 0
if (start > 1) & (abs(start / bias - 1) < 0.02)
  let bias_start = 1
end
set bias_start = "$&bias_start"

* ==============================================================================
* Temperature ends
* ==============================================================================
dc temp -40 125 5
let current = i(vmeas_out) * 1e6
let last = length(current) - 1
let cold = current[0]
let hot = current[last]
let ratio = cold / hot
set bias_ua_cold = "$&cold"
set bias_ua_hot = "$&hot"
set bias_cold_hot_ratio = "$&ratio"

echo "bias_ua = $bias_ua"
echo "vbp_v = $vbp_v"
echo "vring_v = $vring_v"
echo "bias_start_ua = $bias_start_ua"
echo "bias_settle_us = $bias_settle_us"
echo "bias_start = $bias_start"
echo "bias_off_na = $bias_off_na"
echo "supply_off_na = $supply_off_na"
echo "vbp_off_v = $vbp_off_v"
echo "vbp_off_margin_mv = $vbp_off_margin_mv"
echo "bias_ua_cold = $bias_ua_cold"
echo "bias_ua_hot = $bias_ua_hot"
echo "bias_cold_hot_ratio = $bias_cold_hot_ratio"
.endc
.end
