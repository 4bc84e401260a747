* fanload pin capacitance: ${cellname} pin ${input}
* ------------------------------------------------------------------------
* pincap.sp  Input charge over swing under each side vector
* ------------------------------------------------------------------------
${header}

* supplies and static inputs
${sources}

* switching input, full swing in ramp
.param ramp=10p v0=0 v1=0
Vin ${input} 0 pwl(0 'v0' ${t_edge} 'v0' '${t_edge}+ramp' 'v1')

Xdut ${ports} ${cellname}
${loads}

.control
set num_threads=1
${points}
.endc
.end
