* ------------------------------------------------------------------------
* params.spice  Global parameters and scale
* ------------------------------------------------------------------------

.option scale=1.0u
.param
+ sw_tox_lv_nom = 4.148e-09
+ sw_vth0_nfet = 0.0
