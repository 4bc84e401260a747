# ------------------------------------------------------------------------
# report.py  Text, JSON and reStructuredText of Ceff results
# ------------------------------------------------------------------------

from __future__ import annotations

import math

from .. import drive, interp, kit, sta
from ..model import FanloadError
from .driver import BIAS_POINTS, GRID_POINTS, PAST_RAIL
from .load import REVIEW_SHIELD, STRONG_SHIELD, SWEEP_SHARES, SWEEP_TOTALS, SWEEP_WIRES
from .opensta import Apart, ReadCheck, apart, apart_note, sta_checks, unsolved_text
from .solve import RTOL, Result
from .sweep import (BOUND_PCT, BOUND_PS, CEFF_BOUND_FF, CEFF_BOUND_PCT, CLASSES, FIGURES, PENDING_PREFIX, Check,
                    Outcome, Timing, ceff_allowed, error_text, left_out, pending_key, sources_digest, worst, worst_pair)

HISTOGRAM_EDGES = (-10.0, -5.0, -4.0, -3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 10.0)   # % of the direct figure
HISTOGRAM_FIGURES = ("near delay", "near slew", "far delay", "far slew", "Ceff", "view delay", "view slew")


def errors_of(outcome: Outcome) -> dict[str, tuple[float, float]]:
    """Value and direct figure of every reported figure of one point the model solved."""
    model, direct_figures, view = outcome.model.figures, outcome.direct, outcome.view
    found = {name.replace("_", " "): (getattr(model, name), getattr(direct_figures, name)) for name in FIGURES}
    found["Ceff"] = (model.ceff, direct_figures.ceff)
    found["view delay"] = (view.delay, direct_figures.near_delay)
    found["view slew"] = (view.slew, direct_figures.near_slew)
    return found


def histogram_bin(percent: float) -> int:
    """Bin of an error in % of the direct figure; an edge value falls in the bin above it."""
    return sum(1 for edge in HISTOGRAM_EDGES if percent >= edge)


def bin_labels() -> list[str]:
    edges = HISTOGRAM_EDGES
    labels = [f"below {edges[0]:g} %"]
    labels += [f"{low:g} to {high:g} %" for low, high in zip(edges, edges[1:])]
    return labels + [f"{edges[-1]:g} % and above"]


def histogram(outcomes: list[Outcome]) -> list[list[str]]:
    """Counts of points by error bin and figure, with a last row for points the model did not solve."""
    counts = {name: [0] * (len(HISTOGRAM_EDGES) + 1) for name in HISTOGRAM_FIGURES}
    failed = sum(1 for outcome in outcomes if outcome.model.failure)
    for outcome in outcomes:
        if outcome.model.failure:
            continue
        for name, (value, reference) in errors_of(outcome).items():
            counts[name][histogram_bin((value - reference) / abs(reference) * 100)] += 1
    rows = [[label] + [str(counts[name][k]) for name in HISTOGRAM_FIGURES] for k, label in enumerate(bin_labels())]
    return rows + [["no model figure"] + [str(failed)] * len(HISTOGRAM_FIGURES)]


GATED = ("near delay", "near slew", "far delay", "far slew", "Ceff", "view delay")


def class_rows(outcomes: list[Outcome]) -> list[list[str]]:
    """Per class and figure: points within the bound, the worst error, its share of the bound and its point."""
    rows = []
    for name in CLASSES:
        members = [outcome for outcome in outcomes if outcome.cls == name]
        if not members:
            continue
        solved = [outcome for outcome in members if not outcome.model.failure]
        for k, figure in enumerate(GATED):
            if not solved:
                rows.append([name, figure, f"0 of {len(members)}", "-", "-", "no point solved"])
                continue
            picked = [(outcome.checks[k], outcome) for outcome in solved]
            check, outcome = worst_pair(picked)
            within = sum(1 for candidate, _ in picked if candidate.ok)
            rows.append([name, figure, f"{within} of {len(members)}", error_text(check), f"{check.ratio:.2f}",
                         outcome.where])
    return rows


