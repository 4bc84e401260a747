# ------------------------------------------------------------------------
# dcalc.tcl  Gate and wire delay of each instance on its SPEF net
# ------------------------------------------------------------------------

read_liberty {${liberty}}
read_verilog {${verilog}}
link_design ${design}
read_spef {${spef}}
report_parasitic_annotation -report_unannotated

# input transitions
${transitions}

# points
${points}
puts "fanload done"
