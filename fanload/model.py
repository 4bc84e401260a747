# ------------------------------------------------------------------------
# model.py  Data passed between the stages
# ------------------------------------------------------------------------

from __future__ import annotations

from dataclasses import asdict, dataclass, field


class FanloadError(Exception):
    """An error the command reports and exits 2 on."""


# ------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:   str
    kind:   str      # nfet or pfet
    model:  str
    drain:  str
    gate:   str
    source: str
    body:   str
    width:  float    # um
    length: float    # um
    line:   int = 0

    @property
    def squares(self) -> float:
        return self.width / self.length


@dataclass
class Cell:
    name:    str
    ports:   list[str]
    devices: list[Device]
    text:    str             # .subckt to .ends as read
    path:    str = ""

    def nets(self) -> set[str]:
        found = set(self.ports)
        for device in self.devices:
            found.update((device.drain, device.gate, device.source, device.body))
        return found


# ------------------------------------------------------------------------
# Discovery
# ------------------------------------------------------------------------

@dataclass
class PgPin:
    name:    str
    pg_type: str             # primary_power, backup_power, primary_ground, nwell, pwell
    used:    bool = True     # reached by a device
    note:    str = ""
    related_bias: str = ""   # well of the devices it sources, for a power or ground pin


@dataclass
class Pin:
    name:                str
    direction:           str               # input or output
    related_power:       str = ""
    related_ground:      str = ""
    isolation:           str = ""          # enable or data, for isolation cells
    asserted:            int | None = None # level of an isolation enable that isolates
    clamp:               int | None = None # output while isolated; None where it holds
    clock:               bool = False      # latch enable
    three_state:         str = ""          # Liberty expression, true while the output floats
    power_down_function: str = ""


@dataclass
class Arc:
    pin:          str        # output, or the constrained input
    related_pin:  str
    timing_type:  str        # combinational, rising_edge, setup_falling, min_pulse_width, ...
    timing_sense: str        # positive_unate, negative_unate, non_unate, or empty for a constraint
    when:         str        # Liberty expression of the sensitising side vectors
    vectors:      list[dict[str, int]] = field(default_factory=list)
    related_output_pin: str = ""
    pulse:        str = ""   # high or low, for min_pulse_width

    @property
    def key(self) -> str:
        return f"{self.related_pin}->{self.pin}"


@dataclass
class Latch:
    state:    str            # IQ
    state_n:  str            # IQ_N
    enable:   str            # Liberty expression
    data_in:  str
    net:      str            # stored net of the netlist
    inverted: bool           # IQ is the complement of net


@dataclass
class CellView:
    cell:        str
    inputs:      list[str]
    outputs:     list[str]
    pins:        dict[str, Pin]
    pg_pins:     dict[str, PgPin]
    functions:   dict[str, str]                 # output -> Liberty expression
    truth:       dict[str, dict[str, int | str]]   # output -> {"A=0 B=1": 0, 1 or Z}; a latch's keys end in IQ
    arcs:        list[Arc]
    is_isolation: bool = False
    always_on:   bool = False
    latch:       Latch | None = None
    notes:       list[str] = field(default_factory=list)
    findings:    list[str] = field(default_factory=list)   # netlist uses that contradict the kit's naming

    @property
    def is_sequential(self) -> bool:
        return self.latch is not None

    @property
    def is_three_state(self) -> bool:
        return any(pin.three_state for pin in self.pins.values())

    def to_json(self) -> dict:
        return asdict(self)

    def rail_voltages(self, vdd: float) -> dict[str, float]:
        """Voltage of every pg_pin at a supply of vdd."""
        high = {"primary_power", "backup_power", "nwell"}
        return {name: (vdd if pg.pg_type in high else 0.0) for name, pg in self.pg_pins.items()}


def vector_key(vector: dict[str, int]) -> str:
    return " ".join(f"{name}={value}" for name, value in vector.items())


# ------------------------------------------------------------------------
# Characterisation
# ------------------------------------------------------------------------

@dataclass
class Table:
    index_1: list[float]     # input transition, ns
    index_2: list[float]     # load, pF (empty for a 1-D table)
    values:  list[list[float]]


@dataclass
class ArcTables:
    arc:             Arc
    cell_rise:       Table | None = None
    cell_fall:       Table | None = None
    rise_transition: Table | None = None
    fall_transition: Table | None = None
    rise_power:      Table | None = None
    fall_power:      Table | None = None


@dataclass
class ConstraintTables:
    arc:             Arc                 # setup_falling, hold_falling or min_pulse_width
    rise_constraint: Table | None = None # index_1 related pin transition, index_2 constrained pin transition
    fall_constraint: Table | None = None # (one axis for min_pulse_width), ns


@dataclass
class CellResult:
    view:            CellView
    corner:          str
    area:            float
    capacitance:     dict[str, tuple[float, float]]    # input -> (rise, fall), pF
    leakage:         list[tuple[str, float]]           # (when, nW)
    max_transition:  dict[str, float]                  # pin -> ns
    max_capacitance: dict[str, float]                  # output -> pF
    arcs:            list[ArcTables]
    pin_power:       dict[str, dict[str, Table]] = field(default_factory=dict)  # input -> rise_power, fall_power
    constraints:     list[ConstraintTables] = field(default_factory=list)
    findings:        list[str] = field(default_factory=list)