def shield_rows(outcomes: list[Outcome], shield) -> list[list[str]]:
    """The points of one shield: delay and Ceff under the model, its Liberty view, the table at C1 + C2, OpenSTA
    and ngspice."""
    rows = []
    for outcome in outcomes:
        if outcome.load.pi != shield:
            continue
        lumped = interp.lookup(outcome.spec.delay, outcome.load.transition, outcome.load.pi.total * 1e-3)
        model, found = outcome.model.figures, outcome.opensta
        row = [outcome.spec.label, f"{outcome.load.transition:g}",
               f"{outcome.direct.near_delay * 1e3:.1f}",
               "failed" if model is None else f"{model.near_delay * 1e3:.1f}",
               "-" if outcome.view is None else f"{outcome.view.delay * 1e3:.1f}", f"{lumped * 1e3:.1f}"]
        if found is not None:
            row.append(f"{found.near_delay * 1e3:.1f}")
        row += [f"{outcome.direct.ceff:.2f}", "failed" if model is None else f"{model.ceff:.2f}"]
        if found is not None:
            row.append(f"{found.ceff:.2f}")
        rows.append(row + ["yes" if outcome.ok else "no"])
    return rows


def shield_header(outcomes: list[Outcome]) -> list[str]:
    header = ["arc edge", "transition ns", "ngspice delay ps", "model delay ps", "view delay ps",
              "table at C1 + C2 ps"]
    with_sta = any(outcome.opensta is not None for outcome in outcomes)
    header += ["OpenSTA delay ps"] if with_sta else []
    header += ["ngspice Ceff fF", "model Ceff fF"]
    header += ["OpenSTA Ceff fF"] if with_sta else []
    return header + ["within bound"]


FAULT_CASE = ("sky130_fd_sc_hd__lpflow_inputiso1p_1", "A", "X")


def shield_case_rows(outcomes: list[Outcome]) -> list[list[str]]:
    """The strong shield on inputiso1p_1 A->X at the first transition: every figure of all four."""
    picked = [outcome for outcome in outcomes
              if outcome.load.pi == STRONG_SHIELD and outcome.opensta is not None
              and (outcome.spec.target.name, outcome.spec.edge.input, outcome.spec.edge.pin) == FAULT_CASE]
    if not picked:
        return []
    first = min(outcome.load.transition for outcome in picked)
    rows = []
    for outcome in sorted((outcome for outcome in picked if outcome.load.transition == first),
                          key=lambda outcome: outcome.spec.edge.out_edge, reverse=True):
        model, view, found, measured = outcome.model.figures, outcome.view, outcome.opensta, outcome.direct
        for name in FIGURES + ("ceff",):
            scale, digits, unit = (1.0, 2, "fF") if name == "ceff" else (1e3, 1, "ps")
            label = "Ceff" if name == "ceff" else name.replace("_", " ")
            view_value = None if view is None else {"near_delay": view.delay, "near_slew": view.slew}.get(name)
            rows.append([f"{outcome.spec.edge.out_edge}", f"{label} {unit}",
                         "failed" if model is None else f"{getattr(model, name) * scale:.{digits}f}",
                         "-" if view_value is None else f"{view_value * scale:.{digits}f}",
                         f"{getattr(found, name) * scale:.{digits}f}",
                         f"{getattr(measured, name) * scale:.{digits}f}"])
    return rows


SHIELD_CASE_HEADER = ["output edge", "figure", "model", "Liberty view", "OpenSTA", "ngspice"]
STA_FIGURES = ("near delay", "near slew", "far delay", "far slew", "Ceff")


def sta_class_rows(outcomes: list[Outcome]) -> list[list[str]]:
    """Per class and figure, the worst error of the model, its Liberty view and OpenSTA on the points that the
    model solved, with OpenSTA's count within the bound."""
    rows = []
    for name in CLASSES:
        members = [outcome for outcome in outcomes if outcome.cls == name and not outcome.model.failure
                   and outcome.opensta is not None]
        if not members:
            continue
        for k, figure in enumerate(STA_FIGURES):
            model_worst = worst([outcome.checks[k] for outcome in members])
            sta_picked = [sta_checks(outcome)[k] for outcome in members]
            sta_worst = worst(sta_picked)
            view_text = "-"
            if figure in ("near delay", "near slew"):
                view_worst = worst([view_check(outcome, figure) for outcome in members])
                view_text = error_text(view_worst)
            rows.append([name, figure, error_text(model_worst), view_text, error_text(sta_worst),
                         f"{sum(1 for check in sta_picked if check.ok)} of {len(members)}"])
    return rows


