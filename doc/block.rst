Decoder block
=============

The decoder block is a small 3-to-8 decoder that is always on.
It is built from every logic cell of lr_sc, so that each of them is placed and routed in a real block with taps, fill and a supply grid.
The netlist ``block/decoder.v`` is written by hand over our cells, and the cells' supply ports VPWR, VGND, VPB and VNB are left unconnected in it, as in a synthesised netlist.

Output Y[k] is asserted when EN is high and A equals k.
The decoder serves six used lines, and VALID is asserted when it is enabled with a used address, that is VALID = EN & !(A[2] & A[1]).

The slow enable goes through the gain-oriented Schmitt trigger lr_sc__stinvhg_1 to en_n.
Each address bit A[i] goes through lr_sc__stinv_1 to an[i], and then through lr_sc__inv_1 to its true phase ap[i].
The predecode and the outputs use lr_sc__staoi21_1 as a NOR2, with A1 and A2 tied to the first operand and B on the second.
The upper predecode gives EN & !A[2] and EN & A[2], the lower predecode gives the four states of A[1:0], and each predecode line is inverted by lr_sc__inv_1.
Each output is then the NOR of one inverted upper and one inverted lower line.
VALID is the one AOI21 used whole, with ap[2] and ap[1] on A1 and A2 and en_n on B.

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

The block contains 28 cells.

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
     - 9
     - true address phases and predecode inverters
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
