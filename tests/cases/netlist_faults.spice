* ------------------------------------------------------------------------
* netlist_faults.spice  Netlists the reader or the switch model rejects
* ------------------------------------------------------------------------

.subckt bad_value A VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=15O000u
.ends

.subckt bad_element A VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
R0 Y VGND 1k
.ends

.subckt bad_terminals A VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 Y A VGND sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends

.subckt bad_model A VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XR0 Y VGND sky130_fd_pr__res_generic_po w=330000u l=1.5e+06u
.ends

.subckt no_ends A VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u

* The output nfets sink into n1, which reaches VGND through no device.
.subckt cut_pulldown A VGND VNB VPB VPWR Y
XP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
XN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
XN1 n1 A Y VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
