* ==============================================================================
* outbuf.spice  Output buffer bench over vring and rate
* ==============================================================================

.options method=trap

vsupply vdd 0 {vdd}

* Ring node stand-in: trapezoid through 1 kohm into 50 fF, giving 10-90 % node
* edges near 170 ps. The 50 fF is an estimate of the ring node capacitance.

* ---- vring 0.6 V, 800 MHz ----------------------------------------------------
vp_v06_f800  src_p_v06_f800 0 pulse(0 0.6 0       150p 150p 0.4750n 1.2500n)
vn_v06_f800  src_n_v06_f800 0 pulse(0 0.6 0.6250n 150p 150p 0.4750n 1.2500n)
rp_v06_f800  src_p_v06_f800 inp_v06_f800 1k
rn_v06_f800  src_n_v06_f800 inn_v06_f800 1k
cp_v06_f800  inp_v06_f800 0 50f
cn_v06_f800  inn_v06_f800 0 50f
vmeter_v06_f800 vdd vdd_v06_f800 0
xbuf_v06_f800 inp_v06_f800 inn_v06_f800 out_v06_f800 vdd_v06_f800 0 outbuf
cload_v06_f800 out_v06_f800 0 100f

* ---- vring 0.9 V, 800 MHz ----------------------------------------------------
vp_v09_f800  src_p_v09_f800 0 pulse(0 0.9 0       150p 150p 0.4750n 1.2500n)
vn_v09_f800  src_n_v09_f800 0 pulse(0 0.9 0.6250n 150p 150p 0.4750n 1.2500n)
rp_v09_f800  src_p_v09_f800 inp_v09_f800 1k
rn_v09_f800  src_n_v09_f800 inn_v09_f800 1k
cp_v09_f800  inp_v09_f800 0 50f
cn_v09_f800  inn_v09_f800 0 50f
vmeter_v09_f800 vdd vdd_v09_f800 0
xbuf_v09_f800 inp_v09_f800 inn_v09_f800 out_v09_f800 vdd_v09_f800 0 outbuf
cload_v09_f800 out_v09_f800 0 100f

* ---- vring 1.3 V, 800 MHz ----------------------------------------------------
vp_v13_f800  src_p_v13_f800 0 pulse(0 1.3 0       150p 150p 0.4750n 1.2500n)
vn_v13_f800  src_n_v13_f800 0 pulse(0 1.3 0.6250n 150p 150p 0.4750n 1.2500n)
rp_v13_f800  src_p_v13_f800 inp_v13_f800 1k
rn_v13_f800  src_n_v13_f800 inn_v13_f800 1k
cp_v13_f800  inp_v13_f800 0 50f
cn_v13_f800  inn_v13_f800 0 50f
vmeter_v13_f800 vdd vdd_v13_f800 0
xbuf_v13_f800 inp_v13_f800 inn_v13_f800 out_v13_f800 vdd_v13_f800 0 outbuf
cload_v13_f800 out_v13_f800 0 100f

* ---- vring 0.6 V, 600 MHz ----------------------------------------------------
vp_v06_f600  src_p_v06_f600 0 pulse(0 0.6 0       150p 150p 0.6833n 1.6667n)
vn_v06_f600  src_n_v06_f600 0 pulse(0 0.6 0.8333n 150p 150p 0.6833n 1.6667n)
rp_v06_f600  src_p_v06_f600 inp_v06_f600 1k
rn_v06_f600  src_n_v06_f600 inn_v06_f600 1k
cp_v06_f600  inp_v06_f600 0 50f
cn_v06_f600  inn_v06_f600 0 50f
vmeter_v06_f600 vdd vdd_v06_f600 0
xbuf_v06_f600 inp_v06_f600 inn_v06_f600 out_v06_f600 vdd_v06_f600 0 outbuf
cload_v06_f600 out_v06_f600 0 100f

