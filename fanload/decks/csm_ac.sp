* fanload stage capacitance: ${cellname} stage of ${output}, gate ${gate}, ${arc} ${edge} under ${side}
* ------------------------------------------------------------------------
* csm_ac.sp  Output and gate-to-output capacitance over a bias grid
* ------------------------------------------------------------------------
${header}

* supplies and static gates
${sources}

* biased gate and output, each driven alone in AC
Vgate gate 0 0 ac 0
Vout  out  0 0 ac 0

Xstage ${ports} ${stagename}

.control
set num_threads=1
${points}
.endc
.end