STA_CLASS_HEADER = ["class", "figure", "model worst", "Liberty view worst", "OpenSTA worst", "OpenSTA within bound"]


def view_check(outcome: Outcome, figure: str) -> Check:
    """The Liberty view's near delay or near slew against the direct run under the class bound."""
    value, reference = ((outcome.view.delay, outcome.direct.near_delay) if figure == "near delay"
                        else (outcome.view.slew, outcome.direct.near_slew))
    return Check(f"view {figure.split()[-1]}", value, reference, outcome.bound.allowed(reference), "ns")


def widest_apart(found: list[tuple[Apart, object]]) -> tuple[Apart, object]:
    """The pair whose OpenSTA and Liberty view figures lie furthest apart; the first where two are equally far."""
    if not found:
        raise FanloadError("no points apart to pick the widest of")
    widest = found[0]
    for pair in found[1:]:
        if abs(pair[0].opensta - pair[0].view) > abs(widest[0].opensta - widest[0].view):
            widest = pair
    return widest


def apart_rows(outcomes: list[Outcome]) -> list[list[str]]:
    """Per class and near figure: points where OpenSTA and the Liberty view differ past the bound, which of the
    two is nearer ngspice, and the widest difference."""
    rows = []
    for name in CLASSES:
        members = [outcome for outcome in outcomes if outcome.cls == name and outcome.opensta is not None
                   and outcome.view is not None]
        if not members:
            continue
        for figure in ("near delay", "near slew"):
            found = [(item, outcome) for outcome in members for item in apart(outcome) if item.figure == figure]
            if not found:
                rows.append([name, figure, f"0 of {len(members)}", "0", "0", "-", "-"])
                continue
            widest, owner = widest_apart(found)
            rows.append([name, figure, f"{len(found)} of {len(members)}",
                         str(sum(1 for item, _ in found if item.nearer == "the Liberty view")),
                         str(sum(1 for item, _ in found if item.nearer == "OpenSTA")),
                         f"{(widest.opensta - widest.view) * 1e3:+.2f} ps", owner.where])
    return rows


APART_HEADER = ["class", "figure", "points apart", "view nearer", "OpenSTA nearer", "widest, OpenSTA less view",
                "point"]


CLASS_HEADER     = ["class", "figure", "within bound", "worst error", "of bound", "point"]
HISTOGRAM_HEADER = ["error"] + list(HISTOGRAM_FIGURES)


def point_rows(outcome: Outcome) -> list[list[str]]:
    """One point's figures: model, Liberty view, OpenSTA where it ran, ngspice and the errors."""
    model, view, measured = outcome.model.figures, outcome.view, outcome.direct
    found = outcome.opensta
    checks = {check.figure: check for check in outcome.checks}

    def value(figures, name: str, scale: float, digits: int) -> str:
        return "failed" if figures is None else f"{getattr(figures, name) * scale:.{digits}f}"

    def with_sta(row: list[str], sta_value: str, sta_error: str) -> list[str]:
        if found is None:
            return row
        return row[:3] + [sta_value] + row[3:6] + [sta_error] + row[6:]

    rows = []
    for name in FIGURES:
        label = name.replace("_", " ")
        check = checks.get(label)
        view_value = None if view is None else {"near_delay": view.delay, "near_slew": view.slew}.get(name)
        view_error = "-" if view_value is None else f"{(view_value - getattr(measured, name)) * 1e3:+.2f}"
        row = [f"{label} ps", value(model, name, 1e3, 2),
               "-" if view_value is None else f"{view_value * 1e3:.2f}", value(measured, name, 1e3, 2),
               "-" if check is None else f"{check.error * 1e3:+.2f}", view_error,
               f"{outcome.bound.allowed(getattr(measured, name)) * 1e3:.2f}"]
        sta_error = "" if found is None else f"{(getattr(found, name) - getattr(measured, name)) * 1e3:+.2f}"
        rows.append(with_sta(row, value(found, name, 1e3, 2), sta_error))
    check = checks.get("Ceff")
    row = ["Ceff fF", value(model, "ceff", 1, 3), "-", value(measured, "ceff", 1, 3),
           "-" if check is None else f"{check.error:+.3f}", "-", f"{ceff_allowed(measured.ceff):.3f}"]
    rows.append(with_sta(row, value(found, "ceff", 1, 3),
                         "" if found is None else f"{found.ceff - measured.ceff:+.3f}"))
    row = ["Ceff2080 fF", value(model, "ceff2080", 1, 3), "-", value(measured, "ceff2080", 1, 3),
           "-" if model is None else f"{model.ceff2080 - measured.ceff2080:+.3f}", "-", "-"]
    rows.append(with_sta(row, "-", "-"))
    return rows


