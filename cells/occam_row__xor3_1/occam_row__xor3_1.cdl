* occam_row__xor3_1: dual-rail DCVS (differential cascode voltage switch)
* XOR3, drive 1 (hand-written schematic). X = A ^ B ^ C, X_N = !X; the
* inputs come in complementary pairs (A, A_N; B, B_N; C, C_N).
* The tree of f = A ^ B ^ C pulls X_N down, the tree of !f pulls X down;
* the two trees share every nfet:
*   C level:  MC (C) from VGND to C1, MCN (C_N) from VGND to C0;
*   B level:  M, the node where B ^ C = 1 (C1 through B_N, C0 through B),
*             MP, the node where B ^ C = 0 (C1 through B, C0 through B_N);
*   A level:  X_N from M through A_N and from MP through A,
*             X from M through A and from MP through A_N.
* The cross-coupled hvt pfets (P1 pulls X up, gated by X_N; P2 pulls X_N up,
* gated by X) are weak on purpose: 0.36 um (special_pfet_01v8_hvt, the
* least standard-cell width, so that the cell also fits the slice pitch);
* each three-high stack of 0.60 um nfets overpowers them at both corners.
* DCVS restores full levels at its outputs, so the simulation bench drives
* the inputs from ideal sources.
*.PININFO A:I A_N:I B:I B_N:I C:I C_N:I VGND:I VNB:I VPB:I VPWR:I X:O X_N:O
.subckt occam_row__xor3_1 A A_N B B_N C C_N VGND VNB VPB VPWR X X_N
XMC C1 C VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMCN C0 C_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMB1 M B_N C1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMB2 MP B C1 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMB3 M B C0 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMB4 MP B_N C0 VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMA1 X_N A_N M VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMA2 X A M VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMA3 X_N A MP VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XMA4 X A_N MP VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP1 X X_N VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XP2 X_N X VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
