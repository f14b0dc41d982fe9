* occam_row__d2s_1: differential-to-single-ended buffer, drive 1
* (hand-written schematic). No output inverter and no cross-coupling: an
* inverter N1/P1 makes XB = !Q, and the output stage is N2 (gate Q_N)
* pulling X down with P2 (gate XB) pulling X up. Q = 1 (Q_N = 0): XB = 0,
* P2 pulls X high; Q = 0 (Q_N = 1): N2 pulls X low, P2 is off. X = Q, full
* swing; XB is internal. Q = Q_N = 0 leaves X undriven (it holds its
* charge); Q = Q_N = 1 makes N2 and P2 fight (X unknown).
* nfets 0.60 um, pfets 0.36 um (special_pfet_01v8_hvt), so that the cell
* compacts to the slice pitch.
*.PININFO Q:I Q_N:I VGND:I VNB:I VPB:I VPWR:I X:O
.subckt occam_row__d2s_1 Q Q_N VGND VNB VPB VPWR X
XN1 XB Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XP1 XB Q VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XN2 X Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XP2 X XB VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
