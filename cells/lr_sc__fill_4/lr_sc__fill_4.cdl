* lr_sc__fill_4: rails and wells over 4 sites, no devices
.SUBCKT lr_sc__fill_4 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS lr_sc__fill_4
