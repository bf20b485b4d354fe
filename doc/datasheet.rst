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

Schmitt-trigger AOI21
---------------------

lr_sc__staoi21_1 gives Y = !((A1 & A2) | B) with hysteresis on A1 and A2 and none on B.
Each of A1 and A2 drives a split stack in both networks, as the inverter's A does, so that whichever input switches last meets the feedback.
The pull-down runs Y, A1, u, A2, X, A1, l, A2, VGND, with B alone from Y to VGND, and the feedback nfet NF, gated by Y, ties X to VPWR.
The pull-up runs VPWR, B, W, then A1 parallel A2 to node Z, then A1 parallel A2 to Y, and the feedback pfet PF, gated by Y, ties Z to VGND.
B's pfet sits at the VPWR end (design review, row 10), where the plan's order would draw current from VPWR through Z and PF in three input states.

.. list-table:: Devices (drain, gate, source)
   :header-rows: 1

   * - Device
     - Nets
     - Type
     - Fingers
   * - MN1, MN2
     - Y, A1, u and u, A2, X
     - nfet_01v8
     - 1 each
   * - MN3, MN4
     - X, A1, l and l, A2, VGND
     - nfet_01v8
     - 1 each
   * - MN5
     - Y, B, VGND
     - nfet_01v8
     - 1
   * - MNF
     - VPWR, Y, X
     - nfet_01v8
     - 2
   * - MP5
     - W, B, VPWR
     - pfet_01v8
     - 1
   * - MP1, MP2
     - Z, A1, W and Z, A2, W
     - pfet_01v8
     - 1 each
   * - MP3, MP4
     - Y, A1, Z and Y, A2, Z
     - pfet_01v8
     - 1 each
   * - MPF
     - VGND, Y, Z
     - pfet_01v8
     - 3

The feedback devices are two and three fingers because one finger each leaves A2 short at the low supply.
With one and one, the ramp bench below gives A2 37.7 mV of hysteresis at sf, 0.40 V and 25 C against the 40 mV of the specification (plain ngspice on the schematic).
With two and three it gives 46.7 mV there, and the midpoint stays at 108.3 mV against a floor of 100 mV.
These two are the tightest margins of the cell.

.. list-table:: Size
   :header-rows: 1

   * - Cell
     - Sites
     - Size (um)
     - Area (um2)
   * - lr_sc__staoi21_1
     - 15
     - 6.90 x 2.38
     - 16.422

Layout
~~~~~~

The generator is ``crates/cells/src/staoi21.rs``.
Every A1 and A2 gate, and the B gate, is shared by an nfet and a pfet.
The first island holds, left to right, VGND, B, Y, A1, u, A2, X in the n row, with VPWR, B, W, A1, Z, A2, W above.
The two A2 gates join on a poly bar in the contact band, across the gap between the first and second islands.
The second n island holds VGND, A2, l, A1, X and the two NF fingers, and the p row above it holds Z, A2, Y, A1, Z.
The three PF fingers follow on an island of their own in the p row.
The NF gates stop at the poly bar that carries Y, and the PF gates start there, so that one contact on the bar, above an X contact of NF, drives all five.

X joins on a met1 run just above VGND, and W and Z join on met1 runs just below VPWR.
The Z pads of the first islands also meet on li1 above the p row.
Y joins its three pieces on a met1 run across the middle of the cell, which belongs to the Y pin.
The run is 0.26 um high, so a via1 lands on it with the kit's enclosures.
The pfet drain at c4 meets the run through an mcon on its own contact and a met1 riser, and the drain at c0 and the feedback contact at c7 through mcons at y = 1.3 um.
With the run and the drains as OBS and only the c7 piece as the pin, the detailed router of the decoder block found no access point on Y (DRT-0073), so they stay in the pin.