* ---- vring 0.9 V, 600 MHz ----------------------------------------------------
vp_v09_f600  src_p_v09_f600 0 pulse(0 0.9 0       150p 150p 0.6833n 1.6667n)
vn_v09_f600  src_n_v09_f600 0 pulse(0 0.9 0.8333n 150p 150p 0.6833n 1.6667n)
rp_v09_f600  src_p_v09_f600 inp_v09_f600 1k
rn_v09_f600  src_n_v09_f600 inn_v09_f600 1k
cp_v09_f600  inp_v09_f600 0 50f
cn_v09_f600  inn_v09_f600 0 50f
vmeter_v09_f600 vdd vdd_v09_f600 0
xbuf_v09_f600 inp_v09_f600 inn_v09_f600 out_v09_f600 vdd_v09_f600 0 outbuf
cload_v09_f600 out_v09_f600 0 100f

* ---- vring 1.3 V, 600 MHz ----------------------------------------------------
vp_v13_f600  src_p_v13_f600 0 pulse(0 1.3 0       150p 150p 0.6833n 1.6667n)
vn_v13_f600  src_n_v13_f600 0 pulse(0 1.3 0.8333n 150p 150p 0.6833n 1.6667n)
rp_v13_f600  src_p_v13_f600 inp_v13_f600 1k
rn_v13_f600  src_n_v13_f600 inn_v13_f600 1k
cp_v13_f600  inp_v13_f600 0 50f
cn_v13_f600  inn_v13_f600 0 50f
vmeter_v13_f600 vdd vdd_v13_f600 0
xbuf_v13_f600 inp_v13_f600 inn_v13_f600 out_v13_f600 vdd_v13_f600 0 outbuf
cload_v13_f600 out_v13_f600 0 100f

.control
tran 2p 14.5n

let half = 0.5*v(vdd)[0]
let low  = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]

* v06_f800
meas tran tcross when v(inp_v06_f800)=v(inn_v06_f800) rise=1 td=6n
meas tran trise1 when v(out_v06_f800)=$&half rise=1 td=$&tcross
meas tran tfall1 when v(out_v06_f800)=$&half fall=1 td=$&trise1
meas tran trise2 when v(out_v06_f800)=$&half rise=1 td=$&tfall1
meas tran tr trig v(out_v06_f800) val=$&low rise=1 td=$&tfall1 targ v(out_v06_f800) val=$&high rise=1 td=$&tfall1
meas tran tf trig v(out_v06_f800) val=$&high fall=1 td=$&trise1 targ v(out_v06_f800) val=$&low fall=1 td=$&trise1
meas tran isupply avg i(vmeter_v06_f800) from=6n to=12.2500n
let duty_pct_v06_f800 = 100*(tfall1-trise1)/(trise2-trise1)
let rise_ps_v06_f800  = 1e12*tr
let fall_ps_v06_f800  = 1e12*tf
let delay_ps_v06_f800 = 1e12*(trise1-tcross)
let power_uw_v06_f800 = 1e6*isupply*v(vdd)[0]
print duty_pct_v06_f800 rise_ps_v06_f800 fall_ps_v06_f800 delay_ps_v06_f800 power_uw_v06_f800

* v09_f800
meas tran tcross when v(inp_v09_f800)=v(inn_v09_f800) rise=1 td=6n
meas tran trise1 when v(out_v09_f800)=$&half rise=1 td=$&tcross
meas tran tfall1 when v(out_v09_f800)=$&half fall=1 td=$&trise1
meas tran trise2 when v(out_v09_f800)=$&half rise=1 td=$&tfall1
meas tran tr trig v(out_v09_f800) val=$&low rise=1 td=$&tfall1 targ v(out_v09_f800) val=$&high rise=1 td=$&tfall1
meas tran tf trig v(out_v09_f800) val=$&high fall=1 td=$&trise1 targ v(out_v09_f800) val=$&low fall=1 td=$&trise1
meas tran isupply avg i(vmeter_v09_f800) from=6n to=12.2500n
let duty_pct_v09_f800 = 100*(tfall1-trise1)/(trise2-trise1)
let rise_ps_v09_f800  = 1e12*tr
let fall_ps_v09_f800  = 1e12*tf
let delay_ps_v09_f800 = 1e12*(trise1-tcross)
let power_uw_v09_f800 = 1e6*isupply*v(vdd)[0]
print duty_pct_v09_f800 rise_ps_v09_f800 fall_ps_v09_f800 delay_ps_v09_f800 power_uw_v09_f800

