# ------------------------------------------------------------------------
# cli.py  Command-line front end
# ------------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import math
import sys
import time
from pathlib import Path

from . import characterize, discover, kit, netlist, ngspice
from .ceff.direct import FINE_STEP
from .model import FanloadError

DEFAULT_CORNER = "tt_025C_1v80"


def time_option(text: str, option: str) -> float:
    """A time in ns, bare or as a SPICE number with its suffix (30p is 0.03)."""
    return _positive(text, option, 1e9, "ns")


def capacitance_option(text: str, option: str) -> float:
    """A capacitance in fF, bare or as a SPICE number with its suffix (0.01p is 10)."""
    return _positive(text, option, 1e15, "fF")


def _positive(text: str, option: str, scale: float, unit: str) -> float:
    try:
        value = netlist.scaled(text, scale)
    except ValueError as error:
        raise FanloadError(f"{option}: {error}") from None
    if not math.isfinite(value) or value <= 0:
        raise FanloadError(f"{option} must be a positive number of {unit} or a SPICE number, not {text.strip()!r}")
    return value


def _cells(arguments) -> list[str]:
    return [kit.full_name(name) for name in (arguments.cell or kit.cells())]


LATCH_ROWS = {"drive": "fanload-plan:drive-latch", "ceff": "fanload-plan:ceff-latch"}


def _combinational(arguments, command: str) -> tuple[list[str], list[str]]:
    """The cells given, or else the library's cells less its latches, and the latches left out, each named."""
    if arguments.cell:
        return [kit.full_name(name) for name in arguments.cell], []
    kept, left = [], []
    for name in kit.cells():
        if _view(name, arguments).is_sequential:
            print(f"fanload {command}: {kit.full_name(name)} left out, a latch, whose arcs {command} does not "
                  f"take yet (signoff/pending {LATCH_ROWS[command]})", file=sys.stderr)
            left.append(kit.full_name(name))
        else:
            kept.append(kit.full_name(name))
    return kept, left


# ------------------------------------------------------------------------
# discover
# ------------------------------------------------------------------------

def command_discover(arguments) -> int:
    view = _view(arguments.name, arguments)
    if arguments.json:
        print(json.dumps(view.to_json(), indent=2))
    else:
        print(discover.format_view(view))
    return 1 if view.findings else 0


def _view(name: str, arguments):
    from . import liberty, netlist, switch

    corner = kit.corner(arguments.corner)
    cell = netlist.read_cell(name, arguments.netlist)
    voltages = liberty.voltage_map(arguments.corner)
    return discover.discover(cell, set(voltages), switch.cell_on_current(corner, [cell]))


def _command(arguments, name: str) -> str:
    """Command line that writes a generated document, named at its top."""
    command = f"fanload {name} --rst {arguments.rst}" + "".join(f" {cell}" for cell in arguments.cell or [])
    if arguments.corner != DEFAULT_CORNER:
        command += f" --corner {arguments.corner}"
    return command


def _document(arguments, text: str) -> None:
    from . import report

    report.write_document(Path(arguments.rst), text)
    print(f"wrote {arguments.rst}")


# ------------------------------------------------------------------------
# compare
# ------------------------------------------------------------------------

def command_compare(arguments) -> int:
    from . import compare

    names = [kit.full_name(name) for name in (arguments.cell or kit.compare_cells())]
    results = []
    for name in names:
        items = compare.compare_cell(_view(name, arguments), arguments.corner)
        results.append((name, items))
        findings = [item for item in items if not item.same]
        print(f"{name}: {len(items)} items, {len(findings)} findings")
        for item in findings:
            print(f"  finding: {item.what}: discovered {item.found}, kit {item.kit}")
    if arguments.rst:
        _document(arguments, compare.rst(results, arguments.corner, _command(arguments, "compare")))
    return 1 if any(not item.same for _, items in results for item in items) else 0


# ------------------------------------------------------------------------
# confirm
# ------------------------------------------------------------------------

