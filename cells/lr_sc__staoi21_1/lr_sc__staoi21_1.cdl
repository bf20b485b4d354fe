* lr_sc__staoi21_1: asymmetric ST AOI21, unit fingers nfet 0.42/0.25 and pfet 0.55/0.25; feedback nfet 2 fingers and feedback pfet 3 fingers, for A2 hysteresis 46.8 mV at 0.40 V sf (locked bar 40 mV) where 1 and 1 gave 37.7 mV
.SUBCKT lr_sc__staoi21_1 A1 A2 B VGND VNB VPB VPWR Y
*.PININFO A1:I A2:I B:I VGND:I VNB:I VPB:I VPWR:I Y:O
* pull-down: Y, A1, u, A2, X, A1, l, A2, VGND; B alone from Y to VGND
MN1 Y A1 u VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25
MN2 u A2 X VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25
MN3 X A1 l VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25
MN4 l A2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25
MN5 Y B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25
MNF VPWR Y X VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 M=2
* pull-up: VPWR, B, W, A1 parallel A2, Z, A1 parallel A2, Y; B's pfet at the VPWR end (second review, case 1)
MP5 W B VPWR VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25
MP1 Z A1 W VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25
MP2 Z A2 W VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25
MP3 Y A1 Z VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25
MP4 Y A2 Z VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25
MPF VGND Y Z VPB sky130_fd_pr__pfet_01v8 W=0.55 L=0.25 M=3
.ENDS lr_sc__staoi21_1
