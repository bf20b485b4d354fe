Datasheet
=========

The lr_sc cells sit in the 2.38 um row of ``doc/row_template.rst``.
Every transistor is a unit finger at L = 0.25 um, W = 0.42 um for sky130_fd_pr__nfet_01v8 and W = 0.55 um for sky130_fd_pr__pfet_01v8, and a device's strength is its number of fingers.
Ports are the function pins plus VPWR, VGND, VPB and VNB, as in sky130_fd_sc_hd.
Widths and areas below are the ``CELL.area_um2`` figures of the ``signoff run signoff/lucidrows.toml`` of the change that drew these cells (2026-12-19).

Schmitt-trigger inverters
-------------------------

lr_sc__stinv_1 and lr_sc__stinvhg_1 are the classical six-transistor Schmitt trigger, Y = !A with hysteresis.
The pull-down stacks N0 (from VGND) and N1 (to Y) on the internal node X, and the feedback nfet N2, gated by Y, ties X to VPWR.
The pull-up is its mirror image with P0, P1, node Z and P2 to VGND.
While Y is high, N2 holds X up, so A has to rise further before N0 and N1 turn on, and the pull-up does the same on the falling edge.

The two cells take their strength ratios from Table III of "Operation of the Classical CMOS Schmitt Trigger As an Ultra-Low-Voltage Amplifier", as finger counts within each network.
lr_sc__stinv_1 is ST1 of that table, with equal strengths (I1/I0 = I2/I0 = 1).
lr_sc__stinvhg_1 is ST2, the gain-oriented sizing (I1/I0 = 0.1, I2/I0 = 0.5), with 16 fingers in each network.

.. list-table:: Devices (drain, gate, source)
   :header-rows: 1

   * - Device
     - Nets
     - Type
     - W (um)
     - L (um)
     - Fingers in stinv_1
     - Fingers in stinvhg_1
   * - N0
     - X, A, VGND
     - nfet_01v8
     - 0.42
     - 0.25
     - 1
     - 10
   * - N1
     - Y, A, X
     - nfet_01v8
     - 0.42
     - 0.25
     - 1
     - 1
   * - N2
     - VPWR, Y, X
     - nfet_01v8
     - 0.42
     - 0.25
     - 1
     - 5
   * - P0
     - Z, A, VPWR
     - pfet_01v8
     - 0.55
     - 0.25
     - 1
     - 10
   * - P1
     - Y, A, Z
     - pfet_01v8
     - 0.55
     - 0.25
     - 1
     - 1
   * - P2
     - VGND, Y, Z
     - pfet_01v8
     - 0.55
     - 0.25
     - 1
     - 5

.. list-table:: Size
   :header-rows: 1

   * - Cell
     - Sites
     - Size (um)
     - Area (um2)
   * - lr_sc__stinv_1
     - 7
     - 3.22 x 2.38
     - 7.6636
   * - lr_sc__stinvhg_1
     - 28
     - 12.88 x 2.38
     - 30.654

The schematics are ``cells/lr_sc__stinv_1/lr_sc__stinv_1.cdl`` and ``cells/lr_sc__stinvhg_1/lr_sc__stinvhg_1.cdl``.
The first reads:

.. literalinclude:: ../cells/lr_sc__stinv_1/lr_sc__stinv_1.cdl
   :language: none

Layout
~~~~~~

One generator draws both cells (``crates/cells/src/st.rs``).
From left to right, N2 sits in the n row under an empty p row, and P2 in the p row over an empty n row, sharing one column where N2's source meets P2's source.
Each feedback drain goes to the far rail, on an li1 strap across the other row, and that row must leave the column free.
A denser order, with N2 under P0 and P2 over N0, left the P2 gates no place for a contact in the band, so it was not drawn.
All feedback gates join on one poly bar in the contact band, contacted next to the Y column.
Then come Y, N1/P1 and the N0/P0 fingers on shared gates, with the A contact past the last A gate.
In lr_sc__stinvhg_1, N1/P1 is an island of its own, so that the N0/P0 fingers end on a VGND/VPWR column.

X crosses the Y column on a met1 bus at y = 0.38 to 0.61 um, which the LEF shows as OBS.
In lr_sc__stinv_1 the N2 source on X2 has exactly one contact, and the ``feedback_contact`` fault of ``signoff/lucidrows.toml`` removes it.
Z runs in li1 above the p row.
In lr_sc__stinvhg_1 the X and Z pads of the main stack also join on two li1 runs in the middle of the cell.

Each pin holds an mcon at two track crossings away from the met1 bus.

.. list-table:: Pin hit points (x, y in um)
   :header-rows: 1

   * - Cell
     - A
     - Y
   * - lr_sc__stinv_1
     - (2.99, 0.85), (2.99, 1.19)
     - (2.07, 1.19), (2.07, 1.53)
   * - lr_sc__stinvhg_1
     - (12.65, 0.85), (12.65, 1.19)
     - (6.21, 1.19), (6.21, 1.53)

The plan estimated 6 and 21 sites.
The equal-strength cell takes one more site for the free columns of N2 and P2.
The gain-oriented cell takes 28, because its five N2 and five P2 fingers each need their own columns.
Both fit between two taps of the row, which leave room for 31 sites (the cargo test ``every_logic_cell_fits_between_two_taps``).

Pictures of the layouts are drawn by KLayout in batch mode from ``build/gds`` into ``build/doc`` (not committed):

.. code-block:: sh

   make pictures
   # one cell by hand:
   klayout -zz -r tools/cell_picture.py -rd gds=build/gds/lr_sc__stinv_1.gds -rd png=build/doc/lr_sc__stinv_1.png

.. image:: ../build/doc/lr_sc__stinv_1.png
   :alt: layout of lr_sc__stinv_1

.. image:: ../build/doc/lr_sc__stinvhg_1.png
   :alt: layout of lr_sc__stinvhg_1
