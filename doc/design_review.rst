Design review
=============

Before any design work, the plan went to reviewers who had no part in it and who got only the requirements and the plan.
Each row is a fault they could show with a failing case, the fix taken into the plan, and what now covers it.
Rows 10 to 13 come from a second reading of the plan and the specification, and row 14 from a review of the row template as first drawn.
Row 15 was found while measuring the AOI21 with a bench that ``signoff`` runs, and row 17 while routing the decoder block.
Rows 18 and 19 come from a review of the Liberty work: row 18 is a score, not a gate.
Row 20 was found when the decoder block was routed after a change to a pin, and rows 21 to 33 by a reviewer of the check engine who got the requirements, the plan and ``doc/qa.rst``, and who ran each case on a copy of the tree.
Rows 34 to 36 come from a review of the block, history and readers work. Row 34 is a second draw of mutations, and like row 18 it is a score, not a gate.
Rows 37 to 43 come from a reviewer of pin access, tap reach, abutment continuity and the pending rule, who got the requirements, the plan and a page on the change, and who worked each case by script on the committed LEFs. Row 44 was found while writing the continuity check, and row 45 while reading the change once more.
Row 46 records the redraw of lr_sc__staoi21_1 that mended row 37.
Rows 47 to 50 come from a review after the check engine, pin access and their repairs had landed, which tried faults on the kit as a new user would and drew mutations of ``crates/checks/src``. Row 47 is a third draw of mutations, and like rows 18 and 34 it is a score, not a gate.
Rows 51 to 60 come from a reviewer of the second library, who got the requirements, the plan and the section of ``doc/qa.rst`` on the kit's library, and who ran each case on copies of the kit's files with the built command, with Magic and KLayout on small arrays. Rows 61 to 64 were found while the second library was built, and row 65 while reading the change once more.
Where the cover does not exist yet, the row says so and names the part of the work that brings it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Poly contacts at y = 0.845 to 1.015 sat 0.195 um from pfet diffusion starting at 1.21, with the psdm edge at 0.96 running through them. Magic's full rules need 0.235 um from a poly contact to pfet diffusion (licon.9 with psd.5a), and the KLayout deck has no such rule, so every logic cell failed Magic's DRC only.
     - critical
     - The nsdm to psdm boundary moved to 1.125 and pfet diffusion starts at 1.25 (``template/lr_sc.toml``, budget).
     - ``signoff run`` drc with Magic's full rules: no violation on lr_sc__inv_1, lr_sc__stinv_1, lr_sc__stinvhg_1 and lr_sc__staoi21_1, whose poly contacts sit exactly 0.235 um below the pfet diffusion.
   * - 2
     - pfet diffusion up to 2.245 put its gate end (poly.8, 0.13) at 2.375, 0.01 um from the poly of the mirrored row above, against poly.2 (0.21).
     - major
     - pfet diffusion ends at or below 2.145, and gate poly ends at least 0.105 from the top and bottom edges (budget keys ``pfet_diffusion_top_max_um`` and ``poly_end_margin_um``).
     - ``signoff run`` abutment, item rows_2.38um (rows that share rails, cells in every flip): no violation on 55 side-by-side junctions in 11 rows of lr_sc__inv_1, lr_sc__tap_1, lr_sc__stinv_1, lr_sc__stinvhg_1 and lr_sc__staoi21_1. ``signoff run`` routed: no violation in Magic's full rules or the KLayout deck on the decoder block, whose ten rows are flipped in turn and share their rails (``doc/block.rst``).
   * - 3
     - With pfet fingers matched to nfet strength at 0.40 V, the gain-oriented ST would need about 92 pfet fingers, about 105 sites, fitting between no two taps.
     - critical
     - No n/p matching. Units are one finger each (nfet 0.42/0.25, pfet 0.55/0.25), and taps go in every 32 sites. The plan estimated the cell at 21 sites; it is drawn at 28, because the five N2 and five P2 fingers each need columns of their own (``doc/datasheet.rst``).
     - ``signoff run`` drc on lr_sc__stinvhg_1 (no violation, the cell placed between taps) and the cargo test ``every_logic_cell_fits_between_two_taps`` (28 of the 31 sites between taps), with ``a_cell_one_site_past_the_tap_room_does_not_fit``. The five-corner VTC run comes with the VTC part.
   * - 4
     - Magic regrows npc from poly contacts and writes areaid.sc only around standard-cell devices, so a Magic round trip never gives an empty XOR, and tap and fill lose 81/4.
     - major
     - The .mag writer adds FIXED_BBOX and the MASKHINTS properties, and tap and fill are in the round-trip set.
     - ``make roundtrip`` at 7b97aa2, part of ``make check``: Magic's GDS of every .mag XORs empty against our own GDS on every layer, for all nine cells with tap and fill (``doc/geometry.rst``). The [[fault]] ``mag_npc_hint`` drops the npc hint and must be reported by the round trip, and ``signoff run --only faults`` at dfb0494 caught it. Without the hint, Magic gives npc only as a 0.37 um square around each poly contact.
   * - 5
     - With taps every 26 sites, removing one leaves the farthest cell 11.73 um from a tap, inside the 15 um reach, so the tap fault catches nothing.
     - major
     - The fault and its twin use rows built for them in tests/cases, one cell 0.005 um beyond reach and the twin exactly at reach.
     - ``tests/cases/tap_reach.rows`` places every cell in one row with three taps. The [[fault]] ``tap_removed`` takes out u_tap_right, and ``make qa`` must then fail lr_sc__stinvhg_1 at 15.005 um, 0.005 um beyond reach. The twin ``tests/cases/tap_reach_twin.rows`` lies at 14.995 um, not exactly at reach: the far pdiff corner of a logic cell sits 0.4 um below the ntap, and no x on the 5 nm grid gives sqrt(x^2 + 0.4^2) = 15 um. The cargo tests of ``crates/checks/tests/taps.rs`` run both rows and a move of 0.005 um that still fails at 15.0003 um, and exactly 15 um passes on shapes level with their tap.
   * - 6
     - Peak gain of a hysteretic VTC grows without bound near the fold, and an AC check at the same input lands on the other branch.
     - major
     - Hysteresis is a change of branch; peak gain is taken on each stable branch 2% of VDD before its fold; the AC run uses .nodeset from that branch.
     - Not covered yet. Comes with the VTC part (cargo tests at two step sizes and the AC cross-check).
   * - 7
     - A midpoint spread over sf and fs cannot be a sign-off spec row, because each bench run sees one corner's models.
     - major
     - The spread is the VTC step's own figure, with a hand check; spec rows bound hysteresis and midpoint per corner.
     - Not covered yet. Comes with the VTC part.
   * - 8
     - Hysteresis figures in the plan came from another sizing, and a row locked at them would have failed before parasitics.
     - major
     - Rows are set against a five-corner schematic run of the chosen units, with margin.
     - Not covered yet. The spec rows are locked and stand on ``signoff/pending`` until the VTC bench exists.
   * - 9
     - With feedback on a plain A1-A2 stack, the input that does not switch holds its half fully on, so the AOI21 had too little hysteresis on A1 and none on A2.
     - critical
     - A1 and A2 each drive a split stack in both networks, B stays plain; the ST NAND2 follows the same pattern.
     - lr_sc__staoi21_1 is drawn with split stacks and passes LVS against ``cells/lr_sc__staoi21_1/lr_sc__staoi21_1.cdl``. The design-aid run ``signoff sim signoff/lucidrows.toml staoi21_vtc --schematic --at vdd=1.8,0.4 --at temp=25`` gives A1 at least 738.7 mV and A2 at least 717.9 mV of hysteresis at 1.8 V, and 58.5 and 46.7 mV at 0.40 V, over five corners (``doc/datasheet.rst``). The spec rows gate this once the VTC part writes the ``vtc`` bench. The ST NAND2 is not drawn yet.
   * - 10
     - lr_sc__staoi21_1 as planned puts B's pfet next to Y. With B = 1 and A1 or A2 low, the A pfets and the feedback pfet (gate on Y = 0) conduct from VPWR through node Z to VGND, in three of the eight input states.
     - major
     - B's pfet moves to the VPWR end of the pull-up, and the cell gets a limit on static supply current in all eight states.
     - Schematic run of ``tests/cases/staoi21_static_current.sp`` (``ngspice -b``, tt, 1.8 V, 25 C): the planned pull-up draws 21.7 to 30.1 uA in the three states, the moved one about 20 pA, and both give Y = !((A1 & A2) | B) in all eight states. The drawn cell has B's pfet at the VPWR end. The spec rows ``staoi21_1_static_current`` (at most 10 nA) and ``staoi21_1_static_levels`` (Y within 10 mV of its level) of ``signoff/lucidrows.toml`` run ``benches/staoi21_static.sp`` on the extracted netlist at every corner; in ``signoff run`` the largest current is 0.139 nA, at ss_100C_1v60. The cargo test ``static_current_is_the_largest_of_the_states_in_either_order`` checks the bench on two stand-ins that draw 5 and 2 nA in two states, in both orders.
   * - 11
     - Tap reach measured from the cell boundary passes a 21-site cell whose near edge is 14.72 um from the last tap while its far end is 24.38 um away.
     - major
     - Reach is taken from every point of a cell to the nearest tap of the same well, and the fault rows are built to that measure.
     - ``wells.taps`` takes the largest distance over every point of each diffusion shape by branch and bound (``doc/qa.rst``). The cargo test ``largest_distance_lies_inside_between_two_taps`` has a maximum of 10.1 um halfway between two taps, where every corner lies 0.1 um from one.
   * - 12
     - grid.pins cannot fail, because a hit point is a track crossing by definition. A pin shape with no crossing, or a second shape off the tracks, passes.
     - major
     - Every merged signal-pin shape must hold at least one track crossing where an mcon fits, and a copy with a pin shifted by half a track must fail.
     - ``grid.pins`` of ``lucidrows check`` (``doc/qa.rst``) counts, for every merged shape of every signal pin, the crossings where the cut above its layer fits inside it. The cargo tests ``pin_half_a_track_over_fails``, ``second_pin_shape_off_the_tracks_fails`` and ``least_crossings_are_picked_in_either_order`` cover the rule. Its first run on our library failed lr_sc__staoi21_1 (two A1 pads and three pieces of Y between tracks); the A1 pads now reach the crossing below the contact band and Y's pin is its pad on the tracks, and ``make qa`` passes all nine cells.
   * - 13
     - For sky130_fd_sc_hd, LEF against GDS and the abutted-array DRC would be listed as not run, so a LEF pin outside its labelled shape goes unreported.
     - major
     - For a library that sign-off cannot judge, the kit compares LEF with GDS itself and hands the abutted arrays to Magic and KLayout, reporting without gating. Our own library keeps sign-off's results.
     - ``lef.gds`` and ``abutment.drc`` of ``lucidrows check`` for a manifest without a sign-off report (``doc/qa.rst``, The kit's library). The cargo tests ``pin_5_nm_past_its_labelled_shape_fails_and_one_on_its_edge_passes``, ``pin_on_the_shape_of_another_net_fails``, ``metal_left_out_of_obs_fails``, ``an_error_at_a_join_fails_the_cells_that_draw_its_layer`` and ``arrays_reports_that_do_not_fit_fail_the_run`` cover the rules, and ``make qa-kit`` runs both on the kit's library in ``make check``.
   * - 14
     - The tap policy (lr_sc__tap_1 every 32 sites in every row) is not what OpenROAD's ``tapcell -distance 14.72`` places. It lays a checkerboard, so in a row of 164 sites starting at x = 2.30 the odd rows get their first tap at x = 31.74. The inverter's diffusion at the start of such a row is then 14.73 um from the nearest tap contact (rows above and below), 0.185 um inside Magic's latch-up reach, against the 7.4 um that the plan states. With ``-distance 7.36`` the inner rows get the policy but the first and last rows get a tap every 16 sites, where lr_sc__stinvhg_1 (about 21 sites) cannot fit.
     - minor
     - The block places a tap within every 32 sites of each row, and tap reach counts the taps of the rows that share the well. The row notes (``doc/row_template.rst``) now say so.
     - ``block/platform/lr_sc/tapcell.tcl`` places a tap at site 0 of every row and every 32 sites after it, and ``signoff run`` routed finds no violation of Magic's full rules (LU.2 and LU.3 among them) on the decoder block (``doc/block.rst``). A run of OpenROAD 26Q2 ``tapcell`` on 10 rows of 164 lr_site sites, and of Magic's full DRC on three-row arrays of the drawn cells, showed the fault: a first tap at site 32 was clean, one at site 33 failed LU.2 and LU.3. The kit's ``wells.taps`` counts the taps of the rows that share the well, and finds no diffusion of the decoder more than 7.286 um from a tap of its well.
   * - 15
     - The VTC step as planned sweeps each input up and down in DC. Run by ``signoff sim``, whose ngspice works in its HSPICE compatibility mode, every DC point of lr_sc__staoi21_1 starts from gmin stepping and loses the latch's state. A1 at sf, 0.40 V, 25 C then reads 86.3 mV both ways, where plain ngspice gives 144.7 mV up and 86.3 mV down. Holding each level for 10 s instead, with large time steps, switched Y at random levels at 1.8 V.
     - major
     - A bench that ``signoff`` runs sweeps with a transient ramp over 16000 s in steps of at most 1 s with Gear integration, so that each point is a DC solution that starts from the one before (``benches/staoi21_vtc.sp``). The ``vtc`` bench of the VTC part must do the same. Our own ngspice runs outside ``signoff`` may keep DC sweeps.
     - The cargo tests ``vtc_ramp_agrees_with_dc_sweeps_of_the_schematic`` (ramp against plain-mode DC sweeps of the schematic at sf and 0.40 V, within 0.5 mV) and ``vtc_reads_a_known_hysteresis_on_the_right_pins`` (a behavioural stand-in with a hand result of 134.4 mV).
   * - 16
     - The characterised Schmitt-trigger cells are slow to rise. At tt_025C_1v80, 80 ps and 4 fF, lr_sc__staoi21_1 rises in 1391 ps from A1, 1308 ps from A2 and 1144 ps from B, and lr_sc__stinv_1 in 465 ps, against 83 ps for sky130_fd_sc_hd__inv_1. The pull-up stack works against the feedback pfet until Y is high, and the AOI21 adds B's pfet in series, all at unit fingers of L = 0.25 um.
     - minor
     - No fix in this change. The delays are what the cells do, and the Liberty files carry them, so a timing tool sees them. Wider pull-up fingers, or a drive-2 variant, would trade area and hysteresis for speed, and belong with the next drives.
     - ``signoff run`` arcs re-simulates the tables at both corners. The figures are in the cell tables of ``doc/datasheet.rst``.
   * - 17
     - A first decoder netlist let each lr_sc__stinv_1 drive its address phase straight into the predecode (five pins, 26 fF) and put the four-way q_hi lines on the tied A1 and A2 pins of the output AOI21s (10.5 fF each). Routed, OpenSTA at tt found three nets over the Liberty's 1.28 ns slew limit (1.68 ns on an[1], 1.37 and 1.35 ns on q_hi[1] and q_hi[0]), and u_ap_1 was timed by extrapolation past the tables. The library has no buffer, so the flow could not repair it.
     - minor
     - Each Schmitt-trigger output drives one lr_sc__inv_1, and a second inverter gives the complement. Where an AOI21 is used as a NOR2, the net with the larger fanout goes on B (2.2 fF). Until lr_sc__buf_2 is drawn, a block over these cells must be written with the fanout in mind.
     - ``make block`` fails on any net over the slew or load limit at tt_025C_1v80 (``lucidrows block-limits``, fault ``slew_limit_below_block``). At d23bc42 the largest slew is 1.10 ns (``doc/block.rst``).
   * - 18
     - A draw of 30 single-line mutations of ``crates/characterise/src`` at 4008256, each built and tested alone with ``cargo test -p characterise -p lucidrows``, was caught by the tests in 15 cases. Nine survivors changed behaviour: ``input_threshold_pct_rise``, ``slew_upper_threshold_pct_rise`` and ``slew_upper_threshold_pct_fall`` each written as the other edge in the Liberty header, the driver waveform's ``slew / share`` as ``slew * share``, the load in the energy and the ramp time in the deck scaled the wrong way (``/ 1e-12``, ``/ 1e-9``), the datasheet's slew scaled by 2000 instead of 1000, and the tokeniser's handling of a Verilog constant ahead of other terms, of ``^~`` without spaces, of the first character of the source and of the column of a syntax error. No test ran ``characterise()`` through ngspice.
     - major
     - Tests that catch each of them: ``header_states_every_threshold_once``, ``driver_ramp_spans_the_full_swing``, ``point_is_stated_in_ps_and_ff``, ``constant_ahead_of_other_terms``, ``xnor_without_spaces``, ``first_character_is_read``, ``syntax_errors_point_at_the_symbol`` and ``syntax_error_in_module_points_at_the_source``, and ``crates/characterise/tests/inverter_live.rs``. The live test characterises lr_sc__inv_1's schematic at tt, 80 ps, 2 and 8 fF, and compares every delay, slew, energy and capacitance with the plain testbench ``tests/cases/inv_1_live.sp`` (within 2%, energies within 5%), and the energy difference between the loads with a hand calculation (6 fF x 1.8 V squared = 19.4 fJ).
     - ``make mutants`` plants each behaviour-changing survivor again, as one patch of ``tests/mutations/`` each, with a twelfth that removes the earlier edge from the runs of row 19. In the run of the change that added it, all 12 were caught. The draw of 30 was not repeated, so 15 of 30 stays the last score.
   * - 19
     - The Liberty tables are characterised from a settled operating point. A second simulation at tt, 80 ps and 4 fF gave lr_sc__staoi21_1 a Y rise from A1 of 1464 ps when the previous edge of A1 was 3.8 ns earlier, against 1391 ps from rest (+5.2%). ``make history`` finds it on the whole grid: at the settle time of the characterisation runs (4 ns plus 400 ns/pF), that arc is up to 13.8% slower at tt (20 ps, 0.5 fF) and 9.6% at ss_100C_1v60, and 28 and 38 of the AOI21's 800 delays exceed their tables by more than 5% or 2 ps. The same review gave B falling with A1 = A2 = 0 as 101 ps against 111 ps. We measure 111.0 against 110.7 ps in that state, and 100.0 to 100.7 ps in the two states with one A input high, so the 101 ps looks like a figure of another state.
     - major
     - No change to the tables. ``signoff run`` re-simulates every arc from the operating point and holds the tables to 5% or 2 ps of it, which tables of the slower case would miss by up to 13.8%. The header comment of each Liberty file and ``doc/datasheet.rst`` state instead that below 32 ns (tt) or 16 ns (ss) between two edges of one input a delay can exceed its table by more than 5% or 2 ps, with the worst arc and figure. Before the redraw of row 46 the tt spacing was 72 ns. The two inverters and the other arcs of the AOI21 stay within 5% at every spacing the settle time allows, except A2 with Y falling at ss (5.24% at the settle time).
     - ``make history`` (a study, not gated) at both corners, with its figures in ``doc/datasheet.rst``. The cargo test ``a1_rise_after_the_opposite_edge_agrees_with_a_plain_testbench`` compares the runs after an edge with a plain ngspice testbench, and ``[[rebuilt]]`` holds the Liberty headers equal to a rebuild.
   * - 20
     - ``grid.pins`` as first written merged a pin's shapes on each layer alone and failed lr_sc__staoi21_1, whose Y pin has li1 drains and a met1 run between tracks. With those pieces made OBS and only the on-track pad as the pin, the CI run at 0fbf773 stopped in detailed routing with ``No access point for u_p_hi_0/Y (lr_sc__staoi21_1)`` (DRT-0073), and the same for u_p_hi_1.
     - major
     - Y keeps its run and drains in the pin, and ``grid.pins`` merges a pin's stacked shapes across layers before it looks for a crossing. A shape that touches no other shape of the pin still needs a crossing of its own, so the cases of row 12 still fail. The A1 pads of the AOI21 were lengthened to hold a crossing on li1 as well.
     - ``make block`` and ``signoff run`` routed in CI; the cargo tests ``off_track_li1_under_a_reachable_met1_shape_passes_as_one_shape`` and ``second_pin_shape_off_the_tracks_fails``
   * - 21
     - A signal pin whose PORT holds no shape, or whose shape is on mcon, passed ``grid.pins``, because it gave no shape to judge.
     - major
     - A signal pin with no shape on a routing layer fails, and so does a shape on any other layer.
     - ``signal_pin_without_a_routing_shape_fails``
   * - 22
     - ``abutment.drc`` was taken as a pass for every cell from the report's row item after one cell was redrawn, although the row that sign-off judged held the old cell.
     - major
     - The report's results are taken only when every cell's GDS and LEF of the manifest have the sha256 that the report lists; otherwise every result taken from it is not run, with the file named.
     - ``signoff_results_stand_only_while_every_view_is_the_one_judged``, ``result_for_other_views_is_not_taken``
   * - 23
     - A missing report, a stale one, or view paths spelled ``./build/...`` where the report says ``build/...`` left ``lef.gds`` and ``abutment.drc`` not run, and ``make qa`` passed.
     - major
     - Paths are compared without a leading ``./``. A missing or stale report stays not run with its reason, because the plan asks for exactly that where the report does not exist, and the summary lists both checks as not run. In ``make check`` the report is always fresh, because ``make qa`` runs right after ``signoff run``.
     - ``result_for_other_views_is_not_taken`` (a ``./`` input), and the summary of every CI run
   * - 24
     - A failing report item named ``abut_lr_sc__inv_1_lr_sc__tap_1`` counted for no cell, because an item was taken as another cell's when its name held ``lr_sc__`` anywhere.
     - minor
     - An item is another cell's only when its name starts with ``lr_sc__``.
     - ``items_of_other_cells_only_are_left_out``
   * - 25
     - ``mag_lambda_um = nan`` in the manifest made every .mag coordinate count as on the grid.
     - minor
     - The manifest refuses a lambda that is not a finite whole number of nanometres.
     - ``lambda_must_be_whole_nanometres``
   * - 26
     - A .mag whose ``tech`` line names another technology passed.
     - minor
     - The manifest names the Magic technology (``views.mag_tech``), and ``views`` fails a .mag of another.
     - ``mag_of_another_technology_fails``
   * - 27
     - A LEF PATH 0.175 um wide had its edges 0.0025 um off the grid and passed, because only its centre line was judged.
     - minor
     - ``grid.vertices`` judges the corners of each widened segment too.
     - ``lef_path_edges_off_the_grid_fail``
   * - 28
     - A LEF with ``SIZE 1.377 BY 2.380`` followed by ``SIZE 1.380 BY 2.380`` passed, because the reader keeps the last SIZE.
     - minor
     - Our own LEF parser refuses a macro with a second SIZE, naming both lines. lef21 would read the file and keep the last, so where a MACRO block holds the word SIZE twice our parser reads the file first (row 50).
     - ``duplicate_size_is_refused_with_both_lines`` and ``second_size_of_a_macro_is_refused_by_either_reader``
   * - 29
     - A cell that places a child with an off-grid li1 box, or draws an nwell PATH below the band, failed ``views`` but passed ``grid.vertices`` and ``wells.edges``, which had not read those elements.
     - minor
     - The GDS shape checks fail a cell that places other structures, and a PATH or BOX on a layer they read.
     - ``placements_are_not_passed_unread``
   * - 30
     - ``doc/qa.rst`` gave ``views_found_min`` as 5 for a cell with Liberty at two corners; the code asks for 6.
     - minor
     - The document says 6.
     - ``doc/qa.rst``
   * - 31
     - An areaid.sc box 5 nm short passed while the prBoundary was whole, because only the first box was judged.
     - minor
     - An areaid.sc box beside the prBoundary must equal it.
     - ``areaid_box_short_of_the_boundary_fails``
   * - 32
     - A sign-off check with status ``error`` and a passing row item was taken as a pass.
     - minor
     - A check whose status is not pass, open or fail fails every verdict taken from it.
     - ``check_in_error_fails``
   * - 33
     - A signal pin moved to met1 passes, although the template puts pins on li1.
     - minor
     - ``pins.access`` counts hit points on the template's pin layer (li1) alone, so a pin on met1 alone has none and fails. The A2 pin of lr_sc__staoi21_1 was such a pin until its redraw (row 46).
     - ``pin_on_met1_alone_has_no_hit_point``
   * - 34
     - A draw of 40 single-token mutations that compile (seed 20261221) of ``gds_read.rs``, ``lef_read.rs``, ``mag.rs``, ``region.rs``, ``roundtrip.rs``, ``read.rs``, ``netlist.rs``, ``truth.rs`` and ``history.rs`` was caught by ``cargo test -p geometry -p lucidrows -p characterise`` in 30 cases. The survivors that change behaviour sit in six places. Our own GDS parser refused a TAPENUM, LIBSECUR or ENDMASKS record at library level when that record's code was one higher. The LEF parser stepped forward instead of back when UNITS was closed by a wrong END, so the error named the line after it. Octal and binary netlist constants were read in base 9 and 3, which only one-bit binary constants had tested. Line breaks inside a block comment of a netlist were counted backwards. The lexer skipped the character after the ``s`` of a signed constant, so ``1's;`` took the semicolon. A section title of a truth table was judged by its second character, so "A decoder" was not found.
     - minor
     - Tests that catch each of them: ``optional_library_records_are_passed_over`` (``crates/geometry/tests/gds_read.rs``, a stream built in the test with every optional library record), ``wrong_end_of_units_is_named_on_its_own_line``, ``octal_and_binary_constants_of_several_bits`` (``6'o17`` and ``2'b10``), ``lines_inside_block_comments_are_counted``, ``signed_constant_without_a_base_ends_at_its_s`` and ``title_that_starts_with_a_one_letter_word``. ``tools/mutants.sh`` runs the tests of ``geometry`` as well, for the unpatched tree and every patch.
     - ``make mutants`` plants each mutation again as one patch of ``tests/mutations/`` (nine patches, one for each record code and each radix). In the run of the change that added them, all 21 patches were caught and the unpatched tree passed, in 15 min 39 s on two cores. The draw of 40 was made outside the change that added the patches and was not repeated, so 30 of 40 stays its score.
   * - 35
     - Four inputs were read without a word. An empty LEF gave 0 layers, 0 sites and 0 macros. A GDS BOUNDARY of 3 points was read by gds21 and by our own parser. A LEF at ``DATABASE MICRONS 2000`` with a RECT at 0.6055 um was read as 606 nm, and 0.1445 um would land on the 5 nm grid as 145 nm and pass grid.vertices. Any failed read under ``RUST_BACKTRACE=1`` printed a stack backtrace after the error.
     - major
     - A LEF with no statement is an error naming the file. A boundary of fewer than 4 points, or one that does not close, is an error with its structure and byte offset from either parser, so the kit's ``sky130_fd_io.gds`` is now refused (``doc/geometry.rst``). Both LEF parsers keep every value that is not a whole number of nanometres with its line, ``lucidrows read`` prints each one, and grid.vertices fails the cell that holds one. ``lucidrows`` prints the error chain alone.
     - ``tests/cases/read_empty.lef`` and ``read_half_nanometre.lef`` with ``crates/lucidrows/tests/read_command.rs``, the boundary tests of ``crates/geometry/tests/gds_read.rs`` for both parsers, the grid.vertices test of ``crates/checks/tests/library.rs``, and ``failed_read_prints_the_error_alone_under_rust_backtrace``
   * - 36
     - ``build/block/report.txt`` only counted the nets over the Liberty's slew or load limit, so a netlist that broke them passed ``make check``. ``block/worst_path.sp`` took its loads by hand from one STA report, was not run in CI, and would go stale once the worst path moved.
     - major
     - ``make block`` runs ``lucidrows block-limits``, which reads every pin's slew and load against its limit from ``report_check_types`` and fails naming the net. ``lucidrows block-path`` writes the deck from the worst path of the same report, wired as the Liberty times each arc, and ``make check`` fails when its path delay is more than 5 % from OpenSTA's, naming the stage that differs most. The hand deck is gone.
     - ``crates/characterise/src/sta.rs`` and ``path.rs`` tests, ``crates/lucidrows/tests/block_limits.rs``, the faults ``slew_limit_below_block`` and ``path_arc_slow``, and ``make check`` at d23bc42 (path within 0.2 %, ``doc/block.rst``)
   * - 37
     - ``pins.access`` finds pins of lr_sc__staoi21_1 short: A2 has no hit point, and A1 and Y have one each, because their other crossings on y = 0.85 um would put a met1 landing 0.125 um or less from the met1 OBS of node X. The change holds that open by narrowing the locked row ``unbuilt:part:check_engine`` to the failure's words, although the check engine is now built, and a central cell then passes CI short of access.
     - major
     - Mended by the redraw of row 46, and the row is gone from ``signoff/pending``. Until then it was narrowed to the failure's words, and ``lucidrows check`` held only a failure whose whole reason a row held, and failed on a row that named a failure no longer there.
     - ``aoi21_pins_each_hold_two_hit_points_or_more``, ``pending_row_holds_open_only_the_failure_in_its_words`` and the tests of ``crates/checks/src/pending.rs``
   * - 38
     - Taking the via from met2 as the access of a met1 shape passed A2 of lr_sc__staoi21_1, a pin on met1 alone, with two hit points, although the template puts pins on li1.
     - major
     - Hit points are counted on the template's pin layer alone, with an mcon inside the pin and its met1 landing clear, as the plan defines them. A2 then had none (row 37), until the redraw of row 46 gave it an li1 pad.
     - ``pin_on_met1_alone_has_no_hit_point``
   * - 39
     - The plan measured tap reach from the cell boundary, and the tap fault and its twin were set at 15.005 and 15 um in that measure. Measured from the diffusion instead, the same rows move by the difference of the insets, and the fault could pass or the twin fail.
     - major
     - The rows are built in the measure of row 11, from every point of diffusion to the nearest tap shape of its well. The fault leaves lr_sc__stinvhg_1's far pdiff corner 15.0053 um from the ntap. No placement on the 5 nm grid gives exactly 15 um, because that corner lies 0.4 um below the ntap, so the twin sits at 14.9953 um, and exactly 15 um passes on shapes level with their tap.
     - ``marked_tap_removed_leaves_one_cell_five_nanometres_beyond``, ``twin_passes_inside_the_reach``, ``twin_moved_five_nanometres_only_fails_below_a_nanometre``, ``exactly_at_reach_passes_and_five_nanometres_over_fails``, and the fault ``tap_removed``
   * - 40
     - ``abutment.continuity`` and ``wells.taps`` named only the worst join or placement, so a pending row holding that reason would also hold a new, smaller failure of the same cell.
     - minor
     - Both reasons count the failing joins or the placements beyond reach before the worst, so a new failure changes the words and is no longer held.
     - ``rail_five_nanometres_short_of_a_join_fails_and_two_abutting_pieces_pass`` (14 of 24 joins), ``marked_tap_removed_leaves_one_cell_five_nanometres_beyond`` (1 of 1 placements)
   * - 41
     - A cell placed in no row failed ``wells.taps`` even when it has no diffusion, such as a fill cell that the filler never used.
     - minor
     - A cell without diffusion passes wherever it is placed, or where it is not. A cell with diffusion and no placement still fails. We did not add a judgement of each cell against the tap policy alone, because the block and the test row place every cell of the library.
     - ``inverter_distance_by_hand`` (lr_sc__fill_1, placed nowhere)
   * - 42
     - A ground rail broken from x = 3.0 to 3.2 um inside lr_sc__staoi21_1 passes every join, because the strips at the cell's edges stay full, and no other check of ours looks at the rails.
     - major
     - ``abutment.continuity`` also fails a cell whose rails do not fill their bands over its full width.
     - ``rail_broken_inside_a_cell_fails_though_every_join_is_whole``
   * - 43
     - A signal pin drawn as a 0.14 um met1 strip gets no hit point, although a via with its pad would reach it.
     - minor
     - None. Pins are on li1 (row 38), so a met1 shape gives no hit point of any width.
     - not covered
   * - 44
     - A strip of one grid step either side of a join misses a gap or step in a cell's nwell just past the neighbour's 0.19 um overhang, which fills the strip. The inverter's nwell drawn 5 nm high passed its joins with the tap.
     - major
     - The strip reaches one grid step past the farthest shape of either cell across the join, 0.195 um for the nwell.
     - ``nwell_step_under_the_neighbours_overhang_fails_both_cells``
   * - 45
     - A pending row was matched by containing the verdict's words, so a row naming two short pins still held a failure that had shrunk to the first, and the row, now saying more than fails, was not reported.
     - minor
     - The words must stand as a clause of their own in the row, ending it or followed by a semicolon or a full stop.
     - ``a_failure_that_shrank_is_not_held_by_a_row_that_says_more``
   * - 46
     - lr_sc__staoi21_1 as first drawn failed ``pins.access``. A2 was on met1 alone, with no hit point on li1, and A1 and Y had one each, because the met1 landings of their second crossings on y = 0.85 um lay 0.125 um from the X run.
     - major
     - Redrawn in its 15 sites, keeping every device, column and gate and the W and Z routes. A1 joins on an li1 lane under the Y run instead of a met1 run in the band, and its first pad reaches the crossing at y = 0.51 um. A2 has an li1 pad on the band over x = 2.53 and 2.99 um. Y's drain at c0 widens over x = 0.69 um, and its drain at c4 meets the run through met1. The X run is 0.215 um high between its mcons. Hit points went from A1 1, A2 0, B 2, Y 1 to A1 2, A2 2, B 2, Y 3. Before and after: area 16.422 um2 both, A1 to Y rise at tt, 80 ps and 4 fF 1395 and 1274 ps, and from ``signoff sim`` of ``staoi21_vtc`` on the extracted netlist at sf, 0.40 V and 25 C, A1 hysteresis 58.16 mV both and A2 46.74 mV both (58.5 and 46.7 mV on the schematic).
     - ``aoi21_pins_each_hold_two_hit_points_or_more``, ``make qa`` in the CI run of 554b143 (90 pass, 0 open), ``signoff run`` drc, lvs, pex, lef, original, abutment and routed, the Magic round trip, and ``make block-path`` (``doc/block.rst``)
   * - 47
     - A draw of 40 single-token mutations of ``crates/checks/src`` that compile (seed 20261220), each tested with ``cargo test -p checks -p lucidrows``, was caught in 27 cases. Two survivors change nothing reported. Eleven changed what the kit reports: five in ``grid.rs`` (up to six places listed, a BOX on another layer refusing the shape checks, the technology reader filed under its own text, LEF points counted down, signal pins counted twice), ``least_hit_points`` taking the largest pin, the tap search's shift with x and y swapped and its cap one higher, a DEF component placed twice taken, ``signoff_report`` read as its key's name, and a blank .mag line not passed over. ``tools/mutants.sh`` did not run the checks crate's own tests.
     - minor
     - A test for each survivor, each failing with the mutation and passing without it, listed in ``doc/qa.rst`` (Mutation tests). ``tools/mutants.sh`` runs ``-p checks`` too, for the unpatched tree and every patch.
     - ``make mutants`` plants each of the eleven as one patch of ``tests/mutations/``. In its run at 5bc8659 all 32 patches were caught, each of the eleven by the test named for it in ``doc/qa.rst`` (read from its log), and the unpatched tree passed, in 30 min 20 s on two cores. The draw of 40 was made outside the change that added the patches and was not repeated, so 27 of 40 stays its score.
   * - 48
     - A sign-off report that is missing, or that read another version of a view, leaves ``lef.gds`` and ``abutment.drc`` not run, and ``lucidrows check`` exits 0. In CI, where ``signoff run`` has just written the report, that would skip two checks without failing.
     - major
     - ``make check`` runs ``lucidrows check --every-check``, which fails on any verdict that did not run and names each with its reason. ``make qa`` alone, and the faults that run it in a copy without a current report, print the not-run verdicts and do not fail on them.
     - ``missing_report_passes_alone_and_fails_under_every_check`` and ``current_report_passes_under_every_check_and_a_stale_one_fails`` (``crates/lucidrows/tests/check_command.rs``)
   * - 49
     - Three messages read badly: the technology LEF line printed lef21's refusal as a Rust Debug structure (``Parse { msg: None, tp: Unsupported, state: ParserState { ... line_num: 29 ... } }``), a ``grid.width`` reason said ``1 sites``, and with a cell whose GDS cannot be read the continuity note said ``648 joins, 0 fail, 152 not judged`` beside a failing verdict for every cell.
     - minor
     - lef21's refusal is given as its line, statement and cause (``line 29, `MANUFACTURINGGRID 0.005 ;`: it does not support MANUFACTURINGGRID``); one site is ``1 site``; the note counts every join, a join that cannot be judged as failing, names the unreadable cell with its cause and ends with the cells that pass and fail.
     - ``kit_technology_lef_reads_through_our_parser``, ``refusal_of_a_garbled_number_gives_its_line_and_statement``, ``refusal_of_an_empty_file_names_its_end``, ``one_site_cell_five_nanometres_short_says_one_site`` and ``missing_gds_fails_its_cell_and_every_pair_with_it``
   * - 50
     - The ignored tests ``duplicate_size_fails`` and ``liberty_comment_is_not_a_cell`` of ``crates/checks/tests/library.rs`` were misses that ``doc/qa.rst`` listed but ``signoff/pending``, the one list that CI prints, did not.
     - minor
     - Both are mended and run. A macro with SIZE twice is refused (row 28). ``views`` reads a Liberty file's tokens, leaving out comments and strings, and finds ``cell (NAME) {`` directly inside the library group.
     - ``duplicate_size_is_refused_with_both_lines``, ``liberty_comment_is_not_a_cell`` and ``liberty_cell_in_a_comment_a_string_or_another_group_is_not_found``
   * - 51
     - ``abutment.continuity`` judged every join against the logic bands. The kit's tap stops its implants 0.04 um short of the logic split on either side by its own plan, so it failed every join, and every cell failed beside it: a manifest of inv_1, nand2_1 and tapvpwrvgnd_1 gave 16 of 40 joins failing for the inverter, where Magic and KLayout find no error in the same arrays.
     - major
     - Each cell's side of the strip takes the bands of its own class.
     - ``each_side_of_a_join_takes_its_own_class_bands``; in ``make qa-kit`` the tap cells fail only beside cells whose own implants or metal leave their bands
   * - 52
     - ``lef.gds`` passed an abstract with a pin left out: inv_1 with PIN Y deleted and its shapes moved to OBS, and the same for VPWR.
     - major
     - Every net that the GDS labels on a pin layer must be a PIN of the LEF.
     - ``a_labelled_net_without_a_pin_and_two_nets_on_one_shape_fail``
   * - 53
     - A DRC marker that touched no placed box was dropped: one on an nwell overhang above a block, and in the reviewer's reading of a full run 140 of 1110 Magic markers and 22 of 273 KLayout markers.
     - major
     - A marker outside every box goes to the nearest box within 3 um, and one further from every cell is a fault of the run.
     - ``arrays_reports_that_do_not_fit_fail_the_run``
   * - 54
     - Errors were laid on every cell whose box they touched, so inv_1 and the tap, which stand beside every cell, failed for the met4 and met5 of the probe cells overhanging their boxes (246 errors on inv_1, which draws no met4).
     - major
     - An error goes to the cells that draw its rule's layer nearest to it, the layer read from the rule's name in either deck; where no cell near it draws that layer, or the layer is not known, to the cells whose boxes it touches.
     - ``an_error_at_a_join_fails_the_cells_that_draw_its_layer``; in ``make qa-kit`` inv_1 and the tap pass ``abutment.drc``
   * - 55
     - The DRC reports were bound to the placement file only, so reports of a clean GDS stood for a damaged copy with the same placement (Magic finds 213 li.3 errors in the damaged arrays).
     - major
     - ``lucidrows arrays`` writes the sha256 of the library's GDS into the placement, ``tools/arrays_gds.py`` refuses to stream the arrays from another GDS, and the check holds the sha256 to the file as it is, so every report of another GDS is stale too.
     - ``arrays_reports_that_do_not_fit_fail_the_run``
   * - 56
     - The fixed set of pairs misses a shape that crosses the cell box. fill_2 with li1 0.13 um past its right edge, and an OBS over it, passes both DRCs beside itself and the inverter, while fill_2 beside a2bb2oi_1 gives 8 Magic and 1 KLayout li.3 errors. The reviewer's scan finds such shapes in the kit's probec_p_8 (via, met2) and o32ai_2 (npc). ``lef.gds`` also takes OBS past SIZE.
     - major
     - ``abutment.continuity`` fails a cell with a shape past its box other than wells, implants, and the rails, straps, their contacts and well pins within the rail band, and ``lef.gds`` holds PIN and OBS shapes to SIZE the same way. The reason for the pair set is stated in ``doc/qa.rst``: the four joins of a cell with itself bound every same-layer spacing to any other cell whose shapes stay inside its box. Rules between layers and cells that never meet in the arrays stay outside the set, as the note says.
     - ``a_shape_past_the_cell_box_fails_continuity_and_one_on_its_edge_passes`` and ``obstruction_past_size_fails``; on the kit, sky130_fd_sc_hd__o32ai_2 (npc 5 nm past its right edge) and sky130_fd_sc_hd__probec_p_8 (met4, met5 and their cuts)
   * - 57
     - The DRC tool and deck were not held: a manifest with KLayout's report alone, a Magic report with KLayout's header, or one of ``drc(fast)``, all passed.
     - minor
     - The two reports must be one of Magic's ``drc(full)`` and one of the kit's ``sky130A_mr.drc``.
     - ``report_reads_only_when_whole_and_of_these_rows`` and ``arrays_reports_that_do_not_fit_fail_the_run``
   * - 58
     - A report's lines after its closing count were not read: an error line after ``# end``, a second run appended, or other text.
     - minor
     - A line after ``# end`` is a fault of the run.
     - ``report_reads_only_when_whole_and_of_these_rows``
   * - 59
     - A GDS conductor that carries the labels of two nets passed ``lef.gds`` where the LEF drew one net's pin on it.
     - minor
     - One conductor may carry the labels of one net only. A poly resistor's body (poly.short) parts the nets at its ends, so the tie cell's HI and VPWR stay two nets.
     - ``a_labelled_net_without_a_pin_and_two_nets_on_one_shape_fail``; in ``make qa-kit`` conb_1 and macro_sparecell pass
   * - 60
     - Cells left out of the arrays read as judged: the nine cells whose joins with themselves are too wide for a run between taps pass with 0 errors, the seven double-height cells are not run in ``abutment.drc`` but fail ``wells.taps`` and ``abutment.continuity``, and a neighbour listed twice built its blocks twice and counted the copies.
     - minor
     - Each verdict measures ``junctions`` and ``junctions_left_out``, the note names every join left out, and a neighbour listed twice is refused. The double-height cells keep their verdicts, each with its reason.
     - ``arrays_need_known_neighbours_once_each_and_no_signoff_report`` and ``runs_keep_each_junction_and_leave_out_a_pair_too_wide``
   * - 61
     - The first run on the kit's library failed ``views`` for all 437 cells. The kit's GDS holds 872 PATHs (its met1 rails among them), a boundary layer 236/0 and 17 other layers outside our table, and macro_sparecell places seven other cells.
     - major
     - Paths become one rectangle for each segment, references turned by 0 or 180 degrees are flattened, and the layer table holds the kit's layers up to met5.
     - ``a_bent_path_fills_its_corner``, ``unreadable_paths_are_refused``, ``flattening_mirrors_turns_and_drops_child_texts``, ``nested_placements_compose``, ``arrays_are_laid_out_and_odd_placements_refused`` and ``placements_are_flattened_and_judged``
   * - 62
     - The seven double-height lpflow cells failed every other cell's ``abutment.continuity``, because a 5.44 um cell beside a 2.72 um one leaves nwell outside the band of every join.
     - major
     - A cell with a box of another height than the row is not joined, and its own verdict says so. The note names the cells.
     - ``make qa-kit``, note of ``abutment.continuity``
   * - 63
     - The first ``lef.gds`` failed 47 kit cells that are right: met1 pins over li1 labels, li1 pads joined through poly, and the taps' well pins, which the kit ties through taps rather than labels.
     - major
     - Nets run on through the cuts from poly to met5, an nwell pin may carry its net by an n tap under li1 of that net, and a pwell pin, which the kit does not draw, must lie outside nwell with its net on the substrate by a label or a p tap.
     - ``make qa-kit``: 428 of 437 pass, and the nine that fail are the double-height cells and the probe cells (``doc/qa.rst``)
   * - 64
     - ``make bench-qa`` sets a target of 3 times KLayout's read of the kit's GDS for the whole check of the kit's library. The check reads two Liberty files of 12 MB, 437 .mag files and the LEF besides the GDS, and judges tap reach over 27087 placements, so it takes far longer.
     - minor
     - None. The ratio, 205 in the run of bac2f51, is recorded in ``doc/qa.rst`` with the run, and stays open on ``signoff/pending`` (``miss:bench_qa``).
     - ``make bench-qa``
   * - 65
     - Where the manifest names a pending list, its problems replaced the list of problems of the run, so an unreadable view of our own library was a failing verdict but no longer a problem of the run.
     - minor
     - The pending list's problems are added to the others.
     - ``an_unreadable_view_stays_a_problem_beside_the_pending_list``
   * - 66
     - The documents left three conditions unnamed: the block's slew limit is checked at tt only, STA on tied AOI21 inputs is safe for a rising Y only, and leakage includes gmin.
     - minor
     - The documents name each.
     - No test.
