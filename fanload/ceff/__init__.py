# ------------------------------------------------------------------------
# __init__.py  Effective capacitance of a pi load
# ------------------------------------------------------------------------

from .direct import direct, direct_run, read_direct
from .driver import Driver, Part, Structure, characterise, find_structure
from .grid import Grid, Outside
from .load import REVIEW_SHIELD, SHIELDS, STRONG_SHIELD, Load, Pi, parse_pi, sweep_loads
from .opensta import Apart, ReadCheck, apart, apart_note, opensta, table_load
from .report import point_json, point_report, rst, sweep_report, widest_apart
from .solve import Figures, Result, Waves, charge_match, effective, figures, slew_match, solve
from .sweep import (TIMING, Bound, Check, Outcome, Spec, View, class_bounds, corner_library, evaluate, judge,
                    liberty_view, pending_key, sample_edges, sample_specs, sources_digest, specs_for, sweep_specs,
                    unlisted_and_stale, worst, worst_pair)

__all__ = [
    "direct", "direct_run", "read_direct", "Driver", "Part", "Structure", "characterise", "find_structure", "Grid",
    "Outside", "REVIEW_SHIELD", "SHIELDS", "STRONG_SHIELD", "Load", "Pi", "parse_pi", "sweep_loads", "Apart",
    "ReadCheck", "apart", "apart_note", "opensta", "table_load", "point_json", "point_report", "rst", "sweep_report",
    "widest_apart", "Figures", "Result", "Waves", "charge_match", "effective", "figures", "slew_match", "solve",
    "TIMING", "Bound", "Check", "Outcome", "Spec", "View", "class_bounds", "corner_library", "evaluate", "judge",
    "liberty_view", "pending_key", "sample_edges", "sample_specs", "sources_digest", "specs_for", "sweep_specs",
    "unlisted_and_stale", "worst", "worst_pair",
]
