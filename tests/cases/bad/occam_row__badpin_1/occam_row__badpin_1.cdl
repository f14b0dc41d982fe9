* a schematic with pin A
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I
.subckt occam_row__badpin_1 A VGND VNB VPB VPWR
.ends