POINT_HEADER = ["figure", "model", "Liberty view", "ngspice", "model error", "view error", "bound"]
POINT_STA_HEADER = ["figure", "model", "Liberty view", "OpenSTA", "ngspice", "model error", "view error",
                    "OpenSTA error", "bound"]


def misses(outcome: Outcome) -> list[str]:
    if outcome.model.failure:
        return [f"miss: the model gave no figures: {outcome.model.failure}"]
    lines = []
    for check in outcome.checks:
        if not check.ok:
            scale, unit = (1e3, "ps") if check.unit == "ns" else (1.0, "fF")
            lines.append(f"miss: {check.figure} is {check.error * scale:+.2f} {unit} from ngspice "
                         f"({check.value * scale:.2f} against {check.direct * scale:.2f}), past its bound of "
                         f"{check.allowed * scale:.2f} {unit}")
    return lines


def structure_text(outcome: Outcome) -> str:
    structure = outcome.spec.structure
    return f"state nets {', '.join(structure.states)}; tables {structure.text}"


def point_report(outcome: Outcome, left: bool = False) -> str:
    from ..report import columns

    spec = outcome.spec
    side = " ".join(f"{n}={v}" for n, v in spec.edge.side) or "none"
    lines = [f"{spec.target.name} {spec.edge.input}->{spec.edge.pin} {spec.edge.out_edge} under {side}, "
             f"{outcome.load.transition:g} ns into {outcome.load.pi.text} at {spec.target.corner.name}",
             structure_text(outcome)]
    if left:
        lines.append(f"note: this arc edge is left out of the Ceff results; {pending_key(spec)} stands in "
                     f"signoff/pending")
    lines += columns(POINT_HEADER if outcome.opensta is None else POINT_STA_HEADER, point_rows(outcome))
    lines += misses(outcome) or ["every gated figure within its bound"]
    if outcome.opensta is not None:
        near, resistance, far = outcome.opensta.pi
        lines.append(f"OpenSTA (not gated) reduced the net to {near:.3f} fF near, {resistance:.3f} kohm and "
                     f"{far:.3f} fF far, with Ceff {outcome.opensta.ceff:.3f} fF")
        lines += [apart_note(outcome, item) for item in apart(outcome)]
    return "\n".join(lines)


def point_json(outcome: Outcome) -> dict:
    def figures_json(result: Result) -> dict:
        if result.failure:
            return {"failure": result.failure}
        figures = result.figures
        return {"near_delay_ns": figures.near_delay, "near_slew_ns": figures.near_slew,
                "far_delay_ns": figures.far_delay, "far_slew_ns": figures.far_slew,
                "ceff_ff": figures.ceff, "ceff2080_ff": figures.ceff2080}

    spec, measured = outcome.spec, outcome.direct
    structure = spec.structure
    return {"cell": spec.target.name, "corner": spec.target.corner.name, "arc": f"{spec.edge.input}->{spec.edge.pin}",
            "output_edge": spec.edge.out_edge, "side": dict(spec.edge.side), "transition_ns": outcome.load.transition,
            "pi": {"c1_ff": outcome.load.pi.c1, "r_kohm": outcome.load.pi.r, "c2_ff": outcome.load.pi.c2},
            "state_nets": list(structure.states),
            "tables": [{"component": part.name, "terminals": list(part.moving), "dimension": part.dimension}
                       for part in structure.parts],
            "model": figures_json(outcome.model), "solve_cpu_s": outcome.model.seconds,
            "liberty_view": None if outcome.view is None else {"delay_ns": outcome.view.delay,
                                                                "slew_ns": outcome.view.slew},
            "ngspice": {"near_delay_ns": measured.near_delay, "near_slew_ns": measured.near_slew,
                        "far_delay_ns": measured.far_delay, "far_slew_ns": measured.far_slew,
                        "ceff_ff": measured.ceff, "ceff2080_ff": measured.ceff2080},
            "opensta": None if outcome.opensta is None else opensta_json(outcome.opensta),
            "opensta_apart": [apart_note(outcome, item).removeprefix("note: ") for item in apart(outcome)],
            "ok": outcome.ok,
            "checks": [{"figure": check.figure, "error": check.error, "allowed": check.allowed, "unit": check.unit,
                        "ok": check.ok} for check in outcome.checks]}


