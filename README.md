# fanload

fanload characterises the sky130_fd_sc_hd lpflow cells (isolation, always-on
and KAPWR clock cells) from their transistor netlists alone. It reads the
kit's SPICE netlist, finds each cell's function and timing arcs with a
switch-level model, measures every figure in ngspice 45 and writes Liberty
that OpenSTA and Yosys read. No table value of the kit's shipped Liberty is
used; the shipped file gives header attributes, pin names and index values
only.

## 1 Use

Two commands serve a fresh machine. Each creates its own virtual
environment in `.venv` on the first run.

| Command      | What it does |
|--------------|--------------|
| `make lib`   | main job: characterises the cells of `fanload.toml` at tt_025C_1v80 and writes `build/lib/tt_025C_1v80/CELL.lib` and the corner library `build/lib/tt_025C_1v80.lib` |
| `make check` | tests: unit tests, confirmation of the compare list in ngspice, a fresh characterisation, the unseen-point check, the Ceff sample, the rings, the timed chains, ngspice and tool tests, and `signoff run signoff/fanload.toml`; it prints `signoff/pending` |

The commands of the package are run as `.venv/bin/python -m fanload` (or
`fanload` in the activated environment).

| Command | Result |
|---------|--------|
| `fanload discover CELL [--json]` | pins, pg_pins with types and notes, function, three_state, latch group and every arc with its sensitising condition; exit 1 when a supply is used against its kit name |
| `fanload compare [CELL ...] [--rst FILE]` | the discovered view against the kit's Liberty, item by item; exit 1 with findings. `make findings` rewrites `doc/findings.rst` for the cells of the compare list in `fanload.toml` |
| `fanload confirm [CELL ...] [--rst FILE]` | every discovered arc and every input edge that discovery says leaves the output still, run in ngspice at the middle of the shipped table's indices (or `--transition NS --load FF`); exit 1 with findings. `make confirm` rewrites `doc/confirm.rst` for the compare list |
| `fanload drive [CELL ...] [--json] [--rst FILE]` | per arc edge, the on-resistance at half supply, the load fit of delay against 0 to 40 fF with a 1 ps input edge beside the hand estimate 0.69 R_on, and the width contrast with the output stage doubled; `study_inverter` runs the reference study's inverter on two model sets beside the study's figures. `make drive` rewrites `doc/drive.rst` for every cell of `fanload.toml` and the study inverter |
| `fanload ceff CELL --arc A:X --pi C1,R,C2 [--edge rise\|fall\|both] [--transition NS] [--sta] [--json]` | near and far delay and slew, Ceff and Ceff2080 of one arc edge into a pi load (C1 at the pin and C2 at the far end of R, in fF, kohm and fF, or with SPICE suffixes), from the current-source model of the driving path, its Liberty view and a direct ngspice run side by side, and with `--sta` OpenSTA's `report_dcalc` on a SPEF and Verilog that fanload writes; exit 1 when a figure of the model misses its bound. It reads `build/lib/CORNER.lib`, and exits 2 when the transition lies outside the written table's indices, when C1 + C2 is more than twice the table's largest load, or when R x (C1 + C2) is past 10 ns, beyond which the direct run takes more than 100000 steps of 1 ps |
| `fanload ceff --sweep\|--sample [CELL ...] [--sta] [--rst FILE]` | the shielding sweep on every arc edge against ngspice, or its fixed sample of `fanload.toml`, with each arc edge's state nets, per class worst errors and histograms, the solve and direct-run time per point, and with `--sta` OpenSTA's figures at every point; exit 1 when an arc edge past its bound has no row in `signoff/pending`, or, with `--sweep`, a row names one that passes. `make ceff` rewrites `doc/ceff.rst` |
| `fanload ring [CELL --stages N --wire W1,W2,... [--load C]] [--liberty FILE] [--json] [--rst FILE]` | the period of a ring of N stages of one inverting cell with the wire (fF per net, or SPICE suffixes) and load on every net, predicted from the written tables and run in ngspice, with the slope against wire and the supply power of both; exit 1 when a period misses ngspice by more than 10 %, and the cell then leaves `build/lib/CORNER.lib`. `study_inverter` runs the reference study's ring on tables that fanload characterises for it. Without a CELL the rings of `fanload.toml` run, and `make ring` rewrites `doc/ring.rst` |
| `fanload paths [CHAIN ...] [--wires W1,W2] [--liberty FILE] [--json] [--rst FILE]` | every chain of `fanload.toml` at every wire set and both input edges, timed from input port to output port by fanload (tables on lumped wires, the Ceff model on pi wires), in ngspice, and in two OpenSTA sessions, one on a SPEF and one on an SDF of fanload's stage delays; exit 1 when a gated path delay misses ngspice by more than 10 %. `make paths` rewrites `doc/paths.rst` |
| `fanload lib [--cell CELL]` | characterisation and Liberty, setup, hold and min_pulse_width of the latch included; the unseen-point check runs inside and adds index values where it misses, at most twice to a delay and transition table and three times to a constraint table. An arc whose table still misses is left out of the written library and listed in `build/lib/CORNER/CELL.omitted`. `build/lib/CORNER/report.txt` lists each bisection's value and last bracket and each constraint table's attempts |
| `fanload verify` | every one- and two-axis midpoint of each written table against ngspice, the latch's setup, hold and min_pulse_width tables included, bound 5 % or 2 ps, the larger; exit 1 on a miss |

