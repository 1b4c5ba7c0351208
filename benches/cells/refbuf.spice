* ==============================================================================
* refbuf.spice  Reference receiver bench with jitter estimate
* ==============================================================================

.options method=trap

vsupply vdd 0 {vdd}

* 50 MHz reference, 0 to 1.8 V, 1 ns edges, 50 ohm source
vref   src 0 pulse(0 1.8 2n 1n 1n 9n 20n)
rsrc   src in 50
xdut   in out vdd 0 refbuf
cload_latch  out 0 25f
cload_logic  out 0 50f

* Second copy held at its switching point for the noise analysis
vbias  bias_src 0 dc 0.9 ac 1
rbias  bias_src bias_in 50
xnoise bias_in bias_out vdd 0 refbuf
cnoise_latch bias_out 0 25f
cnoise_logic bias_out 0 50f

.control
tran 1p 25n

let half = 0.5*v(vdd)[0]
let low  = 0.2*v(vdd)[0]
let high = 0.8*v(vdd)[0]

* delays and edges
meas tran tin_rise  when v(in)=0.9 rise=1
meas tran tin_fall  when v(in)=0.9 fall=1
meas tran tout_rise when v(out)=$&half rise=1
meas tran tout_fall when v(out)=$&half fall=1
meas tran tr trig v(out) val=$&low rise=1 targ v(out) val=$&high rise=1
meas tran tf trig v(out) val=$&high fall=1 targ v(out) val=$&low fall=1
meas tran tstage1 trig v(xdut.stage1) val=$&high fall=1 targ v(xdut.stage1) val=$&low fall=1
let delay_rise_ps = 1e12*(tout_rise-tin_rise)
let delay_fall_ps = 1e12*(tout_fall-tin_fall)
let rise_ps = 1e12*tr
let fall_ps = 1e12*tf
print delay_rise_ps delay_fall_ps rise_ps fall_ps

* input load from the charge through the source resistor over one edge
let iin = (v(src)-v(in))/50
meas tran qin integ iin from=1.9n to=5n
let cin_ff = 1e15*qin/1.8
print cin_ff

* jitter: stage1 noise at the switching point over the stage1 slew rate
let slew_stage1 = 0.6*v(vdd)[0]/tstage1
dc vbias 0 1.8 0.0005
let half = 0.5*v(vdd)[0]
meas dc vtrip when v(xnoise.stage1)=$&half fall=1
alter vbias dc = $&vtrip
noise v(xnoise.stage1) vbias dec 20 10k 100g
setplot noise2
let jitter_fs = 1e15*onoise_total/tran1.slew_stage1
let vtrip_v = dc1.vtrip
print vtrip_v
print jitter_fs
.endc

.end
