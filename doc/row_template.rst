Row template
============

The lr_sc row is 2.38 um high, seven met1 pitches of 0.34 um, on a 0.46 um site of its own (``lr_site``).
Every number below is stated once, in ``template/lr_sc.toml``, and the generators read it from there.
The figures in this page are those of the cells that ``lucidrows draw`` writes from this tree.

Rails and tracks
----------------

VGND runs along y = 0 and VPWR along y = 2.38, each as a 0.48 um met1 rail over a 0.17 um li1 strap, full cell width.
One mcon per site ties the strap to the rail, on the vertical track of that site.
Pins are drawn on li1. Vertical tracks lie at x = 0.23 + 0.46 k and horizontal tracks at y = 0.17 + 0.34 j.

Vertical budget of a logic cell
-------------------------------

.. list-table::
   :header-rows: 1

   * - y (um)
     - Layer
     - Set by
   * - 0.235 to 0.655
     - nfet diffusion, one finger of W = 0.42
     - gate poly ends 0.105 from the edge, so mirrored rows keep poly.2
   * - 0.845 to 1.015
     - poly contacts, with their poly head 0.08 past the contact above and below
     - licon.14 to the nfet diffusion, licon.8a
   * - 1.03
     - nwell edge (the well overhangs each side by 0.19 so that a lone tap meets nwell.1)
     - diff/tap.9 from the nfet diffusion
   * - 1.125
     - nsdm to psdm boundary
     - licon.9 from the poly contacts, psdm enclosure of the pfet diffusion
   * - 1.25 to 1.80
     - pfet diffusion, one finger of W = 0.55
     - Magic's 0.235 um from pfet diffusion to a poly contact

In lr_sc__inv_1 the input pin spans the horizontal tracks at y = 0.85 and 1.19, so the pfet contacts start at y = 1.445, one li1 space above it.

Tap cell
--------

lr_sc__tap_1 holds a p tap to VGND in the lower half and an n tap to VPWR in the upper half, each 0.17 by 0.415 um (psd.10b and nsd.10b ask for 0.07011 um2).
Its implants are reversed around the ties but match the logic cells along the top and bottom edges, where mirrored rows meet.

.. list-table::
   :header-rows: 1

   * - Class
     - nsdm (um)
     - psdm (um)
   * - logic
     - -0.19 to 1.125
     - 1.125 to 2.57
   * - tap
     - -0.19 to 0.19 and 1.505 to 2.19
     - 0.19 to 1.505 and 2.19 to 2.57

The tap's middle edge sits at 1.505, 0.38 above the logic split.
A tap's upper nsdm then keeps nsdm.2 (0.38) to the nsdm of a logic neighbour, whose corner it would otherwise meet diagonally.
Its lower psdm overlaps the neighbour's psdm from 1.125 up, so the two merge instead of leaving a gap.

Taps go in every 32 sites (14.72 um) of every row, so a cell of up to 31 sites fits between two taps and no point of a row is more than 7.4 um from one, against the 15 um reach.
Note that OpenROAD's ``tapcell -distance 14.72`` does not give that policy. It lays taps in a checkerboard, so an odd row can run 29.44 um before its first tap, and the worst point is then 14.73 um from a tap contact in the rows above and below, only 0.185 um inside Magic's latch-up reach (LU.2, LU.3).
The block must place a tap within every 32 sites of each row.
