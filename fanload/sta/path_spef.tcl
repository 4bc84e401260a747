# ------------------------------------------------------------------------
# path_spef.tcl  Chain delays from Liberty and SPEF, no SDF
# ------------------------------------------------------------------------

read_liberty {${liberty}}
read_verilog {${verilog}}
link_design ${design}
read_spef {${spef}}
report_parasitic_annotation -report_unannotated

# input transition and output load
${constraints}

# paths
${paths}
puts "fanload done"
