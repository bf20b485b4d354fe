* Decoder worst path at tt_025C_1v80, A[1] rising to Y[3] rising
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option seed=1
.include "../build/extracted/lr_sc__stinv_1.spice"
.include "../build/extracted/lr_sc__inv_1.spice"
.include "../build/extracted/lr_sc__staoi21_1.spice"

.param supply=1.8
.param edge=1n
.param ramp={0.08n / 0.6}

* supplies
v_vpwr vpwr 0 {supply}
v_vgnd vgnd 0 0

* A[1] rising, 0.08 ns from 20 to 80 %
v_a_1 a_1 0 pwl(0 0 {edge} 0 {edge + ramp} {supply})

* side inputs for address 1 to 3 with EN high
v_bn_0 bn_0 0 0
v_q_hi_0 q_hi_0 0 0

* path
x_u_an_1 a_1 vgnd vgnd vpwr vpwr an_1 lr_sc__stinv_1
x_u_ap_1 an_1 vgnd vgnd vpwr vpwr ap_1 lr_sc__inv_1
x_u_bn_1 ap_1 vgnd vgnd vpwr vpwr bn_1 lr_sc__inv_1
x_u_p_lo_3 bn_1 bn_1 bn_0 vgnd vgnd vpwr vpwr p_lo_3 lr_sc__staoi21_1
x_u_q_lo_3 p_lo_3 vgnd vgnd vpwr vpwr q_lo_3 lr_sc__inv_1
x_u_y_3 q_lo_3 q_lo_3 q_hi_0 vgnd vgnd vpwr vpwr y_3 lr_sc__staoi21_1

* The same path as the Liberty times it: the AOI21 arcs are characterised with the other A input held
* high, where the block ties A1 and A2, so STA takes the A1 arc of u_p_lo_3 and the A2 arc of u_y_3.
x_l_u_an_1 a_1 vgnd vgnd vpwr vpwr an_1_l lr_sc__stinv_1
x_l_u_ap_1 an_1_l vgnd vgnd vpwr vpwr ap_1_l lr_sc__inv_1
x_l_u_bn_1 ap_1_l vgnd vgnd vpwr vpwr bn_1_l lr_sc__inv_1
x_l_u_p_lo_3 bn_1_l vpwr bn_0 vgnd vgnd vpwr vpwr p_lo_3_l lr_sc__staoi21_1
x_l_u_q_lo_3 p_lo_3_l vgnd vgnd vpwr vpwr q_lo_3_l lr_sc__inv_1
x_l_u_y_3 vpwr q_lo_3_l q_hi_0 vgnd vgnd vpwr vpwr y_3_l lr_sc__staoi21_1

* Each load is the net's Cap in the STA report (pF) less the Liberty capacitance, for the net's edge,
* of the path pins already on the net. The output load of Y[3] is already in its Cap.
c_a_1 a_1 0 {(0.00550 - 0.00438433) * 1p}
c_an_1 an_1 0 {(0.00247 - 0.00222983) * 1p}
c_ap_1 ap_1 0 {(0.02233 - 0.00223196) * 1p}
c_bn_1 bn_1 0 {(0.01477 - 0.00550186 - 0.00499511) * 1p}
c_p_lo_3 p_lo_3 0 {(0.00253 - 0.00223196) * 1p}
c_q_lo_3 q_lo_3 0 {(0.02267 - 0.00550186 - 0.00499511) * 1p}
c_y_3 y_3 0 {0.00515 * 1p}
c_an_1_l an_1_l 0 {(0.00247 - 0.00222983) * 1p}
c_ap_1_l ap_1_l 0 {(0.02233 - 0.00223196) * 1p}
c_bn_1_l bn_1_l 0 {(0.01477 - 0.00550186) * 1p}
c_p_lo_3_l p_lo_3_l 0 {(0.00253 - 0.00223196) * 1p}
c_q_lo_3_l q_lo_3_l 0 {(0.02267 - 0.00499511) * 1p}
c_y_3_l y_3_l 0 {0.00515 * 1p}

.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-9
.tran 1p 15n 0 5p

* delays, 50 % to 50 %
.meas tran delay_u_an_1 trig v(a_1) val={supply / 2} rise=1 targ v(an_1) val={supply / 2} fall=1
.meas tran delay_u_ap_1 trig v(an_1) val={supply / 2} fall=1 targ v(ap_1) val={supply / 2} rise=1
.meas tran delay_u_bn_1 trig v(ap_1) val={supply / 2} rise=1 targ v(bn_1) val={supply / 2} fall=1
.meas tran delay_u_p_lo_3 trig v(bn_1) val={supply / 2} fall=1 targ v(p_lo_3) val={supply / 2} rise=1
.meas tran delay_u_q_lo_3 trig v(p_lo_3) val={supply / 2} rise=1 targ v(q_lo_3) val={supply / 2} fall=1
.meas tran delay_u_y_3 trig v(q_lo_3) val={supply / 2} fall=1 targ v(y_3) val={supply / 2} rise=1
.meas tran delay_path trig v(a_1) val={supply / 2} rise=1 targ v(y_3) val={supply / 2} rise=1
.meas tran delay_l_u_bn_1 trig v(ap_1_l) val={supply / 2} rise=1 targ v(bn_1_l) val={supply / 2} fall=1
.meas tran delay_l_u_p_lo_3 trig v(bn_1_l) val={supply / 2} fall=1 targ v(p_lo_3_l) val={supply / 2} rise=1
.meas tran delay_l_u_q_lo_3 trig v(p_lo_3_l) val={supply / 2} rise=1 targ v(q_lo_3_l) val={supply / 2} fall=1
.meas tran delay_l_u_y_3 trig v(q_lo_3_l) val={supply / 2} fall=1 targ v(y_3_l) val={supply / 2} rise=1
.meas tran delay_l_path trig v(a_1) val={supply / 2} rise=1 targ v(y_3_l) val={supply / 2} rise=1

* slews, 20 % to 80 %
.meas tran slew_a_1 trig v(a_1) val={0.2 * supply} rise=1 targ v(a_1) val={0.8 * supply} rise=1
.meas tran slew_an_1 trig v(an_1) val={0.8 * supply} fall=1 targ v(an_1) val={0.2 * supply} fall=1
.meas tran slew_ap_1 trig v(ap_1) val={0.2 * supply} rise=1 targ v(ap_1) val={0.8 * supply} rise=1
.meas tran slew_bn_1 trig v(bn_1) val={0.8 * supply} fall=1 targ v(bn_1) val={0.2 * supply} fall=1
.meas tran slew_p_lo_3 trig v(p_lo_3) val={0.2 * supply} rise=1 targ v(p_lo_3) val={0.8 * supply} rise=1
.meas tran slew_q_lo_3 trig v(q_lo_3) val={0.8 * supply} fall=1 targ v(q_lo_3) val={0.2 * supply} fall=1
.meas tran slew_y_3 trig v(y_3) val={0.2 * supply} rise=1 targ v(y_3) val={0.8 * supply} rise=1
.meas tran slew_l_y_3 trig v(y_3_l) val={0.2 * supply} rise=1 targ v(y_3_l) val={0.8 * supply} rise=1

.end
