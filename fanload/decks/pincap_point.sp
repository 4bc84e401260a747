* point ${i}
${alters}
alterparam ramp=${ramp}
alterparam v0=${v0}
alterparam v1=${v1}
reset
tran ${tstep} ${tstop} 0 ${tmax}
meas tran charge_${i} integ i(Vin) from=0 to=${tstop}
echo "charge_${i} = $$&charge_${i}"
