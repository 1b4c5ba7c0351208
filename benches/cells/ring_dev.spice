* ring_dev.spice  dco_core frequency against ring current
* ==============================================================================
* ring_dev.spice  dco_core frequency against ring current
* ==============================================================================

.param iring = 1.5m
.param band  = 0
.param cload = 10f

* ------------------------------------------------------------------------------
* Ring core
* ------------------------------------------------------------------------------
Xring vring band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 0 dco_core

* bench stimulus, ideal current in place of the DAC
Iring 0 vring dc {iring}

Vband4 band4 0 dc {1.8*(floor(band/16)-2*floor(band/32))}
Vband3 band3 0 dc {1.8*(floor(band/8)-2*floor(band/16))}
Vband2 band2 0 dc {1.8*(floor(band/4)-2*floor(band/8))}
Vband1 band1 0 dc {1.8*(floor(band/2)-2*floor(band/4))}
Vband0 band0 0 dc {1.8*(band-2*floor(band/2))}

* two outbuf input gates (6 fF) and wire (4 fF), load estimate
Cload0 p0 0 {cload}
Cload1 p1 0 {cload}
Cload2 p2 0 {cload}
Cload3 p3 0 {cload}
Cload4 p4 0 {cload}
Cload5 p5 0 {cload}
Cload6 p6 0 {cload}
Cload7 p7 0 {cload}

* ------------------------------------------------------------------------------
* Start state, a differential kick
* ------------------------------------------------------------------------------
.ic v(vring)=1.1
+ v(p0)=1.1 v(p1)=1.1 v(p2)=1.1 v(p3)=1.1 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
.control
set num_threads=1
option method=trap
foreach temperature -40 27 125
  foreach code 0 31
    foreach current 1.0m 1.4m 1.8m
      alterparam iring = $current
      alterparam band = $code
      reset
      option temp=$temperature
      tran 4p 30n 0 4p uic
      let vdiff = v(p0) - v(p4)
      meas tran tfirst when vdiff=0 rise=1 td=10n
      meas tran tlast when vdiff=0 rise=4 td=10n
      meas tran vring_avg avg v(vring) from=10n to=30n
      let f_mhz = 3/(tlast - tfirst)/1e6
      echo "point temp $temperature band $code iring $current f_mhz $&f_mhz vring $&vring_avg"
    end
  end
end
.endc
.end
