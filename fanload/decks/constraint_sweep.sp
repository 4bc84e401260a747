* fanload constraint sweep: ${cellname} ${label}
* ------------------------------------------------------------------------
* constraint_sweep.sp  Fixed offsets around a bisected constraint
* ------------------------------------------------------------------------
${header}

* supplies, static inputs and stored value
${sources}

* enable and data, placed by the offset of each run
.param offset=${high}
${stimulus}

Xdut ${ports} ${cellname}
Cload ${output} 0 ${cload}

.control
set num_threads=1
let reference = ${never}
let arrival = ${never}
let run = 0
while run < ${runs}
  if run eq 0
    let offset = ${high}
  else
    let offset = ${first} + (run - 1) * ${spacing}
  end
${measure}
  let run = run + 1
end
.endc
.end
