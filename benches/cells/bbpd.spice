* ==============================================================================
* bbpd.spice  Bang-bang phase detector bench
* ==============================================================================
.options method=trap

* divider edge skews at the ports, one a reference cycle
.param shift=0 skew0=0 skew1=0 skew2=0 skew3=0 skew4=0 skew5=0
* divider source edge centres, edge length and corner rounding
.param fall0={2n+skew0+shift}   rise0={12n+skew0+shift}
.param fall1={22n+skew1+shift}  rise1={32n+skew1+shift}
.param fall2={42n+skew2+shift}  rise2={52n+skew2+shift}
.param fall3={62n+skew3+shift}  rise3={72n+skew3+shift}
.param fall4={82n+skew4+shift}  rise4={92n+skew4+shift}
.param fall5={102n+skew5+shift} rise5={112n+skew5+shift}
.param edge=80p corner=2p
* static resolution test: differential input and its common mode
.param dv=1m common={vdd/2}

* ------------------------------------------------------------------------------
* Supply and reference clock
* ------------------------------------------------------------------------------
vsupply vdd 0 {vdd}
vground vss 0 0

vclk clk_source 0 pulse(0 {vdd} 1.96n 80p 80p 9.92n 20n)
rclk clk_source clk_drive 50
* wire load: 150 um of met2 to the detector and the logic
cw_clk clk_drive vss 15f
vmeas_clk clk_drive clk 0

* ------------------------------------------------------------------------------
* Divider output stage
* ------------------------------------------------------------------------------
* Each input is driven by an inverter standing in for the divider's last
* stage, fed by a 50 ohm source with 80 ps edges. The source inverts the
* divider, so the crossing of inp and inn is the divider edge.
*
* The edges are linear ramps with corners rounded over 2 ps, not a PWL,
* because every PWL corner is a breakpoint. The offset search moves the edges
* in binary fractions of 80 ps, which brings corners onto the 5 ps step grid,
* and a time point that rounding leaves about 1e-21 s short of a corner forces
* a step too small to converge.
.func softplus(x) {uramp(x) + ln(1 + exp(-abs(x)))}
.func ramp(t, centre) {corner / edge * (softplus((t - centre + edge / 2) / corner)
+ - softplus((t - centre - edge / 2) / corner))}
bdivider_p source_p 0 v = {vdd} * (1
+ + ramp(time, {rise0}) - ramp(time, {fall0})
+ + ramp(time, {rise1}) - ramp(time, {fall1})
+ + ramp(time, {rise2}) - ramp(time, {fall2})
+ + ramp(time, {rise3}) - ramp(time, {fall3})
+ + ramp(time, {rise4}) - ramp(time, {fall4})
+ + ramp(time, {rise5}) - ramp(time, {fall5}) )
bdivider_n source_n 0 v = -{vdd} * (0
+ + ramp(time, {rise0}) - ramp(time, {fall0})
+ + ramp(time, {rise1}) - ramp(time, {fall1})
+ + ramp(time, {rise2}) - ramp(time, {fall2})
+ + ramp(time, {rise3}) - ramp(time, {fall3})
+ + ramp(time, {rise4}) - ramp(time, {fall4})
+ + ramp(time, {rise5}) - ramp(time, {fall5}) )
rdivider_p source_p gate_p 50
rdivider_n source_n gate_n 50

xstage_pn drive_p gate_p vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193
xstage_pp drive_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097
xstage_nn drive_n gate_n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1
+ ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.193 nrs=0.193
xstage_np drive_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.097 nrs=0.097

* wire load: 80 um of met2 from the divider
cw_inp drive_p vss 8f
cw_inn drive_n vss 8f
vmeas_inp drive_p inp 0
vmeas_inn drive_n inn 0

* ------------------------------------------------------------------------------
* Detector under test
* ------------------------------------------------------------------------------
xdut clk inp inn early vdd vss bbpd
* wire load: 150 um of met2 to the logic and one flop input
cw_early early vss 20f

* ------------------------------------------------------------------------------
* Static resolution test
* ------------------------------------------------------------------------------
* A second detector, with its own clock, sees a fixed differential input of dv.
* Its common mode is set to the trip point of the input inverters, found by a
* DC sweep, because away from it both inverter outputs sit at one rail.
vclk_static clk_static_source 0 pulse(0 {vdd} 1.96n 80p 80p 9.92n 20n)
rclk_static clk_static_source clk_static 50
vstatic_p static_p_source 0 {common+dv/2}
vstatic_n static_n_source 0 {common-dv/2}
rstatic_p static_p_source static_p 50
rstatic_n static_n_source static_n 50
xstatic clk_static static_p static_n early_static vdd vss bbpd
cw_early_static early_static vss 20f

.control
set num_threads=1

* ==============================================================================
* Path skew calibration and static 1 mV test
* ==============================================================================
* The divider stand-in delays inp and inn against clk. One cycle with no
* skew gives that delay, and every later run shifts the sources by it.
dc vstatic_p 0.3 1.5 0.5m
let trip_level = v(vdd)[0] / 2
meas dc trip when v(xstatic.sense_reset)=$&trip_level fall=1 > /dev/null
let common = trip
set common = "$&common"
alterparam common = $common
reset

tran 1p 24n 0 5p
let half = v(vdd)[length(v(vdd)) - 1] / 2
let low = 0.2 * half
let high = 2 * half - low
set half = "$&half"
set low = "$&low"
set high = "$&high"
meas tran t_clk when v(clk)=$half rise=1 > /dev/null
meas tran t_divider when v(inp)=v(inn) cross=1 > /dev/null
let path = t_divider - t_clk
let shift = -path
set shift = "$&shift"
let path_skew_ps = path * 1e12
set path_skew_ps = "$&path_skew_ps"

meas tran charge_inp integ i(vmeas_inp) from=1.5n to=5n > /dev/null
meas tran charge_clk integ i(vmeas_clk) from=1.5n to=5n > /dev/null
let inp_load_ff = abs(charge_inp) / (2 * half) * 1e15
let clk_load_ff = abs(charge_clk) / (2 * half) * 1e15
set inp_load_ff = "$&inp_load_ff"
set clk_load_ff = "$&clk_load_ff"
meas tran t_inp_low when v(inp)=$low rise=1 > /dev/null
meas tran t_inp_high when v(inp)=$high rise=1 > /dev/null
let inp_edge_ps = (t_inp_high - t_inp_low) * 1e12
set inp_edge_ps = "$&inp_edge_ps"

meas tran t_static_clk when v(clk_static)=$half rise=1 > /dev/null
meas tran t_static when v(xstatic.setb)=$low fall=1 > /dev/null
meas tran v_static find v(early_static) at=21n > /dev/null
let resolve_1mv_ps = (t_static - t_static_clk) * 1e12
let early_1mv_pos = v_static gt $half
set resolve_1mv_ps = "$&resolve_1mv_ps"
set early_1mv_pos = "$&early_1mv_pos"

* ==============================================================================
* Polarity sequence
* ==============================================================================
* The skew alternates in sign, so early toggles each cycle and both
* clk-to-early delays are measured.
alterparam shift = $shift
alterparam skew0 = -100p
alterparam skew1 = 100p
alterparam skew2 = -10p
alterparam skew3 = 10p
alterparam skew4 = -2p
alterparam skew5 = 2p
alterparam dv = -1m
reset
tran 1p 122n 0 5p
let target = vector(6)
let target[0] = -100p
let target[1] = 100p
let target[2] = -10p
let target[3] = 10p
let target[4] = -2p
let target[5] = 2p
let expected = target lt 0
let decision = vector(6)
let held = vector(6)
let delay = 0 * vector(6)
let skew_error = vector(6)
let glitch = vector(6)
let k = 0
while k < 6
  let t_sample = 21n + k * 20n
  let t_hold = 7n + k * 20n
  let edge_index = k + 1
  let cross_index = 2 * k + 1
  let t_from = 11.5n + k * 20n
  let t_high_start = 2.2n + k * 20n
  let t_high_end = 11.8n + k * 20n
  meas tran value_end find v(early) at=$&t_sample > /dev/null
  meas tran value_hold find v(early) at=$&t_hold > /dev/null
  meas tran t_rise when v(clk)=$half rise=$&edge_index > /dev/null
  meas tran t_fall when v(clk)=$half fall=$&edge_index > /dev/null
  meas tran t_cross when v(inp)=v(inn) cross=$&cross_index > /dev/null
  meas tran early_top max v(early) from=$&t_high_start to=$&t_high_end > /dev/null
  meas tran early_bottom min v(early) from=$&t_high_start to=$&t_high_end > /dev/null
  let decision[k] = value_end gt $half
  let held[k] = value_hold gt $half
  * A cycle that repeats the last decision has no early edge to time, and its
  * delay is left at 0. A wrong decision can do this, so it must not void the run.
  let changed = decision[k] ne held[k]
  if changed
    meas tran t_early when v(early)=$half td=$&t_from cross=1 > /dev/null
    let delay[k] = t_early - t_fall
  end
  let skew_error[k] = abs(t_cross - t_rise - target[k])
  let glitch[k] = (early_top - early_bottom) gt $low
  let k = k + 1
