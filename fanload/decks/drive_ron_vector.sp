* vector ${i}: ${label}
${alters}
reset
op
let iout_${i} = i(${hold})
echo "iout_${i} = $$&iout_${i}"
${gates}
destroy all
