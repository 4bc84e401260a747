* fanload on-resistance: ${cellname}
* ------------------------------------------------------------------------
* drive_ron.sp  Output current at half supply per end vector
* ------------------------------------------------------------------------
${header}

* supplies and inputs
${sources}

* outputs held at half the supply
${holds}

Xdut ${ports} ${cellname}

.control
set num_threads=1
${points}
.endc
.end
