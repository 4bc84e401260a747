* Inverter with extra input load and supply resistors, for hand checks
.subckt fanload_case_inverter A VGND VNB VPB VPWR Y
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
.subckt fanload_case_inverter_cap A VGND VNB VPB VPWR Y
C1 A VGND 10f
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
.subckt fanload_case_inverter_leak A VGND VNB VPB VPWR Y
R1 VPWR VGND 1meg
R2 A VGND 1meg
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
.ends
