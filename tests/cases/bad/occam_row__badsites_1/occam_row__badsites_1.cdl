* no devices
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.subckt occam_row__badsites_1 VGND VNB VPB VPWR
.ends
