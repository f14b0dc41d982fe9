* occam_row__pgen_1: pulse generator (hand-written schematic).
* X = A & !B: BN = !B; Y = NAND(A, BN); X = !Y through two parallel
* output fingers. The NAND's n stack is Y-BN-M-A-VGND.
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
.subckt occam_row__pgen_1 A B VGND VNB VPB VPWR X
XMN1 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 BN B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN2 M A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN3 Y BN M VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP3 Y BN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMN4 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN5 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP4 X Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
XMP5 X Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends
