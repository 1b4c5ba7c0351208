* ==============================================================================
* bbpd.spice  Behavioural bang-bang phase detector
* ==============================================================================

* Samples inp on the rising clk edge and retimes the decision on the falling edge.
.subckt bbpd clk inp inn early vdd vss
.model to_digital adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.model sample d_dff(clk_delay=100p set_delay=1p reset_delay=1p ic=0 rise_delay=100p fall_delay=100p)
.model flip d_inverter(rise_delay=1p fall_delay=1p)
aclk [clk inp] [clk_d inp_d] to_digital
ainv clk_d clkb_d flip
afirst inp_d clk_d NULL NULL first NULL sample
aretime first clkb_d NULL NULL decision NULL sample
aout [decision] [early] to_analog
.ends bbpd
