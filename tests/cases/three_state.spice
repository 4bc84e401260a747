* ------------------------------------------------------------------------
* three_state.spice  Outputs that float for some vectors
* ------------------------------------------------------------------------

* Three-state buffer, Y = A while EN is high and floating while it is low
.subckt tbuf_high A EN VGND VNB VPB VPWR Y
XP0 EN_B EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 EN_B EN VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP1 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP2 p1 AB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP3 Y EN_B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN3 Y EN n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN2 n1 AB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* Y floats at A = 1, B = 0 alone and is !A elsewhere
.subckt float_once A B VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* Each stack needs A and its complement together, so Y always floats
.subckt float_always A VGND VNB VPB VPWR Y
XP0 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 AB A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP1 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP2 Y AB p1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN2 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN1 n1 AB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
