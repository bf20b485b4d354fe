* Stand-in for lr_sc__staoi21_1 with the right levels, drawing 5 nA at rest in state A1 A2 B = 001
* and 2 nA in state 110.
.subckt lr_sc__staoi21_1 A1 A2 B VGND VNB VPB VPWR Y
By Y VGND v = v(VPWR, VGND) - max(min(v(A1, VGND), v(A2, VGND)), v(B, VGND))
Bdraw VPWR VGND i = (v(A1) < 0.9 && v(A2) < 0.9 && v(B) > 0.9) ? 5n : ((v(A1) > 0.9 && v(A2) > 0.9 && v(B) < 0.9) ? 2n : 0)
.ends lr_sc__staoi21_1
