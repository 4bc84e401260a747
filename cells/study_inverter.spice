* ------------------------------------------------------------------------
* study_inverter.spice  Inverter of the reference inverter study
* ------------------------------------------------------------------------
* Devices as in "Digital circuit practice: from the inverter to the ring
* oscillator", sections 1 to 3: input vao, output ra, supply vdd. The sources
* sit on the global ground 0, which ngspice never takes as a port, so it is
* not one.

.subckt study_inverter vdd vao ra
XMP ra vao vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
XMN ra vao 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
.ends
