* fanload current table: ${cellname} ${partname} over ${moving}, ${arc} ${edge} under ${side}
* ------------------------------------------------------------------------
* csm_dc.sp  Channel currents of one component over its moving terminals
* ------------------------------------------------------------------------
${header}

* supplies and held gates
${sources}

* moving terminals
${terminals}

Xpart ${ports} ${partname}

.control
set num_threads=1
${points}
.endc
.end