def command_confirm(arguments) -> int:
    from . import confirm, liberty, switch

    given = given_point(arguments)

    start = time.monotonic()
    corner = kit.corner(arguments.corner)
    conds = characterize.conditions(liberty.header(arguments.corner), corner.vdd)
    voltages = liberty.voltage_map(arguments.corner)
    jobs = []
    for name in arguments.cell or kit.compare_cells():
        cell = netlist.read_cell(name, arguments.netlist)
        on_current = switch.cell_on_current(corner, [cell])
        view = discover.discover(cell, set(voltages), on_current)
        point = given or confirm.middle_point(arguments.corner, view)
        jobs.append(confirm.Job(cell, view, corner, conds, on_current, point))

    outcomes = confirm.confirm(jobs, arguments.jobs)
    print(confirm.text_report(outcomes))
    if arguments.rst:
        _document(arguments, confirm.rst(outcomes, arguments.corner, _command(arguments, "confirm")))
    findings = sum(len(confirm.cell_findings(outcome)) for outcome in outcomes)
    print(f"{len(outcomes)} cells, {sum(len(o.verdicts) for o in outcomes)} runs, {findings} findings")
    print(f"ngspice decks: {ngspice.COUNTS['simulated']} simulated, {ngspice.COUNTS['cached']} from the cache, "
          f"{time.monotonic() - start:.1f} s")
    return 1 if findings else 0


def given_point(arguments):
    """The point of --transition (ns) and --load (fF), in the units of the tables; None where neither is given."""
    from . import confirm

    if (arguments.transition is None) != (arguments.load is None):
        raise FanloadError("--transition and --load are given together or not at all")
    if arguments.transition is None:
        return None
    return confirm.Point(time_option(arguments.transition, "--transition"),
                         capacitance_option(arguments.load, "--load") * 1e-3, "given on the command line")


# ------------------------------------------------------------------------
# drive
# ------------------------------------------------------------------------

def command_drive(arguments) -> int:
    from . import drive

    start = time.monotonic()
    kept, left = _combinational(arguments, "drive")
    names = arguments.cell or kept + [drive.STUDY_CELL]
    targets = []
    for name in names:
        if name == drive.STUDY_CELL:
            targets += drive.study_targets(arguments.corner)
        else:
            targets.append(drive.kit_target(kit.full_name(name), arguments.corner, arguments.netlist))
    found = drive.drive(targets, arguments.jobs)
    if arguments.json:
        print(json.dumps([item.to_json() for item in found], indent=2))
    else:
        print(drive.text_report(found))
    if arguments.rst:
        _document(arguments, drive.rst(found, arguments.corner, _command(arguments, "drive"), left))
    print(f"{len(found)} arc edges; ngspice decks: {ngspice.COUNTS['simulated']} simulated, "
          f"{ngspice.COUNTS['cached']} from the cache, {time.monotonic() - start:.1f} s", file=sys.stderr)
    return 0


# ------------------------------------------------------------------------
# ceff
# ------------------------------------------------------------------------

def command_ceff(arguments) -> int:
    from . import ceff, library

    start = time.monotonic()
    if arguments.sweep or arguments.sample:
        if arguments.sweep and arguments.sample:
            raise FanloadError("--sweep runs every load on every arc edge and --sample a fixed part of it; give one")
        if arguments.arc or arguments.pi or arguments.transition is not None or arguments.edge != "both":
            raise FanloadError("--sweep and --sample take their own arcs, loads, edges and transitions; give cells "
                               "only")
        cells, left = _combinational(arguments, "ceff")
        chosen = ceff.sweep_specs if arguments.sweep else ceff.sample_specs
        outcomes = ceff.evaluate(chosen(cells, arguments.corner, netlist_path=arguments.netlist), arguments.jobs)
        read = _opensta(arguments, outcomes)
        cores = ngspice.default_jobs()
        print(ceff.sweep_report(outcomes, read, ceff.TIMING, cores))
        if arguments.json:
            print(json.dumps([ceff.point_json(outcome) for outcome in outcomes], indent=2))
        if arguments.rst:
            name = "ceff --sweep" if arguments.sweep else "ceff --sample"
            name += " --sta" if arguments.sta else ""
            _document(arguments, ceff.rst(outcomes, arguments.corner, _command(arguments, name), read, left,
                                          ceff.TIMING, cores))
        unlisted, stale = ceff.unlisted_and_stale(outcomes, Path("signoff/pending"))
        for key in unlisted:
            print(f"left out without a row in signoff/pending: {key}")
        if arguments.sweep:
            for key in stale:
                print(f"row of signoff/pending whose arc edge is now within every bound: {key}")
        _counts(start)
        return 1 if unlisted or (stale and arguments.sweep) else 0

    if len(arguments.cell or []) != 1 or not arguments.arc or not arguments.pi:
        raise FanloadError("fanload ceff needs one CELL, --arc A:X and --pi C1,R,C2 (or --sweep)")
    pi = ceff.parse_pi(arguments.pi)
    parts = arguments.arc.split(":")
    if len(parts) != 2 or not all(parts):
        raise FanloadError(f"--arc {arguments.arc!r} must be INPUT:OUTPUT, as A:X")
    given = None if arguments.transition is None else time_option(arguments.transition, "--transition")
    edges = ("rise", "fall") if arguments.edge == "both" else (arguments.edge,)
    cell = kit.full_name(arguments.cell[0])
    specs = ceff.specs_for(cell, arguments.corner, [], netlist_path=arguments.netlist,
                           arcs=[(parts[0], parts[1])], edges=edges)
    for spec in specs:
        transition = spec.delay.index_1[0] if given is None else given
        point_limits(spec, transition, pi)
        spec.loads = [ceff.Load(transition, pi)]
    outcomes = ceff.evaluate(specs, arguments.jobs)
    _opensta(arguments, outcomes)
    listed = library.pending_keys(Path("signoff/pending"))
    if arguments.json:
        print(json.dumps([ceff.point_json(outcome) for outcome in outcomes], indent=2))
    else:
        print("\n\n".join(ceff.point_report(outcome, ceff.pending_key(outcome.spec) in listed)
                           for outcome in outcomes))
    _counts(start)
    return 0 if all(outcome.ok for outcome in outcomes) else 1


