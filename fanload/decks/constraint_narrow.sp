* fanload constraint: ${cellname} ${label}
* ------------------------------------------------------------------------
* constraint_narrow.sp  Bisection of one constraint inside a predicted bracket
* ------------------------------------------------------------------------
${header}

* supplies, static inputs and stored value
${sources}

* enable and data, placed by the offset under search
.param offset=${far}
${stimulus}

Xdut ${ports} ${cellname}
Cload ${output} 0 ${cload}

* The far run comes first and sets the reference delay, as in a full bisection; the two bracket ends follow,
* and a bracket that does not hold the constraint stops the deck after its low end.
.control
set num_threads=1
let low = ${low}
let high = ${high}
let reference = ${never}
let arrival = ${never}
let top_good = 0
let run = 0
while run < ${runs}
  if run eq 0
    let offset = ${far}
  else
    if run eq 1
      let offset = high
    else
      if run eq 2
        let offset = low
      else
        let offset = (low + high) / 2
      end
    end
  end
${measure}
  if run eq 1
    let top_good = good
  end
  if run eq 2
    if (top_good eq 0) | (good eq 1)
      break
    end
  end
  if run gt 2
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
