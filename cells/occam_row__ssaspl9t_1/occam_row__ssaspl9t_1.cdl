* occam_row__ssaspl9t_1: static differential sense-amp shared pulsed latch,
* 9-transistor form: the 7T latch of occam_row__ssaspl_1 (nfets 0.60 um,
* the most the 2.04 um slice template allows, the clocked nfet M1 as two
* fingers; pfets 0.36 um hvt) plus the input inverter I1/I2 that makes the
* internal DN = !D, so the cell takes a single-ended D (hand-written
* schematic).
* While CKP is high the D-side pull-down writes: D=1 pulls Q_N low through
* M2 and M1 (Q goes high), DN=1 pulls Q low through M3 and M1. The
* cross-coupled pair N1/P1, N2/P2 holds Q and Q_N; the hvt pull-ups are
* weak on purpose so that the M1-M2 (M1-M3) stack overpowers them. M1 is
* two fingers (M1A, M1B): the clocked device is in every write path.
* The inverter drives only M3's gate: its nfet is 0.60 um like the
* latch's, its pfet 0.36 um hvt (special_pfet_01v8_hvt, as P1, P2).
*.PININFO CKP:I D:I VGND:I VNB:I VPB:I VPWR:I Q:O Q_N:O
.subckt occam_row__ssaspl9t_1 CKP D VGND VNB VPB VPWR Q Q_N
XI1 DN D VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XI2 DN D VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XM1A X CKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XM1B X CKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XM2 Q_N D X VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XM3 Q DN X VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XN1 Q Q_N VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XN2 Q_N Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP1 Q Q_N VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XP2 Q_N Q VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
