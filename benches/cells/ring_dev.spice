* ring_dev.spice  dco_core frequency against ring current
* ==============================================================================
* ring_dev.spice  dco_core frequency against ring current
* ==============================================================================

.param iring=2m
.param band=0
.param cload=10f

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
Xring vring band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 0 dco_core

* Bench stimulus: ideal ring current standing in for the DAC
Iring 0 vring dc {iring}

Vband4 band4 0 dc {1.8*(floor(band/16)-2*floor(band/32))}
Vband3 band3 0 dc {1.8*(floor(band/8)-2*floor(band/16))}
Vband2 band2 0 dc {1.8*(floor(band/4)-2*floor(band/8))}
Vband1 band1 0 dc {1.8*(floor(band/2)-2*floor(band/4))}
Vband0 band0 0 dc {1.8*(band-2*floor(band/2))}

* Output buffer input and wire load estimate, per node
Cload0 p0 0 {cload}
Cload1 p1 0 {cload}
Cload2 p2 0 {cload}
Cload3 p3 0 {cload}
Cload4 p4 0 {cload}
Cload5 p5 0 {cload}
Cload6 p6 0 {cload}
Cload7 p7 0 {cload}

.ic v(vring)=1.0 v(p0)=1 v(p1)=1 v(p2)=1 v(p3)=1 v(p4)=0 v(p5)=0 v(p6)=0 v(p7)=0

.control
set num_threads=1
option method=trap
let currents = vector(4)
compose currents values 0.5m 1m 2m 3m
let bands = vector(2)
compose bands values 0 31
let ib = 0
while ib < length(bands)
  let ii = 0
  while ii < length(currents)
    alterparam iring = $&currents[$&ii]
    alterparam band = $&bands[$&ib]
    reset
    tran 10p 40n 0 10p uic
    let vd = v(p0) - v(p4)
    meas tran ta when vd=0 rise=1 td=25n
    meas tran tb when vd=0 rise=6 td=25n
    meas tran vr avg v(vring) from=25n to=40n
    let f = 5/(tb - ta)/1e6
    echo band $&bands[$&ib] iring_ma $&currents[$&ii] "f_mhz" $&f vring $&vr
    destroy all
    let ii = ii + 1
  end
  let ib = ib + 1
end
.endc
.end