The inputs are on li1 alone.
The two A1 contacts join on an li1 lane from y = 1.185 to 1.355 um, under the Y run, 0.17 um above the band and 0.215 um below the p pads, and the first A1 pad reaches down into the n row to y = 0.425 um.
A2 is contacted once, on a pad of its own in the band between the islands, which spans the tracks at x = 2.53 and 2.99 um.
B keeps its pad left of its gate.
Between its mcons the X run is 0.215 um high (y 0.38 to 0.595 um) and widens to 0.23 um only around each mcon, so that an mcon landing at y = 0.85 um, which reaches down to 0.735 um, keeps the 0.14 um met1 spacing above it.
The hit points below are those that ``pins.access`` counts, where an mcon fits inside the pin on li1 and its met1 landing clears every OBS and every other net.

.. list-table:: Pin hit points (x, y in um)
   :header-rows: 1

   * - Pin
     - Hit points
     - Crossings refused, and why
   * - A1
     - (1.15, 0.51), (1.15, 0.85)
     - (1.15, 1.19) and (3.45, 1.19) lie under the Y run, and (3.45, 0.85) is 0.131 um from the X run's pad at c5
   * - A2
     - (2.53, 0.85), (2.99, 0.85)
     -
   * - B
     - (0.23, 0.85), (0.23, 1.19)
     -
   * - Y
     - (0.69, 0.85), (0.69, 1.19), (4.83, 1.19)
     - (4.83, 0.85) is 0.125 um from the X run's pad at c7

The first drawing joined A1 on a met1 run across the band and brought A2 up through the p row to a met1 pin below VPWR.
A2 then had no hit point on li1, and A1 and Y had one each, because their crossings on y = 0.85 um put a landing 0.125 um from the X run (``doc/design_review.rst``, row 46).
The redraw kept every device, column and gate, and the routes of W and Z, and moved only A1, A2, the c4 drain of Y and the X run.
The old A1 run lay 0.155 um above the X run and 0.14 um below the Y run over 2.6 um.
In the netlists that ``signoff extract`` writes, the coupling from A1 to X fell from 0.22 to 0.05 fF, from A1 to Y from 0.41 to 0.26 fF and from A2 to Y from 0.17 to 0.04 fF, and the cell's wiring from 9.03 to 8.71 fF.
A1's input capacitance fell from 5.54 to 5.18 fF and its rise delay from 1395 to 1274 ps at tt, 80 ps and 4 fF (``doc/cell_tables.rst``).

The plan estimated 10 sites.
The cell takes 15 because the split stacks need five shared gates on two islands, which part by 0.77 um to leave A2's pad two tracks, and the feedback fingers cannot share columns with each other, NF being n only and PF p only.
It fits between two taps (the cargo test ``every_logic_cell_fits_between_two_taps``).
The ``aoi21_swap`` fault of ``signoff/lucidrows.toml`` swaps the A1 and B labels in the generator, and LVS catches it.
The same patch as ``aoi21_swap_logic`` is caught by the logic check, where the extracted layout no longer does what the cell's Verilog and Liberty functions say.

.. image:: ../build/doc/lr_sc__staoi21_1.png
   :alt: layout of lr_sc__staoi21_1

Static current
~~~~~~~~~~~~~~

``benches/staoi21_static.sp`` sets each of the eight input states at the rails and reads the supply current and the level of Y.
Two rows of ``signoff/lucidrows.toml`` hold the cell to at most 10 nA and to Y within 10 mV of its logic level, at every corner on the extracted netlist.
In the ``signoff run signoff/lucidrows.toml`` of this change the largest current is 0.139 nA, at ss_100C_1v60, and Y is never more than 0.004 mV from its level.
The plan's pull-up order drew 21.7 to 30.1 uA at tt and 1.8 V, so the 10 nA row would catch its return by three orders of magnitude.

Hysteresis and midpoint
~~~~~~~~~~~~~~~~~~~~~~~

The specification binds A1 and A2 at 1.8 V and at 0.40 V, at five process corners and 25 C.
``benches/staoi21_vtc.sp`` measures them ahead of the VTC step, as a design aid that gates nothing.
It ramps the swept input from 0 to VDD and back over 16000 s, in steps of at most 1 s with Gear integration, with the other AND input at VDD and B at VGND.
Each step is much longer than any time constant of the cell, so each point is a DC solution that starts from the point before it, and the latch keeps its state.
An up and down DC sweep would be the usual way, but ``signoff`` runs ngspice in its HSPICE compatibility mode, where every DC point starts from gmin stepping and the state is lost (design review, row 15).
A threshold is the input at which Y crosses VDD/2, hysteresis is the upward threshold minus the downward one, and the midpoint is their mean.

