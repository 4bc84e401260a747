* ------------------------------------------------------------------------
* tristate_inverter.spice  Clocked inverter, Y floats while EN is low
* ------------------------------------------------------------------------

.subckt tristate_inverter A EN EN_B VGND VNB VPB VPWR Y
XP0 VPWR A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
XP1 p1 EN_B Y VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
XN1 Y EN n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
