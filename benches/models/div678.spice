* ==============================================================================
* div678.spice  Behavioural 6/7/8 divider
* ==============================================================================

* The ratio is a parameter here, set from nsel by the bench.
.subckt div678 clk nsel1 nsel0 outp outn vdd vss params: ratio=8
.model to_digital adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.model count d_fdiv(div_factor={ratio} high_cycles={floor(ratio/2)} i_count=0 rise_delay=80p fall_delay=80p)
.model flip d_inverter(rise_delay=1p fall_delay=1p)
aclk [clk] [clk_d] to_digital
adiv clk_d q count
ainv q qb flip
aout [q qb] [outp outn] to_analog
.ends div678
