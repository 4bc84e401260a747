puts "fanload point ${index}"
report_checks -${in_edge}_from [get_ports ${in_port}] -${out_edge}_to [get_ports ${out_port}] -unconstrained -fields {slew input_pins} -digits 6
