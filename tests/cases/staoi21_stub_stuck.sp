* Stand-in for lr_sc__staoi21_1 whose output never leaves VPWR.
.subckt lr_sc__staoi21_1 A1 A2 B VGND VNB VPB VPWR Y
Rup Y VPWR 1k
Rin1 A1 VGND 1meg
Rin2 A2 VGND 1meg
Rin3 B VGND 1meg
.ends lr_sc__staoi21_1
