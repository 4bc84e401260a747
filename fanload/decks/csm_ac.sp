* fanload capacitance matrix: ${cellname} ${partname} over ${moving}, ${arc} ${edge} under ${side}
* ------------------------------------------------------------------------
* csm_ac.sp  Capacitance matrix of one component over a bias grid
* ------------------------------------------------------------------------
${header}

* supplies and held gates
${sources}

* moving terminals, each excited alone in AC
${terminals}

Xpart ${ports} ${partname}

.control
set num_threads=1
${points}
.endc
.end
