# ------------------------------------------------------------------------
# path_sdf.tcl  Chain delays from Liberty and fanload's SDF, no SPEF
# ------------------------------------------------------------------------

read_liberty {${liberty}}
read_verilog {${verilog}}
link_design ${design}
read_sdf {${sdf}}
report_annotated_delay -cell -report_unannotated

# input transition and output load
${constraints}

# paths
${paths}
puts "fanload done"
