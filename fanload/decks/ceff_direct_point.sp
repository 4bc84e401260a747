* point ${i}
alterparam ramp=${ramp}
alterparam c1=${c1}
alterparam rwire=${rwire}
alterparam c2=${c2}
reset
tran ${tstep} ${tstop} 0 ${tmax}
meas tran dnear_${i} trig v(${input}) val=${v_in_mid} ${in_dir}=1 targ v(${output}) val=${v_out_mid} ${out_dir}=1
meas tran snear_${i} trig v(${output}) val=${v_first} ${out_dir}=1 targ v(${output}) val=${v_second} ${out_dir}=1
meas tran dfar_${i} trig v(${input}) val=${v_in_mid} ${in_dir}=1 targ v(far) val=${v_out_mid} ${out_dir}=1
meas tran sfar_${i} trig v(far) val=${v_first} ${out_dir}=1 targ v(far) val=${v_second} ${out_dir}=1
meas tran farmid_${i} find v(far) when v(${output})=${v_out_mid} ${out_dir}=1
meas tran farlow_${i} find v(far) when v(${output})=${v_first} ${out_dir}=1
meas tran farhigh_${i} find v(far) when v(${output})=${v_second} ${out_dir}=1
meas tran vbegin_${i} find v(far) at=${tfirst}
meas tran vend_${i} find v(far) at=${tlate}
echo "dnear_${i} = $$&dnear_${i}"
echo "snear_${i} = $$&snear_${i}"
echo "dfar_${i} = $$&dfar_${i}"
echo "sfar_${i} = $$&sfar_${i}"
echo "farmid_${i} = $$&farmid_${i}"
echo "farlow_${i} = $$&farlow_${i}"
echo "farhigh_${i} = $$&farhigh_${i}"
echo "vbegin_${i} = $$&vbegin_${i}"
echo "vend_${i} = $$&vend_${i}"
destroy all
