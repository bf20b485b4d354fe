.. Written by `lucidrows tables` from the Liberty files named at the end; do not edit.

Delays and energies are read at an input slew of 80 ps and a load of 4 fF, a grid point of every table. Each column is read from the Liberty file of its corner, listed at the end.

lr_sc__inv_1
------------

Inputs A, output Y = !A.

======================================  ============  ============
Figure                                  tt_025C_1v80  ss_100C_1v60
======================================  ============  ============
Area (um2)                              3.28          3.28
A capacitance, rise and fall mean (fF)  2.23          2.22
Leakage, mean of input states (pW)      4.67          34.8
A to Y delay, Y rising (ps)             151           178
A to Y delay, Y falling (ps)            65.5          90.2
Y rise plus fall energy from A (fJ)     4.23          3.69
======================================  ============  ============

lr_sc__stinv_1
--------------

Inputs A, output Y = !A.

======================================  ============  ============
Figure                                  tt_025C_1v80  ss_100C_1v60
======================================  ============  ============
Area (um2)                              7.66          7.66
A capacitance, rise and fall mean (fF)  4.38          4.35
Leakage, mean of input states (pW)      19.9          75.8
A to Y delay, Y rising (ps)             465           591
A to Y delay, Y falling (ps)            155           237
Y rise plus fall energy from A (fJ)     27.5          21.5
======================================  ============  ============

lr_sc__stinvhg_1
----------------

Inputs A, output Y = !A.

======================================  ============  ============
Figure                                  tt_025C_1v80  ss_100C_1v60
======================================  ============  ============
Area (um2)                              30.7          30.7
A capacitance, rise and fall mean (fF)  22.8          22.6
Leakage, mean of input states (pW)      85.9          464
A to Y delay, Y rising (ps)             367           455
A to Y delay, Y falling (ps)            132           197
Y rise plus fall energy from A (fJ)     134           101
======================================  ============  ============

lr_sc__staoi21_1
----------------

Inputs A1, A2, B, output Y = !(A1&A2|B).

=======================================  ============  ============
Figure                                   tt_025C_1v80  ss_100C_1v60
=======================================  ============  ============
Area (um2)                               16.4          16.4
A1 capacitance, rise and fall mean (fF)  5.54          5.52
A2 capacitance, rise and fall mean (fF)  5.00          4.97
B capacitance, rise and fall mean (fF)   2.22          2.20
Leakage, mean of input states (pW)       47.0          146
A1 to Y delay, Y rising (ps)             1395          1785
A1 to Y delay, Y falling (ps)            556           1000
Y rise plus fall energy from A1 (fJ)     86.9          70.8
A2 to Y delay, Y rising (ps)             1307          1703
A2 to Y delay, Y falling (ps)            492           875
Y rise plus fall energy from A2 (fJ)     75.2          60.9
B to Y delay, Y rising (ps)              1144          1522
B to Y delay, Y falling (ps)             111           167
Y rise plus fall energy from B (fJ)      42.4          35.3
=======================================  ============  ============

lr_sc__inv_1 beside sky130_fd_sc_hd__inv_1
------------------------------------------

======================================  ==========================  ====================================  ==========================  ====================================
Figure                                  lr_sc__inv_1, tt_025C_1v80  sky130_fd_sc_hd__inv_1, tt_025C_1v80  lr_sc__inv_1, ss_100C_1v60  sky130_fd_sc_hd__inv_1, ss_100C_1v60
======================================  ==========================  ====================================  ==========================  ====================================
Area (um2)                              3.28                        3.75                                  3.28                        3.75
A capacitance, rise and fall mean (fF)  2.23                        2.42                                  2.22                        2.37
Leakage, mean of input states (pW)      4.67                        4.70                                  34.8                        7.73
A to Y delay, Y rising (ps)             151                         83.0                                  178                         105
A to Y delay, Y falling (ps)            65.5                        49.0                                  90.2                        66.8
Y rise plus fall energy from A (fJ)     4.23                        5.77                                  3.69                        4.99
======================================  ==========================  ====================================  ==========================  ====================================

Sources: ``lib/lr_sc__tt_025C_1v80.lib``, ``lib/lr_sc__ss_100C_1v60.lib``, ``lib/reference__tt_025C_1v80.lib``, ``lib/reference__ss_100C_1v60.lib``.
