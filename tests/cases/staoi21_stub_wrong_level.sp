* Stand-in for lr_sc__staoi21_1 that is a NOR3, so Y is wrong in states A1 A2 B = 100 and 010.
.subckt lr_sc__staoi21_1 A1 A2 B VGND VNB VPB VPWR Y
By Y VGND v = v(VPWR, VGND) - max(max(v(A1, VGND), v(A2, VGND)), v(B, VGND))
.ends lr_sc__staoi21_1