Errors exit with code 2 and name what was looked for. Times are given in ns
and capacitances in fF, as bare numbers or as SPICE numbers with a suffix
(`30p`, `5f`). `--corner` takes the corner's full name or its model section
(`tt`, `ss`, `ff`). `--jobs N` sets the number of ngspice processes (default:
the core count), and `--netlist FILE` reads the cells from another SPICE file
than the kit's.

## 2 Requirements

The machine needs Python 3.11, ngspice 45, Yosys, OpenSTA (`sta`) and the
sky130A kit under `$PDK_ROOT`. The Python packages (numpy, scipy, networkx,
lark, liberty-parser, pytest) are installed into `.venv` from
`pyproject.toml`.

The project also needs `signoff`, the sign-off command installed on the
machine. `make check` runs `signoff run signoff/fanload.toml` whole. Only the
last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed stands in `signoff/pending`, the one list of open items.

## 3 Method

Each simulation is an ngspice batch deck rendered from a template in
`fanload/decks/` with the cell's subcircuit inlined, the combined device
models at the corner's section and `set num_threads=1`. The models are
included as a subset of that section, extracted into `build/models/`, that
keeps every parameter and option but only the definitions of the devices the
cells use, because the whole section takes 6 to 10 s to load and the subset
0.2 s. Table decks hold at most 12 points each and start largest first.
Results are cached in `build/cache/` under the SHA-256 of the deck text,
whose header names the subset's SHA-256, so a second `make lib` simulates
nothing. The definitions of delay, transition, pin capacitance,
leakage and internal energy follow the shipped header's thresholds and slew
derate, with a ramp input.

Before any table is made, `fanload confirm` runs each discovered arc under
every sensitising side vector with both input edges, and every other input
edge, in which the output must hold within 10 % of the supply of its rail.
A latch is brought to each stored value through its own inputs, and a
three-state output carries a 1 Mohm source that a floating output must follow.
For a latch each setup, hold and pulse width is also found at the first and
the middle values of the kit's constraint index and run 10 ps outside the
value, where the data must be stored, and 20 ps inside it, where it must not
be.

The latch inputisolatch_1 is characterised on the same decks. A run that
starts with the latch closed sets the stored state with a `.nodeset` on the
stored net that discovery found, so SLEEP_B to Q (rising_edge) is tabled
with the stored value opposite to D, and leakage is written for six states
with `when` over D, SLEEP_B and Q. Setup and hold of D against the closing
edge of SLEEP_B, and the width of a high SLEEP_B pulse, are each found by a
bisection inside one deck (`fanload/decks/constraint.sp`) at every point of
the kit's constraint index, three transitions per axis, 15 steps after the
two bracket ends, which leaves a bracket of 0.21 ps or less at tt. Every one-
and two-axis midpoint is found with the same pass rule and load, and where
one misses the table by more than 5 % or 2 ps its transitions join the index,
as in a delay table, at most three times, so the values found there become
table entries. A
midpoint of a setup or hold table is bisected inside the values that would
meet the bound against the table (`fanload/decks/constraint_narrow.sp`),
after a run with the data edge far away, down to a bracket of 0.2 ps. A
value outside those is a miss and is bisected again over the whole bracket.
The pulse width table holds the wider of the two stored levels, so both are
always bisected over the whole bracket. A run passes when Q holds the
right value at a late sample and the D-to-Q delay (for a pulse, SLEEP_B to
Q) has grown by at most 10 % over its value with the data edge far away or
the pulse wide, both at Q's last crossing of the middle and at its last
crossing of the far slew threshold, so that an output that stalls short of
its rail fails. A hold run instead needs Q within 20 % of the swing of its
stored rail throughout. fanload judges every run again from the printed
figures, and a bracket whose ends both pass or both fail stops the run.
`fanload drive` and the Ceff sweep take the combinational cells only.

`fanload drive` holds the output at half the supply with every input at its
level after the edge, and takes the on-resistance from the current. The arc is
then run with a 1 ps input edge into 0, 5, 10, 20 and 40 fF, and a
least-squares line gives slope, intercept and r2 beside 0.69 R_on. The study
inverter (`cells/study_inverter.spice`) is run on the kit's ngspice models at
27 C, the study's conditions, and on the combined models.