* v13_f800
meas tran tcross when v(inp_v13_f800)=v(inn_v13_f800) rise=1 td=6n
meas tran trise1 when v(out_v13_f800)=$&half rise=1 td=$&tcross
meas tran tfall1 when v(out_v13_f800)=$&half fall=1 td=$&trise1
meas tran trise2 when v(out_v13_f800)=$&half rise=1 td=$&tfall1
meas tran tr trig v(out_v13_f800) val=$&low rise=1 td=$&tfall1 targ v(out_v13_f800) val=$&high rise=1 td=$&tfall1
meas tran tf trig v(out_v13_f800) val=$&high fall=1 td=$&trise1 targ v(out_v13_f800) val=$&low fall=1 td=$&trise1
meas tran isupply avg i(vmeter_v13_f800) from=6n to=12.2500n
let duty_pct_v13_f800 = 100*(tfall1-trise1)/(trise2-trise1)
let rise_ps_v13_f800  = 1e12*tr
let fall_ps_v13_f800  = 1e12*tf
let delay_ps_v13_f800 = 1e12*(trise1-tcross)
let power_uw_v13_f800 = 1e6*isupply*v(vdd)[0]
print duty_pct_v13_f800 rise_ps_v13_f800 fall_ps_v13_f800 delay_ps_v13_f800 power_uw_v13_f800

* v06_f600
meas tran tcross when v(inp_v06_f600)=v(inn_v06_f600) rise=1 td=6n
meas tran trise1 when v(out_v06_f600)=$&half rise=1 td=$&tcross
meas tran tfall1 when v(out_v06_f600)=$&half fall=1 td=$&trise1
meas tran trise2 when v(out_v06_f600)=$&half rise=1 td=$&tfall1
meas tran tr trig v(out_v06_f600) val=$&low rise=1 td=$&tfall1 targ v(out_v06_f600) val=$&high rise=1 td=$&tfall1
meas tran tf trig v(out_v06_f600) val=$&high fall=1 td=$&trise1 targ v(out_v06_f600) val=$&low fall=1 td=$&trise1
meas tran isupply avg i(vmeter_v06_f600) from=6n to=14.3333n
let duty_pct_v06_f600 = 100*(tfall1-trise1)/(trise2-trise1)
let rise_ps_v06_f600  = 1e12*tr
let fall_ps_v06_f600  = 1e12*tf
let delay_ps_v06_f600 = 1e12*(trise1-tcross)
let power_uw_v06_f600 = 1e6*isupply*v(vdd)[0]
print duty_pct_v06_f600 rise_ps_v06_f600 fall_ps_v06_f600 delay_ps_v06_f600 power_uw_v06_f600

* v09_f600
meas tran tcross when v(inp_v09_f600)=v(inn_v09_f600) rise=1 td=6n
meas tran trise1 when v(out_v09_f600)=$&half rise=1 td=$&tcross
meas tran tfall1 when v(out_v09_f600)=$&half fall=1 td=$&trise1
meas tran trise2 when v(out_v09_f600)=$&half rise=1 td=$&tfall1
meas tran tr trig v(out_v09_f600) val=$&low rise=1 td=$&tfall1 targ v(out_v09_f600) val=$&high rise=1 td=$&tfall1
meas tran tf trig v(out_v09_f600) val=$&high fall=1 td=$&trise1 targ v(out_v09_f600) val=$&low fall=1 td=$&trise1
meas tran isupply avg i(vmeter_v09_f600) from=6n to=14.3333n
let duty_pct_v09_f600 = 100*(tfall1-trise1)/(trise2-trise1)
let rise_ps_v09_f600  = 1e12*tr
let fall_ps_v09_f600  = 1e12*tf
let delay_ps_v09_f600 = 1e12*(trise1-tcross)
let power_uw_v09_f600 = 1e6*isupply*v(vdd)[0]
print duty_pct_v09_f600 rise_ps_v09_f600 fall_ps_v09_f600 delay_ps_v09_f600 power_uw_v09_f600