def _opensta(arguments, outcomes):
    """OpenSTA's column where --sta asks for it, with its wall time."""
    from . import ceff

    if not arguments.sta:
        return None
    start = time.monotonic()
    read = ceff.opensta(outcomes, ceff.corner_library(arguments.corner), arguments.jobs)
    print(f"OpenSTA column: {read.instances} points in {read.sessions} sessions, {time.monotonic() - start:.1f} s",
          file=sys.stderr)
    return read


def _counts(start: float) -> None:
    print(f"ngspice decks: {ngspice.COUNTS['simulated']} simulated, {ngspice.COUNTS['cached']} from the cache, "
          f"{time.monotonic() - start:.1f} s", file=sys.stderr)


# ------------------------------------------------------------------------
# Limits of one ceff point
# ------------------------------------------------------------------------

LOAD_MULTIPLE = 2.0         # most C1 + C2, in the written table's largest loads
DIRECT_STEPS  = 100000      # most steps of a direct run's largest size that the wire's settling may take
WIRE_CONSTANT = DIRECT_STEPS * FINE_STEP / characterize.SETTLE_RC       # s, most R x (C1 + C2)


def point_limits(spec, transition: float, pi) -> None:
    """Refuse a point outside the written table, or one whose direct run would run for hours."""
    low, high = spec.delay.index_1[0], spec.delay.index_1[-1]
    if not low <= transition <= high:
        raise FanloadError(f"{spec.label}: --transition {transition:g} ns lies outside the written table's "
                           f"transitions, {low:g} to {high:g} ns")

    largest = max(spec.delay.index_2) * 1e3
    if pi.total > LOAD_MULTIPLE * largest:
        raise FanloadError(f"{spec.label}: --pi {pi.text} holds {pi.total:g} fF, more than {LOAD_MULTIPLE:g} times "
                           f"the written table's largest load of {largest:g} fF")

    # The direct run's stop time allows SETTLE_RC time constants of the wire's R into C1 + C2, so C1 counts too.
    constant = pi.r * 1e3 * pi.total * 1e-15
    if constant > WIRE_CONSTANT:
        raise FanloadError(f"--pi {pi.text}: R x (C1 + C2) is {constant * 1e9:g} ns, past "
                           f"{WIRE_CONSTANT * 1e9:g} ns, beyond which a direct run takes more than {DIRECT_STEPS} "
                           f"steps of {FINE_STEP * 1e12:g} ps")


# ------------------------------------------------------------------------
# ring
# ------------------------------------------------------------------------

