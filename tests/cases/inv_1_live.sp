inv_1_live: delay, transition, energy and input capacitance of lr_sc__inv_1 at tt_025C_1v80, by .meas
* The testbench in crates/characterise/tests/inverter_live.rs puts the cell and the grid point in after
* this line: .include of the cell, and .param slew (20-80 %, s), load_0 and load_1 (F).
* Figures are named as the Liberty names them, with the load index last. Times are in s, energies in J
* and capacitances in F.
*
* Each output edge at each load has its own inverter and its own VPWR and VPB sources, so that the
* supply currents of one run can be integrated alone. The input is a straight ramp over the full swing
* (slew / 0.6), starting at t0. The energy of a run is what VPWR and VPB deliver from t0 to the end,
* less their current at the end times VDD times the length of the run (the power at rest), less
* C_load VDD^2 when the output rises. The input capacitance is the charge that the input source
* delivers from t0 to the end, over VDD.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option seed=1

.param vdd=1.8
.param t0=0.1n
.param ramp={slew / 0.6}
.param t_end=10n

* output rising, input falling
xrise_0 a_rise_0 0 0 vpb_rise_0 vpwr_rise_0 y_rise_0 lr_sc__inv_1
vvpwr_rise_0 vpwr_rise_0 0 {vdd}
vvpb_rise_0 vpb_rise_0 0 {vdd}
va_rise_0 a_rise_0 0 pwl(0 {vdd} {t0} {vdd} {t0 + ramp} 0)
cload_rise_0 y_rise_0 0 {load_0}

xrise_1 a_rise_1 0 0 vpb_rise_1 vpwr_rise_1 y_rise_1 lr_sc__inv_1
vvpwr_rise_1 vpwr_rise_1 0 {vdd}
vvpb_rise_1 vpb_rise_1 0 {vdd}
va_rise_1 a_rise_1 0 pwl(0 {vdd} {t0} {vdd} {t0 + ramp} 0)
cload_rise_1 y_rise_1 0 {load_1}

* output falling, input rising
xfall_0 a_fall_0 0 0 vpb_fall_0 vpwr_fall_0 y_fall_0 lr_sc__inv_1
vvpwr_fall_0 vpwr_fall_0 0 {vdd}
vvpb_fall_0 vpb_fall_0 0 {vdd}
va_fall_0 a_fall_0 0 pwl(0 0 {t0} 0 {t0 + ramp} {vdd})
cload_fall_0 y_fall_0 0 {load_0}

xfall_1 a_fall_1 0 0 vpb_fall_1 vpwr_fall_1 y_fall_1 lr_sc__inv_1
vvpwr_fall_1 vpwr_fall_1 0 {vdd}
vvpb_fall_1 vpb_fall_1 0 {vdd}
va_fall_1 a_fall_1 0 pwl(0 0 {t0} 0 {t0 + ramp} {vdd})
cload_fall_1 y_fall_1 0 {load_1}

* The fastest output edge takes about 29 ps from 20 to 80 %, so a step of 1 ps at most is fine enough.
* At 0.2 ps and reltol=1e-5 no figure moves by more than 0.05 %.
.tran 1p {t_end} 0 1p

* delays, 50 % to 50 %
.meas tran cell_rise_0 trig v(a_rise_0) val={vdd / 2} fall=1 targ v(y_rise_0) val={vdd / 2} rise=1
.meas tran cell_rise_1 trig v(a_rise_1) val={vdd / 2} fall=1 targ v(y_rise_1) val={vdd / 2} rise=1
.meas tran cell_fall_0 trig v(a_fall_0) val={vdd / 2} rise=1 targ v(y_fall_0) val={vdd / 2} fall=1
.meas tran cell_fall_1 trig v(a_fall_1) val={vdd / 2} rise=1 targ v(y_fall_1) val={vdd / 2} fall=1

