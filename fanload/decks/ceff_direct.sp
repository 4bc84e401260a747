* fanload pi load: ${cellname} ${arc} output ${edge} under ${side}
* ------------------------------------------------------------------------
* ceff_direct.sp  Near and far delay and slew into a pi load
* ------------------------------------------------------------------------
${header}

* supplies and static inputs
${sources}

* switching input, full swing in ramp
.param ramp=10p c1=1f rwire=1k c2=1f
Vin ${input} 0 pwl(0 ${v_start} ${t_edge} ${v_start} '${t_edge}+ramp' ${v_end})

Xdut ${ports} ${cellname}

* pi load: C1 at the pin, the wire, C2 at the far end
C1 ${output} 0 'c1'
${wire}
C2 far 0 'c2'

.control
set num_threads=1
${points}
.endc
.end
