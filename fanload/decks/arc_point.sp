* point ${i}
alterparam ramp=${ramp}
alterparam cload=${cload}
reset
tran ${tstep} ${tstop} 0 ${tmax}
meas tran delay trig v(${input}) val=${v_in_mid} ${in_dir}=1 targ v(${output}) val=${v_out_mid} ${out_dir}=1
meas tran slew trig v(${output}) val=${v_first} ${out_dir}=1 targ v(${output}) val=${v_second} ${out_dir}=1
meas tran vbegin find v(${output}) at=${tfirst}
meas tran vend find v(${output}) at=${tlate}
${charges}
echo "delay_${i} = $$&delay"
echo "slew_${i} = $$&slew"
echo "vbegin_${i} = $$&vbegin"
echo "vend_${i} = $$&vend"
${charge_echoes}
