* occam_row__tie_1: tie cell, constant high (HI) and low (LO) outputs
* (hand-written schematic). A diode-connected pfet holds P1 near VPWR; the
* nfet it gates pulls LO to VGND; LO turns on the pfet that pulls HI to VPWR.
* No node can latch the wrong way: P1 has no pull-down.
*.PININFO HI:O LO:O VGND:I VNB:I VPB:I VPWR:I
.subckt occam_row__tie_1 HI LO VGND VNB VPB VPWR
XMD P1 P1 VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMP1 HI LO VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMP2 HI LO VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMP3 HI LO VPWR VPB sky130_fd_pr__special_pfet_01v8_hvt w=0.36 l=0.15
XMN LO P1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends
