* ------------------------------------------------------------------------
* drive_cells.spice  Cells with hand-computed drive figures
* ------------------------------------------------------------------------

* Pull-down a 10 kohm resistor; the pull-up is off at the end of a fall
.subckt rpulldown A Y VPWR VGND
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
R1 Y VGND 10k
.ends

* No pull-down, so the end vector of a fall conducts nothing
.subckt nopulldown A Y VPWR VGND
XP Y A VPWR VPWR sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends

* Ideal driver, the input behind 10 kohm
.subckt rdriver A Y
R1 A Y
+ 10k
.ends
