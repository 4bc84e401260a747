* state ${i}
${alters}
reset
op
${currents}
