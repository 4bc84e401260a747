* ------------------------------------------------------------------------
* latches.spice  Storage loops for latch recognition
* ------------------------------------------------------------------------

* Clocked-inverter latch, transparent while G is high, Q = D
.subckt latch_high D G VGND VNB VPB VPWR Q
XP0 GB G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 GB G VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP1 p1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP2 S GB p1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN2 S G n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN1 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP3 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN3 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP4 p2 SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP5 S G p2 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN5 S GB n2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN4 n2 SB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP6 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN6 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* The same latch transparent while GATE_N is low
.subckt latch_low D GATE_N VGND VNB VPB VPWR Q
XP0 G GATE_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 G GATE_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP1 p1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP2 S GATE_N p1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN2 S G n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN1 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP3 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN3 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP4 p2 SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP5 S G p2 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN5 S GATE_N n2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN4 n2 SB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP6 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN6 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* latch_high with the output taken from SB through an inverter, Q_N = !D
.subckt latch_inverted D G VGND VNB VPB VPWR Q_N
XP0 GB G VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 GB G VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP1 p1 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP2 S GB p1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN2 S G n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN1 n1 D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP3 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN3 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP4 p2 SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XP5 S G p2 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN5 S GB n2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN4 n2 SB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP6 Q_N SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN6 Q_N SB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* Cross-coupled inverters that no input reaches, beside an inverter A to Y
.subckt loop_no_enable A VGND VNB VPB VPWR Q Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP1 S SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN1 S SB VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP2 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN2 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP3 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN3 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* Keeper latches near the fight ratio of 2. DB = !D is written into S
* through the pass nfet XN2 while G is high, against an always-on weak
* inverter XP4/XN4 from SB. With equal on-currents per square, the write
* path is 4 squares in series with 4 squares (2 squares), and each keeper
* device is 0.95 squares (ratio 2.11) or 1.05 squares (ratio 1.90).
.subckt keeper_above D G VGND VNB VPB VPWR Q
XP0 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=600000u l=150000u
XN0 DB D VGND VNB sky130_fd_pr__nfet_01v8 w=600000u l=150000u
XN2 S G DB VNB sky130_fd_pr__nfet_01v8 w=600000u l=150000u
XP3 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN3 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP4 S SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=142500u l=150000u
XN4 S SB VGND VNB sky130_fd_pr__nfet_01v8 w=142500u l=150000u
XP6 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN6 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* Keeper pull-up too strong: writing S = 0 (D = 1) fights
.subckt keeper_strong_up D G VGND VNB VPB VPWR Q
XP0 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=600000u l=150000u
XN0 DB D VGND VNB sky130_fd_pr__nfet_01v8 w=600000u l=150000u
XN2 S G DB VNB sky130_fd_pr__nfet_01v8 w=600000u l=150000u
XP3 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN3 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP4 S SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=157500u l=150000u
XN4 S SB VGND VNB sky130_fd_pr__nfet_01v8 w=142500u l=150000u
XP6 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN6 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* Keeper pull-down too strong: writing S = 1 (D = 0) fights
.subckt keeper_strong_down D G VGND VNB VPB VPWR Q
XP0 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=600000u l=150000u
XN0 DB D VGND VNB sky130_fd_pr__nfet_01v8 w=600000u l=150000u
XN2 S G DB VNB sky130_fd_pr__nfet_01v8 w=600000u l=150000u
XP3 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN3 SB S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP4 S SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=142500u l=150000u
XN4 S SB VGND VNB sky130_fd_pr__nfet_01v8 w=157500u l=150000u
XP6 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN6 Q S VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
