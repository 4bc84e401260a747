* fanload start state: ${cellname} ${arc} output ${edge} under ${side}
* ------------------------------------------------------------------------
* csm_op.sp  Operating point of the cell at the input's start and end levels
* ------------------------------------------------------------------------
${header}

* supplies and static inputs
${sources}

* switching input
Vin ${input} 0 ${v_start}

Xdut ${ports} ${cellname}

* stored state
${nodesets}

.control
set num_threads=1
${lines}
.endc
.end
