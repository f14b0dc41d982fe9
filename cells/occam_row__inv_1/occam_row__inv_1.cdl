* occam_row__inv_1: inverter, drive 1 (hand-written schematic)
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I Y:O
.subckt occam_row__inv_1 A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
