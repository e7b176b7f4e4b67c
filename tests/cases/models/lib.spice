* Small combined library for the models tests

* Mismatch corner, whose name starts like tt
.lib tt_mm
.param MC_MM_SWITCH=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt_mm

* Typical corner
.lib tt
.param MC_MM_SWITCH=0
.param corner_factor=1
+ process_mc_factor=1
.include continuous/parameters_fet_tt.spice
.include "continuous/models_global.spice"
.include continuous/models_fet.spice
.include continuous/models_bjt.spice
.include corners/tt.spice
.endl tt

* Slow corner
.LIB ss
.PARAM MC_MM_SWITCH=0
.INCLUDE continuous/parameters_fet_ss.spice
.INCLUDE continuous/models_global.spice
.INCLUDE continuous/models_fet.spice
.ENDL ss

* Corner without FET models
.lib nofet
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.include continuous/models_bjt.spice
.endl nofet
