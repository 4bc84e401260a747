* ------------------------------------------------------------------------
* devices.spice  Devices with their bins inside
* ------------------------------------------------------------------------

.subckt sky130_fd_pr__nfet_01v8 d g s b
.param l=1 w=1 mult=1
msky130_fd_pr__nfet_01v8 d g s b sky130_fd_pr__nfet_01v8__model l={l} w={w}
+ mult={mult}
.model sky130_fd_pr__nfet_01v8__model.0 nmos
+ lmin=0.15 lmax=0.18 vth0={0.5+sw_vth0_nfet}
.model sky130_fd_pr__nfet_01v8__model.1 nmos
+ lmin=0.18 lmax=1.0 vth0={0.49+sw_vth0_nfet}
Dpar b d shared_junction area=1
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
msky130_fd_pr__nfet_g5v0d10v5 d g s b sky130_fd_pr__nfet_g5v0d10v5__model
.model sky130_fd_pr__nfet_g5v0d10v5__model.0 nmos
+ lmin=0.5 lmax=1.0
Dpar b d unused_junction area=1
.ends sky130_fd_pr__nfet_g5v0d10v5

* junction cards at the top level, one used by the nfet
.model shared_junction d
+ is=1e-15
.model unused_junction d
+ is=2e-15
