* occam_row__ssaspl_1: static differential sense-amp shared pulsed latch,
* 7-transistor form, drive 1 (hand-written schematic).
* While CKP is high the D-side pull-down writes: D=1 pulls Q_N low through
* M2 and M1 (Q goes high), D_N=1 pulls Q low through M3 and M1. The
* cross-coupled pair N1/P1, N2/P2 holds Q and Q_N; the hvt pull-ups are
* weak on purpose so that the M1-M2 (M1-M3) stack overpowers them. M1 is
* two fingers (M1A, M1B): the clocked device is in every write path.
*.PININFO CKP:I D:I D_N:I VGND:I VNB:I VPB:I VPWR:I Q:O Q_N:O
.subckt occam_row__ssaspl_1 CKP D D_N VGND VNB VPB VPWR Q Q_N
XM1A X CKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XM1B X CKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XM2 Q_N D X VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XM3 Q D_N X VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XN1 Q Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XN2 Q_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP1 Q Q_N VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XP2 Q_N Q VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
