* occam_row__dly_1: delay stage (hand-written schematic).
* X = A, delayed: a long-channel inverter (L = 1.0 um) sets the delay,
* a minimum inverter restores the edge. The internal node is N1.
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
.subckt occam_row__dly_1 A VGND VNB VPB VPWR X
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.0
XMP1 N1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1.0
XMN2 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 X N1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