def command_ring(arguments) -> int:
    from . import ring

    start = time.monotonic()
    if arguments.cell is None:
        if arguments.stages is not None or arguments.wire is not None or arguments.load is not None:
            raise FanloadError("--stages, --wire and --load go with a CELL; without one the rings of fanload.toml run")
        cases = ring.settings_cases()
        command = "fanload ring"
    else:
        if arguments.wire is None:
            raise FanloadError("a ring needs --wire W1,W2,... in fF (SPICE suffixes accepted)")
        case = ring.Case(arguments.cell, ring.stage_count(arguments.stages), tuple(ring.wires(arguments.wire)),
                         ring.capacitance(arguments.load or "0", "--load"))
        cases = [case]
        command = f"fanload ring {case.command}"
    if arguments.corner != DEFAULT_CORNER:
        command += f" --corner {arguments.corner}"
    given = Path(arguments.liberty) if arguments.liberty else None
    outcomes = ring.evaluate(cases, arguments.corner, given, arguments.jobs, arguments.netlist)
    if arguments.json:
        print(json.dumps([ring.to_json(outcome) for outcome in outcomes], indent=2))
    else:
        print(ring.text_report(outcomes))
    if arguments.rst:
        _document(arguments, ring.rst(outcomes, f"{command} --rst {arguments.rst}"))
    _leave_out_missed(arguments, outcomes, command)
    print(f"{sum(len(outcome.rows) for outcome in outcomes)} rings; ngspice decks: {ngspice.COUNTS['simulated']} "
          f"simulated, {ngspice.COUNTS['cached']} from the cache, {time.monotonic() - start:.1f} s on "
          f"{arguments.jobs or ngspice.default_jobs()} workers", file=sys.stderr)
    return 0 if all(outcome.ok for outcome in outcomes) else 1


def _leave_out_missed(arguments, outcomes, command: str) -> None:
    """A library cell whose ring misses leaves the corner library until its ring passes again."""
    from . import liberty, library, ring

    listed = library.pending_keys(Path("signoff/pending"))
    for outcome in outcomes:
        if outcome.case.study:
            continue
        if arguments.liberty:
            if not outcome.ok:
                print(f"miss: {outcome.key} (the given Liberty file {arguments.liberty} is left as it is)", file=sys.stderr)
            continue
        if outcome.ok:
            path = liberty.leave_in(outcome.cell.name, arguments.corner, Path("build/lib"))
            if path is not None:
                print(f"put back into {path}: {outcome.cell.name}, whose ring now passes", file=sys.stderr)
            continue
        bad = ring.worst(outcome.rows)
        row = (f"{outcome.key}  ring period {bad.error:+.2f} % against ngspice at wire {bad.wire:g} fF, "
               f"by {command}")
        path = liberty.leave_out(outcome.cell.name, arguments.corner, Path("build/lib"), row)
        print(f"left out of {path}: {row}", file=sys.stderr)
        if outcome.key not in listed:
            print(f"no row in signoff/pending: {outcome.key}", file=sys.stderr)


# ------------------------------------------------------------------------
# paths
# ------------------------------------------------------------------------

def command_paths(arguments) -> int:
    from . import paths

    start = time.monotonic()
    chains = paths.chosen(paths.settings_chains(), arguments.chain, "chain")
    wires = paths.chosen(paths.settings_wires(), arguments.wires.split(",") if arguments.wires else None,
                         "wire set")
    given = Path(arguments.liberty) if arguments.liberty else None
    outcome = paths.evaluate(chains, wires, arguments.corner, arguments.jobs, arguments.netlist, library=given)
    if arguments.json:
        print(json.dumps(paths.to_json(outcome), indent=2))
    else:
        print(paths.text_report(outcome))
    if arguments.rst:
        command = "fanload paths" + "".join(f" {name}" for name in arguments.chain or [])
        if arguments.wires:
            command += f" --wires {arguments.wires}"
        if arguments.corner != DEFAULT_CORNER:
            command += f" --corner {arguments.corner}"
        _document(arguments, paths.rst(outcome, f"{command} --rst {arguments.rst}"))
    print(f"{len(outcome.rows)} paths; {outcome.runs} chain decks, {outcome.solves} Ceff solves, "
          f"{outcome.sessions} OpenSTA sessions; ngspice decks: {ngspice.COUNTS['simulated']} simulated, "
          f"{ngspice.COUNTS['cached']} from the cache; {time.monotonic() - start:.1f} s on "
          f"{arguments.jobs or ngspice.default_jobs()} workers", file=sys.stderr)
    return 0 if outcome.ok else 1


# ------------------------------------------------------------------------
# lib
# ------------------------------------------------------------------------

