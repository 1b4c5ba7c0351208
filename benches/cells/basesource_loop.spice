* Base source booster loop gain, noise and start-up
* ==============================================================================
* basesource_loop.spice  Booster loop gain, noise and start-up
* ==============================================================================
* Run from build/basesource/CORNER by make basesource. Four copies share the
* supply and the mirror line: xkit with the kit resistors, xloop broken at the
* amplifier input, xlin closed with linear resistors for the noise run, each
* on a filtered base line as in the DAC, and xstart on vbb, as the DAC's
* bypass holds it while the filters start.
.include corner.spice
.include ../basesource_open.spice
.include ../../../spice/basesource.spice
.param rref=10k rnd=10meg

* ------------------------------------------------------------------------------
* Supply, mirror line and base line as in the DAC
* ------------------------------------------------------------------------------
vsupply vdd 0 dc {vdd} ac 0 pwl(0 0 1u {vdd})
vground vss 0 0
inref vdd nd dc 72u pwl(0 0 1u 72u)
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=8 m=8
XMNB vbb nd vss vss sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 mult=16 m=16
XMBD vbb vbb vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 mult=72 m=72
XRB vbase vbb vss sky130_fd_pr__res_xhigh_po W=0.35 L=1360 mult=1 m=1
XCB vdd vbase vdd vdd sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 mult=250 m=250

* ------------------------------------------------------------------------------
* Copies of the base source
* ------------------------------------------------------------------------------
vringkit vring_kit 0 {vring}
xkit vdd vring_kit vbase nd vss basesource

vringloop vring_loop 0 {vring}
* The open copy has its own gate line, so its free vm cannot reach the others
XRBLOOP vbase_loop vbb vss sky130_fd_pr__res_xhigh_po W=0.35 L=1360 mult=1 m=1
XCBLOOP vdd vbase_loop vdd vdd sky130_fd_pr__pfet_01v8_lvt L=10 W=10 nf=1 mult=250 m=250
xloop vdd vring_loop vbase_loop nd vss vm_loop vmg_loop basesource_open
lbreak vm_loop vmg_loop 1meg
cbreak vmg_loop inject 1
vinject inject 0 dc 0 ac 0

vringlin vring_lin 0 {vring}
xlin vdd vring_lin vbase nd vss vm_lin vm_lin basesource_open
hsense nout 0 vringlin 1

vringstart vring_start 0 {vring}
xstart vdd vring_start vbb nd vss basesource

* kit resistors at this corner, for the linear copies
XRTREF tref 0 tref sky130_fd_pr__res_high_po W=1 L=26 mult=1 m=1
vtref tref 0 0.2
XRTND tnd 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=136 mult=1 m=1
vtnd tnd 0 0.2

.control
set num_threads=1

* ==============================================================================
* Operating point and the kit resistor values for the linear copies
* ==============================================================================
op
let rref_value = 0.2 / abs(i(vtref))
let rnd_value = 0.2 / abs(i(vtnd))
set rref_set = "$&rref_value"
set rnd_set = "$&rnd_value"
let kohm_rref = rref_value / 1e3
let mohm_rnd = rnd_value / 1e6
echo "bsl_rref_kohm = $&kohm_rref"
echo "bsl_rnd_mohm = $&mohm_rnd"
alterparam rref = $rref_set
alterparam rnd = $rnd_set
reset
op
let ua_kit = i(vringkit) * 1e6
let ua_lin = i(vringlin) * 1e6
let ua_loop = i(vringloop) * 1e6
echo "bsl_ua_kit = $&ua_kit"
echo "bsl_ua_lin = $&ua_lin"
echo "bsl_ua_loop = $&ua_loop"
set ua_kit_value = "$&ua_kit"
let ua_start = i(vringstart) * 1e6
set ua_final = "$&ua_start"

* ==============================================================================
* Loop gain, broken at the amplifier input
* ==============================================================================
alter vinject ac = 1
ac dec 20 10 1g
let loop = -v(vm_loop) / v(vmg_loop)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac loop_dc_db find loop_db at=10
meas ac loop_unity_hz when loop_db=0
meas ac loop_deg_unity find loop_deg when loop_db=0
let unity_mhz = loop_unity_hz / 1e6
let margin = 180 + loop_deg_unity
echo "bsl_loop_gain_db = $&loop_dc_db"
echo "bsl_loop_unity_mhz = $&unity_mhz"
echo "bsl_phase_margin_deg = $&margin"
alter vinject ac = 0

* ==============================================================================
* Supply sensitivity with the mirror line held, in ppm of the current per mV
* ==============================================================================
alter vsupply ac = 1
ac dec 10 10 100meg
let held = 1e3 * mag(i(vringkit)) / ($ua_kit_value * 1e-6)
meas ac held_10 find held at=10
meas ac held_10k find held at=10k
meas ac held_100k find held at=100k
meas ac held_1meg find held at=1meg
echo "bsl_held_ppm_mv_10 = $&held_10"
echo "bsl_held_ppm_mv_10k = $&held_10k"
echo "bsl_held_ppm_mv_100k = $&held_100k"
echo "bsl_held_ppm_mv_1meg = $&held_1meg"
alter vsupply ac = 0

