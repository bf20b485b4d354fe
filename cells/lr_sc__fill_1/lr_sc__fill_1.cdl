* lr_sc__fill_1: rails and wells over 1 site, no devices
.SUBCKT lr_sc__fill_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS lr_sc__fill_1
