* fanload current table: ${cellname} stage of ${output}, gate ${gate}, ${arc} ${edge} under ${side}
* ------------------------------------------------------------------------
* csm_dc.sp  Output-stage current over gate and output voltage
* ------------------------------------------------------------------------
${header}

* supplies and static gates
${sources}

* swept gate and output
Vgate gate 0 0
Vout  out  0 0

Xstage ${ports} ${stagename}

.control
set num_threads=1
${points}
.endc
.end