* v13_f600
meas tran tcross when v(inp_v13_f600)=v(inn_v13_f600) rise=1 td=6n
meas tran trise1 when v(out_v13_f600)=$&half rise=1 td=$&tcross
meas tran tfall1 when v(out_v13_f600)=$&half fall=1 td=$&trise1
meas tran trise2 when v(out_v13_f600)=$&half rise=1 td=$&tfall1
meas tran tr trig v(out_v13_f600) val=$&low rise=1 td=$&tfall1 targ v(out_v13_f600) val=$&high rise=1 td=$&tfall1
meas tran tf trig v(out_v13_f600) val=$&high fall=1 td=$&trise1 targ v(out_v13_f600) val=$&low fall=1 td=$&trise1
meas tran isupply avg i(vmeter_v13_f600) from=6n to=14.3333n
let duty_pct_v13_f600 = 100*(tfall1-trise1)/(trise2-trise1)
let rise_ps_v13_f600  = 1e12*tr
let fall_ps_v13_f600  = 1e12*tf
let delay_ps_v13_f600 = 1e12*(trise1-tcross)
let power_uw_v13_f600 = 1e6*isupply*v(vdd)[0]
print duty_pct_v13_f600 rise_ps_v13_f600 fall_ps_v13_f600 delay_ps_v13_f600 power_uw_v13_f600

* Input load: charge into each pin over one rising edge, less the stand-in
* node capacitance, divided by the swing. Includes the Miller charge.
let ip = (v(src_p_v06_f800)-v(inp_v06_f800))/1k
let in = (v(src_n_v06_f800)-v(inn_v06_f800))/1k
meas tran qp integ ip from=6.2500n to=6.8600n
meas tran qn integ in from=6.8750n to=7.4850n
let cin_inp_ff_v06 = 1e15*qp/0.6 - 50
let cin_inn_ff_v06 = 1e15*qn/0.6 - 50
print cin_inp_ff_v06 cin_inn_ff_v06
let ip = (v(src_p_v09_f800)-v(inp_v09_f800))/1k
let in = (v(src_n_v09_f800)-v(inn_v09_f800))/1k
meas tran qp integ ip from=6.2500n to=6.8600n
meas tran qn integ in from=6.8750n to=7.4850n
let cin_inp_ff_v09 = 1e15*qp/0.9 - 50
let cin_inn_ff_v09 = 1e15*qn/0.9 - 50
print cin_inp_ff_v09 cin_inn_ff_v09
let ip = (v(src_p_v13_f800)-v(inp_v13_f800))/1k
let in = (v(src_n_v13_f800)-v(inn_v13_f800))/1k
meas tran qp integ ip from=6.2500n to=6.8600n
meas tran qn integ in from=6.8750n to=7.4850n
let cin_inp_ff_v13 = 1e15*qp/1.3 - 50
let cin_inn_ff_v13 = 1e15*qn/1.3 - 50
print cin_inp_ff_v13 cin_inn_ff_v13

* every duty and edge under one name, each value judged
let outbuf_duty_pct = duty_pct_v06_f800
print outbuf_duty_pct
let outbuf_edge_ps = rise_ps_v06_f800
print outbuf_edge_ps
let outbuf_edge_ps = fall_ps_v06_f800
print outbuf_edge_ps
let outbuf_duty_pct = duty_pct_v06_f600
print outbuf_duty_pct
let outbuf_edge_ps = rise_ps_v06_f600
print outbuf_edge_ps
let outbuf_edge_ps = fall_ps_v06_f600
print outbuf_edge_ps
let outbuf_duty_pct = duty_pct_v09_f800
print outbuf_duty_pct
let outbuf_edge_ps = rise_ps_v09_f800
print outbuf_edge_ps
let outbuf_edge_ps = fall_ps_v09_f800
print outbuf_edge_ps
let outbuf_duty_pct = duty_pct_v09_f600
print outbuf_duty_pct
let outbuf_edge_ps = rise_ps_v09_f600
print outbuf_edge_ps
let outbuf_edge_ps = fall_ps_v09_f600
print outbuf_edge_ps
let outbuf_duty_pct = duty_pct_v13_f800
print outbuf_duty_pct
let outbuf_edge_ps = rise_ps_v13_f800
print outbuf_edge_ps
let outbuf_edge_ps = fall_ps_v13_f800
print outbuf_edge_ps
let outbuf_duty_pct = duty_pct_v13_f600
print outbuf_duty_pct
let outbuf_edge_ps = rise_ps_v13_f600
print outbuf_edge_ps
let outbuf_edge_ps = fall_ps_v13_f600
print outbuf_edge_ps
.endc

.end
