* lr_sc__stinvhg_1: six-transistor Schmitt trigger, unit fingers nfet 0.42/0.25 and pfet 0.55/0.25, N0:N1:N2 = P0:P1:P2 = 10:1:5 (I1/I0 = 0.1, I2/I0 = 0.5)
.SUBCKT lr_sc__stinvhg_1 A VGND VNB VPB VPWR Y
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
MN0 X A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 M=10
MN1 Y A X VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25
MN2 VPWR Y X VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 M=5
MP0 Z A VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25 M=10
MP1 Y A Z VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25
MP2 VGND Y Z VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25 M=5
.ENDS lr_sc__stinvhg_1
