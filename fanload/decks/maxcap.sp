* fanload max_capacitance: ${cellname} ${arc} output ${edge} under ${side}
* ------------------------------------------------------------------------
* maxcap.sp  Bisection on load for the transition limit
* ------------------------------------------------------------------------
${header}

* supplies and static inputs
${sources}

* switching input, full swing in ramp
.param ramp=${ramp} cload=1f
Vin ${input} 0 pwl(0 ${v_start} ${t_edge} ${v_start} '${t_edge}+ramp' ${v_end})

Xdut ${ports} ${cellname}
Cload ${output} 0 'cload'

.control
set num_threads=1
let low = ${low}
let high = ${high}
let step = 0
while step < ${iterations}
  let load = (low + high) / 2
  let tstop = ${t_settle} + ${tau_per_farad} * load
  let tmax = tstop / 2000
  alterparam cload = $$&load
  reset
  tran $$&tmax $$&tstop 0 $$&tmax
  meas tran slew trig v(${output}) val=${v_first} ${out_dir}=1 targ v(${output}) val=${v_second} ${out_dir}=1
  echo "slew_$$&step = $$&slew"
  echo "load_$$&step = $$&load"
  if slew > ${limit}
    let high = load
  else
    let low = load
  end
  set here = $$curplot
  setplot const
  unlet slew
  setplot $$here
  let step = step + 1
end
echo "low = $$&low"
echo "high = $$&high"
.endc
.end