* transitions, 20 % to 80 %
.meas tran rise_transition_0 trig v(y_rise_0) val={0.2 * vdd} rise=1 targ v(y_rise_0) val={0.8 * vdd} rise=1
.meas tran rise_transition_1 trig v(y_rise_1) val={0.2 * vdd} rise=1 targ v(y_rise_1) val={0.8 * vdd} rise=1
.meas tran fall_transition_0 trig v(y_fall_0) val={0.8 * vdd} fall=1 targ v(y_fall_0) val={0.2 * vdd} fall=1
.meas tran fall_transition_1 trig v(y_fall_1) val={0.8 * vdd} fall=1 targ v(y_fall_1) val={0.2 * vdd} fall=1

* supply charge and current at rest
.meas tran q_vpwr_rise_0 integ i(vvpwr_rise_0) from={t0} to={t_end}
.meas tran q_vpb_rise_0 integ i(vvpb_rise_0) from={t0} to={t_end}
.meas tran i_vpwr_rise_0 find i(vvpwr_rise_0) at={t_end}
.meas tran i_vpb_rise_0 find i(vvpb_rise_0) at={t_end}
.meas tran q_vpwr_rise_1 integ i(vvpwr_rise_1) from={t0} to={t_end}
.meas tran q_vpb_rise_1 integ i(vvpb_rise_1) from={t0} to={t_end}
.meas tran i_vpwr_rise_1 find i(vvpwr_rise_1) at={t_end}
.meas tran i_vpb_rise_1 find i(vvpb_rise_1) at={t_end}
.meas tran q_vpwr_fall_0 integ i(vvpwr_fall_0) from={t0} to={t_end}
.meas tran q_vpb_fall_0 integ i(vvpb_fall_0) from={t0} to={t_end}
.meas tran i_vpwr_fall_0 find i(vvpwr_fall_0) at={t_end}
.meas tran i_vpb_fall_0 find i(vvpb_fall_0) at={t_end}
.meas tran q_vpwr_fall_1 integ i(vvpwr_fall_1) from={t0} to={t_end}
.meas tran q_vpb_fall_1 integ i(vvpb_fall_1) from={t0} to={t_end}
.meas tran i_vpwr_fall_1 find i(vvpwr_fall_1) at={t_end}
.meas tran i_vpb_fall_1 find i(vvpb_fall_1) at={t_end}

* A source delivering current reads negative, hence the signs.
.meas tran supply_rise_0 param='-vdd * (q_vpwr_rise_0 + q_vpb_rise_0)'
.meas tran supply_rise_1 param='-vdd * (q_vpwr_rise_1 + q_vpb_rise_1)'
.meas tran rise_power_0 param='supply_rise_0 + vdd * (i_vpwr_rise_0 + i_vpb_rise_0) * (t_end - t0) - load_0 * vdd * vdd'
.meas tran rise_power_1 param='supply_rise_1 + vdd * (i_vpwr_rise_1 + i_vpb_rise_1) * (t_end - t0) - load_1 * vdd * vdd'
.meas tran fall_power_0 param='-vdd * (q_vpwr_fall_0 + q_vpb_fall_0) + vdd * (i_vpwr_fall_0 + i_vpb_fall_0) * (t_end - t0)'
.meas tran fall_power_1 param='-vdd * (q_vpwr_fall_1 + q_vpb_fall_1) + vdd * (i_vpwr_fall_1 + i_vpb_fall_1) * (t_end - t0)'

* input charge
.meas tran q_a_rise_0 integ i(va_rise_0) from={t0} to={t_end}
.meas tran q_a_rise_1 integ i(va_rise_1) from={t0} to={t_end}
.meas tran q_a_fall_0 integ i(va_fall_0) from={t0} to={t_end}
.meas tran q_a_fall_1 integ i(va_fall_1) from={t0} to={t_end}
.meas tran fall_capacitance_0 param='abs(q_a_rise_0) / vdd'
.meas tran fall_capacitance_1 param='abs(q_a_rise_1) / vdd'
.meas tran rise_capacitance_0 param='abs(q_a_fall_0) / vdd'
.meas tran rise_capacitance_1 param='abs(q_a_fall_1) / vdd'

.end
