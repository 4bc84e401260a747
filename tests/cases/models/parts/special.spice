* ------------------------------------------------------------------------
* special.spice  Device built on another subcircuit
* ------------------------------------------------------------------------

.subckt sky130_fd_pr__special_nfet_01v8 d g s b
Xcore d g s b sky130_fd_pr__nfet_01v8 l=0.15 w=0.42
.ends sky130_fd_pr__special_nfet_01v8
