* ------------------------------------------------------------------------
* nand2.spice  Two-input NAND for the switch-level tests
* ------------------------------------------------------------------------

.subckt nand2 A B VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XP1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
XN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
XN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
