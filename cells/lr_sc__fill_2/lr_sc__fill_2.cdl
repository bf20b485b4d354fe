* lr_sc__fill_2: rails and wells over 2 sites, no devices
.SUBCKT lr_sc__fill_2 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS lr_sc__fill_2
