mikstrobeclock loop logic under d_cosim
* ==============================================================================
* cosim_smoke.spice  d_cosim load and pin order check
* ==============================================================================
* Run from the repository root after compiling build/rtl/loop_logic.vvp.

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
aclock 0 ref_clk refclock
.model refclock d_osc cntl_array=[-1 1] freq_array=[50Meg 50Meg]
+ rise_delay=10p fall_delay=10p

* divider clock at the reference rate, so the loss rule's counter sees 256
* edges in every window
adivider 0 div divclock
.model divclock d_osc cntl_array=[-1 1] freq_array=[50Meg 50Meg]
+ init_phase=90 rise_delay=10p fall_delay=10p

* early alternates, changing on the falling reference edge
ainvert ref_clk ref_clk_b inverter
atoggle high ref_clk_b null null early early_b toggle
.model inverter d_inverter rise_delay=10p fall_delay=10p
.model toggle d_tff clk_delay=10p set_delay=10p reset_delay=10p ic=0
+ rise_delay=10p fall_delay=10p

vconst high_src 0 1.8
vreset reset_src 0 PWL(0 0 95n 0 96n 1.8)
areset [reset_src] [rst_n] supply_in
aconst2 [high_src] [high] supply_in
.model supply_in adc_bridge in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p

* ------------------------------------------------------------------------------
* Logic
* ------------------------------------------------------------------------------
* The bias is ready throughout, as in the transistor loop runs.
* Pin order: inputs MSB first (bias_ready rst_n early ref_clk div), outputs MSB first
* (lock loss gear3..0 nsel1..0 band4..0 binary4..0 unary30..0 code9..0).
alogic [high rst_n early ref_clk div]
+ [lock loss gear3 gear2 gear1 gear0 nsel1 nsel0
+  band4 band3 band2 band1 band0 binary4 binary3 binary2 binary1 binary0
+  unary30 unary29 unary28 unary27 unary26 unary25 unary24 unary23 unary22
+  unary21 unary20 unary19 unary18 unary17 unary16 unary15 unary14 unary13
+  unary12 unary11 unary10 unary9 unary8 unary7 unary6 unary5 unary4 unary3
+  unary2 unary1 unary0
+  code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] loop_logic
.model loop_logic d_cosim simulation="ivlng" sim_args=["build/rtl/loop_logic.vvp"]

* ------------------------------------------------------------------------------
* Observation
* ------------------------------------------------------------------------------
aobserve
+ [lock loss gear3 gear2 gear1 gear0 nsel1 nsel0
+  band4 band3 band2 band1 band0 binary4 binary3 binary2 binary1 binary0
+  unary30 unary29 unary28 unary27 unary26 unary25 unary24 unary23 unary22
+  unary21 unary20 unary19 unary18 unary17 unary16 unary15 unary14 unary13
+  unary12 unary11 unary10 unary9 unary8 unary7 unary6 unary5 unary4 unary3
+  unary2 unary1 unary0
+  code9 code8 code7 code6 code5 code4 code3 code2 code1 code0]
+ [v_lock v_loss v_gear3 v_gear2 v_gear1 v_gear0 v_nsel1 v_nsel0
+  v_band4 v_band3 v_band2 v_band1 v_band0
+  v_binary4 v_binary3 v_binary2 v_binary1 v_binary0
+  v_unary30 v_unary29 v_unary28 v_unary27 v_unary26 v_unary25 v_unary24
+  v_unary23 v_unary22 v_unary21 v_unary20 v_unary19 v_unary18 v_unary17
+  v_unary16 v_unary15 v_unary14 v_unary13 v_unary12 v_unary11 v_unary10
+  v_unary9 v_unary8 v_unary7 v_unary6 v_unary5 v_unary4 v_unary3 v_unary2
+  v_unary1 v_unary0
+  v_code9 v_code8 v_code7 v_code6 v_code5 v_code4 v_code3 v_code2 v_code1
+  v_code0] unit_out
.model unit_out dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise=10p t_fall=10p

.control
set num_threads=1
tran 1n 4u

let code = 512*v(v_code9) + 256*v(v_code8) + 128*v(v_code7) + 64*v(v_code6)
+ + 32*v(v_code5) + 16*v(v_code4) + 8*v(v_code3) + 4*v(v_code2)
+ + 2*v(v_code1) + v(v_code0)
let unary_count = v(v_unary0) + v(v_unary1) + v(v_unary2) + v(v_unary3)
+ + v(v_unary4) + v(v_unary5) + v(v_unary6) + v(v_unary7) + v(v_unary8)
+ + v(v_unary9) + v(v_unary10) + v(v_unary11) + v(v_unary12) + v(v_unary13)
+ + v(v_unary14) + v(v_unary15) + v(v_unary16) + v(v_unary17) + v(v_unary18)
+ + v(v_unary19) + v(v_unary20) + v(v_unary21) + v(v_unary22) + v(v_unary23)
+ + v(v_unary24) + v(v_unary25) + v(v_unary26) + v(v_unary27) + v(v_unary28)
+ + v(v_unary29) + v(v_unary30)
let dac_code = 32*unary_count + 16*v(v_binary4) + 8*v(v_binary3)
+ + 4*v(v_binary2) + 2*v(v_binary1) + v(v_binary0)
let gear = 8*v(v_gear3) + 4*v(v_gear2) + 2*v(v_gear1) + v(v_gear0)
let band = 16*v(v_band4) + 8*v(v_band3) + 4*v(v_band2) + 2*v(v_band1) + v(v_band0)
let nsel = 2*v(v_nsel1) + v(v_nsel0)
let lock_flag = v(v_lock)
let loss_flag = v(v_loss)

meas tran code_0u5 find code at=0.5u
meas tran code_1u find code at=1u
meas tran code_2u find code at=2u
meas tran code_3u find code at=3u
meas tran code_4u find code at=3.99u
meas tran dac_code_0u5 find dac_code at=0.5u
meas tran dac_code_1u find dac_code at=1u
meas tran dac_code_2u find dac_code at=2u
meas tran dac_code_3u find dac_code at=3u
meas tran dac_code_4u find dac_code at=3.99u
meas tran gear_1u find gear at=1u
meas tran gear_4u find gear at=3.99u
meas tran lock_2u find lock_flag at=2u
meas tran lock_4u find lock_flag at=3.99u
meas tran loss_4u find loss_flag at=3.99u
meas tran band_4u find band at=3.99u
meas tran nsel_4u find nsel at=3.99u
.endc

.end
