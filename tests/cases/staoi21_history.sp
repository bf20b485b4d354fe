staoi21_history: A1 to Y rising of lr_sc__staoi21_1 from rest and after the opposite edge of A1, by .meas
* The testbench in crates/characterise/tests/staoi21_history.rs puts the .include of the cell after this
* line. A2 is high and B low, the side state of the A1 arc. The input is a straight ramp over the full
* swing of a 20 ps slew (33.3 ps), and Y carries 0.5 fF, where the extracted cell shows the largest
* effect. The second run first raises A1, so that Y falls, and lowers it again 4.2 ns after the end of
* that ramp (4 ns plus 400 ns/pF, the settle time of the characterisation runs at 0.5 fF). Delays are
* from 50% of A1 to 50% of Y, in s.
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25
.option seed=1

.param vdd=1.8
.param t0=0.1n
.param ramp=33.3333p
.param spacing=4.2n

xsettled a1_settled vdd 0 0 0 vdd vdd y_settled lr_sc__staoi21_1
va1_settled a1_settled 0 pwl(0 {vdd} {t0} {vdd} {t0 + ramp} 0)
cload_settled y_settled 0 0.5f

xafter a1_after vdd 0 0 0 vdd vdd y_after lr_sc__staoi21_1
va1_after a1_after 0 pwl(0 0 {t0} 0 {t0 + ramp} {vdd} {t0 + ramp + spacing} {vdd} {t0 + 2 * ramp + spacing} 0)
cload_after y_after 0 0.5f

vvdd vdd 0 {vdd}

.option method=gear reltol=1e-4
.tran 1p 12n
.meas tran settled_delay trig v(a1_settled) val={vdd / 2} fall=1 targ v(y_settled) val={vdd / 2} rise=1
.meas tran after_delay trig v(a1_after) val={vdd / 2} fall=1 targ v(y_after) val={vdd / 2} rise=1
.end
