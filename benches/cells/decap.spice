* ==============================================================================
* decap.spice  Decoupling capacitance check
* ==============================================================================

vsupply vdd 0 dc {vdd} ac 1
xdecap  vdd 0 decap

.control
ac lin 3 1meg 201meg
let cap = -imag(i(vsupply))/(2*pi*real(frequency))
let cap_pf_1mhz   = 1e12*cap[0]
let cap_pf_200mhz = 1e12*cap[2]
print cap_pf_1mhz cap_pf_200mhz
.endc

.end
