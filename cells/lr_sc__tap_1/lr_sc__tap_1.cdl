* lr_sc__tap_1: well ties only, no devices
.SUBCKT lr_sc__tap_1 VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS lr_sc__tap_1
