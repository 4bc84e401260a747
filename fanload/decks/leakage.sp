* fanload leakage: ${cellname}
* ------------------------------------------------------------------------
* leakage.sp  Supply currents per input state
* ------------------------------------------------------------------------
${header}
.option gmin=1e-15

* supplies and inputs
${sources}

Xdut ${ports} ${cellname}

.control
set num_threads=1
${points}
.endc
.end
