* ring_load.spice  Band-0 frequency of dco_core with the floorplan's loads
* ==============================================================================
* ring_load.spice  Band-0 frequency of dco_core with the floorplan's loads
* ==============================================================================

.param iring = 1.36m
.param band  = 0

* ------------------------------------------------------------------------------
* Ring core, output buffers and loads
* ------------------------------------------------------------------------------
Xring vring band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 0 dco_core

* bench stimulus, ideal current in place of the DAC
Iring 0 vring dc {iring}

Vddd vddd 0 dc {vdd}

Vband4 band4 0 dc {1.8*(floor(band/16)-2*floor(band/32))}
Vband3 band3 0 dc {1.8*(floor(band/8)-2*floor(band/16))}
Vband2 band2 0 dc {1.8*(floor(band/4)-2*floor(band/8))}
Vband1 band1 0 dc {1.8*(floor(band/2)-2*floor(band/4))}
Vband0 band0 0 dc {1.8*(band-2*floor(band/2))}

Xbuf0 p0 p4 out0 vddd 0 outbuf
Xbuf1 p1 p5 out1 vddd 0 outbuf
Xbuf2 p2 p6 out2 vddd 0 outbuf
Xbuf3 p3 p7 out3 vddd 0 outbuf
Xbuf4 p4 p0 out4 vddd 0 outbuf
Xbuf5 p5 p1 out5 vddd 0 outbuf
Xbuf6 p6 p2 out6 vddd 0 outbuf
Xbuf7 p7 p3 out7 vddd 0 outbuf

* wire load from the ring's floorplan, as in the DCO level
Cwire0 p0 0 21f
Cwire1 p1 0 21f
Cwire2 p2 0 21f
Cwire3 p3 0 21f
Cwire4 p4 0 21f
Cwire5 p5 0 21f
Cwire6 p6 0 21f
Cwire7 p7 0 21f

Cout0 out0 0 100f
Cout1 out1 0 100f
Cout2 out2 0 100f
Cout3 out3 0 100f
Cout4 out4 0 100f
Cout5 out5 0 100f
Cout6 out6 0 100f
Cout7 out7 0 100f

* ------------------------------------------------------------------------------
* Start state, a differential kick
* ------------------------------------------------------------------------------
.ic v(vring)=1.2
+ v(p0)=1.2 v(p1)=1.2 v(p2)=1.2 v(p3)=1.2 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0

* ------------------------------------------------------------------------------
* Frequency and vring at three currents
* ------------------------------------------------------------------------------
* 1.36 mA is the DAC's full-scale current at the slow corner, read from the
* dco bench's band-0 top with the former ring.
.control
set num_threads=1
option method=trap
foreach current 1.2m 1.36m 1.5m
  alterparam iring = $current
  reset
  tran 4p 30n 0 4p uic
  let vdiff = v(p0) - v(p4)
  meas tran tfirst when vdiff=0 rise=2 td=12n
  meas tran tlast when vdiff=0 rise=6 td=12n
  meas tran vring_avg avg v(vring) from=12n to=30n
  let f_mhz = 4/(tlast - tfirst)/1e6
  echo "ringload_f_mhz = $&f_mhz"
  echo "ringload_vring_v = $&vring_avg"
end
.endc
.end
