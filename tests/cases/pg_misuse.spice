* ------------------------------------------------------------------------
* pg_misuse.spice  Supply ports used against their kit names
* ------------------------------------------------------------------------

* The pull-up pfet sources from VGND
.subckt ground_on_pfet A VGND VNB VPB VPWR Y
XP0 Y A VGND VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XP1 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN1 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

* The pull-down nfet sits in the nwell
.subckt nwell_on_nfet A VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 Y A VGND VPB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