def opensta_json(found: sta.Figures) -> dict:
    near, resistance, far = found.pi
    return {"near_delay_ns": found.near_delay, "near_slew_ns": found.near_slew, "far_delay_ns": found.far_delay,
            "far_slew_ns": found.far_slew, "ceff_ff": found.ceff, "table_slew_ns": found.table_slew,
            "reduced_pi": {"near_ff": near, "r_kohm": resistance, "far_ff": far}}


def left_out_rows(outcomes: list[Outcome]) -> list[list[str]]:
    """Per left-out arc edge: points past the bound and the worst of them, or the first that the model failed."""
    rows = []
    for key, items in left_out(outcomes).items():
        failed = [item for item in items if item.model.failure]
        judged = [(worst(item.checks), item) for item in items if not item.model.failure]
        if judged:
            check, owner = worst_pair(judged)
            worst_text = [check.figure, error_text(check), f"{check.ratio:.2f}",
                          f"{owner.load.transition:g} ns, {owner.load.pi.text}"]
        else:
            worst_text = ["-", "-", "-", "-"]
        note = f"{len(failed)} without model figures, first at {failed[0].load.transition:g} ns into " \
               f"{failed[0].load.pi.text}: {failed[0].model.failure.split(': ', 1)[-1]}" if failed else "-"
        rows.append([key.removeprefix(PENDING_PREFIX), str(len(items))] + worst_text + [note])
    return rows


LEFT_HEADER = ["arc edge", "points past the bound", "figure", "worst error", "of bound", "point", "model failed"]


def read_text(read: ReadCheck) -> str:
    return (f"OpenSTA read {read.sessions} Verilog netlists and {read.sessions} SPEF files ({read.instances} "
            f"instances, {read.nets} nets) in {read.sessions} sessions with no error or warning and no unannotated "
            f"driver")


TRANSITION_HEADER = ["class", "transition ns", "points", "within every bound", "worst figure", "of bound", "point"]


def transition_rows(outcomes: list[Outcome]) -> list[list[str]]:
    """Per class and input transition: points within every bound and the gated figure furthest past it."""
    rows = []
    for name in CLASSES:
        members = [outcome for outcome in outcomes if outcome.cls == name]
        for transition in sorted({outcome.load.transition for outcome in members}):
            group = [outcome for outcome in members if outcome.load.transition == transition]
            solved = [(worst(outcome.checks), outcome) for outcome in group if not outcome.model.failure]
            row = [name, f"{transition:g}", str(len(group)), str(sum(1 for outcome in group if outcome.ok))]
            if solved:
                check, owner = worst_pair(solved)
                row += [f"{check.figure} {error_text(check)}", f"{check.ratio:.2f}", owner.where]
            else:
                row += ["-", "-", "no point solved"]
            rows.append(row)
    return rows


STRUCTURE_HEADER = ["arc edge", "state nets", "tables", "table decks", "simulated", "seconds"]


def structure_rows(outcomes: list[Outcome]) -> list[list[str]]:
    """Per arc edge: its state nets, each component's table terminals, and the table decks with their time."""
    rows, seen = [], set()
    for outcome in outcomes:
        spec = outcome.spec
        key = pending_key(spec)
        if key in seen:
            continue
        seen.add(key)
        structure = spec.structure
        tables = "; ".join(f"{part.dimension}-D over {', '.join(part.moving)}" for part in structure.parts)
        decks = 1 + 2 * len(structure.parts)
        simulated, seconds = spec.table_time if spec.table_time else (0, 0.0)
        rows.append([spec.label, ", ".join(structure.states), tables, str(decks), str(simulated),
                     f"{seconds:.1f}" if simulated else "-"])
    return rows


