* occam_row__buf_1: buffer, drive 1 (hand-written schematic)
* X = A through two inverters; the internal node is N1.
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
.subckt occam_row__buf_1 A VGND VNB VPB VPWR X
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP1 N1 A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMN2 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP2 X N1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
