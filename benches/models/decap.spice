* ==============================================================================
* decap.spice  Behavioural decoupling
* ==============================================================================

.subckt decap vdd vss
c1 vdd vss 10p
.ends decap
