* fanload ring: ${count} stages of ${cellname}, wire ${wire} fF and load ${load} fF per net
* ------------------------------------------------------------------------
* ring.sp  Period and supply charge of a ring of one cell
* ------------------------------------------------------------------------
${header}

* supplies
${sources}

* stages, each driving the next, with the wire and load of every net
${stages}

* alternating start, one stage out of step
.ic ${initial}

.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
${measurements}
.endc
.end
