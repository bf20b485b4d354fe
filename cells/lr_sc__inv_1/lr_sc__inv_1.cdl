* lr_sc__inv_1: static inverter, one unit finger in each network (L = 0.25 um)
.SUBCKT lr_sc__inv_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25
MP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25
.ENDS lr_sc__inv_1
