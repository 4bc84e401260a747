* fanload constraint: ${cellname} ${label}
* ------------------------------------------------------------------------
* constraint.sp  Bisection of one setup, hold or pulse width
* ------------------------------------------------------------------------
${header}

* supplies, static inputs and stored value
${sources}

* enable and data, placed by the offset under search
.param offset=${high}
${stimulus}

Xdut ${ports} ${cellname}
Cload ${output} 0 ${cload}

.control
set num_threads=1
let low = ${low}
let high = ${high}
let reference = ${never}
let arrival = ${never}
let run = 0
while run < ${runs}
  if run eq 0
    let offset = high
  else
    if run eq 1
      let offset = low
    else
      let offset = (low + high) / 2
    end
  end
${measure}
  if run gt 1
    if good
      let high = offset
    else
      let low = offset
    end
  end
  let run = run + 1
end
.endc
.end
