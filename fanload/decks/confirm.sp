* fanload confirm: ${cellname} at ${transition} ns and ${load} pF
* ------------------------------------------------------------------------
* confirm.sp  Arc and non-arc runs of one cell
* ------------------------------------------------------------------------
${header}

* supplies
${supplies}

* inputs, one level per phase
.param ramp=${ramp} tp=1n
.param ${levels}
${inputs}

Xdut ${ports} ${cellname}

* loads and weak sources
${loads}

.control
set num_threads=1
${runs}
.endc
.end
