Decoder block
=============

The decoder block is a small 3-to-8 decoder that is always on.
It is built from every logic cell of lr_sc, so that each of them is placed and routed in a real block with taps, fill and a supply grid.
The netlist ``block/decoder.v`` is written by hand over our cells, and the cells' supply ports VPWR, VGND, VPB and VNB are left unconnected in it, as in a synthesised netlist.

Output Y[k] is asserted when EN is high and A equals k.
The decoder serves six used lines, and VALID is asserted when it is enabled with a used address, that is VALID = EN & !(A[2] & A[1]).

The slow enable goes through the gain-oriented Schmitt trigger lr_sc__stinvhg_1 to en_n.
Each address bit A[i] goes through lr_sc__stinv_1 to an[i], and then through lr_sc__inv_1 to its true phase ap[i] and through a second lr_sc__inv_1 to its complement bn[i].
A Schmitt-trigger output rises slowly, so each one drives a single inverter and the inverters carry the fanout.
The predecode and the outputs use lr_sc__staoi21_1 as a NOR2, with A1 and A2 tied to one operand and B on the other.
A1 and A2 tied load a net four times as much as B (9.7 against 2.2 fF), so the net with the larger fanout goes on B, that is en_n in the upper predecode and q_hi in the outputs, and each address phase is used once on A1 and A2 and once on B.
The upper predecode gives EN & !A[2] and EN & A[2], the lower predecode gives the four states of A[1:0], and each predecode line is inverted by lr_sc__inv_1.
Each output is then the NOR of one inverted upper and one inverted lower line.
VALID is the one AOI21 used whole, with ap[2] and ap[1] on A1 and A2 and en_n on B.

A first netlist without these two rules broke the Liberty's slew limit when routed (design review, row 17).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Function
   * - EN
     - input
     - 1
     - enable, active high
   * - A[2:0]
     - input
     - 3
     - address
   * - Y[7:0]
     - output
     - 8
     - one line for each address, high when enabled
   * - VALID
     - output
     - 1
     - enabled with an address below 6

Cells
-----

The block contains 31 cells.

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
     - Use
   * - lr_sc__stinvhg_1
     - 1
     - enable input
   * - lr_sc__stinv_1
     - 3
     - address inputs
   * - lr_sc__inv_1
     - 12
     - address phases and predecode inverters
   * - lr_sc__staoi21_1
     - 15
     - predecode and output NOR2s, and VALID

Truth table
-----------

The table below gives the outputs for all 16 input vectors.
``lucidrows truth --netlist block/decoder.v --top decoder --table doc/block.rst`` simulates the netlist through the cell models in ``cells/`` and compares every vector with this table.
Each column is named by its port, and a bus bit is named by its port followed by the bit number (A2 is A[2], Y7 is Y[7]).

==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  =====
EN  A2  A1  A0  Y7  Y6  Y5  Y4  Y3  Y2  Y1  Y0  VALID
==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  =====
0   0   0   0   0   0   0   0   0   0   0   0   0
0   0   0   1   0   0   0   0   0   0   0   0   0
0   0   1   0   0   0   0   0   0   0   0   0   0
0   0   1   1   0   0   0   0   0   0   0   0   0
0   1   0   0   0   0   0   0   0   0   0   0   0
0   1   0   1   0   0   0   0   0   0   0   0   0
0   1   1   0   0   0   0   0   0   0   0   0   0
0   1   1   1   0   0   0   0   0   0   0   0   0
1   0   0   0   0   0   0   0   0   0   0   1   1
1   0   0   1   0   0   0   0   0   0   1   0   1
1   0   1   0   0   0   0   0   0   1   0   0   1
1   0   1   1   0   0   0   0   1   0   0   0   1
1   1   0   0   0   0   0   1   0   0   0   0   1
1   1   0   1   0   0   1   0   0   0   0   0   1
1   1   1   0   0   1   0   0   0   0   0   0   0
1   1   1   1   1   0   0   0   0   0   0   0   0
==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  ==  =====

