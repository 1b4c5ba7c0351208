* ==============================================================================
* bias.spice  Behavioural bias
* ==============================================================================

.subckt bias en vbp vdd vss
bvbp vbp vss v = v(vdd,vss) - 0.7*(v(en,vss) > 0.9)
.ends bias
