#!/usr/bin/env bash
# Deliberate test bug: the pull-down of clkinvkapwr_1 is written with its
# length doubled (l = 0.30 um) and the cell is characterised again from that
# netlist, so its written tables are too slow on the falling output. signoff's
# arcs check simulates the kit's netlist and must find the difference.
set -euo pipefail

cell=sky130_fd_sc_hd__lpflow_clkinvkapwr_1
mkdir -p build/faults
awk -v cell="$cell" '
    $1 == ".subckt" && $2 == cell { inside = 1 }
    inside && $1 ~ /^X/ && $6 ~ /nfet/ { sub(/l=150000u/, "l=300000u") }
    inside { print }
    inside && $1 == ".ends" { inside = 0 }
' "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" > build/faults/pulldown_length.spice
grep -q "l=300000u" build/faults/pulldown_length.spice

.venv/bin/python -m fanload lib --cell "$cell" --netlist build/faults/pulldown_length.spice
