# ------------------------------------------------------------------------
# direct.py  Direct ngspice runs of the cell into a pi load
# ------------------------------------------------------------------------

from __future__ import annotations

from .. import characterize as ch
from .. import deck, drive, ngspice
from ..model import FanloadError
from .driver import edge_name
from .load import Load
from .solve import Figures, charge_match, slew_match

FINE_STEP = 1e-12                           # s, largest time step of a direct run


def fine_timing(conds: ch.Conditions, transition: float, load: float, resistance: float, stretch: int) -> dict:
    """Stop time and steps of one direct run (load in fF), with no step past FINE_STEP."""
    timing = ch.point_timing(conds, ch.Point(transition, load * 1e-3), resistance, stretch)
    step = f"{min(float(timing['tmax']), FINE_STEP):.6e}"
    return {**timing, "tmax": step, "tstep": step}


def direct_run(target: drive.Target, edge: ch.ArcEdge, loads: list[Load], resistance: float,
               stretch: int = 0) -> ngspice.Run:
    """The cell's own netlist with the table's side state and input ramp into each pi load."""
    conds, vdd = target.conds, target.conds.vdd
    lumped = {load.pi.lumped for load in loads}
    if len(lumped) != 1:
        raise FanloadError("one direct deck holds lumped or wired loads, not both")
    v_start, v_end = ch.edge_levels(edge.in_edge, vdd)
    low, high = conds.slew_low * vdd, conds.slew_high * vdd
    first, second = (low, high) if edge.out_edge == "rise" else (high, low)
    point = deck.template("ceff_direct_point.sp")
    blocks, expects, may_miss = [], [], []
    for i, load in enumerate(loads):
        pi = load.pi
        timing = fine_timing(conds, load.transition, pi.total, resistance + pi.r * 1e3, stretch)
        blocks.append(point.substitute(
            i=i, c1=f"{pi.c1 * 1e-15:.6e}", rwire=f"{max(pi.r, 1e-6) * 1e3:.6e}", c2=f"{pi.c2 * 1e-15:.6e}",
            input=edge.input, output=edge.pin, v_in_mid=f"{conds.input_mid * vdd:.6g}",
            v_out_mid=f"{conds.output_mid * vdd:.6g}", in_dir=edge.in_edge, out_dir=edge.out_edge,
            v_first=f"{first:.6g}", v_second=f"{second:.6g}", **timing))
        names = [f"{name}_{i}" for name in ("dnear", "snear", "dfar", "sfar", "farmid", "farlow", "farhigh")]
        expects += names + [f"vbegin_{i}", f"vend_{i}"]
        may_miss += names
    wire = f"Vwire {edge.pin} far 0" if lumped.pop() else f"Rwire {edge.pin} far 'rwire'"
    text = deck.render("ceff_direct.sp", target.corner, target.cell(), {
        "cellname": target.name, "arc": f"{edge.input}->{edge.pin}", "edge": edge.out_edge,
        "side": " ".join(f"{n}={v}" for n, v in edge.side) or "none",
        "sources": "\n".join(drive.side_sources(target, edge)), "input": edge.input,
        "v_start": f"{v_start:g}", "v_end": f"{v_end:g}", "t_edge": f"{ch.T_EDGE:.6e}",
        "ports": " ".join(target.ports), "output": edge.pin, "wire": wire, "points": "\n".join(blocks)})
    name = f"{target.corner.name}/{target.name}/ceff_direct_{edge_name(edge)}_{len(loads)}"
    return ngspice.Run(name, text, expects, may_miss, points=len(loads))


def read_direct(results: dict, i: int, load: Load, conds: ch.Conditions, out_edge: str) -> Figures | None:
    """Figures of one direct point; None where the far end had not finished by the stop time."""
    names = ("dnear", "snear", "dfar", "sfar", "farmid", "farlow", "farhigh")
    values = {name: results[f"{name}_{i}"] for name in names}
    start, end = ch.edge_levels(out_edge, conds.vdd)
    if any(value is None for value in values.values()):
        still = ch.PointResult(None, None, None, results[f"vbegin_{i}"], results[f"vend_{i}"])
        if still.still(conds.vdd):
            raise FanloadError(f"the output never moved at {load.transition:g} ns into {load.pi.text}")
        finished = (results[f"vend_{i}"] - start) / (end - start) >= conds.slew_high
        if finished:
            missing = ", ".join(name for name, value in values.items() if value is None)
            raise FanloadError(f"{missing} missing at {load.transition:g} ns into {load.pi.text} though the far "
                               f"end finished its edge")
        return None

    def share(volts: float) -> float:
        return (volts - start) / (end - start)

    return Figures(
        near_delay=values["dnear"] * 1e9, near_slew=conds.transition(values["snear"]),
        far_delay=values["dfar"] * 1e9, far_slew=conds.transition(values["sfar"]),
        ceff=charge_match(load.pi, conds, share(values["farmid"])),
        ceff2080=slew_match(load.pi, conds, share(values["farlow"]), share(values["farhigh"])))


def direct(requests: list[tuple[drive.Target, ch.ArcEdge, list[Load], float]],
           jobs: int | None = None) -> list[list[Figures]]:
    """Direct figures of every load of every request (with the driver's resistance in ohm, to size the runs),
    in decks of at most CHUNK_POINTS points, run again longer where the far end had not finished."""
    found: list[list[Figures | None]] = [[None] * len(loads) for _, _, loads, _ in requests]
    todo = [(k, i) for k, (_, _, loads, _) in enumerate(requests) for i in range(len(loads))]
    for stretch in range(ch.RERUNS + 1):
        if not todo:
            break
        groups: dict[tuple[int, bool], list[int]] = {}
        for k, i in todo:
            groups.setdefault((k, requests[k][2][i].pi.lumped), []).append(i)
        pieces, runs = [], []
        for (k, _), members in groups.items():
            target, edge, loads, resistance = requests[k]
            for part in ch.chunks(members):
                run = direct_run(target, edge, [loads[i] for i in part], resistance, stretch)
                run.name += f"_from{part[0]}"
                pieces.append((k, part))
                runs.append(run)
        order = sorted(range(len(runs)), key=lambda n: len(pieces[n][1]), reverse=True)
        outputs: list[dict] = [{}] * len(runs)
        for n, results in zip(order, ngspice.run([runs[n] for n in order], jobs=jobs, phase="ceff direct runs")):
            outputs[n] = results
        todo = []
        for (k, part), run, results in zip(pieces, runs, outputs):
            target, edge, loads, _ = requests[k]
            for position, i in enumerate(part):
                try:
                    figures = read_direct(results, position, loads[i], target.conds, edge.out_edge)
                except FanloadError as error:
                    raise FanloadError(f"{target.name} {edge.label}: {error}; see the deck {run.name}") from None
                if figures is None and stretch == ch.RERUNS:
                    raise FanloadError(f"{target.name} {edge.label}: far end not finished at "
                                       f"{loads[i].transition:g} ns into {loads[i].pi.text} after {ch.RERUNS} "
                                       f"longer runs; see the deck {run.name}")
                if figures is None:
                    todo.append((k, i))
                found[k][i] = figures
    return found  # type: ignore[return-value]