Flow
----

The block is placed and routed by OpenROAD-flow-scripts as installed under ``$FLOW_HOME``, on a platform of our own in ``block/platform/lr_sc``.
``make block`` draws the cells, checks ``block/decoder.v`` against the truth table, runs the flow into ``build/block/orfs`` and copies the final views to ``build/block/decoder.odb``, ``.gds``, ``.def`` and ``.v``.
It then simulates the routed netlist against the truth table once more and writes the figures below to ``build/block/report.txt`` (``block/report.tcl``).

.. list-table::
   :header-rows: 1

   * - Step
     - Setting
   * - Views
     - the kit's ``sky130_fd_sc_hd__nom.tlef``, our ``build/lef`` (lr_site and every lr_sc cell), ``build/gds`` and ``lib/lr_sc__tt_025C_1v80.lib``
   * - Floorplan
     - die 39.10 x 33.32 um, core 29.90 x 23.80 um from (4.60, 4.76), which is 10 rows of 65 lr_site sites
   * - Taps
     - lr_sc__tap_1 at sites 0, 32 and 64 of every row (``tapcell.tcl``)
   * - Supply grid
     - met1 rails 0.48 um wide on every row edge, met4 straps 1.60 um wide every 14.72 um from x = 3.68 um, via stacks from met4 to the rails, supply pins on met4
   * - Pins
     - met2 on the top and bottom edges, met3 on the sides
   * - Placement
     - global placement at a target density of 0.60 (not timing-driven), then detailed placement
   * - Routing
     - met1 to met4, with detailed routing stopped after at most 20 iterations (``DETAILED_ROUTE_END_ITERATION``)
   * - Fill
     - lr_sc__fill_8, _4, _2 and _1 in every gap left after routing
   * - Stream-out
     - KLayout, with the layer map of the flow's sky130hd platform, merging our cells' GDS

The wire and via resistances and the OpenRCX rules are the sky130hd platform's, read where they lie.

Some steps of the flow are skipped, because the library has no buffer, no tie cell and one drive of each function, and the decoder has no clock.
The netlist is ours, so there is no synthesis.
Ports are not buffered, and ``no_buffers.tcl`` replaces the flow's ``repair_design`` step with a message, since it would stop with RSZ-0022 for want of a buffer.
``no_clock.tcl`` does the same for ``clock_tree_synthesis`` (RSZ-0110), because a virtual clock has no tree.
These steps come back once lr_sc__buf_2 is drawn.

Taps
----

The row template puts a tap in every 32 sites of every row.
OpenROAD's ``tapcell -distance 14.72`` does not give that, because it lays taps in a checkerboard and leaves an odd row 29.44 um without one (design review, row 14).
``tapcell.tcl`` places lr_sc__tap_1 itself instead, at the first site of every row and every 32 sites after it, in the row's orientation, and locks it before placement.
The core is 65 sites wide, so the third tap of each row is its last site.
Every cell then lies between two taps of its own row that are 31 sites (14.26 um) apart.
The tap diffusions of two such taps are 14.55 um apart, and a pdiff starts 0.4 um below the ntap, so no point of diffusion is more than sqrt(7.275^2 + 0.4^2) = 7.286 um from a tap of its well, against the reach of 15 um.
The kit's ``wells.taps`` reads ``build/block/decoder.def`` and finds that largest distance at the pdiff of u_y_2, halfway between two taps, in the CI run of 554b143.

Magic's full rules, which ``signoff`` runs on the routed GDS, hold the latch-up reach (LU.2, LU.3).

Results
-------