end
let early_m100 = decision[0]
let early_p100 = decision[1]
let early_m10 = decision[2]
let early_p10 = decision[3]
let early_m2 = decision[4]
let early_p2 = decision[5]
set early_m100 = "$&early_m100"
set early_p100 = "$&early_p100"
set early_m10 = "$&early_m10"
set early_p10 = "$&early_p10"
set early_m2 = "$&early_m2"
set early_p2 = "$&early_p2"
let polarity_errors = 6 * mean(abs(decision - expected))
* The first cycle starts from the operating point, so it is left out.
let retime_errors = 5 * mean(abs(held[1,5] - decision[0,4])) + 5 * mean(glitch[1,5])
let rise_delays = vector(3)
let fall_delays = vector(3)
let rise_delays[0] = delay[0]
let rise_delays[1] = delay[2]
let rise_delays[2] = delay[4]
let fall_delays[0] = delay[1]
let fall_delays[1] = delay[3]
let fall_delays[2] = delay[5]
let clk_to_early_rise_ps = vecmax(rise_delays) * 1e12
let clk_to_early_fall_ps = vecmax(fall_delays) * 1e12
let skew_error_ps = vecmax(skew_error) * 1e12
set polarity_errors = "$&polarity_errors"
set retime_errors = "$&retime_errors"
set clk_to_early_rise_ps = "$&clk_to_early_rise_ps"
set clk_to_early_fall_ps = "$&clk_to_early_fall_ps"
set skew_error_ps = "$&skew_error_ps"

meas tran t_static_clk when v(clk_static)=$half rise=1 > /dev/null
meas tran t_static when v(xstatic.resetb)=$low fall=1 > /dev/null
meas tran v_static find v(early_static) at=21n > /dev/null
let resolve_1mv_neg_ps = (t_static - t_static_clk) * 1e12
let early_1mv_neg = v_static gt $half
set resolve_1mv_neg_ps = "$&resolve_1mv_neg_ps"
set early_1mv_neg = "$&early_1mv_neg"

* ==============================================================================
* Offset search
* ==============================================================================
* Bisection on the port skew of the second cycle, once after an early = 0
* decision and once after an early = 1 decision, to show any hysteresis.
alterparam dv = 1m
set prior_0 = 100p
set prior_1 = -100p
foreach previous 100p -100p
  set lower = -40p
  set upper = 40p
  alterparam skew0 = $previous
  repeat 12
    let middle = ($lower + $upper) / 2
    set middle = "$&middle"
    alterparam skew1 = $middle
    reset
    tran 1p 31.9n 0 5p
    meas tran value_q find v(xdut.q) at=31.8n > /dev/null
    if value_q gt $half
      set lower = $middle
    else
      set upper = $middle
    end
  end
  let offset = ($lower + $upper) / 2
  if $previous gt 0
    set offset_after_0 = "$&offset"
  else
    set offset_after_1 = "$&offset"
  end
end
let bbpd_offset_ps = ($offset_after_0 + $offset_after_1) / 2 * 1e12
let hysteresis_ps = abs($offset_after_0 - $offset_after_1) * 1e12
set bbpd_offset_ps = "$&bbpd_offset_ps"
set hysteresis_ps = "$&hysteresis_ps"

* ==============================================================================
* Exact alignment
* ==============================================================================
alterparam skew0 = 100p
alterparam skew1 = $offset_after_0
reset
tran 1p 34n 0 5p
meas tran value_aligned_q find v(xdut.q) at=31.95n > /dev/null
meas tran value_aligned find v(early) at=33n > /dev/null
meas tran t_aligned_rise when v(clk)=$half rise=2 > /dev/null
let split = abs(v(xdut.setb) - v(xdut.resetb))
meas tran t_aligned_split when split=$high td=22n cross=1 > /dev/null
let aligned_resolve_ps = (t_aligned_split - t_aligned_rise) * 1e12
let q_valid = (value_aligned_q lt $low) or (value_aligned_q gt $high)
let early_valid = (value_aligned lt $low) or (value_aligned gt $high)
let aligned_valid = q_valid and early_valid
set early_aligned_v = "$&value_aligned"
set aligned_resolve_ps = "$&aligned_resolve_ps"
set aligned_valid = "$&aligned_valid"

* ==============================================================================
* Report
* ==============================================================================
echo "early_m100 = $early_m100"
echo "early_m10 = $early_m10"
echo "early_m2 = $early_m2"
echo "early_p2 = $early_p2"
echo "early_p10 = $early_p10"
echo "early_p100 = $early_p100"
echo "polarity_errors = $polarity_errors"
echo "retime_errors = $retime_errors"
echo "bbpd_offset_ps = $bbpd_offset_ps"
echo "hysteresis_ps = $hysteresis_ps"
echo "clk_to_early_rise_ps = $clk_to_early_rise_ps"
echo "clk_to_early_fall_ps = $clk_to_early_fall_ps"
echo "resolve_1mv_ps = $resolve_1mv_ps"
echo "early_1mv_pos = $early_1mv_pos"
echo "resolve_1mv_neg_ps = $resolve_1mv_neg_ps"
echo "early_1mv_neg = $early_1mv_neg"
echo "early_aligned_v = $early_aligned_v"
echo "aligned_resolve_ps = $aligned_resolve_ps"
echo "aligned_valid = $aligned_valid"
echo "static_common_v = $common"
echo "path_skew_ps = $path_skew_ps"
echo "skew_error_ps = $skew_error_ps"
echo "inp_edge_ps = $inp_edge_ps"
echo "inp_load_ff = $inp_load_ff"
echo "clk_load_ff = $clk_load_ff"
.endc
.end
