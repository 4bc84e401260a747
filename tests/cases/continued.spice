* ------------------------------------------------------------------------
* continued.spice  Continuation lines and comments inside a subcircuit
* ------------------------------------------------------------------------

.subckt continued A VGND VNB VPB
+ VPWR Y
* pull-up
XP0 Y A VPWR VPB
+ sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=0.15
* pull-down

XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.65 l=150000u
.ends continued
