# ------------------------------------------------------------------------
# solve.py  State equation of the driver and pi, and Ceff
# ------------------------------------------------------------------------
#
# The charge match follows J. Qian, S. Pullela and L. Pillage, "Modeling the
# effective capacitance for the RC interconnect of CMOS gates", IEEE
# Transactions on Computer-Aided Design, vol. 13, no. 12, 1994. The driver is
# a current-source model in the manner of J. F. Croix and D. F. Wong, "Blade
# and Razor: cell and interconnect delay analysis using current-based models",
# Design Automation Conference, 2003, with the internal nets that carry charge
# integrated as states beside the load.

from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

from .. import characterize as ch
from ..model import FanloadError
from .driver import Driver
from .load import Pi

# ------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------

RTOL            = 1e-7                      # solve_ivp relative tolerance
ATOL            = 1e-9                      # V
MAX_EVALUATIONS = 400000                    # right-hand sides of one solve, over all its longer runs


# ------------------------------------------------------------------------
# Waveforms
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Waves:
    """Crossing times in s of the near and far ends, the far end's share at the near crossings, and the solution."""
    near:        dict[float, float]
    far:         dict[float, float]
    far_at_near: dict[float, float]
    pieces:      tuple = ()                 # (first ps, last ps, dense solution)
    states:      tuple[str, ...] = ()
    evaluations: int = 0

    def voltage(self, net: str, time: float) -> float:
        """A state net's voltage (the far end is "far") at a time in s."""
        column = self.states.index(net)
        picoseconds = time * 1e12
        for first, last, dense in self.pieces:
            if first <= picoseconds <= last:
                return float(dense(picoseconds)[column])
        raise FanloadError(f"no solution at {time:.4g} s")


def shares(conds: ch.Conditions) -> list[float]:
    return sorted({conds.slew_low, conds.output_mid, conds.slew_high})


# ------------------------------------------------------------------------
# State equation
# ------------------------------------------------------------------------

class Equation:
    """C(V) dV/dt = I(V) - C_in(V) dVin/dt over the state nets, with C1 on the output and the wire to C2.

    Time is in ps, charge in fC, so current is in mA and capacitance in fF."""

    def __init__(self, driver: Driver, pi: Pi):
        structure = driver.structure
        self.names = list(structure.states) + ([] if pi.lumped else ["far"])
        self.size = len(self.names)
        self.far = self.size - 1 if not pi.lumped else 0
        self.pi = pi
        self.calls = 0
        self.parts = []
        for part, current, capacitance in zip(structure.parts, driver.currents, driver.capacitances):
            sources = [None if net == structure.edge.input else self.names.index(net) for net in part.moving]
            rows = [self.names.index(net) for net in part.states]
            channel = [self.names.index(net) for net in part.channel]
            state_columns = [k for k, source in enumerate(sources) if source is not None]
            input_column = next((k for k, source in enumerate(sources) if source is None), None)
            self.parts.append((current, capacitance, sources, np.array(rows), np.array(channel),
                               np.array(state_columns, dtype=int),
                               np.array([sources[k] for k in state_columns], dtype=int), input_column,
                               len(part.states), len(part.moving)))

    def rates(self, y, vin: float, slope: float) -> np.ndarray:
        # trial steps may look past the grids, so lookups clamp; the solve checks every accepted step
        self.calls += 1
        matrix = np.zeros((self.size, self.size))
        force = np.zeros(self.size)
        for current, capacitance, sources, rows, channel, state_columns, state_nets, input_column, height, width \
                in self.parts:
            point = [vin if source is None else y[source] for source in sources]
            amps = current.clamped(point)
            farads = capacitance.clamped(point).reshape(height, width)
            force[channel] += amps * 1e3
            matrix[np.ix_(rows, state_nets)] += farads[:, state_columns] * 1e15
            if input_column is not None:
                force[rows] -= farads[:, input_column] * 1e15 * slope
        pi = self.pi
        if pi.lumped:
            matrix[0, 0] += pi.c1 + pi.c2
        else:
            wire = (y[0] - y[self.far]) / pi.r
            matrix[0, 0] += pi.c1
            force[0] -= wire
            matrix[self.far, self.far] += pi.c2
            force[self.far] += wire
        try:
            return np.linalg.solve(matrix, force)
        except np.linalg.LinAlgError:
            raise FanloadError(f"the capacitance matrix is singular at {', '.join(f'{v:.4g}' for v in y)} V") \
                from None


def input_wave(driver: Driver, transition: float) -> list[tuple[float, float]]:
    """The input ramp as (ps, V) corners from the edge's start."""
    vdd = driver.conds.vdd
    start, end = ch.edge_levels(driver.edge.in_edge, vdd)
    ramp = driver.conds.ramp(transition) * 1e12
    first = ch.T_EDGE * 1e12
    return [(first, start), (first + ramp, end)]


