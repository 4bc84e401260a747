puts "fanload point ${index}"
report_dcalc -from ${instance}/${input} -to ${instance}/${output} -digits 6
report_checks -${in_edge}_from [get_ports ${in_port}] -${out_edge}_to [get_ports ${out_port}] -unconstrained -fields {slew} -digits 6