The figures are from ``make block`` of the change that redrew lr_sc__staoi21_1 for pin access (``build/block/report.txt``), OpenROAD 26Q2 with 2 threads and seed 1, and the CI run of 554b143 gave the same.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 39.10 x 33.32 um, 1302.81 um2
   * - Core
     - 29.90 x 23.80 um, 711.62 um2
   * - Logic cells
     - 31, 339.39 um2
   * - Taps
     - 30, 32.84 um2
   * - Utilisation (logic and taps over the core)
     - 52.3%
   * - Fill cells
     - 78, 339.39 um2
   * - Signal nets
     - 35
   * - Routed wire length
     - 370.2 um (369.5 um before the redraw)
   * - Nets over the Liberty's slew or load limit
     - none at tt_025C_1v80 (the largest slew is 1.08 ns at u_valid/Y, against 1.28 ns); at ss_100C_1v60 VALID's slew is over 1.28 ns
   * - Worst path at tt_025C_1v80
     - 3.822 ns, from A[1] rising to Y[3] rising (3.969 ns before the redraw)

Logic, taps and fill add up to 711.62 um2, which is the core area, so every site of the core is taken.
The detailed router's own total in the same run is 372 um, against 370.2 um summed over the nets by ``report_wire_length``.

.. list-table:: Cells by type
   :header-rows: 1

   * - Cell
     - Count
     - Area (um2)
   * - lr_sc__staoi21_1
     - 15
     - 246.33
   * - lr_sc__stinvhg_1
     - 1
     - 30.65
   * - lr_sc__stinv_1
     - 3
     - 22.99
   * - lr_sc__inv_1
     - 12
     - 39.41
   * - lr_sc__tap_1
     - 30
     - 32.84
   * - lr_sc__fill_8
     - 25
     - 218.96
   * - lr_sc__fill_4
     - 13
     - 56.93
   * - lr_sc__fill_2
     - 18
     - 39.41
   * - lr_sc__fill_1
     - 22
     - 24.09

Every signal pin is held to the max_transition (1.28 ns by default) and max_capacitance (0.064 pF on each output) of the tt_025C_1v80 Liberty, which is the only corner checked.
``report.tcl`` lists the max slew and max capacitance tables of ``report_check_types`` for every pin, with the net of each pin, and ``lucidrows block-limits`` reads them and fails ``make block`` on a value past its limit, naming the net, the pin and both figures.
A value exactly at the limit passes.
In ``make block`` of the redraw the 31 driven pins were read in each table, and the nearest to its limit were VALID at 1.08114 ns of slew and ap[1] at 0.02160 pF.

The worst path is timed by OpenSTA inside OpenROAD, on our tt Liberty with the SPEF that the flow extracts, against a virtual clock of 10 ns with no port delays, 0.08 ns input slew and 4 fF on every output.
Its two rising AOI21 stages take 1.15 and 1.38 ns of the 3.82 ns, because the Schmitt-trigger pull-up is slow (design review, row 16).

Sign-off
--------

``signoff run`` judges ``build/block/decoder.odb`` and ``decoder.gds`` under ``[routed]``.
In ``signoff run signoff/lucidrows.toml --only routed`` of the redraw, the block uses every cell drawn so far as it is now drawn, Magic's full rules and the kit's KLayout deck find no violation, and LVS matches 228 devices.
The ST NAND2, the buffer and the tie cell are not drawn yet, so their items fail and stand on ``signoff/pending``.

.. figure:: block.png

   The routed decoder, drawn by ``make block-picture`` (``tools/cell_picture.py`` at 24 pixels a micron) and copied from ``build/doc/block.png``.

Worst path
----------

The path delay from OpenSTA is checked against a second simulation of the same path.
``make block-path`` runs ``lucidrows block-path``, which reads the worst path of ``build/block/report.txt`` with its input pins and nets and writes ``build/block/path/worst_path.sp``.
The deck chains the cells of the path in ngspice as subcircuits from ``build/extracted``, at the corner of the Liberty that timed the report (tt, 1.8 V and 25 C), with that section of the kit's combined models under ``$PDK_ROOT``.
The start port gets a linear ramp with the report's slew between 20 and 80 %.

