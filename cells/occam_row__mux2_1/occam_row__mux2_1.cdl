* occam_row__mux2_1: dual-rail DCVS MUX2, drive 1 (hand-written schematic).
* X = S ? A1 : A0, X_N = !X; A0_N, A1_N and S_N must be the complements of
* A0, A1 and S. Tree of f: MA1 over MS (node M1) or MA0 over MSN (node M0)
* pull X_N low. Tree of !f: MA1N over MS or MA0N over MSN pull X low; the
* S and S_N nfets are shared by both trees. The hvt pfets P1 (gate X_N)
* and P2 (gate X) are cross-coupled and weak on purpose, so that either
* tree overpowers them; the pair restores full levels, so the cell may be
* driven from ideal sources in simulation (it is, and that is enough for
* DCVS).
* Sized for the slice form as well: nfets 0.60 um, pfets special_pfet_01v8_hvt
* 0.36 um (diff/tap.2's least standard-cell width).
*.PININFO A0:I A0_N:I A1:I A1_N:I S:I S_N:I VGND:I VNB:I VPB:I VPWR:I X:O X_N:O
.subckt occam_row__mux2_1 A0 A0_N A1 A1_N S S_N VGND VNB VPB VPWR X X_N
XMS M1 S VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMSN M0 S_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMA1 X_N A1 M1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMA0 X_N A0 M0 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMA1N X A1_N M1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMA0N X A0_N M0 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP1 X X_N VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XP2 X_N X VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
