* occam_row__pgen_1: pulse generator (hand-written schematic).
* X = A & !B: BN = !B; Y = NAND(A, BN); X = !Y through two parallel
* output fingers. The NAND's n stack is Y-A-M-BN-VGND. nfets 0.55 um,
* pfets 0.36 um (special_pfet_01v8_hvt), so the cell compacts to the
* slice pitch; with the weak pull-ups X falls (after B rises) sooner than
* it rises (after A rises), so a pulse ends before the next one starts.
*.PININFO A:I B:I VGND:I VNB:I VPB:I VPWR:I X:O
.subckt occam_row__pgen_1 A B VGND VNB VPB VPWR X
XMN1 BN B VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP1 BN B VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMN2 M BN VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN3 Y A M VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMP3 Y BN VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMN4 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMN5 X Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.55 l=0.15
XMP4 X Y VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMP5 X Y VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
