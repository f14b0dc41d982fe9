* occam_row__dly_1: delay stage (hand-written schematic).
* X = A, delayed: a long-channel nfet (L = 1.5 um) pulls N1 down slowly
* and sets the delay of X's rising edge (the edge the pulse generators
* time); N1's pull-up and the restoring inverter are minimum devices, so
* X falls soon. The internal node is N1. The pfets are 0.36 um wide
* (special_pfet_01v8_hvt), so the cell compacts to the slice pitch.
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O
.subckt occam_row__dly_1 A VGND VNB VPB VPWR X
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=1.50
XMP1 N1 A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMN2 X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 X N1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
