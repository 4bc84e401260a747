* fanload gate waveform: ${cellname} ${arc} output ${edge} under ${side}, gate ${gate}
* ------------------------------------------------------------------------
* csm_gate.sp  Output-stage gate crossings under lumped loads
* ------------------------------------------------------------------------
${header}

* supplies and static inputs
${sources}

* switching input, full swing in ramp
.param ramp=${ramp} cload=1f
Vin ${input} 0 pwl(0 ${v_start} ${t_edge} ${v_start} '${t_edge}+ramp' ${v_end})

Xdut ${ports} ${cellname}
Cload ${output} 0 'cload'

.control
set num_threads=1
${points}
.endc
.end
