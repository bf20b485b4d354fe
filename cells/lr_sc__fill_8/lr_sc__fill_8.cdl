* lr_sc__fill_8: rails and wells over 8 sites, no devices
.SUBCKT lr_sc__fill_8 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS lr_sc__fill_8
