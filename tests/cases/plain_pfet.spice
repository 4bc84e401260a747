* ------------------------------------------------------------------------
* plain_pfet.spice  Inverter on the plain pfet_01v8 model
* ------------------------------------------------------------------------

.subckt foo A VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1e+06u l=150000u
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
