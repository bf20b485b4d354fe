Geometry core
=============

The geometry core (``crates/geometry``) holds every shape of the kit in integer nanometres on the kit's layers, and reads and writes the views that the tools around us use.
It writes GDS through gds21, LEF abstracts and Magic layouts of its own, and it reads GDS and LEF back, ours and the kit's alike.

Readers
-------

A GDS file goes to gds21 first and a LEF file to lef21.
Where the crate refuses a file, our own parser reads it, and the result records the reader that was used together with the crate's refusal.
Both paths give the same model, in nanometres for LEF and database units for GDS.
A file that neither reader takes is an error with the file, the line (LEF) or byte offset (GDS) and the cause, followed by the crate's refusal.
For example, ``tests/cases/read_garbled_number.lef`` fails at line 13, where a RECT is given ``0.7x5``, and a stream cut inside a record fails with ``byte OFFSET: XY record declares LENGTH bytes, only 10 are left``.
A GDS boundary must hold at least four points and close on its first, which gds21 does not check, so a boundary that breaks this fails with its structure and byte offset whichever parser read it.
A LEF value that is not a whole number of nanometres (0.6055 um under ``DATABASE MICRONS 2000``) is held rounded, so the reader keeps it by line as written, ``lucidrows read`` prints it, and grid.vertices fails the cell that holds it.
The rule has one casualty among the kit's files: ``sky130_fd_io.gds`` is refused at byte 11540616, where a boundary of sky130_fd_io__overlay_vddio_lvc ends at (50771, 62090) and not at its first point (50780, 62090).
The cell library ``sky130_fd_sc_hd.gds``, ``sky130_fd_pr.gds``, the SRAM views and every LEF of the kit read as before.
A GDS whose database unit is finer than 1 nm is held exactly in database units, and ``lucidrows read`` names each coordinate that is not a whole number of nanometres with its byte offset.

``make read`` prints the reader used for each of the kit's views and ours:

.. list-table::
   :header-rows: 1

   * - File
     - Reader
     - Holds
   * - ``sky130_fd_sc_hd__nom.tlef``
     - our own (lef21 refuses ``MANUFACTURINGGRID`` on line 29)
     - 14 layers, 2 sites
   * - ``sky130_fd_sc_hd.lef``
     - lef21
     - 437 macros
   * - ``sky130_fd_sc_hd.gds``
     - gds21
     - 446 structures
   * - ``lef/*.lef`` and ``build/gds/*.gds`` of lr_sc
     - lef21 and gds21
     - one macro or structure each, and the site

Because the crates take the kit's cell views, our own parsers run on them only in ``make bench-read``, which reads both files with our parsers alone as well and fails unless they give the very libraries that gds21 and lef21 give.
The cargo tests read the three kit files once each, read every committed ``lef/*.lef`` back against the abstract that ``lucidrows draw`` writes (size, site, pins and obstructions), and read every drawn cell back from its GDS.

Read times
~~~~~~~~~~

``make bench-read`` reads the kit's GDS and cell LEF 20 times with each reader, and KLayout reads the same GDS 20 times in the same run.
Two runs of the release build at 7b97aa2, on two otherwise idle cores, gave these mean times of one read:

.. list-table::
   :header-rows: 1

   * - Read
     - First run (s)
     - Second run (s)
   * - GDS, gds21
     - 0.070
     - 0.081
   * - GDS, our own parser
     - 0.028
     - 0.046
   * - LEF, lef21
     - 0.057
     - 0.074
   * - LEF, our own parser
     - 0.024
     - 0.040
   * - GDS, KLayout
     - 0.069
     - 0.051

Our GDS read through gds21 took 1.01 and 1.57 times as long as KLayout's, and our own GDS parser 0.41 and 0.89 times.
The spread between the two runs is the machine's, so the figures only say that all readers take well under a tenth of a second for the kit's 446 cells.

Magic views
-----------

``lucidrows draw`` writes ``build/mag/CELL.mag`` beside the GDS and LEF of every cell, in Magic's units of 5 nm (``magscale 1 2``).
Magic keeps one type per place on each plane, so the writer cuts the drawn layers into the kit's Magic types:

.. list-table::
   :header-rows: 1

   * - Magic type
     - Drawn as
   * - scnmos, scpmos
     - diff and poly, under nsdm or psdm
   * - ndiff, pdiff
     - diff under nsdm or psdm, without poly or licon1
   * - ndiffc, pdiffc
     - licon1 on diff
   * - psubdiff, nsubdiff
     - tap under psdm or nsdm, without licon1
   * - psubdiffcont, nsubdiffcont
     - licon1 on tap
   * - poly, polycont
     - poly off diff, and licon1 on it
   * - locali, viali, metal1
     - li1 and met1 without their contacts, and mcon
   * - nwell, pwell
     - nwell, and the pwell pin under the VNB label

Magic derives nsdm, psdm, npc and areaid.sc itself on output, so the writer gives each as a mask hint (``MASKHINTS_NSDM``, ``MASKHINTS_PSDM``, ``MASKHINTS_NPC``, ``MASKHINTS_STDCELL``) holding the drawn rectangles, and prBoundary as ``FIXED_BBOX``.
Without the npc hint, Magic grows npc only as a 0.37 um square around each poly contact and the rest of the drawn band is lost (the fault ``mag_npc_hint`` of ``signoff/lucidrows.toml`` plants exactly that).
Each pin shape becomes a port label of its carrier type, numbered in pin-name order, with the pin's use and direction and ``abutment`` on the rails.

The writer refuses what Magic cannot hold as drawn, and names the cell and the place: a layer without a Magic type, diff or tap outside both implants, overlapping implants, a contact on a gate or off diff, tap and poly, a contact that li1 or met1 does not cover, a pin shape without exactly one label, and a coordinate off the 5 nm unit.
A licon1 under an mcon is written as both contacts, which Magic stacks.

Round trip
----------

``make roundtrip`` has Magic load each ``.mag`` in batch mode with the kit's ``sky130A.magicrc`` and write GDS, and KLayout XOR that GDS against our own ``build/gds/CELL.gds`` on every layer that holds shapes in either file.
It runs one worker per cell, up to the machine's cores, each in ``build/roundtrip/CELL``, and it is part of ``make check`` before ``signoff run``.
A cell passes only with an empty XOR on every layer.
Otherwise the report gives the layer, the area found only in our GDS and only in Magic's, and the lowest differing box in um, for example ``lr_sc__inv_1: npc (95/20) differs by 0.373700 um2 (0.373700 only in ours, 0.000000 only in Magic's), first box (0.000, 0.745) to (0.055, 1.115) um``.
Magic carries on after a missing cell or an unknown type, so its log is read too, and a missing Magic, Python or KLayout module, a cell that Magic did not read or write, or an unparsed line of the XOR report fails the cell by name.

A ``make roundtrip`` at 7b97aa2 brought every one of the nine cells back with an empty XOR, on 16 layers for the logic cells, 13 for the tap and 11 for the fill cells.
Magic 8.3.629 prints ``Mask-hint property number of values is not divisible by four.  Truncated.`` once for each hint of our cells and of the kit's own ``sky130_fd_sc_hd__tapvpwrvgnd_1``, yet applies the hints in full, as the empty XOR of the implant and npc layers shows.
The cargo tests check the XOR against a hand figure: a 0.2 by 0.3 um li1 box that overlaps the tap's lower strap by 0.075 by 0.085 um must differ by 0.053625 um2.
