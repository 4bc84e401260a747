# ------------------------------------------------------------------------
# switch_inputs.py  Supply names and on-currents for switch-level tests
# ------------------------------------------------------------------------

from pathlib import Path

from fanload import netlist
from fanload.discover import discover

CASES = Path(__file__).parent / "cases"

# Names of the kit's voltage_map
VOLTAGES = {"VSS", "KAPWR", "LOWLVPWR", "VGND", "VNB", "VPB", "VPWR", "VPWRIN"}

# Rounded tt figures of on_current_per_square, A per square
KIT_ION = {
    "sky130_fd_pr__nfet_01v8":         59e-6,
    "sky130_fd_pr__special_nfet_01v8": 69e-6,
    "sky130_fd_pr__pfet_01v8_hvt":     16.5e-6,
}
EQUAL_ION = {"sky130_fd_pr__nfet_01v8": 1e-4, "sky130_fd_pr__pfet_01v8_hvt": 1e-4}


def kit_view(name):
    """View of a kit cell at the rounded on-currents, with no ngspice run."""
    return discover(netlist.read_cell(name), VOLTAGES, KIT_ION)
