staoi21_vtc: switching thresholds of lr_sc__staoi21_1 from A1 and from A2, up and down
* Figures, in mV, named as the vtc rows of signoff/lucidrows.limits.toml name them:
*   staoi21_1_PIN_hyst_mv  upward threshold minus downward threshold
*   staoi21_1_PIN_mid_mv   mean of the two thresholds
* A threshold is the input at which Y crosses VDD/2. The other AND input is held at VDD and B at VGND,
* the one side state in which the swept pin alone decides Y. One DUT per swept pin.
*
* The sweep is a transient ramp from 0 to VDD and back over 16000 s in steps of at most 1 s, with Gear
* integration. Every step is far longer than any time constant of the cell, so each point is a DC
* solution that starts from the one before and keeps the state of the latch. A DC sweep does not do
* that here: under the HSPICE compatibility mode that signoff runs ngspice in, every sweep point
* starts from gmin stepping and loses its state, and the sweep shows no hysteresis. A trapezoidal ramp
* rings at the downward switch, and a hold of each level for a long time with large steps switches Y
* at random, so neither is used. One step moves the input by VDD/8000 (0.05 mV at 0.40 V).

Vdd vdd 0 {vdd}
Ehalf half 0 vdd 0 0.5
Vramp ramp 0 pwl(0 0 8000 1 16000 0)
Ein1 in1 0 ramp 0 {vdd}
Ein2 in2 0 ramp 0 {vdd}
Xa1 in1 vdd 0 0 0 vdd vdd y1 lr_sc__staoi21_1
Xa2 vdd in2 0 0 0 vdd vdd y2 lr_sc__staoi21_1

.control
set num_threads=1
option method=gear
tran 1 16000 0 1
meas tran a1_up find v(in1) when v(y1)=v(half) fall=1
meas tran a1_down find v(in1) when v(y1)=v(half) rise=1
meas tran a2_up find v(in2) when v(y2)=v(half) fall=1
meas tran a2_down find v(in2) when v(y2)=v(half) rise=1
let staoi21_1_a1_hyst_mv = (a1_up - a1_down) * 1000
let staoi21_1_a1_mid_mv = (a1_up + a1_down) * 500
let staoi21_1_a2_hyst_mv = (a2_up - a2_down) * 1000
let staoi21_1_a2_mid_mv = (a2_up + a2_down) * 500
echo staoi21_1_a1_hyst_mv = $&staoi21_1_a1_hyst_mv
echo staoi21_1_a1_mid_mv = $&staoi21_1_a1_mid_mv
echo staoi21_1_a2_hyst_mv = $&staoi21_1_a2_hyst_mv
echo staoi21_1_a2_mid_mv = $&staoi21_1_a2_mid_mv
.endc

.end