`fanload ceff` drives a pi load (C1 at the pin, R, C2 at the far end) with a
current-source model of the arc's driving path. Its state nets are the output,
the pi's far end, the output stage's internal channel nets and every gate net
of the output stage that is not a cell input; each such gate brings in the
component that drives it, and a held gate whose switch-level value moves
between the arc's start and end vectors becomes a state too. ngspice measures
each component's channel currents over all its moving terminals (37 points per
axis in one and two dimensions, 13 in three and four) and its capacitance
matrix by AC runs (9 and 5 points per axis), every grid continued to 25 % of
the supply past each rail, and an operating point of the whole cell gives the
start state. scipy integrates the state equation with the pi's resistor, and
Ceff and Ceff2080 are read from the solved waveforms by matching the charge up
to the delay threshold and over the slew window. Each result is set beside the
written table's delay at Ceff and transition at Ceff2080 (the Liberty view) and
a direct ngspice run of the cell with the same pi load. The bound is 5 % or
2 ps on delays and slews and on the Liberty view's delay, and 5 % or 0.5 fF on
Ceff; an arc edge that misses stands in `signoff/pending` with its measured
error. `make ceff` runs the whole sweep (26 loads at three transitions on every
arc edge) into `doc/ceff.rst`, which names the SHA-256 of the Ceff sources and
decks, and a unit test fails when they change. `make check` runs the sample of
`fanload.toml`: its arc edges on every load and the strong and review shields
on every other arc edge.

With `--sta` each point is also timed in OpenSTA. fanload writes a Verilog
netlist with one instance per point, its side inputs tied, and a SPEF with the
point's pi (C1 on the driver pin, R to one internal node, C2 there, and the
output port on that node), and parses `report_dcalc` and `report_checks` for
the near and far delay and slew, the reduced pi and Ceff. OpenSTA's figures
are a comparison and are not gated. A warning or error from OpenSTA, an
unannotated driver or a report line of unknown shape fails the run and names
the session's log in `build/sta/`.

`fanload ring` iterates each stage's input transition, the previous stage's
output transition, around the ring to a fixed point and sums every stage's
rise and fall delay from the written tables, each stage loaded by the next
stage's rise_capacitance or fall_capacitance plus the wire and load. ngspice
runs the same ring from alternating initial conditions for 15 predicted
periods plus 3 of start-up, and the period is taken between rising crossings
3 and 13 of one net. Each wire value is a timed path with a 10 % bound, which
CI runs on the user's ring of clkinvkapwr_1.

`fanload paths` times open chains of the characterised cells, each side
input tied to the level that sensitises its arc, from a ramp at the middle
input transition of the kit's index. fanload goes stage by stage, each
stage's input transition being the previous stage's far-end transition. A
lumped wire is a load in the tables with the next input's capacitance, and a
pi wire is solved by the Ceff model with the next input on its far end. The
chain deck (`fanload/decks/chain.sp`) runs the cells' netlists with the wires
as capacitors and resistors and measures every stage delay, wire delay and
the path delay. OpenSTA's first session reads the corner library, a Verilog
netlist and a SPEF and no SDF. The second reads the corner library, the
Verilog and an SDF that fanload writes from its own stage delays and no
SPEF, and `report_annotated_delay` must find every cell arc of the path
annotated. The path delays of fanload and of the SDF session are gated at
10 % on every wire set, and so is the SPEF session except on a set with the
Ceff sweep's strong shield, where its figure is OpenSTA's own Ceff and is
reported only.

## 4 References

The project cites these documents by title and section.

| Title | Used for |
|-------|----------|
| Digital circuit practice: from the inverter to the ring oscillator | hand delay estimates, load sweeps and the ring oscillator |
| Process corners and variation | corners and their conditions |
| Digital IC design laboratory: basic practice manual | building a logic-gate library, pre- and post-layout |

## 5 Layout

| Path | Content |
|------|---------|
| `fanload/` | the package, one module per stage |
| `fanload/decks/` | SPICE deck templates |
| `fanload/sta/` | OpenSTA's Tcl templates |
| `cells/` | netlists written by the project (the study inverter) |
| `lib/tt_025C_1v80/` | committed Liberty samples, generated by `fanload lib --corner tt_025C_1v80` |
| `signoff/` | sign-off configuration, the locked limits and `pending` |
| `tests/`, `tests/cases/`, `tests/faults/` | tests, their own inputs (netlists and Liberty groups) and the planted faults |
| `doc/` | design review table, findings against the kit, confirmation in ngspice, drive, Ceff, rings and timed paths (the last six generated) |
