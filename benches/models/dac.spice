* ==============================================================================
* dac.spice  Behavioural current DAC
* ==============================================================================

* i_base and dac_span are fitted to the corner's DAC bench
.subckt dac unary30 unary29 unary28 unary27 unary26 unary25 unary24 unary23 unary22 unary21 unary20 unary19 unary18 unary17 unary16 unary15 unary14 unary13 unary12 unary11 unary10 unary9 unary8 unary7 unary6 unary5 unary4 unary3 unary2 unary1 unary0
+ binary4 binary3 binary2 binary1 binary0 vbp vring ready vdd vss
+ params: i_base=2m dac_span=0.13
bout vdd vring i = i_base*(1 + dac_span*(32*(v(unary0,vss)>0.9) + 32*(v(unary1,vss)>0.9) + 32*(v(unary2,vss)>0.9) + 32*(v(unary3,vss)>0.9) + 32*(v(unary4,vss)>0.9) + 32*(v(unary5,vss)>0.9) + 32*(v(unary6,vss)>0.9) + 32*(v(unary7,vss)>0.9) + 32*(v(unary8,vss)>0.9) + 32*(v(unary9,vss)>0.9) + 32*(v(unary10,vss)>0.9) + 32*(v(unary11,vss)>0.9) + 32*(v(unary12,vss)>0.9) + 32*(v(unary13,vss)>0.9) + 32*(v(unary14,vss)>0.9) + 32*(v(unary15,vss)>0.9) + 32*(v(unary16,vss)>0.9) + 32*(v(unary17,vss)>0.9) + 32*(v(unary18,vss)>0.9) + 32*(v(unary19,vss)>0.9) + 32*(v(unary20,vss)>0.9) + 32*(v(unary21,vss)>0.9) + 32*(v(unary22,vss)>0.9) + 32*(v(unary23,vss)>0.9) + 32*(v(unary24,vss)>0.9) + 32*(v(unary25,vss)>0.9) + 32*(v(unary26,vss)>0.9) + 32*(v(unary27,vss)>0.9) + 32*(v(unary28,vss)>0.9) + 32*(v(unary29,vss)>0.9) + 32*(v(unary30,vss)>0.9) + 1*(v(binary0,vss)>0.9) + 2*(v(binary1,vss)>0.9) + 4*(v(binary2,vss)>0.9) + 8*(v(binary3,vss)>0.9) + 16*(v(binary4,vss)>0.9))/1023)
* ready is high from the start, as the runs that use this model start running
vready ready vdd 0
.ends dac
