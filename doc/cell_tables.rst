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
A1 capacitance, rise and fall mean (fF)  5.18          5.16
A2 capacitance, rise and fall mean (fF)  4.53          4.50
B capacitance, rise and fall mean (fF)   2.23          2.22
Leakage, mean of input states (pW)       47.0          146
A1 to Y delay, Y rising (ps)             1274          1644
A1 to Y delay, Y falling (ps)            511           911
Y rise plus fall energy from A1 (fJ)     77.2          62.8
A2 to Y delay, Y rising (ps)             1233          1608
A2 to Y delay, Y falling (ps)            452           798
Y rise plus fall energy from A2 (fJ)     67.7          54.7
B to Y delay, Y rising (ps)              1127          1500
B to Y delay, Y falling (ps)             110           166
Y rise plus fall energy from B (fJ)      41.1          34.4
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
