* fanload arc: ${cellname} ${arc} output ${edge} under ${side}
* ------------------------------------------------------------------------
* arc.sp  Delay, transition and supply charge of one arc edge
* ------------------------------------------------------------------------
${header}

* supplies and static inputs
${sources}

* switching input, full swing in ramp
.param ramp=10p cload=1f
Vin ${input} 0 pwl(0 ${v_start} ${t_edge} ${v_start} '${t_edge}+ramp' ${v_end})

Xdut ${ports} ${cellname}
Cload ${output} 0 'cload'

.control
set num_threads=1
${points}
.endc
.end
