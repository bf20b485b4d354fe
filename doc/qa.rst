Library checks
==============

``lucidrows check MANIFEST`` judges a standard-cell library from its views alone.
The manifest (``libraries/lr_sc.toml`` for ours) says where each view of each cell lives, which row template and technology LEF apply, and where sign-off leaves its report.
Every check gives one verdict for every cell, written to ``build/qa/LIBRARY/verdicts.json``, and a summary of what ran and what did not goes to ``build/qa/LIBRARY/summary.txt`` and to the console.
The command exits with 1 when a verdict fails that no row of the pending list holds open (see Open failures below).
``make`` runs it on our library at the end of the main job, and ``make check`` runs it after ``signoff run``, so that sign-off's own results are in the summary too.
There it runs as ``lucidrows check --every-check``, which also exits with 1 when any verdict did not run, and names each with its reason: sign-off has just written its report, so a check without a result is a fault of the run, not a library without a report.
``make qa`` runs it alone on the views already built and draws nothing, which is what the faults below rely on; alone it prints the verdicts that did not run and does not fail on them.
``make qa-kit`` runs it on the kit's sky130_fd_sc_hd after the main job and at the end of ``make check``, reporting and not gating (see The kit's library below).

The manifest
------------

Paths are taken from the project's root.
``{cell}`` in a view path stands for the cell's name, and ``$PDK_ROOT`` (or any other ``$NAME``) for the environment's value, so a library that keeps every cell in one GDS or LEF file names that file without ``{cell}``.

