* run ${i}: ${label}
* expected missing: ${missing}
alterparam tp=${tp}
${alters}
reset
tran ${tstep} ${tstop} 0 ${tmax}
meas tran vbegin_${i} find v(${output}) at=${tjudge}
meas tran vmin_${i} min v(${output}) from=${tjudge} to=${tlate}
meas tran vmax_${i} max v(${output}) from=${tjudge} to=${tlate}
meas tran vend_${i} find v(${output}) at=${tlate}
${crossing}
echo "vbegin_${i} = $$&vbegin_${i}"
echo "vmin_${i} = $$&vmin_${i}"
echo "vmax_${i} = $$&vmax_${i}"
echo "vend_${i} = $$&vend_${i}"
echo "${crossname}_${i} = $$&${crossname}_${i}"
destroy all