.. code-block:: sh

   signoff sim signoff/lucidrows.toml staoi21_vtc --schematic --at vdd=1.8,0.4 --at temp=25

.. list-table:: Schematic figures in mV from the command above (limits: hysteresis at least 360 at 1.8 V and 40 at 0.40 V, midpoint 450 to 1350 at 1.8 V and 100 to 300 at 0.40 V)
   :header-rows: 1

   * - Corner
     - VDD (V)
     - A1 hysteresis
     - A1 midpoint
     - A2 hysteresis
     - A2 midpoint
   * - tt
     - 1.8
     - 755.4
     - 855.6
     - 733.4
     - 844.6
   * - ss
     - 1.8
     - 738.7
     - 866.9
     - 717.9
     - 856.5
   * - ff
     - 1.8
     - 771.6
     - 845.4
     - 748.7
     - 833.9
   * - sf
     - 1.8
     - 766.9
     - 805.2
     - 741.5
     - 792.5
   * - fs
     - 1.8
     - 743.3
     - 905.6
     - 725.0
     - 896.4
   * - tt
     - 0.40
     - 84.5
     - 190.2
     - 79.2
     - 185.6
   * - ss
     - 0.40
     - 59.9
     - 196.9
     - 52.8
     - 187.6
   * - ff
     - 0.40
     - 98.5
     - 184.7
     - 96.3
     - 182.9
   * - sf
     - 0.40
     - 58.5
     - 115.5
     - 46.7
     - 108.3
   * - fs
     - 0.40
     - 82.5
     - 253.7
     - 84.7
     - 251.2

Every figure meets its limit, and the command gave the same figures to the last digit when it was run again on the redrawn cell.
The same command without ``--schematic`` runs the netlist that ``signoff extract`` writes, with the wiring capacitance of the layout.

.. code-block:: sh

   signoff sim signoff/lucidrows.toml staoi21_vtc --at vdd=1.8,0.4 --at temp=25

.. list-table:: Extracted figures in mV from the command above, on the cell as redrawn for pin access
   :header-rows: 1

   * - Corner
     - VDD (V)
     - A1 hysteresis
     - A1 midpoint
     - A2 hysteresis
     - A2 midpoint
   * - tt
     - 1.8
     - 755.4
     - 855.6
     - 733.4
     - 844.6
   * - ss
     - 1.8
     - 738.7
     - 866.9
     - 718.0
     - 856.5
   * - ff
     - 1.8
     - 771.6
     - 845.4
     - 748.7
     - 833.9
   * - sf
     - 1.8
     - 766.9
     - 805.2
     - 741.6
     - 792.6
   * - fs
     - 1.8
     - 743.4
     - 905.6
     - 724.9
     - 896.4
   * - tt
     - 0.40
     - 84.4
     - 190.2
     - 79.0
     - 185.8
   * - ss
     - 0.40
     - 59.5
     - 196.8
     - 52.2
     - 188.1
   * - ff
     - 0.40
     - 98.5
     - 184.7
     - 96.3
     - 183.0
   * - sf
     - 0.40
     - 58.2
     - 115.3
     - 46.7
     - 108.5
   * - fs
     - 0.40
     - 82.3
     - 253.8
     - 84.2
     - 251.6

The extracted figures lie within 0.6 mV of the schematic ones.
The first drawing, before A1 and A2 moved to li1 (``doc/design_review.rst``, row 46), gave the same figures within 0.1 mV in the same command, A2 at sf and 0.40 V included (46.74 mV both times).
The ramp is slow enough for every point to settle, and the extraction holds capacitance and no resistance, so the new wiring on the feedback nodes X and Z cannot move a threshold here.
It shows in the delays instead (``doc/cell_tables.rst``).
The cargo tests in ``crates/lucidrows/tests/staoi21_benches.rs`` check the bench twice.
On a behavioural stand-in whose folds follow by hand (``tests/cases/staoi21_stub_hysteresis.sp``), it must read 134.4 mV of hysteresis on both pins and midpoints of 600 and 900 mV.
On the schematic at sf and 0.40 V, it must agree within 0.5 mV with up and down DC sweeps run in plain ngspice (``tests/cases/staoi21_dc_sweep.sp``).
B has no hysteresis by design, and its rows in the specification are stretch rows.

