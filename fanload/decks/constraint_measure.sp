  alterparam offset = $$&offset
  reset
  tran ${tstep} ${tstop} 0 ${tmax}
  let delay = ${never}
  let arrive = ${never}
  let late = ${never}
  let top = ${never}
  let bottom = ${never}
  meas tran delay trig v(${trigger}) val=${v_mid} ${trigger_edge}=1 targ v(${output}) val=${v_mid} ${output_edge}=LAST
  meas tran arrive trig v(${trigger}) val=${v_mid} ${trigger_edge}=1 targ v(${output}) val=${v_far} ${output_edge}=LAST
  meas tran late find v(${output}) at=${t_late}
  meas tran top max v(${output}) from=0 to=${t_late}
  meas tran bottom min v(${output}) from=0 to=${t_late}
  if run eq 0
    let reference = delay
    let arrival = arrive
  end
  let good = ${judge}
  echo "offset_$$&run = $$&offset"
  echo "delay_$$&run = $$&delay"
  echo "arrive_$$&run = $$&arrive"
  echo "late_$$&run = $$&late"
  echo "top_$$&run = $$&top"
  echo "bottom_$$&run = $$&bottom"
  echo "pass_$$&run = $$&good"
