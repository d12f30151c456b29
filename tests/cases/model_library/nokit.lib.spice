* made-up model library of the kit nokit, for the header tests

.lib tt
.param mc_mm_switch=0
.include "continuous/parameters_fet_tt.spice"
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.endl tt

.lib ff
.param mc_mm_switch=0
* device corner
.include continuous/parameters_fet_ff.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl ff

.lib ss
.param mc_mm_switch=0
.include continuous/parameters_fet_ss.spice
.endl ss