Timing, power and leakage
-------------------------

Every logic cell has Liberty at tt_025C_1v80 and ss_100C_1v60, in ``lib/lr_sc__tt_025C_1v80.lib`` and ``lib/lr_sc__ss_100C_1v60.lib``.
``make lib`` writes them with ``lucidrows characterise``, one worker for each corner, from the netlists that ``signoff extract`` writes into ``build/extracted``.
Each worker runs one ngspice process at a time with one thread, on the kit's ``libs.tech/combined`` models of the corner's process, with the simulator settings that ``signoff`` uses for its own runs.
The committed copies are held equal to a rebuild by ``[[rebuilt]]``, and ``signoff run`` simulates every table again at a grid point and at sharp bends.

The input is driven by a straight ramp from rail to rail.
Delays are taken from 50% of the input to 50% of the output, and slews between 20% and 80% with no derating, so a slew of 80 ps is a full ramp of 133 ps.
The tables are indexed by input slew (0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.48, 0.64, 0.96 and 1.28 ns) and load (0.5 to 64 fF, doubling).
Each run simulates for 4 ns plus 400 ns/pF of load after the ramp, and a run whose output does not start at its rail or ends more than 2% of the supply short of the other one fails the characterisation.

The cells are characterised per arc and side state.
The side states are found from the function in ``cells/CELL/CELL.v``, and each timing group names them in its ``when``.
B of lr_sc__staoi21_1 is sensitised by three states of A1 and A2, and its tables hold, entry by entry, the slowest of the three.
The others have one state each.
Every table has one input switching.
With A1 and A2 of lr_sc__staoi21_1 switching together, Y rises sooner and falls later than either single-pin arc gives.

.. list-table:: Other figures
   :header-rows: 1

   * - Figure
     - Definition
   * - rise_capacitance, fall_capacitance
     - charge drawn from the input source over the whole run, over the supply, as the median of the runs of that edge
   * - rise_power, fall_power
     - energy from VPWR and VPB over the run, less the power at rest times the run's length, and less C_load VDD^2 when the output rises
   * - leakage_power
     - power from every source at the operating point of each input state, at ngspice's default gmin, whose conductances are counted with the devices' leakage, so the figures overstate the cells' own; cell_leakage_power is their mean

Energy is only characterised for transitions that switch Y.
An input that toggles without moving Y (A1 of the AOI21 with A2 low, for example) costs some internal energy, and the Liberty files have no figure for it.

Read between grid points
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff`` checks the tables at grid points, while a timing tool reads them between.
``make lib`` therefore simulates every arc again at the geometric mid-points of the grid (nine slews by seven loads) and compares each delay and slew table, read there by bilinear interpolation, with ngspice.
In the ``make lib`` run of the change that added the Liberty files, all 1512 readings at each corner were within 5% or 2 ps.
The tightest was at tt_025C_1v80, lr_sc__inv_1's cell_fall at 1.11 ns and 1.41 fF, where the table reads 34.5 ps and ngspice 36.2 ps (-4.75%).
At ss_100C_1v60 the tightest was that cell's rise_transition at 0.113 ns and 0.71 fF (+2.79%).
A first run with eight slews, where 1.28 ns followed 0.64 ns, missed by up to 16% (3 ps) on the same arc, so 0.48 and 0.96 ns were added.
Each run writes its readings to ``build/characterise/CORNER/between.csv``.

