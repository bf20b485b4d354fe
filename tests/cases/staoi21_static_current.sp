lr_sc__staoi21_1 static supply current, B pull-up placement
* plan leaks VPWR to VGND when B=1 and A1 or A2 is low; fix does not

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.temp 25

* B pfet next to Y
.subckt staoi21_plan A1 A2 B VGND VPWR Y
XN1 Y A1 upper VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN2 upper A2 X VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN3 X A1 lower VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN4 lower A2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN5 Y B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25

XP1 Z A1 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
XP2 Z A2 VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
XP3 inner A1 Z VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
XP4 inner A2 Z VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
XP5 Y B inner VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.25

XNF VPWR Y X VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XPF VGND Y Z VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
.ends staoi21_plan

* B pfet next to VPWR
.subckt staoi21_fix A1 A2 B VGND VPWR Y
XN1 Y A1 upper VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN2 upper A2 X VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN3 X A1 lower VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN4 lower A2 VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XN5 Y B VGND VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25

XP5 W B VPWR VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
XP1 Z A1 W VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
XP2 Z A2 W VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
XP3 Y A1 Z VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
XP4 Y A2 Z VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.25

XNF VPWR Y X VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.25
XPF VGND Y Z VPWR sky130_fd_pr__pfet_01v8 w=0.55 l=0.25
.ends staoi21_fix

* supplies and inputs
* Each cell gets its own VPWR source so the two supply currents stay separate.
Vplan vpwr_plan 0 1.8
Vfix vpwr_fix 0 1.8
Va1 a1 0 0
Va2 a2 0 0
Vb b 0 0

Xplan a1 a2 b 0 vpwr_plan y_plan staoi21_plan
Xfix a1 a2 b 0 vpwr_fix y_fix staoi21_fix

.control
set num_threads=1

* one operating point per state
setplot const
let plan_y = vector(8) * 0
let plan_supply = vector(8) * 0
let fix_y = vector(8) * 0
let fix_supply = vector(8) * 0
let state = 0

foreach a1 0 1
  foreach a2 0 1
    foreach b 0 1
      alter va1 dc = $a1 * 1.8
      alter va2 dc = $a2 * 1.8
      alter vb dc = $b * 1.8
      op
      let const.plan_y[const.state] = v(y_plan)
      let const.plan_supply[const.state] = -i(vplan)
      let const.fix_y[const.state] = v(y_fix)
      let const.fix_supply[const.state] = -i(vfix)
      let const.state = const.state + 1
      destroy
    end
  end
end

* eight-state tables
setplot const
foreach cell plan fix
  let y_all = {$cell}_y
  let supply_all = {$cell}_supply
  let state = 0
  echo
  echo "staoi21_$cell"
  echo "A1 A2 B   Y (V)   I(VPWR) (A)   expected Y   function"
  foreach a1 0 1
    foreach a2 0 1
      foreach b 0 1
        let y = y_all[state]
        let supply = supply_all[state]
        let expected = 1 - ($a1 * $a2 + $b - $a1 * $a2 * $b)
        set verdict = wrong
        if abs(y - 1.8 * expected) < 0.18
          set verdict = ok
        end
        echo "$a1  $a2  $b   $&y   $&supply   $&expected   $verdict"
        let state = state + 1
      end
    end
  end
end

quit
.endc

.end
