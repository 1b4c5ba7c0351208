* SKY130 tt models for the resistor-noise test; {pdk} and {temp} are filled in by the test
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include {pdk}/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include {pdk}/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include {pdk}/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include {pdk}/sky130A/libs.tech/combined/continuous/models_global.spice
.include {pdk}/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include {pdk}/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include {pdk}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include {pdk}/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp {temp}