Delay after an earlier edge
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every characterisation run starts from the operating point, with every node of the cell settled.
In a design, the input of an arc has usually switched the other way some time before, and in the Schmitt-trigger cells that earlier edge leaves a feedback node behind.
Take A1 of lr_sc__staoi21_1 with A2 high and B low.
When A1 rises and Y falls, node Z is left near VPWR, and only the feedback pfet, with its source on Z and its gate on Y, pulls it down.
Its current falls off steeply as Z nears its threshold, so Z is still drifting down a hundred nanoseconds later.
While Z is still high, the feedback pfet conducts harder against the pull-up when A1 falls again, and Y rises later than from rest.

``lucidrows history`` (``make history``) measures this for every arc, side state and grid point.
Each point is simulated from the operating point, as the tables are made, and again after the opposite edge of the same input.
The spacing runs from the end of that edge's ramp to the start of the measured one.
The shortest is the settle time of the characterisation runs, 4 ns plus 400 ns/pF of load (4.2 ns at 0.5 fF, 29.6 ns at 64 fF), and a longer spacing is raised to it at the loads that need more.
A delay is counted as beyond its table when it is longer than the settled one by more than 5% or 2 ps, the agreement that ``signoff run`` holds the tables to.
Each run writes ``build/characterise/CORNER/history_SPACING.csv``.

.. list-table:: Largest lengthening of the delay at the settle time, over every grid point and side state, from ``make history`` of the redraw of lr_sc__staoi21_1 for pin access
   :header-rows: 1

   * - Arc
     - Y
     - tt_025C_1v80 (%)
     - ss_100C_1v60 (%)
   * - lr_sc__stinv_1, A
     - rise, fall
     - 1.96, 1.54
     - 1.70, 1.95
   * - lr_sc__stinvhg_1, A
     - rise, fall
     - 2.47, 2.95
     - 2.65, 3.37
   * - lr_sc__staoi21_1, A1
     - rise, fall
     - 9.94, 4.94
     - 7.36, 7.06
   * - lr_sc__staoi21_1, A2
     - rise, fall
     - 4.70, 3.61
     - 4.62, 5.24
   * - lr_sc__staoi21_1, B
     - rise, fall
     - -0.03, 0.84
     - -0.08, 1.22
   * - lr_sc__inv_1, A
     - rise, fall
     - 0.15, 0.71
     - 0.16, 0.15

Only the AOI21 goes beyond its tables, and of its 54 delays beyond them at the settle time all but one are A1's, the one being A2 with Y falling at ss_100C_1v60 (5.24% at 320 ps and 0.5 fF).
The worst points are at the smallest loads, where the settle time is shortest, and at tt they are at fast slews (9.9% at 20 ps and 0.5 fF, 1.071 against 0.974 ns).
In ``make history`` of the change that added the study, before the redraw, A1 rose up to 13.8% slower at tt and every delay beyond its table was one of A1's.
The redraw changed only wiring (``doc/design_review.rst``, row 46), and we did not look into which part of it shortened the effect.
The next table follows it out to longer spacings.

.. list-table:: Delays beyond their table, of 1280 in the four logic cells, and the largest lengthening of any, by spacing, from the same run
   :header-rows: 1

   * - Spacing (ns)
     - tt_025C_1v80
     - ss_100C_1v60
   * - settle time
     - 19, 9.94%
     - 35, 7.36%
   * - 8
     - 8, 7.73%
     - 8, 5.72%
   * - 12
     - 7, 6.68%
     - 1, 5.09%
   * - 16
     - 4, 5.99%
     - 0, 4.71%
   * - 32
     - 0, 4.64%
     - 0, 3.89%
   * - 64
     - 0, 3.59%
     - 0, 3.19%
   * - 72
     - 0, 3.44%
     - 0, 3.09%
   * - 96
     - 0, 3.08%
     - 0, 2.82%

We keep the tables from the operating point and state the spacing instead of characterising both ways and keeping the slower.
``signoff run`` simulates every arc from the operating point and holds the tables within 5% or 2 ps of that, and the slower figures would miss it by up to 9.9%.
The header of each Liberty file says so: below 32 ns at tt_025C_1v80 and 16 ns at ss_100C_1v60 between two edges of one input, a delay can exceed its table by more than 5% or 2 ps.
The slow corner needs the shorter spacing because the feedback pfet carries more subthreshold current at 100 C, so Z settles sooner.
A timing run of a design whose inputs toggle faster than that should add margin to the A1 arcs of lr_sc__staoi21_1, and at ss_100C_1v60 to its A2 arc with Y falling.
Every other arc stays within 5% of its table at every spacing that the settle time allows.

