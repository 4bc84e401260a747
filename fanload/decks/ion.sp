* fanload on-current per square
* ------------------------------------------------------------------------
* ion.sp  Drain current of one reference device per model
* ------------------------------------------------------------------------
${header}

* supply
vsupply vdd 0 ${vdd}

* reference devices, drain held at half the supply
${devices}

.control
set num_threads=1
op
${prints}
.endc
.end
