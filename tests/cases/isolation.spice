* ------------------------------------------------------------------------
* isolation.spice  A sleep input whose clamp needs known data
* ------------------------------------------------------------------------

* Y = !(SLEEP & A | SLEEP & AB) with AB = !A, so Y = !SLEEP for A at 0 or 1,
* but with A at X neither pull-down branch is certain and Y is X.
.subckt clamp_through_data A SLEEP VGND VNB VPB VPWR Y
XP0 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP1 p1 SLEEP VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
XP2 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
XP3 Y SLEEP p1 VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
XP4 Y AB p1 VPB sky130_fd_pr__pfet_01v8_hvt w=840000u l=150000u
XN1 Y SLEEP n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN2 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN3 Y SLEEP n2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN4 n2 AB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
