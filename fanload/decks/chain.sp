* fanload chain: ${chain}, wires ${wires}, input ${in_edge} at ${transition} ns
* ------------------------------------------------------------------------
* chain.sp  Stage, wire and path delays of an open chain
* ------------------------------------------------------------------------
${header}

* supplies and side-input ties
${sources}
Vtie0    tie0     0 0
Vtie1    tie1     0 ${vdd}

* input ramp, full swing in ${ramp} s
Vin      in       0 pwl(0 ${v_start} ${t_edge} ${v_start} ${t_end} ${v_end})

* stages, each output net with its wire, and the load of the last net
${stages}

.control
set num_threads=1
tran ${tstep} ${tstop} 0 ${tmax}
${measurements}
.endc
.end
