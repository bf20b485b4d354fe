staoi21_dc_sweep: up and down DC sweeps of lr_sc__staoi21_1 in plain ngspice, against the ramp of benches/staoi21_vtc.sp
* Run without the HSPICE compatibility mode, where a DC sweep keeps the state of the latch. The sweep
* ends and the crossing at 0.2 V are written for a 0.40 V supply, because ngspice takes no vector in
* the arguments of dc. The step is 0.05 mV, as one step of the ramp at 0.40 V.
Vdd vdd 0 {vdd}
Vin1 in1 0 0
Vin2 in2 0 0
Xa1 in1 vdd 0 0 0 vdd vdd y1 lr_sc__staoi21_1
Xa2 vdd in2 0 0 0 vdd vdd y2 lr_sc__staoi21_1

.control
set num_threads=1
setplot const
let dc_a1_up = 0
let dc_a1_down = 0
let dc_a2_up = 0
let dc_a2_down = 0
dc vin1 0 0.4 0.00005
meas dc up when v(y1)=0.2 fall=1
let const.dc_a1_up = up
dc vin1 0.4 0 -0.00005
meas dc down when v(y1)=0.2 rise=1
let const.dc_a1_down = down
dc vin2 0 0.4 0.00005
meas dc up when v(y2)=0.2 fall=1
let const.dc_a2_up = up
dc vin2 0.4 0 -0.00005
meas dc down when v(y2)=0.2 rise=1
let const.dc_a2_down = down
setplot const
echo dc_a1_up = $&dc_a1_up
echo dc_a1_down = $&dc_a1_down
echo dc_a2_up = $&dc_a2_up
echo dc_a2_down = $&dc_a2_down
.endc

.end
