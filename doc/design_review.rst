Design review
=============

kadensemux is to be signed off from -40 C to 125 C on a 3.36 um row of its own. Its cells are drawn from a rule
table, characterised by the project's own ngspice runs on their extracted netlists, placed in a routed
block and judged by ``signoff``. The project checks what ``signoff`` leaves out: the device PCells against
the kit's (the XOR study), drive against the kit's cells (the sizing study), and the capacitance, leakage
and disable delay of a three-state output.

Each row below is a case in which the plan as first written would have shipped a wrong or failing library,
with the fix that the plan now carries and what keeps it in force: a pytest case, a make target, a
``[[fault]]`` of ``signoff/kadensemux.toml``, or the key under which the part waits in ``signoff/pending``
until it is built. When you change a part of the design, look up its rows first.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Id
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1
     - ``signoff`` compares no output capacitance and skips leakage states with a floating output. A
       Z capacitance taken with the driver on (207 fF against 4.37 fF for the kit's ebufn_2) passes.
     - Blocks the release
     - The project's tri-state check takes Z's capacitance with the driver off and the supply leakage
       with Z floating, and compares both with every Liberty file within a factor of 1.35.
     - ``make tristate-check``, the ``[[fault]]`` ``tristate_cap_driver_on.patch`` (Z at 288.6 fF against
       5.5 fF), ``test_capacitance_past_factor_fails``, ``test_leakage_past_factor_fails``,
       ``test_no_output_pin_fails``, ``test_garbled_liberty_fails``
   * - DR-2
     - At 1.08 V the thin-oxide devices are slower cold. The kit's inv_1 with a 500 ps input takes
       168 ps at -40 C against 115 ps at 125 C, so timing at slow 125 C alone misses the worst point.
     - Wrong result
     - A slow -40 C Liberty file is binding, the block is timed there, and cells are sized at both slow ends.
     - ``make sizing`` at slow -40 C and 125 C, ``plan:corner:ss_cold``, ``plan:block:mux_bus``
   * - DR-3
     - A slow table run at 27 C but labelled 125 C differs by less than 5 % at most points with input
       slews up to 100 ps, and ``signoff`` compares one grid point, so the mislabel can pass.
     - Blocks the release
     - The mislabel fault moves every slow-corner run to 27 C, leakage included. The leakage items of
       check arcs catch it (ebufn_2 off-state leakage is 1.4 pA at 27 C against 211 pA at 125 C).
     - The ``[[fault]]`` ``liberty_27c_labelled_125c.patch``, caught by ``arcs:EBUFN_X2/ss/leakage/A&!EN_N``
       (29.9 pW written against 815.2 pW simulated)
   * - DR-4
     - The kit's PCells draw no Cont on some narrow fingers and return an empty cell with status 0 for
       a parameter they cannot parse. A comparison on the kit's layers alone calls these matches.
     - Wrong result
     - The XOR study compares the union of both cells' layers, and every device has layers that both
       cells must draw. ``make xor`` fails on any miss outside the 16 listed ``kadensemux-xor:`` rows.
     - ``make xor``, the ``[[fault]]`` ``nmos_contact_row_shift.patch``, ``test_empty_kit_cell_is_an_error``,
       ``test_one_step_offset_gives_that_layer_and_area``, ``test_session_reports_garbled_kit_parameter``
   * - DR-5
     - A disable delay taken at 50 % with a pull to mid-rail measures the leakage offset. The kit's
       ebufn_2 crosses after 1.13 to 1.29 ns, while Z leaves its rail within 29 to 62 ps.
     - Wrong result
     - Replaced by the rule of DR-24.
     - ``test_disable_known``, ``test_current_that_never_falls_to_ten_percent_fails``, the EBUFN_X2
       disable case of ``make lib-check``
   * - DR-6
     - The fast corner was only reported, so ff leakage taken at a wrong temperature (inv_1 0.212
       instead of 0.057 nA) would ship.
     - Wrong result
     - ``make temp-all`` runs ff, ff_hot and ss_cold as binding corners and 150 C as reported only.
     - ``plan:corner:ff``, ``plan:make:temp-all``
   * - DR-7
     - With no two-input gate, yosys-abc stops on the 8:1 mux, and ORFS's synthesis runs no
       ``tribuf``, so four drivers on one bus stop Yosys.
     - Blocks the release
     - The project's own Yosys script without ABC (``tribuf``, ``muxcover -mux4``, a techmap and
       ``hilomap``) is handed to ORFS through ``SYNTH_NETLIST_FILES``. The bus enables are block ports.
     - ``plan:block:mux_bus``
   * - DR-8
     - A TAP drawn with the kit-style ntap1 carries nBuLay, 0.31 um from a neighbour's NMOS active
       against NBL.e's 1.00 um, so every drc item that places the TAP beside a cell fails.
     - Blocks the release
     - Row cells draw no nBuLay, and the TAP draws plain tie diffusion. Its ptap pSD stays 0.155 um in
       from the sides and the bottom, and a PMOS stays pSD.c from its cell's side.
     - ``test_generator_builds``, ``test_pmos_beside_tap_keeps_psd_enclosure``, ``make signoff``
   * - DR-9
     - ``tapcell -distance D`` places taps every 2D and none at a row end. With D = 38.40 a 25 um block
       gets no tap (LU.a, LU.b), and a row that ends in a logic cell breaks NW.c.
     - Blocks the release
     - The platform passes ``-distance 19.20 -endcap_master TAP``, and every macro has ``SYMMETRY X Y``.
     - ``test_clean_cell`` in ``tests/test_lef.py``, ``plan:block:mux_bus``
   * - DR-10
     - The committed ff and 150 C Liberty files and the datasheets were never rebuilt in CI, and a
       ``[[rebuilt]]`` entry of ``lib/*.lib`` fails on five committed against two built files.
     - Wrong result
     - ``[[rebuilt]]`` holds the CI corners and the datasheets, and ``make temp-all`` compares the others.
     - ``test_liberty_files_named_from_the_table``, ``plan:rebuilt:temp_corners``, ``plan:rebuilt:datasheets``
   * - DR-11
     - The CI budget left out the fault builds. A Liberty fault rebuilt by a whole ``make lib`` adds 9
       to 27 minutes, past the 60-minute limit on 2 cores.
     - Costly
     - A fault build re-makes one cell at one corner, and CI's measured stage times replace the estimates.
     - The two Liberty ``[[fault]]`` entries, each built by ``make lib LIB_CELLS=EBUFN_X2 CORNERS=ss``,
       and CI's printed stage times (``.ci/run`` of b1fb0db on 2 cores: 474 s, check faults 78 s)
   * - DR-12
     - Simulating every side state over the whole grid costs 128 full tables a corner for MUX4_X1, and
       about 84 CPU-minutes for tt and ss, 42 minutes on 2 workers.
     - Blocks the release
     - Only the states slowest or fastest at one of the grid's four corner points are run in full.
     - ``test_screen_unequal_both_orders``, ``test_screen_slowest_moves_with_slew``, ``plan:budget:char``
   * - DR-13
     - The off-state bench took the current into a held Z, while a Liberty leakage state is supply
       power with Z floating. For ebufn_2 at ss 125 C they differ 1.36 to 12.5 times.
     - Blocks the release
     - The bench also takes the supply leakage with Z floating, and only that is compared with Liberty.
     - ``make tristate-check`` (the held-Z currents printed, never compared), ``test_leakage_past_factor_fails``,
       ``test_missing_state_fails``, ``test_reordered_state_passes``, ``plan:bench:tristate_offstate``
   * - DR-14
     - A digest stamp that fails ``make test`` on every changed source keeps CI red, while a changed
       SDC, RTL or platform, or an old slow -40 C file put back, leaves it matching.
     - Wrong result
     - A stale stamp stands as a pending row and fails nothing, and a test fails when row and stamp
       disagree. The digest covers every input of the verdict, ``block/`` and ``platform/`` included.
     - ``plan:release:temp_all``
   * - DR-15
     - Ended on a 10 % move of Z's voltage, a TINV_X1 stage's disable is 24 ps at a 20 ps EN_N slew
       and -1.59 ns at 2.5 ns. With the pull left on, enable takes 359 ps against 117 ps from the rail.
     - Wrong result
     - Disable ends on the driver's current (DR-24), and enable starts at the opposite rail by ``.ic``
       with no pull.
     - ``test_weak_driver_far_from_its_rail_is_timed_by_its_current``,
       ``test_enable_deck_starts_at_the_opposite_rail``, the EBUFN_X2 enable and disable cases of
       ``make lib-check``, check arcs on the enable (``EN_N-Z~neg``, Z starting at the other rail)
   * - DR-16
     - The off-state list held typical process only at 27 C, so the tt 150 C file's Z capacitance had no check.
     - Wrong result
     - Typical 1.20 V at 150 C joins the off-state list.
     - ``plan:bench:tristate_offstate``
   * - DR-17
     - The first EBUFN_X2, with 0.91 and 0.63 um stage fingers, was 12.8 % slower than ebufn_2 at
       50 fF and 16.7 % at 100 fF, and the sizing study ran 5 fF only.
     - Wrong result
     - The stage has the kit's 1.12 and 0.74 um fingers on 10 sites. A delay or transition more than
       3 % over the kit's at 50 or 100 fF stands as a ``plan:drive:`` row.
     - ``make sizing``, ``test_drive_limit``, ``test_drive_misses_at_bus_loads``,
       ``test_compare_misses``, ``test_drive_verdict_reaches_the_exit_status``
   * - DR-18
     - Z's AC capacitance with the driver off moves with bias (2.17 to 4.63 fF from 0 V to VDD on the
       first EBUFN_X2, 2.72 to 7.10 fF on the redrawn one at tt and ss in ``make tristate-check``), so
       an AC figure at one bias can fail a correct cell against the charge-based Liberty value.
     - Wrong result
     - AC runs at five biases from 0 V to VDD for each level of A, averaged by the trapezoid rule.
     - ``make tristate-check``, ``test_swing_average_passes_where_one_bias_fails``
   * - DR-19
     - Against 10 kohm to the opposite rail the first EBUFN_X2 rests at 0.751 V at ss 125 C, under
       VIH of 0.756 V, and the bus test has no pull.
     - Costly (second ring)
     - A bus keeper is sized against the weakest driver at ss at -40, 125 and 150 C, and the bus test reruns.
     - ``plan:cell:BUSKEEP_X1``, ``plan:bench:bus8``
   * - DR-20
     - 18 of 28 deletions of the project's own checks left their tests green, among them the sizing
       verdict cut from the exit status. In the characteriser's round 21 of 51 did.
     - Wrong result
     - Every check has a test that fails when the check is deleted, comparing figures in their own units.
     - ``make pytest`` (``tests/test_characterise.py``, ``test_crosscheck.py``, ``test_sizing.py``,
       ``test_spice.py``, ``test_libertyfile.py``, ``test_kitcells.py``, ``test_verilog.py``,
       ``test_xor.py``, ``test_rulecompare.py``), ``make lib-check``
   * - DR-21
     - The sizing study loaded a review script by its path, and the cells, the corners and the XOR
       misses were each kept in three or four places, so an addition could miss one of them.
     - Costly
     - One ngspice module, one corner table, the catalogue as the cell list, and the XOR misses in two files.
     - ``tests/test_spice.py``, ``tests/test_corners.py``, ``tests/test_catalog.py``,
       ``test_pairs_follow_the_catalogue``, ``test_every_job_has_a_table_corner``
   * - DR-22
     - ORFS's floorplan step deleted 3 of the 4 EBUFN_X2 on each bus net, and check routed still
       passed, because its LVS compares the GDS with the routed database.
     - Blocks the release
     - ``dont_touch`` on every multi-driver net before floorplan, and a gate-level simulation of ``6_final.v``.
     - ``plan:block:mux_bus``, ``plan:block:gatesim``
   * - DR-23
     - The screen keeps states apart by 0.05 ps (5 to 8 of the 8 states of each data arc of the kit's
       mux4_1). A screen costs about 0.3 of a table, so MUX4_X1 alone needs about 137 CPU-minutes.
     - Blocks the release
     - States of one sense whose delays and slews agree within 0.5 % or 0.5 ps at all four screen
       points are merged into one group with a disjunctive ``when``. A MUX2_X1 table costs 35 % of
       what it did and a screen 0.13 of a table, measured by ``make bench-char`` on 86950a0 and
       81ed55f.
     - ``test_states_inside_tolerance_merge``, ``test_states_just_outside_tolerance_kept``,
       ``test_screen_slowest_at_one_point_kept``, ``test_merged_group_writes_one_arc``,
       ``make bench-char``, ``plan:budget:char``
   * - DR-24
     - A 0 V source in series with a pulled and loaded Z also times the discharge of Z's own
       capacitance. ebufn_2 at ss 125 C gives 132.9 ps at 5 fF against 26.7 ps for the driver alone.
     - Wrong result
     - Z is held by a DC source at the driver's rest level against 10 kohm, and disable ends when that
       source's current falls to 10 % of its settled value, whatever the load.
     - ``test_kit_like_disable_at_5ff_is_the_drivers`` (24.7 ps with 5 fF and without), the EBUFN_X2
       disable case of ``make lib-check``
   * - DR-25
     - The leakage term of each energy rests on single samples of the supply current, which ring by
       about 0.9 uA under the trapezoidal method, so energy errs by -18 to +14 % along a table row.
     - Wrong result
     - Gear integration with truncation control at the cell's charges, leakage from operating points
       of the states before and after the edge, and a rising output's load charge from the load's
       own current. Halving the step moves no corner point of one arc of each cell at tt and ss by
       more than 0.5 % in delay and slew or 2 % in energy.
     - ``make lib-check`` (step check), ``test_ringing_supply_current``,
       ``test_ten_ps_cap_fails_on_fast_edge_behind_slow_ramp``, ``test_rule_holds_on_the_same_case``
   * - DR-26
     - The plan's 1.35 to 1.45x S-edge energy of MUX2_X1 came from its Liberty beside the kit's. On one
       bench it is 0.99 to 1.11x mux2_1, and mux2_1 is 1.30 to 1.44x its own Liberty.
     - Wrong result
     - Energy is compared only on one bench, with both extracted cells and each side state. The select
       inverter is redrawn because S is 1.16x heavier, not for energy.
     - ``plan:sizing:energy``
   * - DR-27
     - The sizing study takes the datasheet neighbour, so INV_X4, BUF_X2 and MUX2_X2 would stand
       beside X1 kit cells (inv_4 draws 2.8 to 3.5x inv_1's energy) in rows that can never clear.
     - Wrong result
     - The catalogue names a sizing neighbour of the same function and drive beside the datasheet one.
     - ``plan:catalog:sizing_neighbour``
   * - SR-1
     - A release can ship ff and slow -40 C Liberty files older than the cells, because CI rebuilds
       only tt and ss and nothing ties ``make temp-all`` to the release commit.
     - Wrong result
     - ``make temp-all`` stamps its verdict with a digest of its inputs (DR-14), and a release needs a
       matching stamp that records SIGNOFF PASS.
     - ``plan:release:temp_all``
   * - SR-2
     - The slowest side state of MUX2_X1 S to Y was said to swap with slew. On the kit's mux2_1 it does
       not, but the unconditional table hides the other state, 28 % faster, from hold checks.
     - Wrong result
     - The unconditional table takes the slowest state at every grid point, and the slowest and
       fastest states are written as ``when`` arcs of their own.
     - ``test_slowest_point_by_point``, ``test_screen_fastest_moves_with_load``,
       ``test_record_order_does_not_follow_completion``, ``make lib``, ``make review``
   * - SR-3
     - No binding corner has fast process at 125 C, where the kit's inv_1 and ebufn_2 leak 23 to 43
       times more than at any binding corner.
     - Wrong result
     - A binding corner ``ff_hot`` (mos_ff, 1.32 V, 125 C) carries the Liberty leakage and the off-state table.
     - ``test_rows`` in ``tests/test_corners.py``, ``make review``, ``plan:corner:ff_hot``
   * - SR-4
     - A driver against 10 kohm rests more than 10 % of VDD from its rail (ebufn_2 13 to 25 % at ss),
       so a disable delay measured from the rail has no crossing or comes out too short.
     - Wrong result
     - Disable ends on the driver's current, never on a threshold of Z's voltage (DR-24).
     - ``make review``, ``test_weak_driver_far_from_its_rail_is_timed_by_its_current``
   * - DR-36
     - The Verilog models passed a floating data input as z, so a floating EBUFN_X2 driver beside one
       at 1 left the bus at 1.
     - Wrong result
     - Outputs are driven by ``buf`` and ``bufif1``, which read z as x.
     - The Icarus cases of ``tests/test_verilog.py``

History
-------

The findings come from five rounds. Before any design work three reviewers, each hunting one kind of
failure, raised DR-1 to DR-11 from cases worked in ngspice on the kit's extracted cells, in KLayout on the
kit's PCells, and in Yosys and OpenROAD. A second review of the plan and the specification raised SR-1 to
SR-4 without a severity, so they are graded here on the same scale, and one reviewer then read the parts
it changed (DR-12 to DR-16). When MUX2_X1 and EBUFN_X2 were drawn, their cases were worked on the
extracted cells, the project's own checks were deleted one at a time in a scratch copy, and a routing
probe placed the cells in ORFS (DR-17 to DR-22). When the characteriser landed, one reviewer read the
changed plan (DR-23 to DR-27), and a second simulation of 8 random Liberty entries agreed within 0.1 % at
seven and was 2.6 % off at the eighth, a fast output edge behind a slow ramp, where the step check of
DR-25 is taken. ``make review`` repeats the second review's three circuit cases on the kit's cells (see
"Second review cases" beside its decks). The other figures in the table come from the reviewers' own runs
and are repeated by no command of the project.

No finding has been worked on a routed block, on a core or second-ring cell, or on a Liberty file of the
temperature corners, because none of them exists yet.