The cargo test ``a1_rise_after_the_opposite_edge_agrees_with_a_plain_testbench`` runs the same two simulations on the AOI21's schematic at 20 ps and 0.5 fF, and compares them with a plain ngspice testbench, ``tests/cases/staoi21_history.sp``.
There the earlier edge lengthens the delay by 6.3% (0.603 against 0.641 ns), and the two agree within 0.3%.

Timed Verilog
~~~~~~~~~~~~~

``views/verilog/CELL.v`` is the functional model of ``cells/CELL/CELL.v`` with a specify block, written by ``lucidrows verilog`` from the tt Liberty.
Each path delay is the cell_rise and cell_fall entry at an input slew of 80 ps and a load of 4 fF, as the second line of the file says.
``signoff`` reads these files as the cells' Verilog views.
The cargo test ``inverter_specify_holds_the_named_table_entries`` checks that lr_sc__inv_1's delays are those two entries, in that order.

Cell tables
~~~~~~~~~~~

The tables below are written by ``lucidrows tables`` (``make tables``) from the committed Liberty files, and are held equal to a rebuild.
``lib/reference__CORNER.lib`` holds sky130_fd_sc_hd__inv_1, characterised by the same code on its own extracted netlist, for comparison only.

.. include:: cell_tables.rst

Next to the kit's inverter, lr_sc__inv_1 takes 12% less area and 27% less energy for a rise and a fall, and its input is 8% lighter.
It rises 1.8 times slower at tt (151 against 83 ps), because its pfet is one 0.55 um finger at L = 0.25 um where the kit's is a 1 um pfet_01v8_hvt at L = 0.15 um.
For the same reason it leaks more at ss_100C_1v60 (34.8 against 7.7 pW, gmin counted in both), while the two are equal at tt.

The Schmitt-trigger cells are slow to rise.
At 80 ps and 4 fF, lr_sc__stinv_1 rises in 465 ps and lr_sc__staoi21_1 in 1.1 to 1.4 ns, where its fall from B takes 111 ps.
In both, the stacked pfets must pull node Z up against the feedback pfet, which conducts from Z to VGND for as long as Y is low, and the AOI21 has B's pfet in series as well (design review, row 16).

Fill cells
----------

lr_sc__fill_1, lr_sc__fill_2, lr_sc__fill_4 and lr_sc__fill_8 close the gaps of a placed row.
Each is the frame of a logic cell and nothing more: the boundary and areaid.sc, the met1 rails with their li1 straps and one mcon for each site, nwell, nsdm and psdm split as in the logic cells, and the VPWR, VGND, VPB and VNB labels.
They hold no devices and no well ties, and their wells are tied by the taps of the row.
The LEF gives them CLASS CORE SPACER, and their schematics hold the four ports only.
One generator draws all four (``crates/cells/src/fill.rs``).

.. list-table:: Size, from ``signoff run signoff/lucidrows.toml --only drc,abutment,lvs,pex,lef,original,goals,logic,liberty,arcs,rebuilt`` of the change that drew the fill cells
   :header-rows: 1

   * - Cell
     - Sites
     - Size (um)
     - Area (um2)
   * - lr_sc__fill_1
     - 1
     - 0.46 x 2.38
     - 1.0948
   * - lr_sc__fill_2
     - 2
     - 0.92 x 2.38
     - 2.1896
   * - lr_sc__fill_4
     - 4
     - 1.84 x 2.38
     - 4.3792
   * - lr_sc__fill_8
     - 8
     - 3.68 x 2.38
     - 8.7584

In that run all four pass drc, lvs (no devices, four ports), pex, lef, abutment and their area goals.
Sign-off finds no output in them and only notes them under logic, liberty and arcs, as it does lr_sc__tap_1.
The originality check does not compare cells with no device.
