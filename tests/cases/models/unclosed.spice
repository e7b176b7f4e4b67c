* Library whose last section has no .endl
.lib tt
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
.endl tt

.lib ss
.param MC_MM_SWITCH=0
.include continuous/models_fet.spice
