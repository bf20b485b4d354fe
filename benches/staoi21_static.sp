staoi21_static: supply current of lr_sc__staoi21_1 at rest in each of its eight input states
* staoi21_1_idd_max_na   the largest current drawn from VPWR over the eight states, in nA
* staoi21_1_y_error_mv   the largest distance of Y from its logic level over the eight states, in mV
* The states run A1 A2 B = 000 to 111. Every input sits at a rail, so each operating point is unique.

Vdd vdd 0 {vdd}
Va1 a1 0 0
Va2 a2 0 0
Vb b 0 0
Xdut a1 a2 b 0 0 vdd vdd y lr_sc__staoi21_1

.control
set num_threads=1
setplot const
let vmax = 0
let current = vector(8) * 0
let error = vector(8) * 0
op
let const.vmax = v(vdd)
setplot const
let state = 0
foreach a1 0 1
  foreach a2 0 1
    foreach b 0 1
      let level_a1 = $a1 * vmax
      let level_a2 = $a2 * vmax
      let level_b = $b * vmax
      alter va1 dc = level_a1
      alter va2 dc = level_a2
      alter vb dc = level_b
      op
      let expected = (1 - ($a1 * $a2 + $b - $a1 * $a2 * $b)) * const.vmax
      let const.current[const.state] = -i(vdd)
      let const.error[const.state] = abs(v(y) - expected)
      destroy
      setplot const
      let state = state + 1
    end
  end
end
let staoi21_1_idd_max_na = vecmax(current) * 1e9
let staoi21_1_y_error_mv = vecmax(error) * 1000
echo staoi21_1_idd_max_na = $&staoi21_1_idd_max_na
echo staoi21_1_y_error_mv = $&staoi21_1_y_error_mv
.endc

.end