* ==============================================================================
* Output current noise at 1 kHz and 1 MHz, booster against MBASE
* ==============================================================================
noise v(nout) vsupply dec 3 1k 1meg 1
setplot previous
let booster_sq = onoise.m.xlin.xminp.msky130_fd_pr__nfet_01v8^2 + onoise.m.xlin.xminn.msky130_fd_pr__nfet_01v8^2
let booster_sq = booster_sq + onoise.m.xlin.xmloadp.msky130_fd_pr__pfet_01v8_lvt^2 + onoise.m.xlin.xmloadn.msky130_fd_pr__pfet_01v8_lvt^2
let booster_sq = booster_sq + onoise.m.xlin.xmtail.msky130_fd_pr__nfet_01v8^2 + onoise.m.xlin.xmsink.msky130_fd_pr__nfet_01v8^2
let booster_sq = booster_sq + onoise.m.xlin.xmscas.msky130_fd_pr__nfet_01v8_lvt^2 + onoise_r.xlin.rref^2 + onoise_r.xlin.rnd^2
let booster = sqrt(booster_sq) * 1e12
let base = onoise.m.xlin.xmbase.msky130_fd_pr__pfet_01v8_lvt * 1e12
let cascode = onoise.m.xlin.xmcas.msky130_fd_pr__pfet_01v8_lvt * 1e12
let last = length(booster) - 1
let booster_1k = booster[0]
let booster_1meg = booster[last]
let base_1k = base[0]
let base_1meg = base[last]
let cascode_1k = cascode[0]
let cascode_1meg = cascode[last]
let ratio_1k = booster_1k / base_1k
let ratio_1meg = booster_1meg / base_1meg
echo "bsl_noise_booster_pa_1k = $&booster_1k"
echo "bsl_noise_mbase_pa_1k = $&base_1k"
echo "bsl_noise_cascode_pa_1k = $&cascode_1k"
echo "bsl_noise_ratio_1k = $&ratio_1k"
echo "bsl_noise_booster_pa_1meg = $&booster_1meg"
echo "bsl_noise_mbase_pa_1meg = $&base_1meg"
echo "bsl_noise_cascode_pa_1meg = $&cascode_1meg"
echo "bsl_noise_ratio_1meg = $&ratio_1meg"

* share of each device
let part = onoise.m.xlin.xmbase.msky130_fd_pr__pfet_01v8_lvt * 1e12
let part_1k = part[0]
let part_1meg = part[last]
echo "bsl_noise_mbase_pa_1k = $&part_1k"
echo "bsl_noise_mbase_pa_1meg = $&part_1meg"
let part = onoise.m.xlin.xminp.msky130_fd_pr__nfet_01v8 * 1e12
let part_1k = part[0]
let part_1meg = part[last]
echo "bsl_noise_minp_pa_1k = $&part_1k"
echo "bsl_noise_minp_pa_1meg = $&part_1meg"
let part = onoise.m.xlin.xminn.msky130_fd_pr__nfet_01v8 * 1e12
let part_1k = part[0]
let part_1meg = part[last]
echo "bsl_noise_minn_pa_1k = $&part_1k"
echo "bsl_noise_minn_pa_1meg = $&part_1meg"
let part = onoise.m.xlin.xmloadp.msky130_fd_pr__pfet_01v8_lvt * 1e12
let part_1k = part[0]
let part_1meg = part[last]
echo "bsl_noise_mloadp_pa_1k = $&part_1k"
echo "bsl_noise_mloadp_pa_1meg = $&part_1meg"
let part = onoise.m.xlin.xmloadn.msky130_fd_pr__pfet_01v8_lvt * 1e12
let part_1k = part[0]
let part_1meg = part[last]
echo "bsl_noise_mloadn_pa_1k = $&part_1k"
echo "bsl_noise_mloadn_pa_1meg = $&part_1meg"
let part = onoise.m.xlin.xmtail.msky130_fd_pr__nfet_01v8 * 1e12
let part_1k = part[0]
let part_1meg = part[last]
echo "bsl_noise_mtail_pa_1k = $&part_1k"
echo "bsl_noise_mtail_pa_1meg = $&part_1meg"
let part = onoise.m.xlin.xmsink.msky130_fd_pr__nfet_01v8 * 1e12
let part_1k = part[0]
let part_1meg = part[last]
echo "bsl_noise_msink_pa_1k = $&part_1k"
echo "bsl_noise_msink_pa_1meg = $&part_1meg"
let part = onoise.m.xlin.xmscas.msky130_fd_pr__nfet_01v8_lvt * 1e12
let part_1k = part[0]
let part_1meg = part[last]
echo "bsl_noise_mscas_pa_1k = $&part_1k"
echo "bsl_noise_mscas_pa_1meg = $&part_1meg"
let part = onoise_r.xlin.rref * 1e12
let part_1k = part[0]
let part_1meg = part[last]
echo "bsl_noise_rref_pa_1k = $&part_1k"
echo "bsl_noise_rref_pa_1meg = $&part_1meg"
let part = onoise_r.xlin.rnd * 1e12
let part_1k = part[0]
let part_1meg = part[last]
echo "bsl_noise_rnd_pa_1k = $&part_1k"
echo "bsl_noise_rnd_pa_1meg = $&part_1meg"

* ==============================================================================
* Start-up from a 1 us supply ramp
* ==============================================================================
tran 10n 2m 0 1u
let ua = i(vringstart) * 1e6
meas tran ua_20u find ua at=20u
meas tran ua_100u find ua at=100u
meas tran ua_500u find ua at=500u
meas tran ua_1m find ua at=1m
meas tran ua_2m find ua at=2m
let pct_20u = 100 * (ua_20u / $ua_final - 1)
let pct_100u = 100 * (ua_100u / $ua_final - 1)
let pct_500u = 100 * (ua_500u / $ua_final - 1)
let pct_1m = 100 * (ua_1m / $ua_final - 1)
let pct_2m = 100 * (ua_2m / $ua_final - 1)
echo "bsl_start_pct_20u = $&pct_20u"
echo "bsl_start_pct_100u = $&pct_100u"
echo "bsl_start_pct_500u = $&pct_500u"
echo "bsl_start_pct_1m = $&pct_1m"
echo "bsl_start_pct_2m = $&pct_2m"
.endc
.end