def command_lib(arguments) -> int:
    from . import liberty, library, report

    start = time.monotonic()
    outcome = library.characterise(arguments.corner, _cells(arguments), arguments.jobs, arguments.netlist)
    command = f"fanload lib --corner {arguments.corner}"
    written = liberty.write(outcome.results, arguments.corner, Path("build/lib"), command=command)
    library.write_omitted(Path("build/lib"), arguments.corner, outcome)
    text = report.lib_report(outcome, arguments.corner)
    folder = Path("build/lib") / arguments.corner
    (folder / "report.txt").write_text(text)
    print(text)
    for path in written:
        print(f"wrote {path}")
    print(f"ngspice runs: {ngspice.COUNTS['simulated']} simulated, {ngspice.COUNTS['cached']} from the cache, "
          f"{time.monotonic() - start:.1f} s")
    return 0


# ------------------------------------------------------------------------
# verify
# ------------------------------------------------------------------------

def command_verify(arguments) -> int:
    from . import library, report

    start = time.monotonic()
    cells = _cells(arguments)
    rows, uncovered, omitted = library.check_written(arguments.corner, cells, Path("build/lib"),
                                                     arguments.jobs, arguments.netlist)
    unlisted = library.unlisted(omitted, Path("signoff/pending"))
    print(report.verify_report(rows, arguments.corner))
    for text in uncovered:
        print(f"not covered: {text}")
    for key in omitted:
        print(f"left out: {key}{'  (no row in signoff/pending)' if key in unlisted else ''}")
    print(f"ngspice runs: {ngspice.COUNTS['simulated']} simulated, {ngspice.COUNTS['cached']} from the cache, "
          f"{time.monotonic() - start:.1f} s")
    return 0 if all(row.ok for row in rows) and not unlisted and not uncovered else 1


# ------------------------------------------------------------------------
# Entry
# ------------------------------------------------------------------------

def job_count(text: str) -> int:
    """Value of --jobs: a whole number of processes, at least one."""
    try:
        count = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of ngspice processes") from None
    if count < 1:
        raise argparse.ArgumentTypeError(f"{count} is below 1; give at least one ngspice process")
    return count