def solve(driver: Driver, pi: Pi, transition: float) -> Waves:
    """The state nets and the pi from the start .op through the input ramp until the far end crosses its last
    level; a state that leaves its grids fails the solve."""
    conds = driver.conds
    start, end = ch.edge_levels(driver.edge.out_edge, conds.vdd)
    swing = end - start
    where = f"{driver.cell} {driver.edge.label} into {pi.text} at {transition:g} ns"
    equation = Equation(driver, pi)
    lows = np.full(equation.size, -np.inf)
    highs = np.full(equation.size, np.inf)
    for current, capacitance, sources, *_ in equation.parts:
        for k, source in enumerate(sources):
            if source is not None:
                lows[source] = max(lows[source], current.low[k], capacitance.low[k])
                highs[source] = min(highs[source], current.high[k], capacitance.high[k])
    if not pi.lumped:
        lows[equation.far], highs[equation.far] = lows[0], highs[0]

    corners = input_wave(driver, transition)
    (t_edge, v_from), (t_ramp, v_to) = corners
    slope = (v_to - v_from) / (t_ramp - t_edge)

    def rhs_for(moving: bool):
        def rhs(t, y):
            if equation.calls > MAX_EVALUATIONS:
                raise FanloadError(f"{where}: the solve took more than {MAX_EVALUATIONS} evaluations "
                                   f"(at {t:.4g} ps)")
            if moving:
                return equation.rates(y, v_from + slope * (t - t_edge), slope)
            return equation.rates(y, v_to, 0.0)
        return rhs

    levels = shares(conds)
    pairs = [(node, level) for node in (0, equation.far) for level in levels]

    def crossing(node: int, level: float, last: bool):
        def event(t, y):
            return (y[node] - start) / swing - level
        event.direction = 1
        event.terminal = last
        return event

    events = [crossing(node, level, (node, level) == pairs[-1]) for node, level in pairs]
    resistance = driver.resistance() + pi.r * 1e3
    timing = ch.point_timing(conds, ch.Point(transition, pi.total * 1e-3), resistance, 0)
    stop = max(float(timing["tstop"]) * 1e12, t_ramp)

    state = np.array([driver.start[net] for net in driver.structure.states]
                     + ([] if pi.lumped else [driver.start[driver.edge.pin]]))
    found: dict[tuple[int, float], float] = {}
    pieces = []
    t = t_edge
    finished = False
    for stretch in range(ch.RERUNS + 1):
        limit = stop * 2 ** stretch
        for moving, corner in ((True, t_ramp), (False, limit)):
            if t >= corner:
                continue
            solution = solve_ivp(rhs_for(moving), (t, corner), state, method="LSODA", rtol=RTOL, atol=ATOL,
                                 events=events, dense_output=True)
            if not solution.success:
                raise FanloadError(f"{where}: the solve failed: {solution.message}")

            # trial steps may look past the grids; an accepted step must not
            for column in range(equation.size):
                values = solution.y[column]
                outside = np.nonzero((values < lows[column]) | (values > highs[column]))[0]
                if len(outside):
                    k = outside[0]
                    raise FanloadError(f"{where}: {equation.names[column]} reaches {values[k]:.4g} V at "
                                       f"{solution.t[k]:.4g} ps, outside the measured {lows[column]:.4g} to "
                                       f"{highs[column]:.4g} V")
            pieces.append((t, float(solution.t[-1]), solution.sol))
            for pair, hits in zip(pairs, solution.t_events):
                if len(hits) and pair not in found:
                    found[pair] = float(hits[0])
            state, t = solution.y[:, -1], float(solution.t[-1])
            if solution.status == 1:
                finished = True
                break
        if finished:
            break
    else:
        raise FanloadError(f"{where}: the far end did not reach {levels[-1] * 100:g} % after {ch.RERUNS} "
                           f"longer solves")

    for node, level in pairs:
        if (node, level) not in found:
            raise FanloadError(f"{where}: no crossing of {level * 100:g} % at the "
                               f"{'near' if node == 0 else 'far'} end")
    waves = Waves({level: found[(0, level)] * 1e-12 for level in levels},
                  {level: found[(equation.far, level)] * 1e-12 for level in levels}, {}, tuple(pieces),
                  tuple(equation.names), equation.calls)
    far_name = equation.names[equation.far]
    far_at_near = {level: (waves.voltage(far_name, waves.near[level]) - start) / swing for level in levels}
    return Waves(waves.near, waves.far, far_at_near, waves.pieces, waves.states, waves.evaluations)


# ------------------------------------------------------------------------
# Ceff and figures
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    near_delay: float               # ns
    near_slew:  float               # ns
    far_delay:  float
    far_slew:   float
    ceff:       float               # fF, charge matched up to the delay threshold
    ceff2080:   float               # fF, charge matched over the slew window


@dataclass(frozen=True)
class Result:
    figures:  Figures | None        # None where the model failed at the point
    failure:  str = ""              # why the model gave no figures
    seconds:  float = 0.0           # solve time
    evaluations: int = 0


def charge_match(pi: Pi, conds: ch.Conditions, far_share: float) -> float:
    """Lumped capacitance taking the pi's charge up to the delay threshold, fF."""
    return pi.c1 + pi.c2 * far_share / conds.output_mid


def slew_match(pi: Pi, conds: ch.Conditions, low_share: float, high_share: float) -> float:
    span = conds.slew_high - conds.slew_low
    return (span * pi.c1 + pi.c2 * (high_share - low_share)) / span


def figures(conds: ch.Conditions, pi: Pi, transition: float, waves: Waves) -> Figures:
    t_input = ch.T_EDGE + conds.ramp(transition) * conds.input_mid
    low, mid, high = conds.slew_low, conds.output_mid, conds.slew_high
    return Figures(
        near_delay=(waves.near[mid] - t_input) * 1e9,
        near_slew=conds.transition(waves.near[high] - waves.near[low]),
        far_delay=(waves.far[mid] - t_input) * 1e9,
        far_slew=conds.transition(waves.far[high] - waves.far[low]),
        ceff=charge_match(pi, conds, waves.far_at_near[mid]),
        ceff2080=slew_match(pi, conds, waves.far_at_near[low], waves.far_at_near[high]))


def effective(driver: Driver, pi: Pi, transition: float) -> Result:
    """Ceff and the figures of one pi load from one solve; a model that fails is a failed result, never a figure."""
    import time

    started = time.process_time()
    try:
        waves = solve(driver, pi, transition)
    except FanloadError as error:
        return Result(None, str(error), time.process_time() - started)
    return Result(figures(driver.conds, pi, transition, waves), "", time.process_time() - started, waves.evaluations)
