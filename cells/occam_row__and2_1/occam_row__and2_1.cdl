* occam_row__and2_1: dual-rail DCVS AND2, drive 1 (hand-written schematic).
* X = A & B, X_N = !(A & B); A_N and B_N must be the complements of A and B.
* Tree of f: MA, MB in series pull X_N low when A & B. Tree of !f: MAN, MBN
* in parallel pull X low when !A | !B. The hvt pfets P1 (gate X_N) and P2
* (gate X) are cross-coupled and weak on purpose, so that either tree
* overpowers them; the pair restores full levels, so the cell may be driven
* from ideal sources in simulation (it is, and that is enough for DCVS).
* Sized for the slice form as well: nfets 0.60 um, pfets special_pfet_01v8_hvt
* 0.36 um (diff/tap.2's least standard-cell width).
*.PININFO A:I A_N:I B:I B_N:I VGND:I VNB:I VPB:I VPWR:I X:O X_N:O
.subckt occam_row__and2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XMA X_N A N1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMAN X A_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMBN X B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP1 X X_N VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XP2 X_N X VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