.. list-table::
   :header-rows: 1

   * - Key
     - Meaning
   * - ``name``
     - library name, also the prefix ``NAME__`` of its cells
   * - ``template``
     - the row template, ``template/lr_sc.toml`` for our row
   * - ``technology_lef``
     - technology LEF files, read in order and merged: the kit's ``sky130_fd_sc_hd__nom.tlef`` and our ``lef/lr_site.lef``
   * - ``signoff_report``
     - ``report.json`` of ``signoff run`` (optional; a library that sign-off cannot judge leaves it out)
   * - ``rows``
     - placed rows for ``wells.taps``, DEF files (``.def``) and row descriptions (``.rows``): the decoder's ``build/block/decoder.def`` and ``tests/cases/tap_reach.rows`` for ours
   * - ``pending``
     - the project's pending list, ``signoff/pending`` for ours (optional)
   * - ``views.gds``, ``views.mag``, ``views.lef``, ``views.cdl``
     - where each view lives
   * - ``views.mag_tech``, ``views.mag_lambda_um``
     - the Magic technology that every .mag must name (sky130A) and the length of its lambda (0.01 um)
   * - ``views.liberty.CORNER``
     - the Liberty file of each corner
   * - ``[[cell]]`` or ``cell = [...]``
     - ``name``, ``wells`` (the template's class, ``logic`` by default or ``tap``) and ``liberty`` (false for physical cells)
   * - ``arrays.neighbours``, ``arrays.rows``, ``arrays.reports``
     - for a library without a sign-off report only: the cells that every cell is abutted with besides itself, the placement that ``lucidrows arrays`` writes, and the DRC reports of it (see The kit's library below)

A manifest that is not valid TOML, has an unknown or a missing key, lists a cell twice or names an unset variable stops the command with the file, the line where TOML gives one, and the cause.

Checks
------

Every limit comes from the template, and tracks and cut sizes from the technology LEF.

.. list-table::
   :header-rows: 1

   * - Check
     - What holds
     - Measured
     - Limit
   * - ``views``
     - every view the manifest names exists and holds the cell: the GDS structure, the LEF macro, the .mag file of the manifest's Magic technology, ``.subckt NAME`` in the CDL and ``cell (NAME)`` in each corner's Liberty; every GDS layer is in the kit's layer table and every LEF layer in the technology LEF
     - ``views_found``
     - ``views_found_min``: 6 for a cell with Liberty at two corners, 4 without
   * - ``grid.vertices``
     - every point of the GDS (boundaries, paths, boxes, texts, references), of the .mag (rects, labels, ``FIXED_BBOX`` and ``MASKHINTS_*``) and of the LEF (SIZE, ORIGIN, pin and OBS shapes, vias) lies on the manufacturing grid
     - ``worst_off_grid_um``, ``vertices``
     - 0 um off the 0.005 um grid
   * - ``grid.width``
     - the cell box (prBoundary, or areaid.sc where there is none) and the LEF SIZE are a whole number of sites wide and one row high, an areaid.sc box beside the prBoundary equals it, the LEF names the template's site, and the technology LEF's site has the template's size
     - ``gds_width_um``, ``gds_sites``, ``gds_height_um`` and the same for ``lef``, ``worst_off_um``
     - 0 um from a multiple of 0.46 um, height 2.38 um
   * - ``grid.pins``
     - every merged shape of every signal pin in the LEF holds at least one crossing of a vertical and a horizontal track where the cut above one of its layers fits inside that layer (a 0.17 um mcon on li1, a 0.15 um via on met1); a signal pin with no shape on a routing layer, or with a shape on another layer, fails
     - ``least_crossings``, ``pin_shapes``, ``signal_pins``
     - at least 1 crossing per shape
   * - ``wells.edges``
     - nwell, nsdm and psdm in the GDS equal the template's bands for the cell's class, placed on the cell box: nwell 0.19 um past each side, the implants the cell's width
     - ``nwell_mismatch_um2``, ``nsdm_mismatch_um2``, ``psdm_mismatch_um2``
     - 0 um2 drawn outside or missing from the bands
   * - ``pins.access``
     - every signal pin holds hit points on the template's pin layer (li1): track crossings where an mcon fits inside the pin and its met1 landing clears every met1 OBS and every met1 shape of another net by the met1 spacing
     - ``hit_points:PIN`` for each signal pin, ``least_hit_points``, ``signal_pins``
     - ``hit_points_min``: 2
   * - ``wells.taps``
     - in every placement of the cell in the manifest's rows, every point of its diffusion lies within the tap reach of a tap of its own well
     - ``placements``, ``largest_distance_um``
     - ``tap_reach_um_max``: 15 um
   * - ``abutment.continuity``
     - for every ordered pair of cells, a cell with itself included, joined side by side in an N row (each in N or FN) and in a flipped row (each in S or FS), the met1 rails, the nwell and nsdm with psdm together fill the row's bands across the join
     - ``joins``, ``failing_joins``, ``worst_mismatch_um2``, and ``unjudged_joins`` where a cell's GDS gives no edges
     - 0 um2 differing from the bands

Tracks are x = 0.23 + 0.46 k and y = 0.17 + 0.34 j.
A crossing counts for ``grid.pins`` only when the whole cut square centred on it lies inside the pin's shapes on one layer, so a pin 0.17 um wide counts only when it is centred on its track.
For example, pin A of lr_sc__inv_1 (0.145 to 0.325 by 0.765 to 1.275 um) holds the crossings (0.23, 0.85) and (0.23, 1.19), and the same pin moved right by half a track holds none.
A pin's shapes merge where they touch or overlap, on one layer or stacked on two, so li1 pads under a met1 run of the same pin make one shape, which a router reaches through either layer.
A second shape of the pin that touches none of the others must hold a crossing of its own.

``pins.access`` asks more of a crossing, namely that a router can land on it.
The cut is the first cut layer above li1 in the technology LEF, the 0.17 um mcon, and it must lie inside the pin's li1.
Its met1 landing is the mcon grown by its ENCLOSURE ABOVE, 0.03 um on two opposite sides and 0.06 um on the other two, so 0.29 by 0.23 um, tried in both turns.
The landing must keep the met1 spacing (0.14 um, the first entry of met1's SPACINGTABLE) from every met1 OBS and every met1 shape of another pin, VPWR and VGND included.
The pin's own met1 is no obstacle.
The mcon itself must keep the li1 spacing (0.17 um) from li1 OBS and other pins' li1, which a clean cell always does.
Gaps between rectangles are Euclidean, and a gap equal to the spacing clears.
Shapes of the pin on met1 give no hit points, because the template puts pins on li1, so a pin drawn on met1 alone has none.
The reason names every pin that falls short, the furthest short first, for example ``pin A has 1 hit point, 1 short of 2``, and the places give each crossing that was refused with its gap.

``wells.edges`` compares areas, so a notch, an edge 5 nm off its y and a band short of full width all show as a mismatch, and the places in the verdict give the first rectangles that differ.
An nwell bottom edge 5 nm high in lr_sc__inv_1 is (1.38 + 2 x 0.19) x 0.005 = 0.0088 um2, which a cargo test checks.

``abutment.continuity`` judges 8 joins for each ordered pair, so our nine cells make 81 pairs and 648 joins.
At each join we take the union of both cells' shapes in a strip across the join line and compare it with the row's bands.
These are the rails, 0.48 um wide on y = 0 and y = 2.38 um, the nwell band and the union of the nsdm and psdm bands, all mirrored in y for the flipped row.
Each cell's side of the strip takes the bands of its own class (``wells`` in the manifest), so the kit's tap, whose implants stop 0.04 um short of the logic split on either side by its own plan, meets a logic cell without fault.
Only the union of nsdm and psdm is judged, so our tap's reversed implants meet a logic cell's without fault too.
The strip reaches one grid step past the farthest shape of either cell across the join, which is 0.005 um for the rails and implants and 0.195 um for the nwell.
A strip of one step alone would miss a gap or step in a cell's nwell just past the neighbour's 0.19 um overhang.
A cell's verdict covers every join it takes part in, on either side.
The reason counts the failing joins and names the one with the largest mismatch (the first in the manifest's order among equal ones), with x taken from the join line and y from the row's bottom edge.
The same verdict fails a cell whose rails do not run its full width, because a rail broken inside a cell leaves every join whole.
It also fails a cell with a shape past its box where none may be: wells and implants may reach past it on any side, and the rails, their straps, the contacts between them and the well pins past the top and bottom edges within the rail band, and nothing else.
The joins of a pair only bound what two cells meet when each keeps its shapes inside its box, and ``past_box_um2`` measures what does not.
A cell whose GDS cannot be read or has no box fails, and so does every other cell, naming it, because their pairs with it cannot be judged.
For example, a ground rail of lr_sc__inv_1 that stops 5 nm short of the right edge fails 14 of the 32 joins of a library of the inverter and the tap, and where two short ends face each other they leave 0.01 x 0.48 = 0.0048 um2 uncovered.

A LEF value of the cell that is not a whole number of nanometres (0.1445 um, say, under ``DATABASE MICRONS 2000``) fails ``grid.vertices`` with its line, although the reader holds it as 145 nm, which lies on the grid.

The GDS shape checks read boundaries and paths of a flat cell.
A cell that places other structures (SREF or AREF, turned by 0 or 180 degrees and mirrored or not) is flattened when its GDS is read, and the texts of the structures it places are left out, because they name those structures' nets.
A path becomes one rectangle for each segment, run on by half its width at each bend, and a path with round ends, an odd width or a diagonal segment fails the checks that read its layer.
A BOX on a layer that a check reads fails it, rather than passing what it did not read.

``wells.taps`` judges cells where they stand in rows, so it reads the placed rows as well as each cell's GDS.
Diffusion (diff, 65/20) inside nwell is pdiff and needs an ntap (tap, 65/44, inside nwell) in the same connected nwell, and diffusion outside nwell needs a ptap, any ptap, because the p substrate is one well.
The nwell regions are built from the nwell of every placed cell, so a row's cells share one nwell through their 0.19 um overhangs, and rows N and FS share theirs across the VPWR rail, while rows that meet at VGND do not.
The distance is Euclidean, from a point of the diffusion to the nearest point of a tap shape.
Its largest value over a diffusion rectangle may lie inside it, halfway between two taps, so we search each rectangle by branch and bound rather than sampling corners.
A piece of the rectangle is bounded above by the least, over the taps, of its farthest corner from that tap, and split in two while that bound can still beat the largest distance found.
The search stops when the result against the reach is decided and the figure is known to 0.01 nm.
A distance of exactly 15 um passes and 15.005 um fails.
After 100000 splits without a decision the cell fails with both bounds. That can happen where the maximum lies at the reach itself, between two taps, and no split lands on it.

Each cell's verdict is the worst over all its placements in all the files, with the worst point as its place in the row's coordinates.
A failure counts the cell's placements beyond reach and names the worst, for example ``1 of 2 placements beyond reach, worst u_stinvhg in tests/cases/tap_reach.rows: diffusion at (32.335, 1.25) um lies 15.005 um from the nearest tap of its well, 0.005 um beyond the 15 um reach``.
The figures have three decimals, and more where the excess would show as 0.000.
A cell without diffusion (fill, tap) passes with its placements counted, even where no row places it.
A cell with diffusion placed in no row fails, and so does every cell when the manifest names no rows.
A row file that is missing, does not parse or places a cell outside the library fails every verdict, with the file and, where there is one, the line.
A diffusion or tap shape that lies partly inside and partly outside nwell fails the cell that holds it.
The summary notes, for each row file, its placements, the cells it places and its largest distance with the cell and instance.

The DEF reader takes ``UNITS DISTANCE MICRONS`` and the COMPONENTS section, where a statement may span lines and carry other ``+`` parts.
Every component must be PLACED or FIXED in N, FN, S or FS, on the manufacturing grid, and their count must match ``COMPONENTS n``.
A row description is our own short format for test rows, one placement a line, with ``#`` starting a comment:

.. code-block:: text

   # instance     cell              x_um    y_um  orient
   u_tap_middle   lr_sc__tap_1      17.02    0     N
   u_stinvhg      lr_sc__stinvhg_1  19.745   0     N

The coordinates are the lower-left corner of the placed cell box, on the 5 nm grid.
Two checks are sign-off's for our own library, and the kit takes them from its report, as ``lef.gds`` (sign-off's ``lef``) and ``abutment.drc`` (sign-off's ``abutment``).
For a manifest that names no sign-off report, as the kit's library's, the kit makes both itself (see The kit's library below).
A cell's verdict counts the report's items named for the cell (``CELL`` or ``CELL/...``) and the items of the whole library, whose names do not start with ``NAME__`` (the abutment rows).
The results are taken only when the report read the GDS and LEF of every cell of the manifest as they are now, by the sha256 that the report lists for each input, because an abutment row holds every cell.
Where the report is missing, did not read a view or read another version of one, every such verdict is not run, with that reason, as the plan asks for a library without a report.
Under ``--every-check`` (``make check``) those not-run verdicts fail the command, each named on its own line, for example ``lef.gds lr_sc__inv_1: build/signoff/lucidrows/report.json judged another lef/lr_sc__staoi21_1.lef (its sha256 differs); run signoff again``; the cargo tests of ``crates/lucidrows/tests/check_command.rs`` run the command with a missing, a current and a stale report.
A report that cannot be read, a check in error, or a report without the check or without an item for the cell fails.

The kit's library
-----------------

``make qa-kit`` runs the same checks on the kit's sky130_fd_sc_hd, as a library's user would run them on any vendor library.
Its manifest, ``libraries/sky130_fd_sc_hd.toml``, is written by ``tools/kit_manifest.py`` from the kit's LEF and lists every one of its 437 macros, with the GDS, .mag, LEF, CDL and the Liberty of tt_025C_1v80 and ss_100C_1v60 read in place under ``$PDK_ROOT``.
Its template, ``template/sky130_fd_sc_hd.toml``, states the kit's row in numbers and says where each was read: 2.72 um high on the site unithd (0.46 by 2.72 um), met1 rails 0.48 um wide with li1 0.17 um wide under them, pins on li1, the li1 and met1 tracks of the technology LEF, the nwell and implant edges of sky130_fd_sc_hd__inv_1 and of the tap sky130_fd_sc_hd__tapvpwrvgnd_1, and the flow's tap policy.
The kit states no count of hit points, so the template asks for one, the least a router needs.
The template has no ``[budget]``, which only our generators read.

The kit's findings are reported and never gated.
``lucidrows check --report-only`` writes the verdicts and the summary and exits 0 whatever they hold, and fails only where the run could not read what it needs: a view file that cannot be read or parsed, the template or technology LEF, or a DRC report that is missing, unfinished, garbled or made from another placement.
A kit cell that fails a check fails its verdict and nothing else.

Sign-off cannot judge this library, so the manifest names no sign-off report and the kit makes ``lef.gds`` and ``abutment.drc`` itself.

``lef.gds`` compares each macro with its GDS structure.
SIZE must equal the cell box, and the LEF's coordinates are placed with the box's lower-left corner at minus ORIGIN.
Each PIN shape must lie inside the GDS shapes of its layer that carry the pin's net.
A label names the piece of its carrier layer that it sits on, and a net runs on through the cuts between conductors, from poly through licon1, li1, mcon and met1 up to met5, so a met1 pin over an li1 label and two li1 pads joined by poly are on the pin's net.
Diffusion is left out, because one shape of it runs under gates and would join nets that a transistor keeps apart.
A well pin is judged against the well: an nwell pin must lie inside nwell that carries the net, by a label or by an n tap under li1 of the net, and a pwell pin, which the kit does not draw, must lie outside nwell, with the net on the substrate by a pwell label or a p tap.
A poly resistor's body (poly.short, as in the tie cell) parts the nets at its ends.
Every other metal, li1 to met5, must lie under a PIN or OBS shape of its layer.
Every net that the GDS labels on a pin layer must be a PIN of the LEF, and one conductor may carry the labels of one net only.
PIN and OBS shapes must stay inside SIZE as the layout's shapes stay inside the box (``abutment.continuity`` below), so only well pins and the rail and strap layers reach past it, those within the rail band.
Areas are exact, so a pin 5 nm past its piece fails and one that ends on the piece's edge passes.

``abutment.drc`` hands abutted arrays to Magic's and KLayout's DRC.
Every pair of 430 row cells in every flip would make 184900 ordered pairs, far too many arrays for DRC in CI, so the arrays hold a fixed set: each cell beside itself and beside sky130_fd_sc_hd__inv_1, in both orders.
A cell's four joins with itself put each of its edges against each of its edges, the mirrored ones against themselves, so a cell that passes them keeps its shapes at least half of each one-layer spacing from its box on both sides.
Where every cell keeps its shapes inside its box (``abutment.continuity`` checks that), two cells that each pass beside themselves then keep that spacing beside each other.
Rules between two layers, and cells of different edges that never meet in the arrays, stay outside the set.
``lucidrows arrays`` lays each cell and neighbour out as a block of three rows, an N row, its flip above sharing VPWR and an N row above that sharing VGND.
In the N rows, the nine cells X, B, FN X, FN B, X, FN B, FN X, B, X meet every left and right orientation of X and B once in both orders (four joins for a cell beside itself), and the flipped row repeats them in S and FS.
A tap cell starts every run, and a run holds at most 60 sites, as the flow's taps leave them.
Where a run must end, the next starts again with its last cell, so no join is lost, and a join whose two cells are wider together than a run cannot be placed and is left out and named.
An empty row parts one block from the next, so that metal overhanging a cell's box stays in its block.
The placement is a row description, ``build/qa/sky130_fd_sc_hd/arrays.rows``, which ``wells.taps`` also reads, and ``tools/arrays_gds.py`` streams it into ``arrays.gds`` with KLayout.
``tools/drc_magic.tcl`` runs Magic's full rules (``drc(full)``) on a flattened copy and ``tools/drc_klayout.py`` the kit's KLayout deck ``sky130A_mr.drc``, each on one core, and each writes every error box with its rule, the sha256 of the placement it judged and a closing count that only a finished run writes.
The placement names the sha256 of the library's GDS it was laid out for, ``tools/arrays_gds.py`` refuses to stream it from any other GDS, each report names the sha256 of the placement it judged, and the check holds both to the files as they are, so a report of another GDS or another placement is a fault of the run.
The two reports must be one of Magic's full rules and one of the kit's KLayout deck, and a line after a report's closing count is a fault too.
An error is laid on the cells that draw its rule's layer nearest to it, from the rule's name (``m5.2`` in KLayout's deck, ``(met5.2)`` in Magic's).
Metal that overhangs one cell's box then fails that cell, not the one it lies over.
Where the rule's layer is not known, or no cell near the error draws it, the error goes to every cell whose placed box it touches, and a marker outside every box to the nearest box within 3 um.
A marker further than that from every cell is a fault of the run.
The reason gives the tool, the rule, the place in the arrays and the cells beside it, and ``junctions`` and ``junctions_left_out`` count the cell's joins that went to DRC and those that did not fit a run.
A cell of another height than the row is not placed, and its verdict is not run, with that reason.

Findings on the kit's library
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The counts below are from ``make qa-kit`` of bac2f51 on two cores (``taskset -c 6,7``), which took 274 s by the times of its files: 4 s to lay out and stream the arrays, then Magic's and KLayout's DRC side by side, which took 131 s and 256 s, and 12 s for the check itself.
The CI run of 34dd614, whose checks also hold shapes to the cell box, gave the same counts.
They are findings against our template, which states the kit's row as its inverter and tap draw it, and many of them are the kit's design rather than its faults, as the notes under the table say.

.. list-table::
   :header-rows: 1

   * - Check
     - Pass
     - Fail
     - Not run
   * - ``views``
     - 437
     - 0
     - 0
   * - ``grid.vertices``
     - 428
     - 9
     - 0
   * - ``grid.width``
     - 430
     - 7
     - 0
   * - ``grid.pins``
     - 340
     - 97
     - 0
   * - ``wells.edges``
     - 294
     - 143
     - 0
   * - ``pins.access``
     - 311
     - 126
     - 0
   * - ``wells.taps``
     - 430
     - 7
     - 0
   * - ``abutment.continuity``
     - 0
     - 437
     - 0
   * - ``lef.gds``
     - 428
     - 9
     - 0
   * - ``abutment.drc``
     - 426
     - 4
     - 7

``grid.vertices`` fails nine cells on labels and pwell.pin shapes 2 nm off the grid, for example the VNB text of sky130_fd_sc_hd__a222oi_1 at (1.975, 0.123) um and the pwell.pin corner of sky130_fd_sc_hd__a2111oi_1 at (1.975, -0.067) um, and the VPWR label at (3.6, 2.598) um in the double-height lpflow cells.

``grid.width`` and ``lef.gds`` fail the seven double-height lpflow cells (sky130_fd_sc_hd__lpflow_lsbuf_lh_isowell_4 and the ``_tap`` level shifters).
Their LEF SIZE and areaid.sc are 5.44 um high, but their boundary layer (236/0) is one row high, for example (0, 0) to (6.44, 2.72) um in sky130_fd_sc_hd__lpflow_lsbuf_lh_hl_isowell_tap_1, so the GDS contradicts itself.
A two-row cell does not fit a one-row template, so these cells are not joined in ``abutment.continuity`` and not placed in the arrays, and ``wells.taps`` fails them as placed in no row.

``grid.pins`` and ``pins.access`` fail the cells with a pin shape that holds no track crossing where a whole 0.17 um mcon fits, for example pin A1_N of sky130_fd_sc_hd__a2bb2o_2, (1.345, 0.995) to (1.675, 1.615) um, whose nearest track at x = 1.61 um would put the mcon 0.02 um past the pin.
The kit draws many pins off the li1 tracks, and OpenROAD reaches them at points off the tracks, so these are findings of our template's rule (pins on tracks, as our row asks), not faults a router meets.

``wells.edges`` compares each cell with the inverter's bands.
Of the 143 cells that differ, 122 differ in psdm, for example sky130_fd_sc_hd__a2bb2o_1, whose psdm starts at 1.865 um rather than 1.355 um between x = 2.43 and 3.68 um, 20 in nwell and 1 in nsdm.
The kit cuts its implants to each cell's devices, so these are its design.

``abutment.continuity`` passes no cell, because 21 cells leave part of the implant band uncovered at both edges and every cell is joined with them.
They are sky130_fd_sc_hd__conb_1, the decaps, buf_1, clkbuf_1, seven small logic cells and six lpflow kapwr cells; sky130_fd_sc_hd__lpflow_decapkapwr_3, for example, has no psdm from y = 1.355 to 1.485 um at its edges.
These 21 fail every join (for the kapwr cells the worst is beside sky130_fd_sc_hd__probec_p_8, whose met1 reaches 0.325 um past its box).
Sixty more leave the band at one edge and fail the joins at that edge, for example sky130_fd_sc_hd__a2bb2o_1, whose psdm starts at 1.865 um rather than 1.355 um up to its right edge, and the other 349 cells fail between 816 and 936 of their 6872 joins, most of them beside these cells.
The DRC of the arrays finds no implant or met1 error at any join, so these are departures from our template's bands, not faults of abutment.

``lef.gds`` fails, besides the double-height cells, the two probe cells.
sky130_fd_sc_hd__probe_p_8 draws one met5 rectangle, (1.25, 0.56) to (4.27, 2.16) um, with its resistor body (met5.short) from y = 1.945 to 1.95 um, and its LEF gives PIN X two met5 ports, 0.56 to 1.945 and 1.95 to 2.16 um, so the 5 nm strip between them, 3.02 x 0.005 = 0.0151 um2, is under no PIN or OBS.
That figure was read by hand from the LEF text and from KLayout's merge of 72/20 and 72/15, and agrees with the check's.
sky130_fd_sc_hd__probec_p_8 leaves 0.26 um2 of met5 out, first at (4.36, -0.455) to (4.56, -0.355) um.

``abutment.drc`` fails four cells, and both tools find both faults.
sky130_fd_sc_hd__tapvgnd_1 and sky130_fd_sc_hd__tapvgnd2_1 hold a met1 island of 0.29 by 0.23 um (0.067 um2, under met1.6's 0.083 um2), which both decks find in every instance and in the cell alone.
sky130_fd_sc_hd__probe_p_8 and sky130_fd_sc_hd__probec_p_8 cannot abut themselves: their met4 and met5 reach past their boxes (probec_p_8's met5 up to 1.26 um), so two of them in flipped rows break met4.2, met5.2 and the via4 rules, for example Magic's met5.2 at (1.71, 8346.64) to (1.83, 8346.82) um of the arrays.
Magic reported 1110 error boxes and KLayout 273 markers, and every one of the 1383 was laid on one of these four cells and on no other.
No LU.2 or LU.3 error appears, so the runs of at most 60 sites between taps hold the latch-up reach, which ``wells.taps`` confirms on the same placement: no diffusion is more than 13.945 um from a tap of its well (sky130_fd_sc_hd__a311oi_2).

``make bench-qa`` at bac2f51 (``taskset -c 6``, release build) took 8.953 s for the whole check of the kit's library, the mean of three, against 0.0437 s for KLayout reading the kit's GDS, the mean of 20, so the check took 205 times as long, against a target of 3.
KLayout's read time moves between 0.044 and 0.076 s from run to run on this machine.
With a copy of the manifest that gives ``wells.taps`` no rows, the same command took 3.423 s, so tap reach over the arrays' 27087 placements is most of the time.
The rest is reading two Liberty files of 12 MB, 437 .mag files, the LEF and the CDL, which KLayout's read of one GDS does not do.
The target is not met, and ``signoff/pending`` holds it open.

Open failures
-------------

A failure that the project knows of and cannot mend in the change that finds it stays on ``signoff/pending``, as the unmet items of sign-off do.
A failing verdict of one of our own checks is held open when a row's reason holds ``CHECK CELL: REASON`` word for word, with the verdict's whole reason, as a clause of its own that ends the row or is followed by a semicolon or a full stop.
The summary then prints it as ``OPEN ... (pending row KEY)`` and counts it apart, and it does not fail the command.
Because the words must match, a failure that grows (a pin that loses another hit point, a second join or placement that fails) is no longer held and fails, and so is one that shrinks while the row still names more, such as a second short pin.
A row that names ``CHECK CELL:`` of one of our checks where no failure in those words stands is a problem of the run and fails it, so the row must be narrowed or dropped as soon as the cell is mended.
The project may only narrow its pending rows, so such a failure is held by narrowing an existing row to its words.

Verdicts
--------

``verdicts.json`` is a list of one object per cell and check.

.. list-table::
   :header-rows: 1

   * - Field
     - Meaning
   * - ``library``, ``cell``, ``check``
     - what was judged
   * - ``status``
     - ``pass``, ``fail`` or ``not_run``
   * - ``reason``
     - the first failure, or why the check did not run
   * - ``measured``
     - figures by name, in um, um2 or counts
   * - ``limit``
     - the bounds by name; a ``_max`` or ``_min`` suffix names the measured figure it bounds, other keys are the template's values the check used
   * - ``places``
     - up to five findings, each with the view and file, the layer or record, ``box_um`` (x0, y0, x1, y1 in the cell's coordinates; a point repeats its x and y) and what was found there
   * - ``readers``
     - the reader of each view the check read: gds21 or lef21, or ``own`` with the crate's refusal, and for a sign-off result the report
   * - ``source``
     - ``lucidrows``, or ``signoff`` for a result taken from the report
   * - ``pending``
     - the key of the pending row that holds the failure open, or null

A missing or unreadable view, a GDS layer outside the kit's table, a LEF layer outside the technology LEF and a template without a key fail every check that needs them, with the file, the layer or the key in the reason.
For example, a template without ``row.site_width_um`` fails all four grid and wells checks with ``template ...: key row.site_width_um is missing``.

Our library
-----------

In the CI run of 5bc8659 (``.ci/run`` on a fresh clone, two cores), ``make qa`` ran with ``--every-check`` after ``signoff run`` and printed the summary below.
The technology LEF line is wrapped here: the kit's ``sky130_fd_sc_hd__nom.tlef`` went to our own reader, because lef21 refuses ``MANUFACTURINGGRID`` on its line 29, and ``lef/lr_site.lef`` to lef21.

.. code-block:: text

   lucidrows check of lr_sc (libraries/lr_sc.toml), 9 cells
   template: template/lr_sc.toml
   technology LEF: /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef: own reader
     (lef21 refused line 29, `MANUFACTURINGGRID 0.005 ;`: it does not support MANUFACTURINGGRID); lef/lr_site.lef: lef21
   sign-off report: build/signoff/lucidrows/report.json, verdict OPEN

   check                     pass  fail  open  source
   views                        9     0     0  lucidrows
   grid.vertices                9     0     0  lucidrows
   grid.width                   9     0     0  lucidrows
   grid.pins                    9     0     0  lucidrows
   wells.edges                  9     0     0  lucidrows
   pins.access                  9     0     0  lucidrows
   wells.taps                   9     0     0  lucidrows
   abutment.continuity          9     0     0  lucidrows
   lef.gds                      9     0     0  taken from signoff run
   abutment.drc                 9     0     0  taken from signoff run

   Notes
   wells.taps: build/block/decoder.def: 139 placements of 9 cells, largest distance 7.286 um (lr_sc__staoi21_1 u_y_2)
   wells.taps: tests/cases/tap_reach.rows: 11 placements of 9 cells, largest distance 8.434 um (lr_sc__staoi21_1 u_staoi21)
   abutment.continuity: 9 cells, 81 ordered pairs in N, FN, S and FS, 648 joins, 0 fail; 9 cells pass, 0 fail

   lr_sc: 90 verdicts, 90 pass, 0 fail, 0 open, 0 not run

Every cell passes every check, no verdict was left not run, and sign-off's LEF and abutment results were taken for all nine.
In the decoder's rows no diffusion lies more than 7.286 um from a tap of its well, about half of the 15 um reach, and all 648 joins of the library's 81 ordered pairs are continuous.
The hit points of each signal pin in ``verdicts.json`` of that run are these (tap and fill cells have no signal pin).

.. list-table::
   :header-rows: 1

   * - Cell
     - Hit points
   * - lr_sc__inv_1
     - A 2, Y 4
   * - lr_sc__stinv_1
     - A 2, Y 2
   * - lr_sc__stinvhg_1
     - A 2, Y 2
   * - lr_sc__staoi21_1
     - A1 2, A2 2, B 2, Y 3

lr_sc__staoi21_1 was redrawn to reach these counts, and ``doc/datasheet.rst`` gives each of its hit points.
As first drawn it had A1 1, A2 0, B 2 and Y 1.
A2 was drawn on met1 alone.
A1 and Y each had a second crossing on y = 0.85 um, at (3.45, 0.85) and (4.83, 0.85), where the mcon fits, but a met1 landing there lay 0.125 um from the met1 OBS of node X (y 0.38 to 0.61 um), inside the 0.14 um spacing.
Moving the X run down could not help, by arithmetic: between 0.14 um above the VGND rail (y = 0.38 um) and 0.14 um below the landing (y = 0.595 um) there is 0.215 um, less than the 0.23 um of met1 that an mcon needs.
The redraw uses that 0.215 um for the run between its mcons and keeps 0.23 um only around them, joins A1 on li1 under the Y run instead of on met1 and reaches its first pad down to the crossing at y = 0.51 um, gives A2 a pad on the band, and widens Y's drain at c0 over the track at x = 0.69 um.
Of the crossings refused now, (3.45, 0.85) lies 0.131 um from the X run's pad at c5 and (4.83, 0.85) 0.125 um from its pad at c7, and those on y = 1.19 um under the Y run are refused to every pin but Y.
The cargo test ``aoi21_pins_each_hold_two_hit_points_or_more`` draws the cell from its generator and holds these counts.
The decoder block routes with the redrawn cell, and sign-off finds the routed GDS clean in DRC and LVS.

The first version of ``grid.pins`` merged a pin's shapes on each layer alone, and it failed lr_sc__staoi21_1.
Its A1 pin had two li1 pads on the poly-contact band (0.845 to 1.015 um), too low for an mcon at y = 0.85 and too narrow for one at 1.19.
Its Y pin had the drain column at x 0.705 to 0.875, the pfet drain at 3.085 to 3.415 and the met1 run at y 1.185 to 1.445, all between tracks.
The A1 pads were then lengthened down to 0.765 um, so each held the crossing below the band.
We then tried Y with the c7 pad alone as its pin and the rest as OBS.
In the CI run of that change (0fbf773), the detailed router of the decoder block stopped with ``No access point for u_p_hi_0/Y (lr_sc__staoi21_1)`` (DRT-0073), and the same for u_p_hi_1.
The pad lies under the met1 run, which had become an obstruction, and we did not take the router's reasons further apart.
So Y keeps its run and drains in the pin, and ``grid.pins`` merges a pin's stacked shapes across layers.

Faults
------

Each fault damages a built copy of the project in ``signoff run``, and ``make qa`` must print the failing line.
The grid and wells faults use a script in ``tests/faults/`` that edits the GDS records in plain Python, and a cargo test in ``crates/checks/tests/library.rs`` draws the same cell just inside the limit and must pass.
The pin fault is a patch of the committed LEF, and its twin is an OBS exactly at the met1 spacing in a cargo test.
The tap fault is a patch of the test row, and its twin is a second row in ``tests/cases``, judged by ``crates/checks/tests/taps.rs``.
A third LEF fault, ``lef_pin_shift``, moves input A of lr_sc__inv_1 one track (0.46 um) in its committed LEF, and sign-off's own LEF check must fail the cell.

.. list-table::
   :header-rows: 1

   * - Fault
     - Damage
     - Line printed
     - Twin that passes
   * - ``vertex_off_grid``
     - one vertex of the first li1 shape of lr_sc__inv_1 moved right by 1 nm
     - ``FAIL grid.vertices lr_sc__inv_1: vertex (1.3810, -0.0850) um on li1 (67/20) ... is 0.001 um off the 0.005 um grid``
     - the vertex moved by 5 nm
   * - ``width_short``
     - lr_sc__inv_1's prBoundary and areaid.sc and its LEF SIZE 0.005 um narrower
     - ``FAIL grid.width lr_sc__inv_1: GDS width 1.375 um is 0.005 um short of 3 sites of 0.46 um``
     - the cell a site wider (1.84 um, 4 sites)
   * - ``nwell_notch``
     - a notch 0.2 um wide and 0.17 um deep in the bottom edge of lr_sc__inv_1's nwell
     - ``FAIL wells.edges lr_sc__inv_1: nwell differs from the template's logic band by 0.034 um2, ...``
     - the nwell drawn as two rectangles that abut at x = 0.6 um
   * - ``pin_under_obs``
     - a met1 OBS from (0, 0.62) to (0.6, 1.42) um over input A of lr_sc__inv_1 in ``lef/lr_sc__inv_1.lef``
     - ``FAIL pins.access lr_sc__inv_1: pin A has 0 hit points, 2 short of 2``
     - an OBS from y = 1.445 um, 0.14 um above the landing at (0.23, 1.19), which keeps both hit points
   * - ``tap_removed``
     - u_tap_right taken out of ``tests/cases/tap_reach.rows``
     - ``FAIL wells.taps lr_sc__stinvhg_1: 1 of 2 placements beyond reach, worst u_stinvhg in tests/cases/tap_reach.rows: diffusion at (32.335, 1.25) um lies 15.005 um ...``
     - ``tests/cases/tap_reach_twin.rows``, without the tap and with u_stinvhg 0.01 um nearer (14.995 um)

A vertex moved on its own makes the shape non-Manhattan, so the vertex fault fails ``views`` as well, and the narrow cell fails ``wells.edges`` too because its nwell still overhangs the old edge.

The tap test row places every cell of the library in one N row with three taps, and u_tap_right is the one the fault removes.
Without it, the far end of u_stinvhg's pdiff (x = 19.745 + 12.59 = 32.335 um, y = 1.25 um) lies 15 um in x and 0.4 um in y from the corner of u_tap_middle's ntap (17.335, 1.65), which makes sqrt(15^2 + 0.4^2) = 15.0053 um.
The ndiff's far corner lies only 0.08 um below the ptap, at 15.0002 um, so the pdiff sets the figure.
Because the pdiff of every logic cell starts 0.4 um below the ntap of its row, no placement on the 5 nm grid puts a cell exactly at 15 um.
The twin therefore moves u_stinvhg by 0.01 um, to 14.9953 um, and a cargo test checks that a move of 0.005 um still fails, at 15.0003 um.
Exactly 15 um is checked on shapes level with their tap and on the corner of a 9 by 12 um right triangle.
On the site grid the distance moves in 0.46 um steps, so the row leaves the site grid from u_fill_4 on, and the 0.21 um gaps either side of the fill keep one nwell through the overhangs.

Limits of the checks
--------------------

- LEF coordinates are read to the nearest nanometre, so a LEF vertex off the grid by less than 0.5 nm is not seen.
- ``views`` finds ``.subckt NAME`` by a text scan of the CDL lines. In a Liberty file it reads tokens, leaving out ``/* */`` and ``//`` comments and quoted strings, and finds the group ``cell (NAME) {`` directly inside the library group; it does not parse the rest of the Liberty.
- ``wells.edges`` reads the GDS only. The .mag holds the same bands through its mask hints, which the Magic round trip compares with the GDS.
- ``grid.pins`` takes pin shapes relative to the cell's origin and does not apply a LEF ORIGIN other than 0 0.
- ``wells.taps`` places the GDS shapes of a cell by its box, and reads neither the ROW statements of a DEF nor its sites, so a placement off the rows is judged where it stands.
- ``grid.pins`` merges stacked shapes by their overlap in plan, not by the cuts between them, which is sound within one pin because all its shapes are one net.
- ``grid.pins`` does not hold pins to the template's pin layer, and ``pins.access`` does, by counting hit points on li1 alone.
- ``pins.access`` judges each cell alone. Landings of two abutted cells cannot come within the met1 spacing, because crossings are 0.46 um apart and a landing is at most 0.29 um wide.
- ``wells.taps`` and ``abutment.continuity`` name the worst placement or join in their reason and count the others, so a pending row that holds one of them holds its count too.
- ``abutment.continuity`` judges nsdm and psdm as one band, so where they meet at a join is left to sign-off's DRC of the abutted arrays.
- Items of sign-off's report are matched to cells by name, as ``CELL`` or ``CELL/...``.
- A MACRO with SIZE twice is refused, with the lines of both, by our own parser; lef21 would keep the last. The file is refused as a whole, so every check that reads the cell's LEF fails with that reason (``duplicate_size_is_refused_with_both_lines``). Before this, it and a Liberty comment holding ``cell (NAME)`` were listed misses of ``crates/checks/tests/library.rs``; both tests now run and pass (``liberty_comment_is_not_a_cell``).

Mutation tests
--------------

A draw of 40 single-token mutations of ``crates/checks/src`` that compile (seed 20261220), each built and tested alone with ``cargo test -p checks -p lucidrows``, was caught by the tests in 27 cases.
That draw was made outside this repository's history of runs and was not repeated, so 27 of 40 stays its score; it is a score, not a gate.
Two survivors change nothing that the kit reports.
The other eleven each changed what the kit reports while every test passed.
Each now has a test that fails with the mutation in place and passes without it, and each is planted again as one patch of ``tests/mutations/``, which ``make mutants`` runs over the tests of ``geometry``, ``characterise``, ``checks`` and ``lucidrows``.
In the run of ``make mutants`` at 5bc8659 every patch was caught, and the log of each of the eleven names the test below among its failures.
The second library moved lines of ``grid.rs``, ``taps.rs``, ``manifest.rs`` and ``gds_read.rs``, so eight patches were written again against the moved lines with the same change, and ``make mutants`` at 34dd614 caught all 32.

.. list-table::
   :header-rows: 1

   * - Patch
     - What the mutation did
     - The test that catches it
   * - ``grid_vertex_places_six``
     - ``grid.vertices`` listed up to six places
     - ``six_vertices_off_the_grid_list_five_places_and_count_six`` (``crates/checks/tests/library.rs``)
   * - ``grid_raw_rects_box_layer``
     - the shape checks refused a GDS BOX on any layer but the one they read
     - ``box_on_a_layer_that_no_shape_check_reads_leaves_their_verdicts``: a BOX on poly (66/20) leaves ``grid.width``, ``wells.edges``, ``wells.taps`` and ``abutment.continuity`` passing with the same figures
   * - ``grid_pins_reader_key``
     - ``grid.pins`` filed the technology LEF's readers under the reader text instead of ``technology_lef``
     - ``grid_pins_counts_the_inverter_signal_pins_and_names_the_technology_reader``
   * - ``grid_vertex_count_down``
     - ``grid.vertices`` counted each LEF point down
     - ``vertices_of_the_one_site_filler_by_hand``: lr_sc__fill_1 holds 79 GDS, 48 .mag and 14 LEF points, 141 in all, counted by reading each file
   * - ``grid_signal_pins_twice``
     - ``grid.pins`` counted each signal pin twice
     - ``grid_pins_counts_the_inverter_signal_pins_and_names_the_technology_reader``: 2 on lr_sc__inv_1
   * - ``access_least_hit_points_largest``
     - ``least_hit_points`` took the largest pin's count
     - ``least_hit_points_is_the_smaller_of_two_pins``: A 2 and Y 4 on lr_sc__inv_1, in both orders of the pins in the LEF
   * - ``taps_shift_swapped``
     - ``wells.taps`` moved a cell to its box corner with x and y swapped
     - ``cell_whose_box_does_not_start_at_the_origin_is_placed_by_its_box`` (``crates/checks/tests/taps.rs``): the inverter drawn one site to the right keeps 12.2715 um
   * - ``taps_split_cap``
     - the tap search gave up after 100001 splits
     - ``distance_exactly_at_reach_between_two_taps_stops_undecided_at_the_split_cap``: a diffusion whose farthest point lies exactly 15 um from two ptaps fails after exactly 100000 splits, with both bounds in the reason
   * - ``rows_placed_twice``
     - a DEF component with both PLACED and FIXED was taken at its last place
     - ``def_faults_name_their_line`` (``crates/checks/src/rows.rs``): ``component a is placed twice`` on its line
   * - ``manifest_signoff_report_key``
     - the manifest's ``signoff_report`` was read as the key's name
     - ``signoff_report_reads_back_its_value`` (``crates/checks/src/manifest.rs``), with an unset ``$NOKIT_REPORTS`` named in the error
   * - ``mag_read_blank_line``
     - a blank line of a .mag was not passed over, and the reader panicked
     - ``blank_lines_are_passed_over`` (``crates/checks/src/mag_read.rs``)

Messages
--------

Three messages were reworded so that a new user reads a sentence rather than a data structure:

- The technology LEF line gives lef21's refusal with its line and statement, ``own reader (lef21 refused line 29, `MANUFACTURINGGRID 0.005 ;`: it does not support MANUFACTURINGGRID)``. lef21 keeps the line and token of a parse error in a structure with private fields and shows it only in its Debug form, so ``refusal_sentence`` in ``crates/geometry/src/lef_read.rs`` reads them from that form, and gives the Debug form unchanged where it does not hold them. The cargo tests ``kit_technology_lef_reads_through_our_parser``, ``refusal_of_a_garbled_number_gives_its_line_and_statement`` and ``refusal_of_an_empty_file_names_its_end`` hold the wording.
- A ``grid.width`` reason says ``1 site`` for one, and ``lucidrows read`` counts ``1 site``, ``1 macro`` and ``1 structure`` the same way.
- The continuity note counts what the verdicts count. A join beside a cell whose GDS gives no edges fails the verdicts of both its cells, so the note counts it as failing, names the cell and its cause, and ends with the cells that pass and fail, for example ``2 cells, 4 ordered pairs in N, FN, S and FS, 32 joins, 24 fail: 0 differ from the row's band, and 24 cannot be judged because lr_sc__inv_1 has no edges to join (lr_sc__inv_1: GDS file ...: cannot read ...); 0 cells pass, 2 fail`` (``missing_gds_fails_its_cell_and_every_pair_with_it``).
