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

* Y = !(A & B) with B a buffered copy of A, so both gates of the output stage switch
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
