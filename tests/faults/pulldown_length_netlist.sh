#!/usr/bin/env bash
# Deliberate test bug: writes clkinvkapwr_1 with the length of its pull-down
# doubled (l = 0.30 um) to build/faults/pulldown_length.spice. The fault
# pulldown_length.sh characterises the cell from it; the drive tests read it.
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