def timing_lines(timing: Timing, cores: int) -> list[str]:
    """Solve time per point beside the direct run's time per point, from the same run."""
    lines = []
    for name in CLASSES:
        points = timing.solve_points.get(name, 0)
        if points:
            lines.append(f"{name}: {points} solves, {timing.solve_cpu[name] / points:.3f} s of CPU per point")
    if timing.points:
        lines.append(f"all solves: {timing.solve_wall:.1f} s of wall time on {timing.workers} workers, "
                     f"{timing.solve_wall * timing.workers / timing.points:.3f} worker-seconds per point")
    if timing.direct_points:
        per_point = timing.direct_seconds / timing.direct_points
        solve = sum(timing.solve_cpu.values()) / max(timing.points, 1)
        lines.append(f"direct ngspice runs: {timing.direct_runs} decks of {timing.direct_points} points, "
                     f"{per_point:.3f} s per point; the solve takes {solve / per_point:.2f} of that")
    else:
        lines.append("direct ngspice runs: every deck came from the cache, so no time per point is measured")
    lines.append(f"driver tables: {timing.table_runs} decks simulated in {timing.table_seconds:.1f} s; "
                 f"{cores} cores")
    return lines


def sweep_report(outcomes: list[Outcome], read: ReadCheck | None = None, timing: Timing | None = None,
                 cores: int = 0) -> str:
    from ..report import columns

    within = sum(1 for outcome in outcomes if outcome.ok)
    failed = sum(1 for outcome in outcomes if outcome.model.failure)
    lines = [f"Ceff: {len(outcomes)} points, {within} within every bound, {failed} without model figures", "",
             "State nets and tables"]
    lines += columns(STRUCTURE_HEADER, structure_rows(outcomes))
    lines += ["", "Worst error per class"]
    lines += columns(CLASS_HEADER, class_rows(outcomes))
    lines += ["", "Points within every bound per input transition"]
    lines += columns(TRANSITION_HEADER, transition_rows(outcomes))
    for name in CLASSES:
        members = [outcome for outcome in outcomes if outcome.cls == name]
        if members:
            lines += ["", f"Errors of {name} in % of ngspice ({len(members)} points)"]
            lines += columns(HISTOGRAM_HEADER, histogram(members))
    for title, shield in (("Strong shield", STRONG_SHIELD), ("Review shield", REVIEW_SHIELD)):
        lines += ["", title] + columns(shield_header(outcomes), shield_rows(outcomes, shield))
    if read is not None:
        lines += ["", "OpenSTA beside the model and its Liberty view, worst error on the points the model solved "
                  "(not gated)"]
        lines += columns(STA_CLASS_HEADER, sta_class_rows(outcomes))
        lines += [unsolved_text(outcomes)]
        lines += ["", "Points where OpenSTA and the Liberty view differ by more than the bound"]
        lines += columns(APART_HEADER, apart_rows(outcomes))
        rows = shield_case_rows(outcomes)
        lines += ["", "Strong shield on inputiso1p_1 A->X at the first transition"]
        lines += columns(SHIELD_CASE_HEADER, rows) if rows else ["  not in this run"]
        lines += ["", read_text(read)]
    rows = left_out_rows(outcomes)
    lines += ["", "Arc edges left out"] + (columns(LEFT_HEADER, rows) if rows else ["  none"])
    if timing is not None:
        lines += ["", "Run time"] + [f"  {line}" for line in timing_lines(timing, cores)]
    return "\n".join(lines)


def opensta_rst(outcomes: list[Outcome], read: ReadCheck, table, made: str) -> list[str]:
    """The OpenSTA section: worst errors beside the model and its Liberty view, where OpenSTA and the view part,
    and the fault case."""
    solved = sum(1 for outcome in outcomes if not outcome.model.failure)
    lines = ["5 OpenSTA", "---------", "",
             "Every point is also timed in OpenSTA, which reads the corner library, a Verilog netlist with one "
             "instance per point and its side inputs tied, and a SPEF with the pi of each point (C1 on the driver "
             "pin, R to one internal node, C2 there, and the output port on that node with no load). Its default "
             "calculator reduces the net to a pi, finds its own Ceff and reads the same written tables. "
             f"{read_text(read)}, which is the read check of the OpenSTA column. OpenSTA's figures are a "
             "comparison and are not gated.", "",
             f"The table below gives, per class and figure, the worst error of the model, its Liberty view and "
             f"OpenSTA against the direct run on the {solved} points that the model solved, made by {made}. "
             "The Liberty view has near figures only.", ""]
    lines += table(STA_CLASS_HEADER, sta_class_rows(outcomes))
    lines += [unsolved_text(outcomes), "",
              "Both OpenSTA and the Liberty view read the written delay table at the input transition, so their "
              "delays differ only by the capacitance at which each reads it. OpenSTA takes its Ceff from its own "
              "driver, a ramp behind a resistance taken from the tables, on its reduced pi, and the view from the "
              "current-source model. OpenSTA's near slew is that of its own driver waveform, the view's the "
              "written transition at Ceff2080. The table below counts the points where the two differ by more "
              "than the bound of the direct figure and says which one lies nearer ngspice. At each such point "
              "the single-point command and the sweep's JSON name both capacitances and the one at which the "
              "table gives ngspice's delay.", ""]
    lines += table(APART_HEADER, apart_rows(outcomes))
    rows = shield_case_rows(outcomes)
    if rows:
        lines += [f"The table below gives the strong shield ({STRONG_SHIELD.text}) on inputiso1p_1 A->X at the "
                  "first input transition, the case of the Ceff fault, under all four, in ps and fF, from the same "
                  "run.", ""]
        lines += table(SHIELD_CASE_HEADER, rows)
    return lines


