Design review findings
======================

1 Findings of the first review
------------------------------

The table below holds the eight findings of the first review of the plan. Each
row gives the failing case in a line, its severity, the fix in the design and
the test or run that covers it. A row whose part is not built yet says so and
has a row in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Ceff from a ramp alone misses the near delay of inputiso1p_1 into 2 fF, 5 kohm, 60 fF by 47 %.
     - high
     - First a Thevenin driver, a ramp behind Rd from the arc's table; since the fourth review a current-source model of the output stage, and since the fifth a current-source model of the whole driving path (section 13), with Ceff matched by charge at the delay threshold.
     - ``fanload ceff`` (section 7). ``tests/test_ceff.py::test_first_review_cases_within_their_bounds`` runs both failing cases: inputiso1p_1 A rising at 0.05 ns into 2 fF, 5 kohm, 60 fF gives a near delay of 262.1 ps against 262.4 ps from ngspice under the multi-node driver, and clkinvkapwr_1 falling into 10 fF, 5 kohm, 90 fF a near slew of 590.3 ps against 589.6 ps. The ``[[fault]]`` with ``tests/faults/ceff_total.patch`` (Ceff replaced by C1 + C2) is caught on the strong shield by the Ceff check and the Liberty view's delay.
   * - R2
     - A dropped series device makes a strict ternary solver stop on a fight, so the fault is never caught.
     - high
     - Fights resolved by conductance, the stronger side winning at a ratio of 2 or more.
     - ``tests/test_switch.py``: inputiso0n_1 at A = 1, SLEEP_B = 0 with one series device shorted gives X = 1, and fights just below and just above the ratio of 2 in both orders. The ``[[fault]]`` with ``tests/faults/dropped_series_device.patch`` is caught by signoff's ``logic``.
   * - R3
     - A latch's setup measured on enable-to-output tracks the offset and has no plateau; a missing edge fails the run.
     - high
     - Setup and hold on the data-to-output push-out, capture judged from v(Q) at a fixed late time, decks list the measurements they may miss.
     - Built in ``fanload lib`` (section 12). Setup is judged on the D-to-Q delay and on the stored value at a late sample, never on SLEEP_B to Q, and a run whose Q never crosses is a failing run of the search, not a failed deck. ``tests/test_constraint.py`` holds the pass test at its limits (a delay grown by 9.9 % passes and by 10.1 % fails), the bisection on a pass function with a boundary set by hand, and ``test_fine_sweep_turns_where_the_bisection_ends``, which in ``make check`` runs a fine sweep of 41 offsets and a coarse sweep over the whole bracket at 0.5 ns by 0.5 ns for setup and hold of each D edge and for the pulse width of each stored level. At the commit that built the arrival rule the fine sweeps turned once, within 0.084 ps of each bisected value.
   * - R4
     - Yosys cannot map with a one-cell library.
     - high
     - ``fanload lib`` also writes one corner library with every cell.
     - ``tests/test_yosys_map.py`` maps an OR with a clamp input, an AND with an active-low enable and a direct clkbufkapwr_2 onto ``build/lib/tt_025C_1v80.lib`` with no generic cell left. ABC's default mapper crashes on a library without an inverter (the three lpflow isolation and buffer cells alone), a listed miss of the same test file.
   * - R5
     - Diagonal midpoints alone pass where 8 of 36 two-axis midpoints of clkinvkapwr_1 cell_fall miss.
     - high
     - Every one- and two-axis midpoint of every table is simulated, and index values are added where one misses.
     - ``fanload verify`` in ``make check``; ``tests/test_verify.py``. In the run of ``fanload lib --corner tt_025C_1v80`` the kit grid of clkinvkapwr_1 cell_fall misses by -3.50 ps at 1.075 ns and 0.92 fF (1.42 of the bound) and passes after refinement to 9 by 13 points.
   * - R6
     - Ring transients sized by the general rule reach too few edges.
     - medium
     - Ring runs sized from the predicted period, 15 periods plus start-up; a short run fails with its edge count.
     - ``fanload ring`` in ``make check`` runs every ring for 18 predicted periods and fails a run with fewer than 13 rising crossings, naming the count (``tests/test_ring.py::test_source_that_stops_after_six_cycles_fails_with_its_count``, a source stopped after 6 cycles). In the run of ``fanload ring --rst doc/ring.rst`` the 10 fF case of clkinvkapwr_1 reached 17 rising crossings, as did the study ring's.
   * - R7
     - The kit SPICE of lsbuf_lh_isowell_4 leaves a_424_82# without a rail, and the output would pass for three-state.
     - medium
     - A net with channels that reaches no rail is a netlist error; pg_type follows the kit's names.
     - ``tests/test_discover.py::test_level_shifter_pull_down_reaching_no_rail_fails`` reads the kit SPICE of lsbuf_lh_isowell_4 and expects discovery to stop on a_424_82#, naming X0, X3, X8, X10, X13, X15, X17, X18 and X21, with no mention of a three-state or floating output; ``tests/test_switch.py`` covers a case netlist. pg_type follows the kit's names, and a use against the name is a finding (``tests/test_discover.py``). The level shifter itself is release 2 (``fanload-plan:level-shifters``).
   * - R8
     - Grid values fixed at tt put 24 of 49 kit points of inputiso1p_1 at ss outside the table.
     - medium
     - Indices, constraint indices and max_transition read per cell and corner from the shipped file; max_capacitance the project's own.
     - ``tests/test_liberty.py``: the tt and ss grids of inputiso1p_1 differ.

2 Cases of the second review
----------------------------

The second review read the plan and found five cases. S1 concerns the latch's
hold and pulse width, S5 max_capacitance, S4 the Ceff bound and S3 the timed
paths, all built. S2 no longer applies since the fourth review.

