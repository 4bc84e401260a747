#!/usr/bin/env bash
# Deliberate test bug: the pull-down of clkinvkapwr_1 is written with its
# length doubled (l = 0.30 um) and the cell is characterised again from that
# netlist, so its written tables are too slow on the falling output. signoff's
# arcs check simulates the kit's netlist and must find the difference.
set -euo pipefail

bash tests/faults/pulldown_length_netlist.sh
.venv/bin/python -m fanload lib --cell sky130_fd_sc_hd__lpflow_clkinvkapwr_1 --netlist build/faults/pulldown_length.spice
