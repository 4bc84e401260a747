* ------------------------------------------------------------------------
* tt.spice  Corner file with a relative include
* ------------------------------------------------------------------------

.param corner_factor=1
.include "../parts/special.spice"
