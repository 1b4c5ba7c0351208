* ==============================================================================
* outbuf.spice  Behavioural output buffer
* ==============================================================================

.subckt outbuf inp inn out vdd vss
bcmp x vss v = v(vdd,vss)*0.5*(1+tanh(40*v(inp,inn)))
rout x out 1k
cout out vss 20f
cin_p inp vss 4f
cin_n inn vss 4f
.ends outbuf
