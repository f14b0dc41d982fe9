* occam_row__split_1: single-to-dual splitter, drive 1 (hand-written
* schematic). X = A through two inverters (MN1/MP1A/MP1B make N1,
* MN2A/MN2B/MP2A/MP2B drive X); X_N = !A through one inverter whose
* pull-down is a stack of three nfets (MN3 over MN5 over MN4, inner nodes
* S1, S2) and whose pull-up is MP3A/MP3B: the stack is sized so that the
* one-stage path takes as long as the two-stage one, which matches the
* edges of X and X_N (skew: scripts/measure_io.tcl, reports/io.md).
* nfets 0.42 um, pfets 0.36 um fingers (special_pfet_01v8_hvt), so that
* the cell compacts to the slice pitch.
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I X:O X_N:O
.subckt occam_row__split_1 A VGND VNB VPB VPWR X X_N
XMN1 N1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMP1A N1 A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMP1B N1 A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMN2A X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMN2B X N1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XMP2A X N1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMP2B X N1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMN3 X_N A S1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 S1 A S2 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN4 S2 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP3A X_N A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.17
XMP3B X_N A VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.17
.ends
