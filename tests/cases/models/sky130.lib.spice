* ------------------------------------------------------------------------
* sky130.lib.spice  Small model library for the subset tests
* ------------------------------------------------------------------------

.lib tt
.param mc_mm_switch=0
.include "parts/params.spice"
.include parts/devices.spice
.include "corners/tt.spice"
.endl tt

.lib broken
.include "parts/params.spice"
.include "parts/absent.spice"
.endl broken
