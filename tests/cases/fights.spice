* ------------------------------------------------------------------------
* fights.spice  One pull-up against one pull-down near the ratio of 2
* ------------------------------------------------------------------------

* With equal on-currents per square the nfet has 2 squares and the pfet
* 4.1 (above) or 3.9 (below), and the mirror for the stronger pull-down.

.subckt fight_up_above A B VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=615000u l=150000u
XN0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=300000u l=150000u
.ends

.subckt fight_up_below A B VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=585000u l=150000u
XN0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=300000u l=150000u
.ends

.subckt fight_down_above A B VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=300000u l=150000u
XN0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=615000u l=150000u
.ends

.subckt fight_down_below A B VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=300000u l=150000u
XN0 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=585000u l=150000u
.ends
