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
     - Thevenin driver, a ramp behind Rd from the arc's table, charge matched at 50 % and 80 %.
     - Not built yet (``fanload-plan:ceff``, ``fanload-plan:fault-ceff-total``).
   * - R2
     - A dropped series device makes a strict ternary solver stop on a fight, so the fault is never caught.
     - high
     - Fights resolved by conductance, the stronger side winning at a ratio of 2 or more.
     - ``tests/test_switch.py``: inputiso0n_1 at A = 1, SLEEP_B = 0 with one series device shorted gives X = 1, and fights just below and just above the ratio of 2 in both orders. The ``[[fault]]`` with ``tests/faults/dropped_series_device.patch`` is caught by signoff's ``logic``.
   * - R3
     - A latch's setup measured on enable-to-output tracks the offset and has no plateau; a missing edge fails the run.
     - high
     - Setup and hold on the data-to-output push-out, capture judged from v(Q) at a fixed late time, decks list the measurements they may miss.
     - The runner's expected-missing list is built and tested (``tests/test_ngspice.py``); the latch constraints are not built yet (``fanload-plan:constraints``).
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
     - Not built yet (``fanload-plan:ring``).
   * - R7
     - The kit SPICE of lsbuf_lh_isowell_4 leaves a_424_82# without a rail, and the output would pass for three-state.
     - medium
     - A net with channels that reaches no rail is a netlist error; pg_type follows the kit's names.
     - ``tests/test_switch.py`` (a floating net fails naming its devices); the level shifter itself is release 2 (``fanload-plan:level-shifters``).
   * - R8
     - Grid values fixed at tt put 24 of 49 kit points of inputiso1p_1 at ss outside the table.
     - medium
     - Indices, constraint indices and max_transition read per cell and corner from the shipped file; max_capacitance the project's own.
     - ``tests/test_liberty.py``: the tt and ss grids of inputiso1p_1 differ.

2 Cases of the second review
----------------------------

The second review read the plan and found five cases. S5 concerns
max_capacitance, which is built, and is fixed. The parts that the other four
concern are not built yet, so each rule below is part of the design of that
part and stands in ``signoff/pending`` until it is built and shown by a run.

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
     - Not built yet (``fanload-plan:min-pulse-delay``).
   * - S2
     - With Rd = slope / ln 2 no ramp behind Rd gives both the table's delay and transition at large loads.
     - Rd is limited to the table transition divided by ln((1 - lower) / (1 - upper)) times the derate times Ceff (1.386 Ceff at 20 % and 80 %), shown at 100 fF with the fastest input before any sweep.
     - Not built yet (``fanload-plan:ceff-driver-limit``).
   * - S3
     - SDF delays replace OpenSTA's own, so a SPEF 1000 times too small still passes the timed-path check.
     - Each chain is timed in two OpenSTA sessions, one with Liberty and SPEF and no SDF, one with the SDF and no SPEF in which every cell arc must be annotated, each held to 10 %.
     - Not built yet (``fanload-plan:paths-without-sdf``).
   * - S4
     - One absolute figure for a widened Ceff class lets a 58 ps delay predicted as 109 ps pass.
     - A widened bound is at most 10 % or 4 ps, the larger, of each point's direct ngspice result.
     - Not built yet (``fanload-plan:ceff-wider-bound``).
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
