* load ${i}
alterparam cload=${cload}
reset
tran ${tstep} ${tstop} 0 ${tmax}
let gate_${i} = ${probe}
meas tran kick_${i} ${extreme} gate_${i}
let near_${i} = kick_${i} ${inward} ${near}
meas tran kin_${i} when gate_${i}=$$&near_${i} ${back}=1
meas tran kout_${i} when gate_${i}=$$&near_${i} ${direction}=1
${crossings}
meas tran vend_${i} find gate_${i} at=${tlate}
echo "kick_${i} = $$&kick_${i}"
echo "kin_${i} = $$&kin_${i}"
echo "kout_${i} = $$&kout_${i}"
${echoes}
echo "vend_${i} = $$&vend_${i}"
destroy all
