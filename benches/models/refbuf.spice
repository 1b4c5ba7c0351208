* ==============================================================================
* refbuf.spice  Behavioural reference receiver
* ==============================================================================

.subckt refbuf in out vdd vss
bcmp x vss v = v(vdd,vss)*0.5*(1+tanh(40*(v(in,vss)-0.5*v(vdd,vss))))
rout x out 1k
cout out vss 30f
.ends refbuf