.. list-table::
   :header-rows: 1
   :widths: 5 35 35 25

   * - Case
     - Failing case
     - Rule of the design
     - Status
   * - S1
     - A pulse-width search judged only on v(Q) late ends near the latch's balance point, where Q resolves far later than the wide-pulse table says; hold has the same gap.
     - min_pulse_width also keeps the enable-to-output delay within 10 % of its wide-pulse value; hold also keeps Q within 20 % of the swing from its stored rail.
     - Built in ``fanload lib`` (section 12), with the delay rule also applied to the arrival at the far slew threshold. ``tests/test_constraint.py`` passes a hold whose Q moves 19 % of the swing and fails one at 21 %, and the sweeps of ``test_fine_sweep_turns_where_the_bisection_ends`` cover both stored levels of the pulse. In ``fanload confirm`` at 0.5 ns the pulse that stores a 1, 20 ps narrower than its 117.05 ps, still stores the data but its delay is 26.5 % and its arrival 25.4 % late, so it fails (``doc/confirm.rst``); in the review's decks at 0.5 by 0.5 ns the hold excursion set each hold value (19.6 % and 19.8 % of the swing at the written value).
   * - S2
     - With Rd = slope / ln 2 no ramp behind Rd gives both the table's delay and transition at large loads.
     - Rd is limited to the table transition divided by ln((1 - lower) / (1 - upper)) times the derate times Ceff (1.386 Ceff at 20 % and 80 %), shown at 100 fF with the fastest input before any sweep.
     - No longer applies: the current-source driver of the fourth review has no Rd, so the limit and its pending row were dropped.
   * - S3
     - SDF delays replace OpenSTA's own, so a SPEF 1000 times too small still passes the timed-path check.
     - Each chain is timed in two OpenSTA sessions, one with Liberty and SPEF and no SDF, one with the SDF and no SPEF in which every cell arc must be annotated, each held to 10 %.
     - Built in ``fanload paths``, which ``make check`` runs on both chains of ``fanload.toml`` at every wire set. ``tests/test_paths.py::test_spef_far_too_small_fails_session_one_and_leaves_session_two`` writes the isolation chain's SPEF at 10 fF lumped per net with every capacitance 1000 times too small. At the commit that built it, the same sessions give from session 1 460.9 ps against 777.3 ps from ngspice for a rising input (-40.7 %) and 540.5 ps against 902.2 ps for a falling one (-40.1 %), while session 2 gives 762.8 ps and 891.3 ps (-1.87 % and -1.22 %), the same as with the correct SPEF. On a set with the strong shield of the Ceff sweep, session 1 is reported and not gated, because its figure there is OpenSTA's own Ceff.
   * - S4
     - One absolute figure for a widened Ceff class lets a 58 ps delay predicted as 109 ps pass.
     - A widened bound is at most 10 % or 4 ps, the larger, of each point's direct ngspice result.
     - Built in ``fanload ceff`` (``fanload.toml`` section ``ceff.wider``, exactly pct, ps and a reason, pct 5 to 10 and ps 2 to 4, applied to each point's direct figure). ``tests/test_ceff.py`` refuses 10.1 %, 4.1 ps, 4.9 %, a missing reason and a ps figure alone, and fails 58 ps predicted as 109 ps under the widest bound. No class takes a wider bound in the sweep.
   * - S5
     - max_capacitance measured past the kit's last load permits loads that no simulated point covers (in the run of ``fanload lib --corner tt_025C_1v80`` clkbufkapwr_2 reaches its max_transition at 0.2858 pF, past the last load of 0.2820 pF).
     - Where max_capacitance lies past the last load, it is added to index_2 as a simulated column, and the new interval is in the unseen-point check.
     - Fixed in ``fanload lib``, and ``fanload verify`` fails where a written max_capacitance lies past the last load of a table; ``tests/test_library.py`` and ``tests/test_verify.py`` cover both.

3 Changes reviewed with this slice
----------------------------------

The changes below elaborate the plan for the first cells. One reviewer, given
only the work orders and the plan, judged them. The table gives each change
and what was done with the reviewer's finding.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - Design
     - Outcome
   * - C1
     - ``fanload lib`` checks every midpoint, adds index values where one misses, at most two passes, and leaves out an arc that still misses; ``fanload verify`` checks the written tables.
     - An arc left out must have a row ``fanload-arc:CELL/CORNER/PIN->OUTPUT`` in ``signoff/pending``; ``fanload verify`` exits 1 when one has none. The whole arc is left out, never one table of it. Energy tables are not judged by the unseen-point bound.
   * - C2
     - A side state whose output stays at one rail in ngspice is a finding and is left out of the tables; an output that moves at some points only fails.
     - Kept. The output level is judged from the DC start and a late sample, with no initial condition taken from the switch-level model.
   * - C3
     - max_capacitance by a 14-step bisection in one deck, bracketed from the arc's own fastest-input row.
     - Changed by S5: a value past the last load becomes a simulated column. A lost measurement in the bisection fails the run. An arc edge still under the limit at the top of its bracket is allowed only where that top lies past the least crossing of the output.
   * - C4
     - Pin capacitance is the largest input charge over the side states at 0.05 ns, per edge; ``capacitance`` is the mean of rise and fall.
     - Kept. The charge is integrated until the output has settled, not only over the ramp.
   * - C5
     - Leakage sums V I over every supply, the well supplies included.
     - Kept.
   * - C6
     - The Yosys mapping test used ABC's classic mapper while the library had no inverter, because the default mapper crashes on such a library.
     - Dropped once clkinvkapwr_1 and clkinvkapwr_8 joined the library; the test maps with the default mapper, and the crash on the three cells alone stays as a listed miss.
   * - C7
     - The second-review cases become rules of the parts not built yet.
     - S2 takes its factor from the header thresholds, and S3's SDF session reads no SPEF; S4 and S5 were added.

4 Changes for discovery of every cell
-------------------------------------

The changes below elaborate Sections 3 and 4 of the plan for latches,
three-state outputs, pg roles and the comparison with the kit. One fresh
reviewer, given only the work order and the plan, judged them; the reviewer
read the design text and the kit's netlists and Liberty, not the code. The
table gives each change and what was done with the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - Design
     - Outcome
   * - C8
     - A pg_pin use against its kit name (the opposite rail type on a channel, or a well on the wrong device) is a finding of the view; ``fanload discover`` exits 1 on it, and ``fanload lib`` and ``fanload verify`` refuse the cell.
     - Kept. The rule flags only the uses of the table in ``fanload/switch.py``, so a level shifter's pfet in its own LOWLVPWR well is no finding.
   * - C9
     - A latch is one storage loop that holds for some vectors, driven where one pin is at one level (the enable) and then storing one other input or its complement (the data). IQ takes the polarity that makes data_in the data pin, and an output that is the complement is written IQ_N. A second holding loop, a loop with no enable, an enable of more than one pin or a stored value that follows no single input stops discovery with the loop's nets named.
     - Kept. A data driver that fights a keeper while transparent stops on the fight with the vector and stored value named, at the ratio of 2 (``keeper_strong_up`` and ``keeper_strong_down`` in ``tests/cases/latches.spice``).
   * - C10
     - Latch arcs come from switch-level events: the before vector settles from a stored value and the after vector from what the first stored. The enable has one edge arc on its opening edge, non_unate, with no when; a closing edge that moves an output stops discovery. Setup and hold are against the closing edge, and min_pulse_width is on the enable with the pulse of its transparent level.
     - Kept, with a limit written down: a clock-gating cell (dlclkp_1, whose closing edge raises GCLK) is rejected, and it is no cell of the library. A when over IQ, which no library cell has, would be written over the output pin when latch arcs are written.
   * - C11
     - An output that floats for some vectors is three-state: its three_state condition is exact and its function is minimised with the floating vectors free. An input that moves it between floating and driven gets three_state_enable and three_state_disable arcs whose sense is the input's edge. An output that floats for every vector stops discovery. Three-state outputs are never isolation outputs.
     - Kept; einvp_1 and ebufn_1 agree with the kit in every item.
   * - C12
     - The enable of a latch is an isolation enable only when named SLEEP or SLEEP_B, as the kit names its enables.
     - Changed: the reviewer showed that a latch transparent while its sleep pin is asserted (dlxtn_1 with GATE_N renamed SLEEP_B) would pass. The latch must now hold at the level the name asserts (SLEEP at 1, SLEEP_B at 0), or no isolation pins are marked and a note says why.
   * - C13
     - related_bias_pin of a power or ground pin is the body of the devices whose channels it sources; several bodies is a finding.
     - Changed: a body that is the rail itself or no well pin of the right type gives no related_bias_pin and a note, because the level shifters' LOWLVPWR and tap cells' VGND are their own bodies. The writer uses the well of the pin's type only for a rail that reaches no device, so the written files did not change.
   * - C14
     - ``fanload compare`` also compares related_bias_pin, clock, the latch group, the clamp and min_pulse_width's pulse and related_output_pin, and lists nine cells of ``fanload.toml`` section compare: the seven of the library, and einvp_1 and ebufn_1 outside it.
     - Changed: a rail that reaches no device is not compared for related_bias_pin, since discovery has no device to read it from and notes the rail instead. The reviewer's other concern, that related_power_pin, related_ground_pin and power_down_function be compared, was already met. The test that regenerates ``doc/findings.rst`` runs with the ngspice tests.
   * - C15
     - Characterisation refuses a latch or three-state view with a clear error until those parts are built.
     - Changed when the latch was built (section 12): a latch is characterised, and a three-state view is still refused and has its own row. drive and the Ceff sweep refuse a latch and leave it out of their cell lists, saying so.

   * - C16
     - A combinational cell is an isolation cell only when exactly one input is named SLEEP or SLEEP_B, the kit's enable names, and at the level its name asserts (SLEEP at 1, SLEEP_B at 0) it forces the single, never floating output to one constant for every value of the other inputs. The netlist gives the clamp and confirms it; the name picks the pin, as the kit's supply names pick pg_types. This replaced the first slice's rule, under which any lone clamping input was the enable and a probe of discovery over every cell of the kit's SPICE file marked 62 cells (a21o, o21ai and their kin) as isolation cells.
     - Changed: a second fresh reviewer showed that no rule without the name can tell inputiso0n_1 from and2_1, whose devices match, and found that a clamp holding only for known data isolates nothing. The clamp must now also hold with every other input at X, and an isolation latch must hold its stored value with the data at X (``tests/cases/isolation.spice``). On the kit's SPICE file the rule marks the eleven cells that the kit marks. Its other points are outside the library and stand as findings of the probe: isobufsrckapwr_16 relates SLEEP to VPWR where the kit gives KAPWR, and puts always_on on the cell where the kit puts it on pins; no clamp is checked with VPWR off.

5 Changes for confirmation
--------------------------

The changes below elaborate Sections 4 and 5 of the plan for ``fanload
confirm``. One fresh reviewer, given only the work order, the plan and the
design text, judged them and ran small ngspice decks of its own on the kit's
cells at tt (and one at ss_100C_1v60); the reviewer did not read the code.
The table gives each change and what was done with the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - Design
     - Outcome
   * - C17
     - Runs come from the view alone. An input edge under a side vector (and a stored value, for a latch) is an arc run where an arc of the view covers it and a run that must hold otherwise. A combinational arc takes its levels from its sense, so a flipped sense is caught. A latch reaches each stored value through its own inputs in four phases, with the latch open and the data at the value first. Capture runs close the latch and then move the data.
     - Changed: the reviewer showed that an opening-edge arc without the stored value in its vectors covers SLEEP_B rising with D equal to IQ, where Q stays flat (largest excursion 2.2 mV). An arc that covers a run where the truth table gives no toggle, several arcs on one run, and a three-state arc without one floating and one driven end are now findings of that run, which is simulated as a run that must hold. Constraint arcs never cover a run (``tests/test_confirm.py``).
   * - C18
     - One confirmation deck per cell loops over its runs with ``alterparam``, ``reset`` and ``tran``, so the models load once per cell. This amends Section 5.1 for confirmation only, where a measurement deck covers one arc, one edge and one side vector. A rerun deck holds only the runs repeated and has its own cache key.
     - Changed: the reviewer showed that a transient that fails inside the loop leaves the previous plot current, so the next measurements read the previous run. Each run now ends with ``destroy all``, every measurement name carries its run index, and an aborted analysis or a value that is not finite fails the deck, which is then never cached. The same hazard was found in the characterisation decks with a small ngspice deck while this change was built: ngspice keeps a measurement after its run, so a failed one echoed the previous point's value under the shared name. Those decks now name each measurement per point, and the max_capacitance loop clears its slew after each step. The committed samples did not change.
   * - C19
     - An arc run must start within 10 % of the supply of its start level, cross the output threshold in the arc's direction and end within 10 % of its end level, with the stop time doubled at most twice where it had not settled. A run that must hold must keep its level at the edge, at its least and greatest and late, and the deck lists its threshold crossing as expected missing.
     - Changed: a missing crossing on an arc run is a finding, a missing level is an error (exit 2). An arc output that has left its start level without crossing is run again like an unsettled one, as Section 5.3 asks. On a floating output only the level at the edge and late and the absent crossing are judged, because the input couples through the disabled driver (0.136 V on einvp_1 at 8.1 fF and 0.165 V at 6.2 fF in the reviewer's runs).
   * - C20
     - A three-state output carries a 100 kohm source in every run, opposite the driven level, and hold runs set each input vector with the source at either rail.
     - Changed to 1 Mohm: against 100 kohm the driven output of einvp_1 sat 0.181 V from its rail at ss_100C_1v60 (reviewer's run), past the 0.160 V band, and this project's run of the test case ``float_once`` at tt sat at 1.613 V. A run whose output floats throughout is run at both source levels.

6 Changes for drive and deck balance
------------------------------------

The changes below elaborate Section 8 of the plan for ``fanload drive`` and
amend Section 5.1 for the model text and the size of table decks. One fresh
reviewer, given only the work order, the plan and the design text, judged
them and ran small ngspice decks of its own on the kit's models; the reviewer
did not read the code. The table gives each change and what was done with
the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - Design
     - Outcome
   * - C21
     - The on-resistance deck holds the output at half the supply and sets each arc edge's end vector with ``alterparam``, ``reset`` and ``op``, one deck per cell and model set. R_on is half the supply over the current into the holding source, whose sign must match the edge, and below 1 nA the edge fails with cell, arc, vector and model set named.
     - Kept, with two additions from the reviewer. The gates of the output stage are printed in the same operating point, and one more than 1 % of the supply from a rail fails the edge, so full gate drive is shown and not assumed. A cell with several outputs is refused, because holding every output at half the supply would also hold any output that drives an inner stage. The reviewer's decks gave the sign (+156 uA rising, -297 uA falling) and the study's 3.03 and 5.76 kohm.
   * - C22
     - The load sweep runs the characterisation arc deck with a 1 ps full-swing input edge into 0, 5, 10, 20 and 40 fF, one deck per arc edge and side vector, every side vector in its own row. A least-squares line gives slope, intercept, r2 and the largest residual beside 0.69 R_on.
     - Kept. The reviewer's own decks gave the study inverter's sweep within 0.02 ps of this run and showed that a Liberty transition of 1 ps (a 1.67 ps ramp) would add 0.3 ps at 0 fF, so the edge is full swing. A tie between residuals of opposite sign takes the smaller load, with a test. The lpflow cells have one side vector per arc, so the summary by arc class counts one row per arc edge.
   * - C23
     - The width contrast places every device of the channel-connected component that drives the output twice in a text copy of the subcircuit, and runs 0 and 40 fF.
     - Kept, with a test that only the output component of clkbufkapwr_2 is chosen. The resistor cells of the tests name their stage, because the switch-level model knows only transistors.
   * - C24
     - The study inverter is project-written with ports ``vdd vao ra 0`` and fixed roles, run on the kit's ngspice models at 27 C and on the combined models of the corner.
     - Changed: the reviewer showed that ngspice takes ``0`` as the global ground even as a port, so a source on that port is silently dropped (0 A through a ground source at 0.3 V). The subcircuit now has ports ``vdd vao ra`` and its sources on the global ground. The combined models give 3.42 and 6.30 kohm at the corner's 25 C, where the plan quotes 3.43 and 6.29 kohm measured at 27 C (the reviewer's decks gave 3.433 and 6.289 there).
   * - C25
     - ``--corner`` takes the full corner name or a model section that names one configured corner, in every command.
     - Kept.
   * - C26
     - Table decks are split into the fewest decks of at most 12 points each and started largest first, one ngspice process and one run folder per worker.
     - Kept. The size comes from one grid on one core: a deck costs 0.23 s more than its points and a point about 0.09 to 0.27 s, so 12 points keep the load overhead near 6 % and a deck at 1 to 5 s. Cold ``make lib`` runs with 6, 12 and 24 points per deck ended within the noise of one another (364.5, 349.2 to 414.5, 372.8 s on 4 cores). The reviewer's proposal to order decks by estimated time steps rather than points is not taken and stands as a weakness. A test shows that a grid split into decks of two points gives the one-deck figures exactly.
   * - C27
     - Each deck includes a subset of the kit's library section, written under ``build/models/``, that keeps every statement of the section but only the definitions of nfet_01v8, special_nfet_01v8, pfet_01v8_hvt and pfet_01v8 and what they reference. The header names the subset's SHA-256, so the cache key follows the model text.
     - Kept, with the reviewer's check added: a test compares one arc point on the subset and on the whole library for the combined tt, ss and ff sections and the ngspice tt section, and requires identical figures. A cold ``make lib`` with the subset wrote Liberty byte-identical to the whole library's. The model load fell from 5.9 to 10.7 s to 0.15 to 0.23 s (combined tt) and from 26 to 34 s to 5 to 7 s (ngspice tt).
   * - C28
     - The drive tests take their expected figures from hand calculation (a 10 kohm resistor as pull-down and as driver) and from the planted pull-down length fault.
     - The reviewer measured the fault's fall R_on at 5.469 and 7.018 kohm, 1.28 times, against the work order's test of at least 1.6 times. The case stays in as a strict expected failure and a row of ``signoff/pending``; a second test checks that the fault moves the fall R_on alone.

7 Cases of the fourth review
----------------------------

The fourth review replaced the Thevenin driver of Section 9 of the plan by a
current-source model of the output stage. The table gives each of its cases
and the test or run that covers it now that ``fanload ceff`` is built. The
sweep figures are those of ``fanload ceff --sweep`` in section 8.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Rule of the design
     - Status
   * - U1
     - With the figures read from the model's waveform, Ceff fed no gated figure, and the planted fault moved inputiso1p_1's strong-shield fall delay by 3.5 % only.
     - Ceff is checked against the direct run's charge match (5 % or 0.5 fF), and the Liberty view's delay is gated.
     - Built. ``tests/test_ceff.py`` checks both bounds just inside and just past them. The ``[[fault]]`` with ``tests/faults/ceff_total.patch`` gives a Ceff of 62.00 fF against 9.87 fF from ngspice and a Liberty view delay of 379.3 ps against 198.7 ps on that load.
   * - U2
     - The gate waveform at the iterated Ceff missed inputiso1p_1 fall at 1 fF, 5 kohm, 9 fF on near slew, and at C1 + C2 Ceff missed the strong shield.
     - The command iterates; the sweep reports the C1 + C2 rule beside it, and every miss is listed.
     - Built. On the sweep the iterated rule misses that point by +5.08 % (1.02 of the bound), listed in ``signoff/pending``; at C1 + C2 its strong-shield Ceff is 9.27 fF against 9.87 fF from ngspice, past the Ceff bound, while the iterated one is 10.17 fF.
   * - U3
     - A charge match written in volts gave 114.7 fF for a 62 fF load on a falling edge.
     - Levels are swing shares from the start rail to the end rail, and the bracket is [0, C1 + C2].
     - Built. ``tests/test_ceff.py`` holds the hand limits (R = 0 gives C1 + C2, 1 Gohm gives C1) on both edges, and the direct charge match of a falling edge against a hand calculation.
   * - U4
     - The budget counted 18 gate runs, not a sweep of 760 points.
     - The solves run in a worker pool, and CI runs the sweep.
     - Built, then changed by V3 of section 13. ``make check`` ran the whole sweep of 684 points (18 arc edges, two transitions, 19 loads). In the CI run of the change that built it, pinned to 2 cores, the sweep took 298 s from a cold cache (132 decks) and the whole CI 1189 s; pinned to 6 cores, 96 s and 531 s. It now runs the sample of V3.
   * - U5
     - Stored gate waveforms broke the cache's rule of measurements only.
     - The gate deck measures the crossings at every 2 % of the swing and the Miller kick, and the waveform is rebuilt from them.
     - Built in ``csm_gate.sp``. ``tests/test_ceff.py`` rebuilds a hand-made waveform with a 9 % kick within 1 % of the swing on both edges, and fails on crossings that are missing or out of order.

8 Changes for Ceff
------------------

The changes below elaborate Section 9 of the plan for ``fanload ceff``. One
fresh reviewer, given only the work order, the plan and the design text,
judged them and ran small ngspice decks of its own on the kit's models; the
reviewer did not read the code. The table gives each change and what was done
with the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - Design
     - Outcome
   * - C29
     - The output stage is copied from the cell into a subcircuit of its own, whose ports are its gate nets, the output and the rails; nets between its series devices stay inside. The switch-level model evaluates the arc's vector before and after the edge, and the one gate net that changes is the switching gate; the others are held at their levels. No switching gate, or two, stops the arc by name.
     - Kept, with a limit written down. The reviewer showed that isobufsrc_4's node a_27_297# between its series pfets changes between the arc's vectors (0.48 V before the rise, 0.79 V 1 ns after the fall), which a current table over gate and output voltage cannot hold, and proposed a third state or a refusal. The arcs stay in the sweep as listed misses with their measured errors, because a refusal would hide them. A run of the stage alone with ideal gates gave a near delay of 13.8 ps against 16.9 ps from the model and 13.2 ps from the cell on SLEEP->X fall into 1 fF, 5 kohm, 9 fF, and 62.3 ps against 60.4 ps and 69.3 ps on SLEEP->X rise into the strong shield, so the fall misses in the stage and the rise mostly in the cell's hold on a_419_21#.
   * - C30
     - The current table (37 by 37 from 0 to the supply) and the capacitances (9 by 9) are measured by dc sweeps and AC runs at 1 MHz; the capacitances include the gate-to-output term.
     - Changed: the reviewer showed that the Miller kick takes clkinvkapwr_8's near end to 2.20 V, where linear extrapolation of the current fell short by up to 345 uA and held capacitances halved Cm. Both grids now run on in the same steps to 25 % of the supply past each rail (55 by 55 and 13 by 13), and a solve whose near end or gate waveform leaves them gives no figures at that point, which counts as a miss. A negative capacitance fails the table; a zero one is kept for the resistor cell of the tests. A 17-point capacitance grid moved the inputiso1p_1 and inputiso0n_1 fall misses from 5.08 to 5.03 % and from 5.97 to 5.95 %, so 9 points stay.
   * - C31
     - The gate waveform is rebuilt from its crossings at every 2 % of its swing, the crossings of -2 % to -20 % into and out of the Miller kick, the kick's extreme and its time, and an exponential tail; it is linear in load between the bank's loads, and a query outside them fails.
     - Changed: kick levels past the extreme are expected to be missing, and a level inside the extreme whose crossing is missing now fails, with a test. Loads with different kick depths are blended on the levels both have. The reviewer's run found the cause of the inputiso1p_1 near-slew misses: under the pi 1 fF, 5 kohm, 9 fF the gate reaches 98 % at 457.8 ps, under a lumped 4.75 fF at 445.8 ps.
   * - C32
     - The pi's node equations are solved with LSODA in pieces between the gate waveform's corners, stop time from the transient rule, doubled at most twice, and at most 200000 evaluations; R = 0 or C2 = 0 is one node.
     - Changed: a test at R = 1 ohm through the two-node equations now matches the lumped load within 0.1 % on both edges. A Ceff iterate outside [0, C1 + C2] leaves the iteration for the bracket, and a root outside it fails; no Ceff is ever held at a limit, and where the gate is the input the first solve's Ceff is reported as it falls.
   * - C33
     - Direct runs hold up to 12 points per deck, R = 0 as a 0 V source, and measure the far end at the near end's crossings.
     - Changed: the reviewer showed that a 10 ps step moved the strong shield's near 50 % crossing by 1.4 ps. Gate and direct runs now take at most 1 ps per step. The far end's finish was already judged from its voltage at the stop time.
   * - C34
     - Bounds 5 % or 2 ps on delays, slews and the Liberty view's delay, 5 % or 0.5 fF on Ceff; a class may widen the first to at most 10 % or 4 ps with a reason in ``fanload.toml``. An arc edge with a point past its bound, or one where the model gives no figures, is left out of the Ceff results and stands in ``signoff/pending``; the sweep exits 1 when such an edge has no row or a row names an edge that now passes.
     - Kept. The reviewer read the work order as failing CI on any miss. The rule used is the unseen-point rule of the plan: the check itself never stands on the pending list, an arc edge that misses is left out and listed by name with its measured error, and an unlisted miss or a stale row fails CI. Errors are printed to two decimals and as a share of the bound. A wider bound covers delays, slews and the view's delay, never Ceff, and only the iterated rule is judged. That a reason must be written before the run that judges it is a rule of ``fanload.toml``, which no code checks.
   * - C35
     - The sweep takes the first and the middle input transition of the kit's index, 18 grid loads and the strong shield; the single command's default transition is the written table's first index.
     - Kept. The latch enable-to-output class has its row in ``signoff/pending``.
   * - C36
     - The fault sets the model's reported Ceff to C1 + C2 and runs the strong shield on inputiso1p_1 falling.
     - Kept, with a note: ``says`` names no figure, and the single command still computes and judges an arc edge that is left out of the sweep's results, and says so.

9 Changes for the OpenSTA column
--------------------------------

The changes below add OpenSTA's figures to ``fanload ceff`` (Section 9.2 of
the plan). One fresh reviewer, given only the work order, the plan and the
design text, judged them and ran OpenSTA on small hand-made files and on the
whole sweep set; no ngspice was run for the review. The table gives each
change and what was done with the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - Design
     - Outcome
   * - O1
     - The module is ``fanload/sta.py``, and its Tcl templates lie in ``fanload/sta/`` beside it, as the deck templates lie in ``fanload/decks/``. The plan's ``tcl/`` folder at the top is not used.
     - Changed: the first design made ``fanload/sta/`` a package to avoid a clash, which the reviewer showed does not arise (the module is found first). The plan's Sections 1 and 14 still name ``tcl/``; the timed-path sessions will use the same folder.
   * - O2
     - One OpenSTA session per cell holds one instance per sweep point, each with its own input port, its output on its own SPEF net and its side inputs tied to constants. Input nets are written with 0 fF and 0 ohm so that every driver is annotated.
     - Kept. The reviewer ran the 684 points in 6 sessions in 1.0 s and as 684 one-instance sessions in 34 s, with every figure the same, so the other instances do not act on a point. Without the input nets one driver per instance stays unannotated.
   * - O3
     - The pi is written as C1 on the driver pin, R to one internal node, C2 there, and a 0 ohm resistor to the output port, in fF and kohm; R = 0 is written the same way.
     - Kept. OpenSTA reads the reduced pi back exactly and, at R = 0, gives the delay of ``set_load`` with C1 + C2 to the printed digit. OpenSTA checks neither the ``*D_NET`` total nor ``*CONN``, so the writer's tests compare both.
   * - O4
     - Near delay, near slew, Ceff and the reduced pi come from ``report_dcalc -digits 6`` (the slew is the driver waveform's, which OpenSTA propagates), the far delay and slew from ``report_checks`` to the output port, and the driver pin's delay and slew in that path must equal ``report_dcalc``'s within 1.5e-6 ns.
     - Kept. On all 684 points the driver pin's slew was the driver waveform's, up to 81 % from the table transition at Ceff, and the pairing held within 1e-6 ns.
   * - O5
     - The parser accepts a closed set of line shapes and fails on any other, on a nonzero exit, on any line that starts with Warning or Error, on a missing point, figure or end marker, and on an unannotated or partially unannotated driver.
     - Kept; the partial count was already in. The reviewer showed why it must be: a resistor written to a wrong node leaves C2 and the port cut off with no warning, and only that count shows it (the delay drops from 95.7 to 58.5 ps).
   * - O6
     - Where OpenSTA and the Liberty view differ by more than the bound, the note names the nearer and gives each one's capacitance, since both read the same delay table.
     - Changed: the first design set both capacitances beside the direct run's charge-matched Ceff, which names the wrong reason at the strong shield (the view's Ceff is nearer 9.87 fF, yet OpenSTA's delay is nearer). The note now gives the capacitance at which the table yields ngspice's delay, and says that OpenSTA's Ceff comes from a ramp behind a resistance taken from the tables, the driver kind that Section 9.1 set aside. Points with no model figures have no view and no note; OpenSTA's worst errors on them are given apart.
   * - O7
     - The read check is the sweep's own sessions; ``make check`` and ``make ceff`` run ``fanload ceff --sweep --sta``, and the single-point command takes the same writer and template with one point.
     - Kept. The chain SPEFs and their read check belong to ``fanload paths``.

10 Changes for the ring
-----------------------

The changes below elaborate Section 10 of the plan for ``fanload ring``. One
fresh reviewer, given only the work order, the plan and the design text,
judged them and ran two ngspice rings of clkinvkapwr_1 of its own; the
reviewer did not read the code. The table gives each change and what was
done with the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - Design
     - Outcome
   * - G1
     - A ring takes a cell of one input and one output whose one arc is negative_unate, read from the written tables; two outputs, two inputs, another sense, a missing table or pin capacitance, an even or missing stage count and a garbled or negative wire exit 2. Without a CELL the rings of ``fanload.toml`` run.
     - Kept. The reviewer asked for every exit-2 case to be listed and for the study's table source to be named; both are in ``tests/test_ring.py`` and G5.
   * - G2
     - Each stage drives the next stage's rise_capacitance or fall_capacitance for the edge it sees, plus wire and load. Transitions start at the first index_1 value and are updated in place around the ring until none moves by 0.1 ps; 50 passes without that fail. The period is the sum of every stage's rise and fall delay, and the predicted power is the internal energy of both arcs plus C V^2 of each net's rising load, at the predicted frequency.
     - Kept. The reviewer's fixed point on clkinvkapwr_1's tables converged in 3 passes at every wire value, and showed that a swap of rise and fall capacitance moves the period by only 0.3 to 0.9 %, so the ring cannot catch it; the hand test uses capacitances of 2 and 3 fF. Energy per period is now reported beside power, because the predicted power takes the predicted frequency.
   * - G3
     - The deck runs 18 predicted periods from alternating initial conditions and measures 20 rising crossings of n1, the period between crossings 3 and 13, and each supply's charge read at those two crossings from its integral.
     - Kept. ngspice's error for a crossing it does not reach is read as a missing value, and the reading then fails a run with fewer than 13 crossings, no period or no charge. The reviewer's 10 fF ring reached 17 crossings and gave 1128.71 ps; 13 crossings fit while ngspice is up to 49.6 % slower than predicted.
   * - G4
     - Every wire value of every ring is gated at 10 % against ngspice. A library cell whose ring misses is taken out of the corner library.
     - Changed: the first design renamed the cell's file, which the next ``fanload lib`` undid and which left the ring nothing to judge again. The miss is now recorded beside the cell file (``CELL.ring-miss``), ``fanload lib`` then writes the cell as ``CELL.left-out``, outside the corner library and signoff's ``*.lib``, and the ring reads that file and puts the cell back when it passes (``tests/test_liberty.py``, ``tests/test_ring.py``). The study ring stays gated though the reviewer proposed a report only: its prediction is fanload's own table method on fanload's own tables, a timed path like the user's, and the study's published figures stay a comparison.
   * - G5
     - The study inverter is characterised with fanload's arc and pin-capacitance decks on the written indices of clkinvkapwr_1 at the study's conditions, and its tables stay in memory.
     - Kept. They are written to no Liberty file, so neither the corner library nor signoff reads them.
   * - G6
     - ``doc/ring.rst`` names its command and the commit of the sources, and the document test compares it with the file that ``make check`` writes.
     - Kept. The reviewer expected the commit to change with every commit; it is the last commit touching the sources, as for the drive and Ceff documents, and the document is committed after it. No wall time or core count is written.

11 Changes for the timed paths
------------------------------

The changes below elaborate Section 10 of the plan for ``fanload paths``. One
fresh reviewer, given the work order, Section 10 of the plan and the design
text, judged them, ran 28 ngspice decks and its own OpenSTA sessions on both
chains, and did not read the code. A first reviewer had been given the design
text without the work order and the plan, because its brief lost them; its
two findings that the second one repeats are taken in, and its proposal to
gate the SPEF session on the strong shield is not, since the work order
reports that figure only. The table gives each change and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - Design
     - Outcome
   * - P1
     - Chains and wire sets are listed in ``fanload.toml``: the isolation chain into a fixed 5 fF, the opened ring into a sixth clkinvkapwr_1, and four wire sets on every net (lumped 0 and 10 fF, a pi of 5 fF, 2 kohm and 5 fF, and that pi with the first net replaced by the Ceff sweep's strong shield of 2 fF, 5 kohm and 60 fF). The far end of every net carries the next input or the end load.
     - Kept. The sixth cell's output is unloaded in ngspice, while in the closed ring it drives the next stage; the reviewer reasoned, without a run, that this changes the Miller load on the last net a little. ``doc/paths.rst`` states it.
   * - P2
     - Side inputs are checked against the written function (the output must follow the input under the side state, with the written timing_sense) and against discovery's sensitising vectors; either failing exits 2 naming the cell and pin.
     - Kept. The timing group taken is the one related to the arc's input whose ``when`` is absent or true under the side state; the written library has ``when`` on leakage only, and each isolation cell has a second group from its side input, which is not taken. ``tests/test_paths.py`` covers both and a group given twice.
   * - P3
     - fanload predicts stage by stage: lumped nets by bilinear lookup at the next input's rise_capacitance or fall_capacitance plus wire, pi nets by the Ceff model at the stage's actual input transition with the next pin on C2. A point the model cannot solve fails the run.
     - Kept. The input transition is the middle of the kit's seven-point index_1 of the first arc (0.122474 ns at tt), not of a written index that refinement lengthened; the document says so.
   * - P4
     - One ngspice deck per chain, wire set and edge measures every stage and wire delay, both slews and the path delay; a missing crossing is run again with twice the stop time at most twice and then fails naming the stage.
     - Changed. The reviewer showed that a full swing of 0.122474 ns in place of 0.2041 ns would move the ring's falling path by 4.0 % and flatter the gate, so the deck now measures the input's own 20 to 80 % transition and fails beyond 1 % of the case's. The check that the path equals the sum of its stages telescopes at 50 % thresholds and only proves the deck's wiring; it is kept as that.
   * - P5
     - The SPEF session reads the corner library, the Verilog and a SPEF, with the end load as ``set_load -rise`` and ``-fall`` on the output port.
     - Changed. Without the ``set_load`` the reviewer's isolation chain at 10 fF stayed within 10 % (-4.6 % and -4.1 %), so on chains whose every net is lumped the SPEF session must now give fanload's own stage delays within 2e-3 ps, as it does in every such case; a difference stops the run.
   * - P6
     - The SDF session reads the corner library, the Verilog and fanload's SDF; every cell arc of the path must be annotated, and the arcs from tied side inputs, which no chain times, must be exactly the unannotated ones.
     - Changed. With every IOPATH's rise and fall swapped, the shielded isolation chain still met 10 % (+2.4 % and -7.6 %), and with the INTERCONNECT to the output port dropped OpenSTA gave no warning and counted every cell arc annotated. The SDF session must now reproduce every stage and wire delay that fanload wrote within 2e-3 ps, so both faults stop the run (``tests/test_paths.py::test_sdf_without_the_interconnect_to_the_port_fails_the_read_back``). The side-arc rule is kept; the reviewer found 9 cell arcs, 6 annotated, and a dropped IOPATH caught.
   * - P7
     - fanload and the SDF session are gated at 10 % on every case, the SPEF session on every set but the strong shield; a miss exits 1.
     - Kept, with one addition. A single stage is not gated, as the work order gates the path; the stage of fanload's prediction furthest from ngspice is reported beside each path, because the reviewer found the last stage of the isolation chain at -10.6 % on a path within 2 %.
   * - P8
     - ``make check`` runs every chain at every wire set, more than the one set of each kind that the work order asks of CI, and a document test compares ``doc/paths.rst`` with the one just written.
     - Kept. The document names its command and the commit of the sources, and holds no wall time.

12 Changes for the latch
------------------------

The changes below elaborate Sections 4, 6.2 and 7 of the plan for
inputisolatch_1. One fresh reviewer, given the work order, the plan and the
design text, judged them, ran 14 ngspice decks of its own and did not read the
code. The table gives each change and what was done. Figures are from
``fanload lib --corner tt_025C_1v80`` at the commit that built the arrival
rule, at 0.5 ns by 0.5 ns unless a point is named.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - Design
     - Outcome
   * - L1
     - A run that starts with the latch closed (the opening edge, the pulse width, pin capacitance and leakage) sets the stored state with a ``.nodeset`` on the stored net that discovery found, with no preset pulse.
     - Changed. The reviewer found no check that the state was taken. The opening edge must now start at the stored state's rail, and the leakage and pin-capacitance decks print the output of every run, which must match the state, or the run stops (``tests/test_characterize.py``). The ``.nodeset`` took the wanted state in every review deck.
   * - L2
     - D to Q combinational with SLEEP_B at 1, written without ``when``, and SLEEP_B to Q rising_edge with the stored value opposite to D, on the kit's index, max_capacitance and the unseen-point check, through the arc deck of the combinational cells.
     - Kept. The worst unseen-point error of the latch is -7.77 ps (0.64 of the bound), D to Q rise at 1.075 ns and 0.91 fF.
   * - L3
     - Internal energy of each arc as for the combinational cells, with the leakage over the window taken as the mean of the supply current before the edge and at the late sample.
     - Changed for every cell. The reviewer measured SLEEP_B to Q rise_power at 0.122 ns and 162 fF as 0.0173 pJ against 0.0087 pJ written: the late sample of the VPB current held a 0.67 uA numerical spike, which over the 14 ns window removed half the energy. Leakage now comes from the current before the edge alone, and the load's charge from the swing the output made; the point gives 0.0174 pJ. The energy tables are outside the unseen-point bound, as in C1, and ``fanload lib`` reports their worst midpoint error beside it (within 1 % on the latch).
   * - L4
     - Six leakage states (both stored values while closed, the stored value equal to D while open), with ``when`` naming Q for the stored value; pin capacitance under every value of the other input and both stored values, the largest written.
     - Kept.
   * - L5
     - Setup and hold of D against SLEEP_B falling, one bisection deck per table entry at the least load of Q's delay index (0.5 fF). Setup passes when Q is within 10 % of the swing of the new rail at the late sample and the D-to-Q delay is at most 1.10 times its value at the far end of the bracket; hold passes when Q is within 10 % of the old rail late and within 20 % of the swing of it throughout.
     - Changed. The reviewer showed that Q crosses its middle on time and then stalls near the loop's balance point (0.76 V), so the delay rule never decided a setup: at 0.01 by 0.01 ns, D falling, the written 172.26 ps had Q reach 20 % of the swing 94 % late. The delay is now taken at Q's last middle crossing, and the arrival at its last crossing of the far slew threshold must also stay within 1.10 times the far run's. The 18 setup values rose by 1.5 to 13.7 ps (175.30 ps at that point; 235.32 and -56.73 ps at 0.5 by 0.5 ns for D falling and rising, against the reviewer's predicted 235.5 and -57), and the hold values moved by 0.21 ps at most.
   * - L6
     - The bracket runs from minus to plus half of each ramp and 1 ns for setup and hold, and from 0 to the ramp and 1 ns for the pulse width; the passing end runs first and gives the far figures, then the failing end, then the bisection steps. Ends that both pass, both fail or lie the wrong way round stop the run.
     - Changed. The reviewer showed that 14 steps leave 1.14 ps on the ss index, whose transitions reach 5 ns; 15 steps now leave at most 0.57 ps there and 0.21 ps at tt, and a wider bracket stops the run.
   * - L7
     - Pulse width of SLEEP_B high with D opposite to the stored value; it passes when Q holds the new value late and the SLEEP_B-to-Q delay is at most 1.10 times its wide-pulse value. The wider of the two stored levels is written as rise_constraint.
     - Kept, with L5's arrival rule. The reviewer found that the delay rule sets each pulse width (+10.0 % at 117.05 and 164.71 ps). The written widths (0.165 to 0.179 ns) are far below the kit's, which the reviewer read as equal to the full ramp.
   * - L8
     - fanload judges every run of each bisection again from the printed figures; the second simulation is a separate deck of 41 offsets a quarter of the last bracket apart around the value, judged by fanload alone, at the middle point of each kind and edge in ``make check``.
     - Changed. The reviewer found that a sweep of about 1 ps would not show a second turn elsewhere, so a coarse sweep of 41 offsets over the whole bracket now runs beside it and must turn once, its first passing offset within its spacing of the value. Both run in ``tests/test_constraint.py``.
   * - L9
     - ``fanload confirm`` finds each constraint at the middle point and runs the data 10 ps outside it, which must pass, and 20 ps inside it, which must fail.
     - Changed. The reviewer noted that signoff's run 30 % short of a value near 0 ps (4.96 ps of setup, 2.11 ps of hold at 0.01 by 0.01 ns) lies within about 1 ps of it, so the pairs now also run at the first point of the index.
   * - L10
     - No input-pin internal_power is written.
     - Kept, and listed. The reviewer's decks gave 8.1 fJ for SLEEP_B closing and 4.1 fJ for SLEEP_B opening with D equal to the stored value; ``fanload-plan:hidden-power`` holds it for every cell.
   * - L11
     - Q's function is written as discovery gives it, ``(IQ)``.
     - Changed. Yosys's ``dfflibmap`` did not map a level latch onto ``(IQ)``; the writer now gives a latch output's state bare, ``IQ``, as the kit does, and ``tests/test_yosys_map.py`` maps a latch onto inputisolatch_1.

13 Cases of the fifth review
----------------------------

The fifth review replaced the one-port driver of sections 7 and 8 (the output
stage's current over its gate and output voltage, the gate's waveform measured
under lumped loads) by the multi-node driver of Section 9.1 of the plan, whose
internal gate and series nodes are integrated with the pi. Rows U2, U5, C29,
C31 and C32 describe the one-port driver, which is no longer built. The table
gives each case of the review and the test or run that covers it. Sweep
figures are those of ``fanload ceff --sweep --sta --rst doc/ceff.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failing case
     - Rule of the design
     - Status
   * - V1
     - On inputisolatch_1 SLEEP_B to Q the held gates a_27_47#, a_193_47# and a_629_21# were the only path from SLEEP_B to the output stage's gate.
     - A held gate of a modelled component whose switch-level value differs between the arc's start and end vectors becomes a state and brings in its driver, until nothing is added; a component with more than four moving terminals is refused by name.
     - Built in ``fanload/ceff/driver.py``. ``tests/test_ceff_model.py::test_closure_adds_a_held_gate_that_moves_and_its_driver`` adds n1 and its inverter on a hand-made two-stage cell, and ``test_five_moving_terminals_are_refused_by_name`` refuses a hand-made output stage with five. The latch's own arc edges are not swept yet (``fanload-plan:ceff-latch``).
   * - V2
     - A plain ``.op`` of the latch with SLEEP_B low stores D, the end value of both opening edges.
     - ``.nodeset`` on the storage nets from the switch-level start vector in the start-state and direct decks; the output must sit at its start rail after the ``.op``.
     - Partly built. The start-state deck checks that the output lies within 10 % of the supply of its start rail and that every held internal gate sits at its switch-level rail at the start and end levels (``tests/test_ceff_model.py::test_output_off_its_start_rail_after_the_op_fails`` and ``test_held_gate_at_the_other_rail_after_the_end_op_fails``). The ``.nodeset`` comes with the latch enable-to-output class, which stands in ``signoff/pending`` as ``fanload-plan:ceff-latch``.
   * - V3
     - The whole sweep of every arc edge on 26 loads is too long for CI on two cores.
     - CI runs a fixed sample named in ``fanload.toml``; ``make ceff`` runs the whole sweep into ``doc/ceff.rst``, which names the SHA-256 of the Ceff sources and decks.
     - Built. ``make check`` runs ``fanload ceff --sample --sta``: isobufsrc_4 SLEEP->X rise and fall on every load at both transitions and both shields on every other arc edge, 168 points. ``tests/test_cli.py::test_ceff_document_names_the_tree_s_sources`` runs no simulation and fails when ``doc/ceff.rst`` names other sources than the tree's, and ``test_sources_digest_follows_every_ceff_file`` changes one byte of a deck in a copy.
   * - V4
     - clkbufkapwr_2 falling into 1 fF, 8 kohm, 40 fF missed near slew by 7.7 % under the one-port driver.
     - The 10 kohm column and the review shield join the set, and every point is judged on all four figures, Ceff and the Liberty view's delay.
     - Built. In ``doc/ceff.rst`` every point at the first and the middle input transition lies within every bound, the review shield included, and the seven arc edges that the one-port driver missed have left ``signoff/pending``. At the last transition, added by M1 of section 14, three arc edges miss and stand in ``signoff/pending``.
   * - V5
     - The Ceff fault's patch named a module that the package split removes.
     - The patch targets ``fanload/ceff/solve.py``, where Ceff is read from the waveforms.
     - Built. With ``tests/faults/ceff_total.patch`` applied, ``fanload ceff lpflow_inputiso1p_1 --arc A:X --pi 2,5,60 --edge fall`` gives a Ceff of 62.00 fF against 9.87 fF from ngspice and a view delay of 379.31 ps against 198.70 ps, and prints ``miss: Ceff is``.

14 Changes for the multi-node driver
------------------------------------

The changes below elaborate Sections 9.1 to 9.3 of the plan for the
multi-node driver. One fresh reviewer, given the work order, the plan and the
design text with the first whole sweep's results, judged them, rebuilt the
model of isobufsrc_4 SLEEP->X from ten ngspice decks of its own and did not
read the code. The table gives each finding and what was done. Sweep figures
are those of ``fanload ceff --sweep --sta --rst doc/ceff.rst``.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - Design
     - Outcome
   * - M1
     - The sweep takes the first and the middle input transition of the kit's index, as the one-port sweep did.
     - Changed. The reviewer's rebuilt model of isobufsrc_4 SLEEP->X missed 3 of 12 points at 0.65 ns (2.35 of the bound) and 6 of 12 at 1.5 ns (6.0). The sweep and the CI sample now take the last transition too, 1404 and 252 points. At 1.5 ns three arc edges miss and stand in ``signoff/pending``: isobufsrc_4 SLEEP->X fall (19 points, near delay -12.01 ps, -30.98 %, 6.00 of the bound), isobufsrc_4 A->X fall (2 points, Ceff +5.79 %, 1.03) and clkinvkapwr_8 A->Y fall (7 points, the Liberty view's delay alone, -13.03 %, 2.61).
   * - M2
     - Grids of 37 points per axis in one and two dimensions and 13 in three and four, as the plan gives them.
     - Kept, and listed. The reviewer's rebuilt model with a 0.05 V step on the SLEEP axis passed every point at 0.65 ns and left 3 of 12 at 1.5 ns (2.14 of the bound), since linear interpolation over 0.15 V overstates the pull-down's current near its threshold. The grid is the plan's figure, so the misses stand in ``signoff/pending`` with this measurement until the plan is revised.
   * - M3
     - One LSODA solve per point, with the solve and direct-run times printed from the same run.
     - Kept, and listed. The batch solve of Section 9.2 is not built; ``fanload-plan:ceff-batch`` holds it with the measured times (0.47 to 0.61 s of CPU per point against 0.58 s per direct point in the run of ``doc/ceff.rst``). The reviewer's own solver met the bound at rtol 1e-6; the plan's 1e-7 stays.
   * - M4
     - The document's SHA-256 covers the Ceff package and its decks.
     - Changed. It also covers the switch-level model, the target builder, the characterisation timing rules, the deck renderer, the ngspice runner and parser, the interpolation of the Liberty view and the ``[ceff]`` table of ``fanload.toml`` (``tests/test_cli.py::test_sources_digest_follows_every_ceff_file``). The written library, the kit and the simulator are named in the document's text and not hashed.
   * - M5
     - The start state is one ``.op`` of the whole cell at the input's start level.
     - Kept, with the assumption written in ``doc/ceff.rst``. The reviewer found a_27_297# at 0.448 V with a gmin of 1e-12 and 0.355 V with 1e-15, which moves the near delay by 0.26 to 0.41 ps, and at 0.774 V just after SLEEP rises. The start-state deck and the direct deck share one header and ngspice's default gmin, so both start from the same state, which is that of a long idle time.
   * - M6
     - States are the output stage's nets and gates and the drivers of those gates, closed over gates that move.
     - Changed in part. An arc edge whose states never reach the switching input now stops by name (``tests/test_ceff_model.py::test_input_that_gates_no_modelled_component_fails``). A state net that also gates a component outside the model loses that gate's charge; no such net exists on the six combinational cells, and on the latch it is left to its enable-to-output class (``fanload-plan:ceff-latch``).
   * - M7
     - Current and capacitance signs.
     - Changed: written beside the table readers. i(Vn) is the current that the component drives into the node; -imag(i(Vn))/w with terminal m excited is the current into the component per volt per second. The reviewer measured an unsymmetric matrix with a positive coupling (+0.16 fF), which is kept as measured.
   * - M8
     - Every AC run is followed by ``destroy all``.
     - Kept. Without it the reviewer's 4-D AC loop slowed below one point a second.
   * - M9
     - The table readers are tested on hand-made tables.
     - Changed. ``tests/test_ceff_model.py`` runs a 3-D and a 4-D resistor and capacitor network with a different value on every terminal through the real dc and AC decks, so a swapped axis fails.
   * - M10
     - Items of the work order missing from the design text.
     - Built: the single-point command and the sweep's JSON name the state nets and each table's terminals, the gate-waveform decks are removed, a garbled or missing row fails the run (``tests/test_ngspice.py``), and Ceff is reported as read from the waveforms, with no bracket since nothing is iterated.

15 Changes after the review of the multi-node driver
----------------------------------------------------

A second fresh reviewer, given the work order, the plan, the design text of
section 14 and the changes below with the whole sweep's results, judged them,
ran three ngspice decks of its own on clkinvkapwr_8 and did not read the
code. The table gives each change and what was done with the finding.

.. list-table::
   :header-rows: 1
   :widths: 5 45 50

   * - Change
     - Design
     - Outcome
   * - N1
     - The sweep and the sample take the last input transition beside the first and the middle (M1).
     - Kept. The reviewer judged it growth in coverage, since an isolation cell's sleep input is often a slow net, and noted that Sections 9.3 and 13 of the plan still name two transitions and 1,144 points, which is left to the plan's next review. ``doc/ceff.rst`` now gives the points within every bound per class and transition, so the set of the work order (the first and the middle transition, every point within every bound) reads apart from the last.
   * - N2
     - The plan's grids stay and the slow-input misses are listed (M2).
     - Kept. The reviewer traced the misses to a 1.5 ns ramp that dwells about 200 ps inside one 0.15 V interval near the threshold, where the current is convex and linear interpolation runs early. It also noted that a row per arc edge lets a later regression at another transition or figure of a listed edge pass unnoticed. That weakness stands, since the rows of ``signoff/pending`` are keyed by arc edge.
   * - N3
     - The clkinvkapwr_8 A->Y fall misses lie on the Liberty view's delay alone.
     - Kept, and listed. The reviewer measured that a lumped run at the charge-matched Ceff (10.13 fF) is 10.4 % short of the pi's near delay (48.3 ps) at a 1.5 ns input into 1 fF, 8 kohm, 40 fF and 3.2 % short at 0.122 ns: with a slow input the crossing is set by the current that the load draws at that moment, which in the pi is concentrated late. The rest of the 13 % is the written table's linear interpolation on a concave delay-against-load curve. It is a limit of the view, not of the model, and no bound is widened.
   * - N4
     - The document's SHA-256 covers a written list of files (M4).
     - Changed. The list is now built from the Ceff package's imports, closed over the imports of every module it reaches, with the deck and OpenSTA templates, the grammars, the committed Liberty samples, whose tables the Liberty view reads, and the ``[ceff]`` and ``[corner]`` settings (``tests/test_cli.py::test_sources_digest_follows_every_ceff_file``). The kit, ngspice, OpenSTA and scipy versions are named in the text and not checked.
   * - N5
     - An arc edge whose states never reach the input stops by name (M6).
     - Kept. A stopped arc edge stops the whole sweep with exit 2, so none drops out of the count. A held gate that glitches but ends at its start level stays outside the model, a weakness written here.
   * - N6
     - The batch solve is not built (M3).
     - Kept, and listed. ``fanload-plan:ceff-batch`` names the goal of one twentieth of a direct run per point; the reviewer put the single solve about 18 times short of it.


16 Constraint tables refined at their midpoints
-----------------------------------------------

A fresh reviewer, given the work order and the plan, judged the change below
and ran nine ngspice decks of its own.

.. list-table::
   :header-rows: 1
   :widths: 5 55 40

   * - Change
     - Design
     - Outcome
   * - C1
     - Constraint tables gain index values wherever a midpoint misses 5 % or 2 ps, at most three times, from the kit's three transitions, midpoints bisected within their predicted bound.
     - Kept. Sections 6.2 and 13 of the plan await revision.
