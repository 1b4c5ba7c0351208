* ==============================================================================
* dco_core.spice  Behavioural ring oscillator
* ==============================================================================

* A quadrature oscillator with amplitude control stands for the ring. The ring
* draws its current from vring as a conductance, and its frequency follows vring
* and the band. f_volt and band_ratio are fitted to the corner's DCO bench.
.subckt dco_core vring band4 band3 band2 band1 band0 p0 p1 p2 p3 p4 p5 p6 p7 vss
+ params: g_ring=2m f_volt=1.4e9 band_ratio=3.0
bload vring vss i = g_ring*v(vring,vss)
bband band vss v = 16*(v(band4,vss)>0.9) + 8*(v(band3,vss)>0.9) + 4*(v(band2,vss)>0.9)
+ + 2*(v(band1,vss)>0.9) + (v(band0,vss)>0.9)
bfreq freq vss v = 1e-9*f_volt*v(vring,vss)/(1 + (band_ratio-1)*v(band)/31)
bx vss x i = 1e-12*(-6.2832e9*v(freq)*v(y) + 2e9*v(x)*(1 - v(x)*v(x) - v(y)*v(y)))
by vss y i = 1e-12*( 6.2832e9*v(freq)*v(x) + 2e9*v(y)*(1 - v(x)*v(x) - v(y)*v(y)))
cx x vss 1p
cy y vss 1p
* start-up kick, since the operating point sits on the unstable origin
ikick vss x pulse(0 1m 0 10p 10p 0.5n 1)
bp0 p0 vss v = v(vring,vss)*0.5*(1 + tanh(4*v(x)))
bp1 p1 vss v = v(vring,vss)*0.5*(1 + tanh(4*(0.7071*v(x) + 0.7071*v(y))))
bp2 p2 vss v = v(vring,vss)*0.5*(1 + tanh(4*v(y)))
bp3 p3 vss v = v(vring,vss)*0.5*(1 + tanh(4*(-0.7071*v(x) + 0.7071*v(y))))
bp4 p4 vss v = v(vring,vss)*0.5*(1 - tanh(4*v(x)))
bp5 p5 vss v = v(vring,vss)*0.5*(1 - tanh(4*(0.7071*v(x) + 0.7071*v(y))))
bp6 p6 vss v = v(vring,vss)*0.5*(1 - tanh(4*v(y)))
bp7 p7 vss v = v(vring,vss)*0.5*(1 - tanh(4*(-0.7071*v(x) + 0.7071*v(y))))
.ends dco_core
