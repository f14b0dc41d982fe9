* occam_row__tie_1: tie cell, constant high (HI) and low (LO) outputs
* (hand-written schematic). Each output drives the other's gate.
*.PININFO HI:O LO:O VGND:I VNB:I VPB:I VPWR:I
.subckt occam_row__tie_1 HI LO VGND VNB VPB VPWR
XMN LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP HI LO VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ends
