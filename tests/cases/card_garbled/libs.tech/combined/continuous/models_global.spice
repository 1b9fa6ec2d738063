* ------------------------------------------------------------------------------
* models_global.spice         global parameters of the broken kit
* ------------------------------------------------------------------------------
.option scale=1.0u
.param
+ sw_tox_lv_nom = 4.148E-09 ; gate oxide
+ sw_func_tox_lv_ratio = {sw_tox_lv_nom/4.148E-09}
