* ==============================================================================
* div2.spice  Behavioural divide-by-2
* ==============================================================================

.subckt div2 clk outp outn vdd vss
.model to_digital adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=40p t_fall=40p)
.model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay=60p fall_delay=60p)
.model flip d_inverter(rise_delay=1p fall_delay=1p)
aclk [clk] [clk_d] to_digital
adiv clk_d q half
ainv q qb flip
aout [q qb] [outp outn] to_analog
.ends div2
