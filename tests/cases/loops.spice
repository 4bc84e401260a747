* ------------------------------------------------------------------------
* loops.spice  Storage loops: NAND set-reset latch and gated ring
* ------------------------------------------------------------------------

* Q = !(S_B & QB), QB = !(R_B & Q)
.subckt sr_latch S_B R_B VGND VNB VPB VPWR Q QB
XP0 Q S_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 Q S_B n0 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN1 n0 QB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP2 QB R_B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP3 QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN2 QB R_B n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN3 n1 Q VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* Y = ring of a NAND and two inverters, running while EN is high
.subckt gated_ring EN VGND VNB VPB VPWR Y
XP0 r1 EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP1 r1 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 r1 EN n0 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN1 n0 Y VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP2 r2 r1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN2 r2 r1 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP3 Y r2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN3 Y r2 VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
