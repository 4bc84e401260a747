* point ${i}
alterparam ramp=${ramp}
alterparam cload=${cload}
reset
tran ${tstep} ${tstop} 0 ${tmax}
meas tran delay_${i} trig v(${input}) val=${v_in_mid} ${in_dir}=1 targ v(${output}) val=${v_out_mid} ${out_dir}=1
meas tran slew_${i} trig v(${output}) val=${v_first} ${out_dir}=1 targ v(${output}) val=${v_second} ${out_dir}=1
meas tran vbegin_${i} find v(${output}) at=${tfirst}
meas tran vend_${i} find v(${output}) at=${tlate}
${charges}
echo "delay_${i} = $$&delay_${i}"
echo "slew_${i} = $$&slew_${i}"
echo "vbegin_${i} = $$&vbegin_${i}"
echo "vend_${i} = $$&vend_${i}"
${charge_echoes}
