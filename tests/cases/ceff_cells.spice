* ------------------------------------------------------------------------
* ceff_cells.spice  Cells with hand-computed output-stage figures
* ------------------------------------------------------------------------

* 10 kohm pull-up while A is low, 10 kohm pull-down while A is high; the
* switches turn over between the current table's grid points 0.9 and 0.95 V
.subckt rswitch A Y VPWR VGND
S1 VPWR up VGND A pullup
R1 up Y 10k
S2 Y down A VGND pulldown
R2 down VGND 10k
.model pullup sw vt=-0.925 vh=0 ron=1m roff=1e12
.model pulldown sw vt=0.925 vh=0 ron=1m roff=1e12
.ends

* Y = !(A & b) with b a buffered copy of A: b's driver is gated by n1, which moves with A
.subckt twogates A VGND VNB VPB VPWR Y
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 b n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 b n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 mid b VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X7 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 Y b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

* Y = !(A & B & c) with c = !C: the output stage moves A, c, Y and both series nodes
.subckt fiveterm A B C VGND VNB VPB VPWR Y
X1 c C VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 c C VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 Y A m1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 m1 B m2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X5 m2 c VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X7 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X8 Y c VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

* A and B into Y through 10 and 20 kohm, Y to ground through 40 kohm; 2 fF from
* A to Y, 3 fF from B to Y, 5 fF on Y and 7 fF on B to ground
.subckt rcstar A B Y VGND
R1 A Y 10k
R2 B Y 20k
R3 Y VGND 40k
C1 A Y 2f
C2 B Y 3f
C3 Y VGND 5f
C4 B VGND 7f
.ends

* Y = !!!A through three inverters: the output stage's gate n2 is driven from n1
.subckt chain3 A VGND VNB VPB VPWR Y
X1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X2 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 n2 n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X4 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X5 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X6 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends

* rcstar with a fourth terminal Z on Y through 5 kohm and 11 fF
.subckt rcquad A B Y Z VGND
R1 A Y 10k
R2 B Y 20k
R3 Y VGND 40k
R4 Z Y 5k
C1 A Y 2f
C2 B Y 3f
C3 Y VGND 5f
C4 B VGND 7f
C5 Z Y 11f
.ends