def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="fanload", description="Characterise sky130 lpflow cells from their transistors.")
    commands = top.add_subparsers(dest="command", required=True)

    def common(sub):
        sub.add_argument("--corner", default=DEFAULT_CORNER, help="corner, named as the kit's Liberty file or by its model section (tt)")
        sub.add_argument("--netlist", default=None, help="SPICE file to read the cells from (default: the kit's)")
        sub.add_argument("--jobs", type=job_count, default=None, help="ngspice processes at once (default: cores)")

    sub = commands.add_parser("discover", help="pins, function and arcs of a cell from its netlist")
    sub.add_argument("name", help="cell, by its full name or without the library's prefix (lpflow_inputiso1p_1)")
    sub.add_argument("--json", action="store_true", help="print the view as JSON")
    common(sub)
    sub.set_defaults(handler=command_discover)

    sub = commands.add_parser("compare", help="discovered cells against the kit's Liberty")
    sub.add_argument("cell", nargs="*", help="cells to compare (default: the compare list of fanload.toml)")
    sub.add_argument("--rst", default=None, help="also write the findings as reStructuredText to this file")
    common(sub)
    sub.set_defaults(handler=command_compare)

    sub = commands.add_parser("confirm", help="arcs and non-arc vectors of discovery run in ngspice")
    sub.add_argument("cell", nargs="*", help="cells to confirm (default: the compare list of fanload.toml)")
    sub.add_argument("--rst", default=None, help="also write the runs as reStructuredText to this file")
    sub.add_argument("--transition", default=None,
                     help="input transition in ns, or with a SPICE suffix (30p) (default: middle index of the shipped "
                          "table)")
    sub.add_argument("--load", default=None,
                     help="load in fF, or with a SPICE suffix (5f) (default: middle index of the shipped table)")
    common(sub)
    sub.set_defaults(handler=command_confirm)

    sub = commands.add_parser("drive", help="on-resistance, load fit and width contrast of every arc edge")
    sub.add_argument("cell", nargs="*",
                     help="cells to run, or study_inverter, which is always read from cells/study_inverter.spice "
                          "(default: every cell of fanload.toml and the study inverter)")
    sub.add_argument("--json", action="store_true", help="print the figures as JSON")
    sub.add_argument("--rst", default=None, help="also write the figures as reStructuredText to this file")
    common(sub)
    sub.set_defaults(handler=command_drive)

    sub = commands.add_parser(
        "ceff", help="Ceff and near and far figures of a pi load against ngspice",
        description="Ceff and near and far figures of a pi load against ngspice. Exit 1 when the model fails at "
                    "the point or a figure misses its bound, or with --sweep or --sample when an arc edge that "
                    "misses has no row in signoff/pending, or with --sweep when a row of signoff/pending names an "
                    "arc edge that is now within every bound.")
    sub.add_argument("cell", nargs="*", help="the cell (with --sweep, the cells to sweep; default every cell)")
    sub.add_argument("--arc", default=None, help="INPUT:OUTPUT, as A:X")
    sub.add_argument("--pi", default=None,
                     help="C1,R,C2 with C1 at the pin and C2 at the far end of R, in fF, kohm and fF, or with SPICE "
                          f"suffixes (5f,2k,25f). C1 + C2 is at most {LOAD_MULTIPLE:g} times the written table's "
                          f"largest load, and R x (C1 + C2) at most {WIRE_CONSTANT * 1e9:g} ns")
    sub.add_argument("--edge", choices=("rise", "fall", "both"), default="both", help="output edge (default both)")
    sub.add_argument("--transition", default=None,
                     help="input transition in ns, or with a SPICE suffix (30p), within the written table's "
                          "indices (default: its first index)")
    sub.add_argument("--sweep", action="store_true", help="the shielding sweep on every arc edge of the cells")
    sub.add_argument("--sample", action="store_true",
                     help="the sweep's fixed sample of fanload.toml: its arc edges on every load, the others on "
                          "the two shields")
    sub.add_argument("--sta", action="store_true",
                     help="also time every point in OpenSTA on a SPEF and Verilog that fanload writes")
    sub.add_argument("--json", action="store_true", help="print the figures as JSON")
    sub.add_argument("--rst", default=None, help="with --sweep, also write the report as reStructuredText")
    common(sub)
    sub.set_defaults(handler=command_ceff)

    sub = commands.add_parser(
        "ring", help="ring period from the written tables against ngspice",
        description="Ring period from the written tables against ngspice. Exit 1 when a predicted period misses "
                    "ngspice by more than 10 %. A cell whose ring misses is taken out of the corner library "
                    "build/lib/CORNER.lib until its ring passes again, and a file given with --liberty is left "
                    "as it is.")
    sub.add_argument("cell", nargs="?", default=None,
                     help="cell of one input and one output with a negative_unate arc, or study_inverter "
                          "(default: the rings of fanload.toml)")
    sub.add_argument("--stages", type=int, default=None, help="odd count of stages, at least 3")
    sub.add_argument("--wire", default=None, help="wire capacitances per net in fF, or with SPICE suffixes (0,2f,5f)")
    sub.add_argument("--load", default=None,
                     help="fixed capacitance per net in fF, or with a SPICE suffix (10f) (default 0)")
    sub.add_argument("--liberty", default=None, help="Liberty file of the tables (default: build/lib/CORNER.lib)")
    sub.add_argument("--json", action="store_true", help="print the figures as JSON")
    sub.add_argument("--rst", default=None, help="also write the report as reStructuredText to this file")
    common(sub)
    sub.set_defaults(handler=command_ring)

    sub = commands.add_parser("paths", help="timed chains against ngspice in fanload and two OpenSTA sessions")
    sub.add_argument("chain", nargs="*", help="chains of fanload.toml to time (default: every chain)")
    sub.add_argument("--wires", default=None, help="wire sets of fanload.toml, comma-separated (default: every set)")
    sub.add_argument("--liberty", default=None,
                     help="Liberty file of the tables and of OpenSTA (default: build/lib/CORNER.lib)")
    sub.add_argument("--json", action="store_true", help="print the figures as JSON")
    sub.add_argument("--rst", default=None, help="also write the report as reStructuredText to this file")
    common(sub)
    sub.set_defaults(handler=command_paths)

    sub = commands.add_parser("lib", help="characterise and write Liberty")
    sub.add_argument("--cell", action="append", help="cell to rewrite (default: every cell of fanload.toml)")
    common(sub)
    sub.set_defaults(handler=command_lib)

    sub = commands.add_parser("verify", help="unseen points of the written tables against ngspice")
    sub.add_argument("--cell", action="append", help="cell to check (default: every cell of fanload.toml)")
    common(sub)
    sub.set_defaults(handler=command_verify)
    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        arguments.corner = kit.corner_name(arguments.corner)
        return arguments.handler(arguments)
    except FanloadError as error:
        print(f"fanload: error: {error}", file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        return 130


if __name__ == "__main__":
    sys.exit(main())