def rst(outcomes: list[Outcome], corner_name: str, command: str, read: ReadCheck | None = None,
        left_out: list[str] = (), timing: Timing | None = None, cores: int = 0) -> str:
    from ..report import list_table, literal

    def table(header: list[str], rows: list[list[str]]) -> list[str]:
        return list_table(header, [[literal(text) for text in row] for row in rows])

    corner = kit.corner(corner_name)
    made = f"``{command}`` on the sources of commit {drive.source_commit()}"
    within = sum(1 for outcome in outcomes if outcome.ok)
    failed = sum(1 for outcome in outcomes if outcome.model.failure)
    arcs = len({pending_key(outcome.spec) for outcome in outcomes})
    totals = ", ".join(f"{total:g}" for total in SWEEP_TOTALS)
    shares = " and ".join(f"{share * 100:g} %" for share in SWEEP_SHARES)
    wires = ", ".join(f"{wire:g}" for wire in SWEEP_WIRES)
    bounds = {outcome.cls: outcome.bound for outcome in outcomes}
    wider = [f"{name} takes {bound.pct:g} % or {bound.ps:g} ps ({bound.reason})"
             for name, bound in bounds.items() if (bound.pct, bound.ps) != (BOUND_PCT, BOUND_PS)]
    lines = [f".. Generated by {command}; do not edit.", "",
             "Effective capacitance", "=====================", "",
             "Each arc edge drives a pi load (C1 at the pin, R, C2 at the far end) through a current-source model "
             "of the cell's driving path. Its state nets are the output, the pi's far end, every internal channel "
             "net of the output stage (the channel-connected component that drives the output pin) and every "
             "gate net of the output stage that is not a cell input. Each such gate brings in the component that "
             "drives it, and a held gate of a modelled component whose switch-level value differs between the "
             "arc's start and end vectors becomes a state too, until every moving gate traces back to the input. "
             "Each component holds the currents into its channel state nets over all its moving terminals, "
             f"on {GRID_POINTS[2]} points per axis from 0 to the supply in one and two dimensions and "
             f"{GRID_POINTS[3]} in three and four, and its capacitance matrix from AC runs at 1 MHz on "
             f"{BIAS_POINTS[2]} and {BIAS_POINTS[3]} points per axis, every grid continued in its own step to "
             f"{PAST_RAIL * 100:g} % of the supply past each rail. The start state is an operating point of the "
             "whole cell at the input's start level, the same as the direct run's, so a floating series node "
             "starts where leakage holds it after a long idle time. The state equation over every state net and "
             f"the pi's two nodes is integrated with scipy (LSODA, rtol 1e{round(math.log10(RTOL))}) with multilinear "
             "interpolation in every table. Ceff is the lumped capacitance that takes the pi's charge up to the "
             "delay threshold, read from the solved waveforms, and Ceff2080 matches the charge over the slew "
             "window. The Liberty view is the written table's delay at Ceff and its transition at Ceff2080. A "
             "point where a state leaves its grids gives no model figures and counts as a miss.",
             "",
             f"Every point is set beside a direct ngspice run of the cell's own netlist at {corner.name}, with the "
             "table's side state, the input ramp and the pi load, from which the same charge match gives the "
             f"direct Ceff. Each delay and slew of the model must lie within {BOUND_PCT:g} % or {BOUND_PS:g} ps "
             f"of the direct run, the larger, Ceff within {CEFF_BOUND_PCT:g} % or {CEFF_BOUND_FF:g} fF, and the "
             f"Liberty view's delay within {BOUND_PCT:g} % or {BOUND_PS:g} ps. The Liberty view's slew is "
             "reported and not gated. "
             + (" ".join(wider) + "." if wider else "No class takes a wider bound."), "",
             f"The sweep runs C_total {totals} fF with C1 {shares} of it and R {wires} kohm, the strong shield "
             f"({STRONG_SHIELD.text}) and the review shield ({REVIEW_SHIELD.text}), on every arc edge at the "
             f"first, the middle and the last input transition of the kit's index: {len(outcomes)} points on "
             f"{arcs} arc edges, of which {within} lie within every bound and {failed} have no model figures. The "
             f"kit is {kit.revision()} and the simulator {kit.ngspice_version().split(' :')[0]}. The Ceff "
             "sources, every module of fanload that they import, their deck and OpenSTA templates, the committed "
             f"Liberty samples and the ``[ceff]`` and ``[corner]`` settings that made it have the SHA-256 "
             f"``{sources_digest()}``."
             + (f" The latch {', '.join(left_out)} is left out, since the latch enable-to-output class is not "
                f"built yet (``fanload-plan:ceff-latch`` in ``signoff/pending``)." if left_out else ""), "",
             "1 State nets", "------------", "",
             f"The table below gives each arc edge's state nets, the terminals of each component's tables, and "
             f"the table decks with the number simulated and their seconds of one core, made by {made}.", ""]
    lines += table(STRUCTURE_HEADER, structure_rows(outcomes))
    lines += ["2 Worst error per class", "------------------------", "",
              "The table below gives, per class and figure, the points within the bound and the worst error "
              "with its share of the bound, from the same run.", ""]
    lines += table(CLASS_HEADER, class_rows(outcomes))
    lines += ["The table below gives, per class and input transition, the points within every bound and the "
              "gated figure furthest past its bound, from the same run.", ""]
    lines += table(TRANSITION_HEADER, transition_rows(outcomes))
    lines += ["3 Error histograms", "------------------", ""]
    for number, name in enumerate(CLASSES, start=1):
        members = [outcome for outcome in outcomes if outcome.cls == name]
        if not members:
            continue
        title = f"3.{number} {name}"
        lines += [title, "~" * len(title), "",
                  f"The table below counts the {len(members)} points of {name} by error in % of the direct "
                  f"figure, model and Liberty view, from the same run.", ""]
        lines += table(HISTOGRAM_HEADER, histogram(members))
    lines += ["4 Shields", "---------", "",
              f"The strong shield ({STRONG_SHIELD.text}) puts most of the load behind the wire, and the review "
              f"shield ({REVIEW_SHIELD.text}) lies past the grid's wires with the least near capacitance. The "
              "tables below give their near delay and Ceff under the model, the Liberty view, the written table "
              f"at the whole capacitance C1 + C2{'' if read is None else ', OpenSTA'} and ngspice, from the same "
              "run, the strong shield first.", ""]
    lines += table(shield_header(outcomes), shield_rows(outcomes, STRONG_SHIELD))
    lines += table(shield_header(outcomes), shield_rows(outcomes, REVIEW_SHIELD))
    if read is not None:
        lines += opensta_rst(outcomes, read, table, made)
    number = 5 if read is None else 6
    lines += [f"{number} Arc edges left out", "--------------------", ""]
    rows = left_out_rows(outcomes)
    if rows:
        lines += ["The arc edges below have a point past its bound or where the model gave no figures. They are "
                  "left out of the Ceff results and stand in ``signoff/pending`` with their measured error.", ""]
        lines += table(LEFT_HEADER, rows)
    else:
        lines += ["Every arc edge lies within its bound at every point.", ""]
    if timing is not None:
        title = f"{number + 1} Run time"
        lines += [title, "-" * len(title), "",
                  "The lines below give the solve time per point beside the direct ngspice run's time per point, "
                  "from the same run. They are a benchmark, not a gate.", ""]
        lines += [f"- {line}" for line in timing_lines(timing, cores)] + [""]
    return "\n".join(lines).rstrip() + "\n"
