Design review
=============

kadensemux is signed off from -40 C to 125 C on a 3.36 um row of its own. Its
cells are drawn from a rule table, characterised by the project's own
ngspice runs, routed in a block of the project's own, and judged by
``signoff``, with a few checks that ``signoff`` leaves to the project. Each
finding below was raised against the plan by a reviewer, worked as a failing
case, and turned into a rule of the plan. The table gives that rule and what
keeps it in force: a test or run of the project, or the key under which it
waits in ``signoff/pending`` for its part. When you change a part of the
design, find its rows here first, because the covering test is what keeps the
finding closed. A row leaves the pending list only when its test exists and
passes.

Today INV_X1, MUX2_X1, EBUFN_X2, TAP and FILL1 go through sign-off, INV_X1
and MUX2_X1 are characterised at tt and ss, and the XOR study of the device
PCells, the rule comparison, the sizing study and the Liberty cross-check run
in CI. Most covering tests belong to parts that are not built yet.

Findings and their cover
------------------------

.. list-table::
   :header-rows: 1
   :widths: 7 45 48

   * - Id
     - Rule in the plan
     - Covered by
   * - DR-1
     - The project's tri-state check measures Z capacitance again with the
       driver off by AC runs, and takes the supply leakage with Z floating
       from the off-state bench (DR-13). Each must agree with every Liberty
       file within a factor of 1.35. The fault that measures Z with the
       driver on is caught by that check.
     - Not built. The check stands under ``plan:check:tristate``, the fault
       under ``plan:fault:tristate_cap_driver_on``.
   * - DR-2
     - A slow -40 C Liberty file of the project's own is binding in
       ``make temp-all``. The block is timed there, cells are sized against
       the slower of the two slow corners, and the datasheets name that
       corner for each arc.
     - ``make sizing`` simulates INV_X1, MUX2_X1 and EBUFN_X2 from their
       extracted netlists beside the kit's cells at the ``ss_cold`` and
       ``ss`` rows of the corner table, and -40 C is the slower end of every
       arc it takes. The Liberty corner stands under
       ``plan:corner:ss_cold``, the block timing at slow -40 C under
       ``plan:block:mux_bus``.
   * - DR-3
     - The mislabel fault moves every slow-corner run (timing, leakage and
       energy) to 27 C, and the leakage items of check arcs catch it.
     - Not built. The fault stands under
       ``plan:fault:liberty_27c_labelled_125c``.
   * - DR-4
     - The XOR study compares the union of both cells' layers. Both cells
       must draw the device's required layers, so an empty kit cell, a cell
       without Cont or another required layer, and anything KLayout prints
       while a set is drawn are errors of that set. ``make xor`` fails on any
       miss that is not on the committed list of known misses.
     - ``make xor`` on the 91 sets of ``tests/cases/xor_sweep.toml``, and
       ``tests/test_xor.py``: the hand-drawn pair with a one-step offset, an
       empty kit cell, a transistor without Cont on either side, a pair that
       both lack Metal1 (which a plain union XOR would call a match), a
       garbled kit parameter in a real KLayout session, and a stand-in
       KLayout for the harness errors. The contact-row fault is a
       ``[[fault]]`` entry. The known misses are listed under "XOR study"
       below.
   * - DR-5
     - The disable delay runs from EN_N at 50 % to the moment the driver's
       current, taken through a 0 V source in series with Z, falls to 10 %
       of its settled value, with 10 kohm to the opposite rail and the
       table's load on Z (the rule of DR-15).
     - Not built. The disable-delay comparison stands under
       ``plan:check:disable_delay``.
   * - DR-6
     - ``make temp-all`` runs a binding configuration with ff and slow at
       -40 C and ff at 125 C (SR-3), and a separate 150 C configuration that
       is reported only.
     - Not built. The corner stands under ``plan:corner:ff``.
   * - DR-7
     - The project's own Yosys script without ABC (``tribuf``,
       ``muxcover -mux4``, a techmap onto the cells and ``hilomap``) hands its
       netlist to ORFS through ``SYNTH_NETLIST_FILES``. The bus enables are
       block ports.
     - Not built. Check routed on the block stands under
       ``plan:block:mux_bus``.
   * - DR-8
     - Row cells draw no nBuLay. The TAP draws plain tie diffusion, with the
       ntap between y = 1.80 and 3.02 um and 0.24 um in from both side edges,
       and the ptap under its own pSD, which stays 0.155 um in from the side
       edges and at or below y = 1.25 um.
     - Checks drc and abutment of ``signoff run signoff/kadensemux.toml``
       pass with the TAP in the library, as ``.ci/run`` runs them. Two more
       rules came out of
       drawing the TAP. A TAP whose ptap pSD reaches the bottom edge fails
       abutment on pSD.a ("Min. pSD width = 0.31"), because two TAPs in
       neighbouring rows one site apart join their pSD in a 0.17 um neck
       (``signoff run --only abutment`` on a copy drawn so). The pSD
       therefore stops half of pSD.b (0.155 um) above the bottom edge. The
       TAP also draws no pSD over its NWell, so a PMOS beside it needs pSD.c
       (0.18 um) from its own cell's edge, more than the 0.105 um Activ
       keep-out, and the row frame places PMOS stacks at pSD.c.
   * - DR-9
     - The platform passes ``-distance 19.20 -endcap_master TAP``, and the
       TAP LEF has ``SYMMETRY X Y``.
     - Partly built. The TAP LEF came with the first cells. Check routed,
       whose kit deck runs LU.a, LU.b and NW.c, needs the block and stands
       under ``plan:block:mux_bus``.
   * - DR-10
     - ``make`` rebuilds the datasheets and ``[[rebuilt]]`` lists them.
       ``make temp-all`` compares the other corners in its own
       ``[[rebuilt]]`` entries, and the README says that CI does not rebuild
       them.
     - Not built. The corner files stand under
       ``plan:rebuilt:temp_corners``, the datasheets under
       ``plan:rebuilt:datasheets``.
   * - DR-11
     - Every fault build re-makes one cell at one corner (for example
       ``make lib CELLS=EBUFN_X2 CORNERS=ss``), and measured stage times
       replace the estimates.
     - Partly built. ``make lib`` takes ``LIB_CELLS`` and ``CORNERS``
       (``make lib LIB_CELLS=EBUFN_X2 CORNERS=ss``), and the Liberty files
       are written from one record per cell and corner, so such a build
       re-makes one cell. The fault builds of today are the MUX2_X1 GDS
       (``make build/gds/MUX2_X1.gds``) and ``make xor``, and CI prints
       their time inside ``make test``. The budget with Liberty faults
       stands under ``plan:budget:ci``.
   * - SR-1
     - After its binding ``signoff run``, ``make temp-all`` writes a stamp
       with the verdict and a digest of everything the verdict rests on. A
       release is cut only from a commit whose stamp matches and records
       SIGNOFF PASS (with the change of DR-14).
     - Not built. The stamp stands under ``plan:release:temp_all``.
   * - SR-2
     - Every side state of an arc is screened at the four corner points of
       the grid, and the states that are slowest or fastest at one of them
       are simulated over the whole grid (DR-12). The unconditional table
       takes the slowest at each grid point, and the slowest and fastest
       states are also written as their own ``when`` arcs.
     - ``make lib`` (``kadensemux/characterise``). Tests in
       ``tests/test_characterise.py``: ``test_screen_unequal_both_orders``,
       ``test_screen_slowest_moves_with_slew``,
       ``test_screen_fastest_moves_with_load``,
       ``test_slowest_point_by_point`` and
       ``test_record_order_does_not_follow_completion``. Check arcs
       compares each unconditional delay with the slowest state its
       ``when`` allows. On MUX2_X1 both states of every arc are the
       slowest or the fastest at one corner point, so both are simulated
       in full and written as ``when`` arcs.
   * - SR-3
     - ``make temp-all`` has a binding corner ``ff_hot`` (fast process,
       1.32 V, 125 C), which carries the Liberty leakage states and the
       tri-state off-state table.
     - The row ``ff_hot`` is in the corner table. Its Liberty file stands
       under ``plan:corner:ff_hot``.
   * - SR-4
     - The disable delay ends on the driver's current, never on a threshold
       of Z's voltage (DR-15). The enable arc starts with Z at the opposite
       rail, set by ``.ic``, and no pull.
     - Not built. It stands under ``plan:check:disable_delay``.
   * - DR-12
     - Every side state is screened at the four corner points of the grid,
       and only the slowest and fastest are simulated over the whole grid.
     - ``make bench-char`` prints the CPU and wall time of every table,
       the worker count and the states screened and simulated in full. CI
       prints the time of ``make lib`` in its build stage. The screen's
       tests are those of SR-2.
   * - DR-13
     - The off-state bench prints the supply leakage with Z floating for
       each level of A, and only that figure is compared with Liberty. The
       currents into a held Z are reported in the off-state table.
     - Not built. It stands under ``plan:check:tristate``.
   * - DR-14
     - A stale stamp stands in ``signoff/pending`` and fails nothing. A test
       fails only when that row and the stamp disagree. The digest covers the
       generators, PCells, rules, template, CDL, characteriser, the committed
       temperature-corner Liberty, ``block/``, ``platform/``,
       ``signoff/*.toml`` and the versions of the kit and the tools.
     - Not built. The stamp and its test stand under
       ``plan:release:temp_all``.
   * - DR-15
     - The disable delay ends when the driver's current through a 0 V source
       at Z falls to 10 % of its settled value. The enable arc starts with Z
       at the opposite rail by ``.ic`` and no pull.
     - Not built. The second disable run and its test with a weak driver
       stand under ``plan:check:disable_delay``.
   * - DR-16
     - Typical 1.20 V at 150 C joins the off-state list.
     - The row ``tt150`` is in the corner table. The off-state bench stands
       under ``plan:bench:tristate_offstate``, the check under
       ``plan:check:tristate``.
   * - DR-17
     - EBUFN_X2's stage fingers take the kit's widths (1.12 um PMOS and
       0.74 um NMOS) on at most 10 sites. The sizing study runs 5, 20, 50
       and 100 fF, and a delay or transition more than 3 % above the kit
       cell's at 50 or 100 fF stands in ``signoff/pending`` until the cell
       is redrawn.
     - ``make sizing`` in ``make test``. EBUFN_X2 is drawn on 10 sites
       with 1.12 and 0.74 um stage fingers, and in the run of ``make
       sizing`` on the redrawn cell its A to Z delays lie 0.5 to 1.6 %
       under ebufn_2's and its transitions at most 0.3 % over them at 50
       and 100 fF, at -40 C and 125 C. The study compares its misses with
       the ``plan:drive:`` rows of ``signoff/pending`` (none today), and the
       bench ``benches/sizing/ebufn_a_rise_100ff.sp`` repeats one 100 fF
       point. Tests: ``test_drive_limit``, ``test_compare_misses``,
       ``test_drive_verdict_reaches_the_exit_status`` and
       ``test_bench_swapped_edge_fails`` in ``tests/test_sizing.py``.
   * - DR-18
     - Z's capacitance is taken by AC runs at five biases from 0 V to VDD
       for each level of A and averaged by the trapezoid rule, the same
       quantity as the characteriser's charge over the swing.
     - Not built. It stands under ``plan:check:tristate``.
   * - DR-19
     - The bus keeper is sized against the weakest enabled driver at the
       slow corner at -40, 125 and 150 C, and the bus test runs again with
       it.
     - Not built. The keeper stands under ``plan:cell:BUSKEEP_X1``, the bus
       test under ``plan:bench:bus8``.
   * - DR-20
     - Each check of the project has a test that fails when the check is
       deleted or weakened.
     - The sizing study: ``test_verdict_reaches_the_exit_status``,
       ``test_liberty_extrapolates_past_the_index``, ``test_rail_limit``,
       ``test_run_job_checks_rails``, ``test_liberty_corner``,
       ``test_wrong_liberty_corner_fails_the_study``,
       ``test_slowest_line_takes_the_largest`` and
       ``test_slowest_line_in_both_orders`` in ``tests/test_sizing.py``, and
       ``test_word_failed_alone_fails`` in ``tests/test_spice.py``. The XOR
       harness: ``test_line_outside_sets_fails_the_session``,
       ``test_klayout_status_fails_a_clean_session``,
       ``test_result_without_exactly_the_sets_fails`` and
       ``test_pair_without_metal1_is_an_error`` in ``tests/test_xor.py``.
       The rule comparison: ``test_our_layer_differs_from_document``,
       ``test_wrong_kind_literal_fails``,
       ``test_unstated_entry_with_value_fails`` and
       ``test_garbled_gds_fails`` in ``tests/test_rulecompare.py``. Each of
       these failed when its check was deleted in a scratch copy.
   * - DR-21
     - One ngspice module and one corner table in the package, read by the
       sizing study, the review benches and later the characteriser and
       ``make temp-all``. The catalogue is the one cell list, and the known
       XOR misses stand only in ``signoff/pending`` and the sweep file.
     - ``kadensemux/spice.py`` with ``tests/test_spice.py``,
       ``kadensemux/corners.py`` with ``tests/test_corners.py`` (its CI rows
       against the corners of the locked limits, and cases where they
       differ), ``tests/test_catalog.py`` (the catalogue against
       ``signoff/kadensemux.toml``, the generators and the ``plan:cell``
       rows), ``test_pairs_follow_the_catalogue`` in
       ``tests/test_sizing.py``, and ``test_committed_misses_match_pending``
       in ``tests/test_xor.py``.
   * - DR-22
     - A ``PRE_FLOORPLAN_TCL`` hook sets ``dont_touch`` on every net with more
       than one driver, and the gate-level simulation runs on the final
       routed netlist (``6_final.v``) with every single-driver enable.
     - Not built. It stands under ``plan:block:mux_bus`` and
       ``plan:block:gatesim``.

XOR study
---------

``make xor`` draws the kit's SG13_dev PCells and ours in one KLayout session
per device and compares them on the union of both cells' layers, labels
included. Both cells must draw the device's required layers (Cont, Activ,
GatPoly and Metal1 for nmos, with pSD and NWell added for pmos, and Cont,
Activ, Metal1 and NWell or pSD for the ties). ``make xor`` reports 75 of the
91 sets as matches.

.. list-table::
   :header-rows: 1
   :widths: 22 62 16

   * - Sets or fault
     - Result
     - Finding
   * - The 16 known misses
     - The kit's nmos and pmos draw no Cont on fingers under 0.30 um that are
       no multiple of 10 nm (0.155, 0.175, 0.215, 0.225 and 0.295 um), so each
       of these sets is an error and never a match. Our PCells contact such
       fingers. The sets are the ``kadensemux-xor:`` rows of
       ``signoff/pending`` and the ``[[miss]]`` entries of
       ``tests/cases/xor_sweep.toml``, and ``make xor`` stops when the two
       lists differ.
     - DR-4
   * - ``nmos_contact_row_shift.patch``
     - The patch moves the nmos PCell's contacts up by one 5 nm grid step.
       Each moved contact differs from the kit's by two slivers of
       0.16 x 0.005 um (0.0016 um2), so ``make xor`` fails on the documented
       example, whose four fingers have five contacts, with
       ``Cont 0.008000 um2``. Check faults of ``signoff run`` runs it and
       looks for that line. In a run of the study on a patched copy, every
       other nmos set that matches also failed, each with 0.0016 um2 for
       every contact (0.0032 to 0.0448 um2), so the run gave 32 new misses.
     - DR-4

History of the reviews
----------------------

First review
~~~~~~~~~~~~

Three reviewers read the plan before any design work, each hunting one kind
of failure: ordinary operation, limits and mode changes, and budgets. Their
cases were worked with ngspice on the kit's cells extracted by
``signoff extract``, with KLayout on the kit's PCells, and with Yosys and
OpenROAD where stated.

.. list-table::
   :header-rows: 1
   :widths: 7 75 18

   * - Id
     - Failing case
     - Severity
   * - DR-1
     - ``signoff`` compares capacitance only on inputs and skips leakage states
       in which an output floats. The kit's ebufn_2 Z reads 4.37 fF with the
       driver off and 207 fF with it on (charge over swing at tt), yet no
       ``signoff`` item changes, so a characteriser that measures Z with the
       driver on is never caught.
     - Blocks the release
   * - DR-2
     - The thin-oxide devices show temperature inversion at 1.08 V. At the
       slow corner the kit's inv_1 with a 500 ps input and 1 fF takes 168 ps
       at -40 C against 115 ps at 125 C, and mux2_1 A0 to X is 8.5 % slower
       at -40 C (200 ps input, 2 fF). Timing at slow 125 C alone misses the
       slowest point of the range.
     - Wrong result
   * - DR-3
     - A table written at 27 C but labelled 125 C differs from the true one by
       less than 5 % at most points with input slews up to 100 ps (inv_1 at
       18.6 ps and 1 fF gives 24.5 against 24.4 ps). ``signoff`` compares one
       grid point, so a mislabel of timing alone can pass. The ebufn_2
       off-state leakage is 1.4 pA at 27 C against 211 pA at 125 C.
     - Blocks the release
   * - DR-4
     - The kit's SG13_dev PCells draw no Cont for nmos w = 0.45 um with ng = 2
       and for several other sets, and return an empty cell with exit status 0
       for a parameter they cannot parse. A comparison of the kit's layers
       alone counts these as matches, and a study whose misses never fail
       cannot catch the contact-row fault.
     - Wrong result
   * - DR-5
     - A disable delay taken at 50 % with a pull to mid-rail measures only the
       leakage offset. The kit's ebufn_2 with 10 kohm to VDD/2 and 10 fF
       crosses 50 % after 1.13 to 1.29 ns, while Z leaves its rail by 10 % of
       VDD within 29 to 62 ps.
     - Wrong result
   * - DR-6
     - The fast corner was only reported. A characteriser that drops the
       temperature at ff writes an inv_1 leakage of 0.212 nA instead of
       0.057 nA, and the library ships.
     - Wrong result
   * - DR-7
     - The library has no two-input gate, so yosys-abc stops with an
       assertion (or "Could not match both phases of AIG node") on the 8:1
       mux. ORFS's synthesis never runs ``tribuf``, so four drivers on one bus
       stop Yosys.
     - Blocks the release
   * - DR-8
     - A TAP drawn with the kit-style ntap1 carries nBuLay 0.24 um around the
       tie. It lies 0.31 um from a neighbour's NMOS active against NBL.e's
       1.00 um, it is wider than a 0.96 um TAP (NBL.a), and the 0.78 um
       minimum tie leaves 0.195 um to the next cell's active against Act.b's
       0.21 um. Every drc item places the TAP beside the cell, so every item
       fails.
     - Blocks the release
   * - DR-9
     - OpenROAD's ``tapcell -distance D`` places taps every 2D within a row
       and none at a row end without an endcap master. With D = 38.40 a block
       about 25 um wide gets no tap at all (LU.a and LU.b fail), and a row
       that ends in a logic cell leaves PMOS active 0.105 um from the NWell
       end against NW.c's 0.31 um.
     - Blocks the release
   * - DR-10
     - The committed ff and 150 C Liberty files and the datasheets are never
       rebuilt in CI, and a ``[[rebuilt]]`` entry of ``lib/*.lib`` against
       ``build/lib/*.lib`` fails on five committed against two built files.
     - Wrong result
   * - DR-11
     - The CI budget left out the fault builds. Characterising tt and ss takes
       about 17 CPU-minutes, and a Liberty fault rebuilt with a whole
       ``make lib`` adds 9 to 27 minutes, which passes the 60-minute limit on
       2 cores.
     - Costly

Second review
~~~~~~~~~~~~~

A second review of the plan and the specification raised four cases. The
three circuit cases were simulated with ngspice 45 on the kit's cells
(sg13g2_inv_1, sg13g2_mux2_1 and sg13g2_ebufn_2), extracted from the kit's
GDS by ``signoff extract``, and on a TINV_X1 analogue written as a schematic
netlist with the kit's models. You can reproduce every figure of this section
from the repository root with::

   make review

The script extracts the kit cells into ``build/kit/`` when their netlists are
missing, takes its corners from the corner table, runs 20 decks at most three
at a time through the project's ngspice module, and writes the tables to
``build/review/results.txt``. It stops with an error when ngspice, a netlist
or a measure is missing.

.. list-table::
   :header-rows: 1
   :widths: 6 22 26 12 26 8

   * - Id
     - Case
     - Simulated or reasoned
     - Held for the plan
     - Rule in the plan
     - Pending key
   * - SR-1
     - A release can ship ff and slow -40 C Liberty files that are older than
       the cells. ``make`` rebuilds Liberty only at tt and slow 125 C, CI runs
       only ``make test``, and nothing ties a passing ``make temp-all`` to the
       release commit.
     - Reasoned from the kadensemux architecture (sections Characterisation
       and Build and CI), with no simulation. ``signoff run --release`` reads
       ``signoff/kadensemux.toml``, which holds only the tt and ss corners, so
       it cannot see a stale temperature-corner file.
     - Yes
     - After its binding ``signoff run``, ``make temp-all`` writes a stamp
       with that run's verdict and a digest of everything the verdict rests
       on: the cell generators, PCells, rules and template, the CDL, the
       characteriser, the committed temperature-corner Liberty files,
       ``block/``, ``platform/``, ``signoff/*.toml``, and the versions of the
       kit and the tools. A stale stamp fails nothing. It stands in
       ``signoff/pending`` as a row of its own, and a test fails only when
       that row and the stamp disagree. A release is cut only from a commit
       whose stamp matches and records SIGNOFF PASS. DR-14 replaced a first
       rule, under which a test failed on every changed source.
     - ``plan:release:temp_all``
   * - SR-2
     - The slowest side state, picked at one grid point, was said to change
       with slew. For MUX2_X1 S to Y falling, state a (D0 = 0, D1 = 1, S
       falling) was said to be slower at a 500 ps slew, and state b (D0 = 1,
       D1 = 0, S rising through the select inverter) at a fast slew.
     - Kit mux2_1 at mos_ss, 1.08 V, 2 fF, X falling, delay from S at 50 % to
       X at 50 %, straight ramps of 20, 500 and 2500 ps (20 to 80 %). State b
       is slower at every slew and at both temperatures, by 58 to 105 ps (see
       the figures below).
     - No. The slowest state does not swap. The remark on hold holds anyway,
       because the unconditional table hides state a, which is 28 to 29 %
       faster at 20 ps.
     - Every side state of an arc is screened at the four corner points of
       the grid. Each state that is the slowest or the fastest of its output
       edge at one of those points is simulated over the whole grid. The
       unconditional table takes the slowest at each grid point, and the
       slowest and fastest states are also written as their own arcs with
       their ``when`` conditions, so that a hold check sees the faster state.
       DR-12 added the screen to a first rule that simulated every state
       over the whole grid.
     - ``plan:arcs:side_states``
   * - SR-3
     - No corner covers fast process at 125 C, where leakage is highest, so a
       user who takes the largest leakage of all binding files gets a figure
       far too low.
     - Operating points of the kit's inv_1 (A at each level) and of ebufn_2
       with TE_B high (Z held at 0 and at VDD, A at each level) at ff 1.32 V
       -40 C and 125 C and at ss 1.08 V 125 C. The other binding corners
       (tt 1.20 V 27 C and ss 1.08 V -40 C) were added for comparison. In
       every state ff at 125 C leaks 23 to 43 times more than the largest
       binding corner (see the figures below).
     - Yes
     - ``make temp-all`` gains a binding corner ``ff_hot`` (fast process,
       1.32 V, 125 C, ``kadensemux_ff_1p32V_125C.lib``) in
       ``signoff/kadensemux_temp.toml``. It carries the Liberty leakage states
       and the tri-state off-state table. The tri-state check compares Z
       capacitance and the supply leakage with Z floating there within 1.35,
       as at every other corner (DR-13). The off-state study names process
       and voltage for each temperature.
     - ``plan:corner:ff_hot``
   * - SR-4
     - With 10 kohm to the opposite rail, Z of a tri-state driver that is on
       rests more than 10 % of VDD from its rail, so the disable delay either
       has no valid crossing or is reported too short.
     - Operating point with the driver on and 10 kohm to the opposite rail at
       ss 1.08 V, 125 C and -40 C. The kit's ebufn_2 rests 22.7 to 24.9 % of
       VDD below VDD and 13.2 to 15.8 % above VSS. The TINV_X1 analogue
       (enable inverter, stacked pair of 1.12 um PMOS and stacked pair of
       0.74 um NMOS, l = 0.13 um) rests 48.0 to 48.8 % and 32.2 to 35.3 %
       away. The disable transient itself was not simulated.
     - Yes, for both circuits that were simulated, the kit's ebufn_2 and the
       TINV_X1 analogue. Each rests more than 10 % of VDD from its rail
       before EN_N moves. No EBUFN_X2 of the project's own was simulated.
     - The disable delay ends when the driver's current, taken through a
       0 V source in series with Z, falls to 10 % of its settled value, with
       10 kohm to the opposite rail (DR-15). No threshold on Z's voltage is
       used, because Z passes it while the driver still delivers most of its
       current. The enable arc starts with Z at the opposite rail, set by
       ``.ic``, and no pull. The second run's tests include a driver that
       rests far from its rail, such as the TINV_X1 analogue.
     - ``plan:check:disable_delay``

Figures of the second review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

SR-2, kit mux2_1 S to X falling at mos_ss, 1.08 V and 2 fF. Delays are in ps
from S at 50 % to X at 50 %.

.. list-table::
   :header-rows: 1

   * - Temperature
     - Input slew
     - State a (S falling)
     - State b (S rising)
     - Slowest
   * - 125 C
     - 20 ps
     - 162.2
     - 229.5
     - b
   * - 125 C
     - 500 ps
     - 310.1
     - 390.2
     - b
   * - 125 C
     - 2500 ps
     - 563.0
     - 668.0
     - b
   * - -40 C
     - 20 ps
     - 167.6
     - 234.4
     - b
   * - -40 C
     - 500 ps
     - 370.4
     - 448.1
     - b
   * - -40 C
     - 2500 ps
     - 872.5
     - 931.0
     - b

Note that at -40 C the gap shrinks from 78 ps at 500 ps to 58 ps at
2500 ps. The kit's own slow 125 C and fast -40 C Liberty files put the two
states within 2 ps of each other at their largest slew index (2.5 ns) and
23.4 fF, which is why the rule takes the slowest state at every grid point
rather than at one.

SR-3, leakage in nA. I(VDD) is drawn from the cell's supply, and I(Z) flows
into Z from the source that holds it. The ebufn_2 has TE_B high. The table
comes from operating points. One state was simulated again by a second
method, a transient deck written apart from the first (``leakage_settled.sp``)
that starts every node at 0 V, ramps the supply and inputs, and reads the
currents after 100 us. For ebufn_2 at ss 1.08 V 125 C with A = 1 and Z held
at 0 V, both give I(VDD) = 1.9318 nA and I(Z) = -1.1526 nA, a ratio of 1.0000.
``make review`` fails when the two differ by more than 1 %. Both runs use the
same extracted netlist and models, so the comparison checks the analysis and
the current bookkeeping, not the netlist.

.. list-table::
   :header-rows: 1

   * - State
     - ff 1.32 V -40 C
     - ff 1.32 V 125 C
     - ss 1.08 V 125 C
     - ss 1.08 V -40 C
     - tt 1.20 V 27 C
   * - inv_1 A = 0, I(VDD)
     - 0.0498
     - 5.16
     - 0.122
     - 0.0023
     - 0.0331
   * - inv_1 A = 1, I(VDD)
     - 0.0219
     - 16.6
     - 0.436
     - 0.00002
     - 0.0497
   * - ebufn_2 Z = 0, A = 0, I(VDD)
     - 0.259
     - 30.0
     - 0.943
     - 0.0055
     - 0.141
   * - ebufn_2 Z = 0, A = 1, I(VDD)
     - 0.0761
     - 59.3
     - 1.93
     - 0.00008
     - 0.174
   * - ebufn_2 Z = VDD, A = 0, I(VDD)
     - 0.0643
     - 19.5
     - 0.490
     - 0.0021
     - 0.0737
   * - ebufn_2 Z = VDD, A = 1, I(VDD)
     - 0.0411
     - 30.1
     - 0.780
     - 0.00005
     - 0.0908
   * - ebufn_2 Z = 0, A = 0, I(Z)
     - -0.195
     - -10.5
     - -0.453
     - -0.0034
     - -0.0671
   * - ebufn_2 Z = 0, A = 1, I(Z)
     - -0.0369
     - -29.2
     - -1.15
     - -0.0001
     - -0.0841
   * - ebufn_2 Z = VDD, A = 0, I(Z)
     - 0.0083
     - 9.10
     - 0.211
     - 0.00005
     - 0.0313
   * - ebufn_2 Z = VDD, A = 1, I(Z)
     - 0.0936
     - 2.50
     - 0.0678
     - 0.0046
     - 0.0391

SR-4, settled offset of Z from the rail it is driven to, as a share of VDD,
at ss 1.08 V with 10 kohm to the opposite rail.

.. list-table::
   :header-rows: 1

   * - Temperature
     - ebufn_2 driving VDD
     - ebufn_2 driving VSS
     - TINV_X1 analogue driving VDD
     - TINV_X1 analogue driving VSS
   * - 125 C
     - 24.9 %
     - 15.8 %
     - 48.8 %
     - 35.3 %
   * - -40 C
     - 22.7 %
     - 13.2 %
     - 48.0 %
     - 32.2 %

Review of the changed plan
~~~~~~~~~~~~~~~~~~~~~~~~~~

A third review read the parts of the plan that the second review had
changed, and worked its cases in ngspice on the kit's extracted cells and on
a TINV_X1 stage. None of its cases is repeated by ``make review``.

.. list-table::
   :header-rows: 1
   :widths: 7 75 18

   * - Id
     - Failing case
     - Severity
   * - DR-12
     - Simulating every side state over the whole grid costs 128 full tables
       a corner for MUX4_X1, about 36 CPU-minutes, and about 84 CPU-minutes
       for tt and ss over the central and core cells. That is 42 minutes on
       2 workers, so CI passes its 60 minutes. The screen brings it to about
       26 CPU-minutes.
     - Blocks the release
   * - DR-13
     - The off-state bench prints the current into Z with Z held at a rail,
       while a Liberty leakage state is the supply power with Z floating. For
       the kit's ebufn_2 at ss 125 C the two differ by 1.36 to 12.5 times, so
       a comparison of one with the other within 1.35 fails a correct cell.
     - Blocks the release
   * - DR-14
     - A stamp whose digest fails ``make test`` on every changed source keeps
       CI red after each cell change until ``make temp-all`` runs again. A
       change to the block's SDC, RTL or platform, or an old slow -40 C
       Liberty file put back, leaves such a stamp matching.
     - Wrong result
   * - DR-15
     - With a 10 % move of Z's voltage from its settled level as the disable
       point, a TINV_X1 stage against 10 kohm settles near 0.56 V at ss and
       crosses the threshold while the driver still delivers 45 of its
       56 uA. The disable delay is 24 ps at a 20 ps EN_N slew and -1.59 ns at
       2.5 ns. With the pull left on, the enable arc takes 359 ps against
       117 ps from the rail.
     - Wrong result
   * - DR-16
     - The tt 150 C Liberty is written, but the off-state list had typical
       process only at 27 C. Z capacitance at tt 150 C was never measured with
       the driver off, so the tri-state check had nothing to compare it with.
     - Wrong result

Review of the central cells
~~~~~~~~~~~~~~~~~~~~~~~~~~~

When MUX2_X1 and EBUFN_X2 were drawn, three reviewers who had no part in them
worked cases on the extracted cells beside the kit's, deleted the project's
own checks one at a time in a scratch copy, and read the code as a newcomer
would. A routing probe placed the central cells in ORFS. No command of the
project repeats these cases.

.. list-table::
   :header-rows: 1
   :widths: 7 75 18

   * - Id
     - Failing case
     - Severity
   * - DR-17
     - EBUFN_X2 has about 0.8 of ebufn_2's drive. A to Z at the slow corner
       and 125 C is 377.9 against 334.9 ps at 50 fF (+12.8 %) and 655.0
       against 561.1 ps at 100 fF (+16.7 %), with transitions 21 % longer,
       because its stage fingers are 0.91 and 0.63 um against 1.12 and
       0.74 um. The sizing study ran 5 fF only. The same netlist with 1.12
       and 0.74 um stage devices matched ebufn_2 within 2 %.
     - Wrong result
   * - DR-18
     - Z's AC capacitance with the driver off moves with bias (2.17 to
       4.63 fF for EBUFN_X2 from 0 V to VDD), so an AC check at one bias
       against the charge-based Liberty value within 1.35 can fail a correct
       cell. At a rail the kit's own AC figure falls to 2.66 fF against its
       Liberty value of 5.95 fF, while a three-point trapezoid over the swing
       gives 5.17 and 5.41 fF for A at 0 and 1.
     - Wrong result
   * - DR-19
     - With 10 kohm to the opposite rail, EBUFN_X2 rests 30.5 % below VDD at
       the slow corner and 125 C (0.751 V against VIH 0.756 V). The bus test
       has no pull, so a keeper or a resistive load is never tried.
     - Costly (second ring)
   * - DR-20
     - 18 of 28 deletions of the project's own checks left their test files
       green. Among them: the sizing study's verdict could be cut from its
       exit code and its Liberty extrapolation clamped (the ebufn_2 ratio
       moves from 1.117 to 1.017), its rail and corner checks removed; the
       XOR harness accepted a stray line outside every set, a non-zero
       KLayout exit and a short result; a wrong layer number of ours passed
       the rule comparison.
     - Wrong result
   * - DR-21
     - The sizing study loaded a review bench script by its file path and
       copied its helpers. The cell list was kept in four places, the corners
       in three and the 16 known XOR misses in three, so a corner or cell
       added in one place was silently missing in another.
     - Costly
   * - DR-22
     - ORFS's floorplan step deleted 3 of the 4 EBUFN_X2 on every shared bus
       net (``eliminate_dead_logic`` keeps one driver of a net). The block
       still routed clean and check routed passed, because its LVS compares
       the GDS with the routed database, which no longer held those drivers
       (400 of 544 devices). A gate-level simulation on the final netlist
       caught the loss with 600 errors in 200 vectors.
     - Blocks the release

What was not run
----------------

The figures of the second review come from kit cells or from a schematic
analogue, one cell at a time, because no central or core cell of the project
was drawn when the cases were run. MUX2_X1 and EBUFN_X2 differ from the kit's
cells in wiring, and MUX2_X1's select inverter in size. ``make sizing`` takes
MUX2_X1's S to Y arcs in both side states from 5 to 100 fF, where falling at
-40 C and 5 fF they differ by 12 % with a 500 ps input and 26 % with 100 ps.
The SR-4 case has not been run on the drawn cells, and its rule is checked on
the drawn cell when the disable measurement is built. The SR-2 rule now runs
on MUX2_X1 in ``make lib``, where both S states are kept. The SR-2
delays of the review were taken at 2 fF only, and the SR-4 case was judged from the settled
level without a disable transient. The TINV_X1 analogue carries no wiring
capacitance. SR-1 is a matter of process and was reasoned, not simulated.

The figures of the first review, of the review of the changed plan and of the
review of the central cells come from the reviewers' own runs. No command of
the project repeats them. The DR-17 figures were taken on the first EBUFN_X2,
which is no longer drawn, and ``make sizing`` now runs the same comparison at
bus loads on the redrawn cell.
