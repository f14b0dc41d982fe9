* occam_row__xor2_1: dual-rail DCVS (differential cascode voltage switch)
* XOR2, drive 1 (hand-written schematic). X = A ^ B, X_N = !X; the inputs
* come in complementary pairs (A, A_N and B, B_N).
* The tree of f = A ^ B pulls X_N down, the tree of !f pulls X down; both
* share the bottom nfets MB (B) and MBN (B_N) and four A-level nfets:
* N1 = source of the A level when B = 1, N2 when B = 0.
* The cross-coupled hvt pfets (P1 pulls X up, gated by X_N; P2 pulls X_N up,
* gated by X) are weak on purpose: 0.36 um (special_pfet_01v8_hvt, the
* least standard-cell width, so that the cell also fits the slice pitch);
* each two-high stack of 0.60 um nfets overpowers them.
* DCVS restores full levels at its outputs, so the simulation bench drives
* the inputs from ideal sources.
*.PININFO A:I A_N:I B:I B_N:I VGND:I VNB:I VPB:I VPWR:I X:O X_N:O
.subckt occam_row__xor2_1 A A_N B B_N VGND VNB VPB VPWR X X_N
XMB N1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMBN N2 B_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMA1 X A N1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMAN1 X_N A_N N1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMA2 X_N A N2 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMAN2 X A_N N2 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP1 X X_N VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XP2 X_N X VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
