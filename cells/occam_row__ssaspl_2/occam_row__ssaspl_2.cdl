* occam_row__ssaspl_2: static differential sense-amp shared pulsed latch,
* 7-transistor core, drive 2 (hand-written schematic).
* What changed against occam_row__ssaspl_1: the same 7T core (nfets 0.60,
* the clocked nfet M1 as two fingers M1A/M1B, weak hvt pfets 0.36) now
* holds the internal pair QI/QNI, and two output inverters drive the pins:
* Q = !QNI (I1, I2a/b), Q_N = !QI (I3, I4a/b), each an nfet of 0.60 um and
* two 0.36 um hvt pfet fingers (the slice pitch allows no wider p
* transistor). What it buys: the output load no longer sits on the nodes
* the write must flip, so the write ratio stays ssaspl_1's (the pull-ups
* stay weak) and the write is no slower with a heavy load; Q and Q_N pull
* up through 0.72 um of pfet driven rail to rail instead of through
* ssaspl_1's single weak 0.36 um pull-up, which only turns on as the
* other node falls. Measured on the extracted netlists
* (occam_row__ssaspl_2.drive.tcl; 1 ns CKP pulse, 50 ps edges), 20 fF on
* Q and on Q_N, ssaspl_2 against ssaspl_1:
*   CKP->Q rise / fall  tt 319 / 364 ps (ssaspl_1 865 / 185 ps)
*                       ss 589 / 637 ps (ssaspl_1 1626 / 262 ps)
*   peak current into Q's load, rise / fall
*                       tt 84 / 171 uA (ssaspl_1 36 / 126 uA)
*                       ss 38 / 98 uA  (ssaspl_1 17 / 72 uA)
*   least writing CKP pulse (20 ps steps, with 20 fF loads)
*                       tt 100 ps (ssaspl_1 600 ps), ss 200 ps (ssaspl_1
*                       does not write within 1 ns); at 5 fF the margins
*                       bench's figures are in reports/margins.md
* The worst edge is about 2.4x (tt) and 2.6x (ss) faster; the price is
* the falling edge, which waits for the core's weak pull-up (at 5 fF
* ssaspl_1 falls in 82 ps, ssaspl_2 in 285 ps at tt), and 12 sites.
* While CKP is high the D-side pull-down writes: D=1 pulls QNI low through
* M2 and M1 (QI and Q go high), D_N=1 pulls QI low through M3 and M1.
*.PININFO CKP:I D:I D_N:I VGND:I VNB:I VPB:I VPWR:I Q:O Q_N:O
.subckt occam_row__ssaspl_2 CKP D D_N VGND VNB VPB VPWR Q Q_N
XM1A X CKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XM1B X CKP VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XM2 QNI D X VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XM3 QI D_N X VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XN1 QI QNI VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XN2 QNI QI VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XP1 QI QNI VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XP2 QNI QI VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XI1 Q QNI VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XI2a Q QNI VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XI2b Q QNI VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XI3 Q_N QI VGND VNB sky130_fd_pr__nfet_01v8 w=0.60 l=0.15
XI4a Q_N QI VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XI4b Q_N QI VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
.ends