Each stage is wired as the Liberty times its arc, with the side inputs tied to the first state of the arc's ``when``.
In the block, A1 and A2 of each AOI21 are tied, but the Liberty times each of them with the other high and B low, so the deck does the same.
Each net carries a lumped capacitor that brings its load up to the report's Cap, less the Liberty capacitance of the next stage's input for the net's edge.
The wire resistance is left out, and OpenSTA's delay of a stage runs from the previous output's arrival to its own, so it includes the small wire delay into the stage.
``make check`` runs the deck after ``signoff run`` and fails if the path delay differs from OpenSTA's by more than 5 %, naming the stage that differs most in ns.

.. list-table:: Worst path at tt_025C_1v80, A[1] rising to Y[3] rising, in ``make block-path`` of the redraw of lr_sc__staoi21_1
   :header-rows: 1

   * - Stage
     - Arc
     - Side inputs
     - OpenSTA (ns)
     - ngspice (ns)
     - Output slew, OpenSTA and ngspice (ns)
   * - u_an_1, lr_sc__stinv_1
     - A rise, Y fall
     -
     - 0.1383
     - 0.1342 (-3.0 %)
     - 0.076, 0.075
   * - u_ap_1, lr_sc__inv_1
     - A fall, Y rise
     -
     - 0.5029
     - 0.5133 (+2.1 %)
     - 0.619, 0.622
   * - u_bn_1, lr_sc__inv_1
     - A rise, Y fall
     -
     - 0.2714
     - 0.2676 (-1.4 %)
     - 0.230, 0.226
   * - u_p_lo_3, lr_sc__staoi21_1
     - A2 fall, Y rise
     - A1 = 1, B = 0
     - 1.1533
     - 1.1463 (-0.6 %)
     - 0.806, 0.797
   * - u_q_lo_3, lr_sc__inv_1
     - A rise, Y fall
     -
     - 0.3733
     - 0.3602 (-3.5 %)
     - 0.307, 0.306
   * - u_y_3, lr_sc__staoi21_1
     - A2 fall, Y rise
     - A1 = 1, B = 0
     - 1.3824
     - 1.4144 (+2.3 %)
     - 1.006, 0.999
   * - Path
     - A[1] rise, Y[3] rise
     -
     - 3.8217
     - 3.8361 (+0.4 %)
     -

The path agrees with OpenSTA within 0.4 %, and every stage within 3.5 %.
Before the redraw the same path ran through A1 of u_p_lo_3 and took 3.969 ns in OpenSTA and 3.963 ns in ngspice.
The fault ``path_arc_slow`` scales the A1 rise table of lr_sc__staoi21_1 by 1.5 in a copy, and ``make block-report block-path`` must then fail.
Run by hand on a copy of the redrawn tree, the worst path moved through A1 of u_p_lo_3 and u_y_3 and ngspice gave -25.0 %, with u_y_3 differing most (1.3933 ns against 2.0411 ns).
The fault ``slew_limit_below_block`` lowers the Liberty's max_transition to 1.0 ns in a copy, and ``make block-report`` must then fail on VALID (1.08114 ns) and the seven outputs above 1.0 ns.
The faults check of ``signoff run`` caught both in the CI run of 554b143.

Wired as in the block, with A1 and A2 tied, the same path is faster.
In the hand-written deck of the change that added the block (fffa992) it took 3.390 ns, 14.5 % less than OpenSTA's 3.965 ns then, because both pfets of each parallel pair in the AOI21 pull-up conduct, where the Liberty arcs have one.
STA is therefore pessimistic by about 0.6 ns on this path, which is the safe side.
That holds for a rising output only.
When A1 and A2 rise together, Y falls later than either single-pin arc gives, so STA is optimistic on a path that ends in that edge.
The generated deck does not run that chain.

A ``when`` of several states, such as the AOI21's B arc with three, gives a Liberty table of the slowest state at each point, and the deck takes the first state only.
No worst path of the decoder runs through B today.
