* ------------------------------------------------------------------------------
* sky130.lib.spice            broken kit of the card reader tests
* ------------------------------------------------------------------------------

* ---- tt: garbled cards ---------------------------------------------------------
.lib tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl tt

* ---- ff: missing parameter file ---------------------------------------------
.lib ff
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include continuous/parameters_fet_ff.spice
.include continuous/models_global.spice
.include continuous/models_fet.spice
.endl ff

* ---- ss: missing card ----------------------------------------------------------
.lib ss
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/models_global.spice
.include missing/models_fet.spice
.endl ss
