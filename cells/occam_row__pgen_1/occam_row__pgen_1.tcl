# occam_row__pgen_1 -- pulse generator, row form, 6 sites. X = A & !B.
# A is a delayed clock and B the same clock n delay stages later: X is a
# pulse from A's rising edge to B's. Circuit: an inverter makes BN from B,
# a NAND2 of A and BN makes Y, and a two-finger inverter drives X (the
# latch clock pins) from Y. The output fingers sit in the middle of one
# Euler path per strip, which needs no break; one n over one p in every
# column:
#   n: BN |B| VGND |Y| X |Y| VGND |BN| M |A| Y
#   p: BN |B| VPWR |Y| X |Y| VPWR |BN| Y |A| VPWR
# (the NAND's n stack is Y-A-M-BN-VGND; M is contacted so that the n and p
# nodes line up, its pad is not wired). Devices: n 0.55 um, p 0.36 um
# (special_pfet_01v8_hvt), so that the cell compacts to the slice pitch;
# the weak p keeps X's rise later than the fast n makes its fall, so that a
# pulse ends (B rises: BN falls, Y rises, X falls) before the next one
# starts (its A rises: Y falls, X rises), through one stage less.
# Drawn for the slice form: one row of poly contacts (pcrow) between the
# strips, no two of them on neighbouring gates: B's contact steps left onto
# a poly jog over BN's column, A's steps right over the last column, Y's
# sits on the first Y gate (a poly bridge joins the second one under X's
# strap), BN's on its gate. Every diffusion contact keeps li.3 (with li.5)
# below or above the contact row.
# Wiring:
#   X   a li1 strap from the n drain to the p drain, li.3 right of Y's pad
#       (the X node is widened so the strap keeps li.3 from the VGND/VPWR
#       contacts to its right);
#   BN  met1: from both drains (mcons in the BN column) right to a riser
#       met1.2 right of B's access pad, along the n contacts' row to BN's
#       gate, up to its contact;
#   Y   met1: from Y's gate contact up to the p contacts' row, along it
#       over the NAND's p drain (mcon), down between BN's gate contact and
#       A's access pad, along the n row to the NAND's n drain (mcon).
# Access (a router's mcon and met1 pad on each pin, met1.2 clear of the
# other nets): B and A on the track crossings over their pads (x tracks 0
# and 5, the y track next to the contact row), which is why BN's and Y's
# risers stand beside them and not over the pads; X on its strap in the
# contact row, widened right between Y's and BN's gate contacts.
# Steps: frame, contact row, transistors, gates, X, BN, Y, rails, pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 6]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set ls [R li.s] ; set ll [R li.licon]
set pe [R licon.polyd]
set hp [/ [R poly.w] 2]
# widths: n and p stacked stay within the slice pitch
set wn [u 0.55]
set wp [R gate.wsc]                     ;# diff/tap.2: special_pfet_01v8_hvt 0.36

# -- the contact row: poly contacts on pcrow, their li1 pads long in y (li.5)
set yc [pcrow]
set padlo [- $yc $hc $ll] ; set padhi [+ $yc $hc $ll]
set ntop [ntop]
set pbot [pbot]
# diffusion contacts keep li.3 from the contact row's pads
set nlow [list 0 [- $padlo $ls $ll]]
set phigh [list [+ $padhi $ls $ll] [lindex [cwin p] 1]]

# -- transistors. The X node is widened by xw so that its strap, li.3
#    right of Y's pad, keeps li.3 from the VGND/VPWR contacts to its right:
#    from Y's gate to that contact's centre is 3 d + xw, d the gate-centre
#    to contact-centre distance (poly.1a/2 + licon.11 + licon.1/2)
set x0 [/ [R diff.s] 2]                                   ;# diff/tap.3 (half)
set d [+ $hp [R licon.gate] $hc]
set xw [max 0 [- [+ $c $lw [* 2 $ls]] [* 3 $d]]]         ;# li.3, li.1
set xw [* 2 [/ [+ $xw 1] 2]]                              ;# even: split in halves
set n [strip n $x0 [- $ntop $wn] $wn [list BN B VGND Y X+$xw Y VGND BN M A Y] $nlow]
set p [strip p $x0 $pbot $wp [list BN B VPWR Y X+$xw Y VPWR BN Y A VPWR] $phigh]
foreach g {g0 g1 g2 g3 g4} {
    set gx [dict get $n $g]
    run poly [list $gx [dict get $n y2] $gx [dict get $p y1]]
}
set py1 [- $yc $hc $pe] ; set py2 [+ $yc $hc $pe]        ;# licon.8a

# -- gate contacts: B's stepped left over BN's column, A's right over the
#    last column, on poly jogs from their gates; Y's on the first Y gate,
#    joined to the second by a poly bridge; BN's on its gate
set padB [pcon [dict get $n n0] $yc y y]
rect poly [dict get $n n0] $py1 [dict get $n g0] $py2
set padA [pcon [dict get $n n5] $yc y y]
rect poly [dict get $n g4] $py1 [dict get $n n5] $py2
set gy [dict get $n g1]
set padY [pcon $gy $yc y y]
rect poly $gy [- $yc $hc] [dict get $n g2] [+ $yc $hc]
set gb [dict get $n g3]
set padBN [pcon $gb $yc y y]

# -- X: strap li.3 right of Y's pad, over the right part of the drains' pads
lassign [dict get $n c2] ox1 oy1 ox2 oy2
lassign [dict get $p c2] - qy1 - qy2
set xs1 [+ [lindex $padY 2] $ls]                          ;# li.3
set xs2 [+ $xs1 $lw]
rect li $xs1 $oy1 $xs2 $qy2
rect li $ox1 $oy1 $xs2 $oy2
rect li $ox1 $qy1 $xs2 $qy2

# -- met1 rows: the n contacts' and the p contacts' centre lines
set ymn [/ [+ [lindex [dict get $n c0] 1] [lindex [dict get $n c0] 3]] 2]
set ymp [/ [+ [lindex [dict get $p c0] 1] [lindex [dict get $p c0] 3]] 2]

# -- access points of A and B: the track crossings over their pads (the
#    y track nearest the contact row); an access pad there is met1.4 round
#    the mcon and met1.5 more along y
set hm [/ [R m1.w] 2] ; set ms [R m1.s]
set ape [+ $hc [R m1.mcon]]                               ;# met1.4
set tyc [expr {int(round(double($yc - [lindex [T track_y] 0]) / [lindex [T track_y] 1]))}]
set ayc [track y $tyc]
set bax [track x 0] ; set aax [track x 5]
foreach {pn px pad} [list B $bax $padB A $aax $padA] {
    if {$px - $hc < [lindex $pad 0] - [R li.w] || $px + $hc > [lindex $pad 2] + [R li.w]} {
        fail occam_row__pgen_1 mcon.1 "$pn's track crossing is not beside its pad"
    }
}

# -- BN: from both drains right to its riser, met1.2 right of B's access
#    pad (met1.2 left of Y's gate mcon), along the n row to its gate, up
#    to its contact
set xb [dict get $n n0]
set xv [+ $bax $ape $ms $hm]                              ;# met1.2
if {$xv + $hm + $ms > $gy - $ape} {
    fail occam_row__pgen_1 met1.2 "BN's riser does not fit between B's access pad and Y's gate mcon"
}
mcon $gb $yc y
run m1 [list $xv $ymp $xv $ymn $gb $ymn $gb $yc]
foreach y [list $ymn $ymp] {
    # the drain's pad widened to the riser (no met1.2 notch)
    lassign [mcon $xb $y x] x1 y1 - y2
    rect m1 $x1 $y1 [+ $xv $hm] $y2
}

# -- Y: from its gate contact up to the p row, along it over the NAND's p
#    drain, down midway between BN's gate mcon and A's access pad (met1.2
#    from both), along the n row to the NAND's n drain
set xn5 [dict get $n n5]
mcon $gy $yc y
mcon [dict get $p n4] $ymp x
lassign [mcon $xn5 $ymn x] - y1 x2 y2
set ylo [+ $gb $ape $ms $hm] ; set yhi [- $aax $ape $ms $hm]   ;# met1.2
if {$ylo > $yhi} {
    fail occam_row__pgen_1 met1.2 "Y's riser does not fit between BN's gate mcon and A's access pad"
}
set xy [* 2 [/ [+ $ylo $yhi] 4]]
run m1 [list $gy $yc $gy $ymp $xy $ymp $xy $ymn]
rect m1 [- $xy $hm] $y1 $x2 $y2                            ;# no met1.2 notch

# -- X: its strap widened right in the contact row, li.3 short of BN's
#    pad, so that an access pad fits between Y's and BN's gate mcons
rect li $xs2 $padlo [- [lindex $padBN 0] $ls] $padhi        ;# li.3

# -- rails: VGND sources down, VPWR sources up
foreach k {c1 c3} {
    lassign [dict get $n $k] x1 - x2 y2
    rect li $x1 0 $x2 $y2
}
foreach k {c1 c3 c5} {
    lassign [dict get $p $k] x1 y1 x2 -
    rect li $x1 $y1 $x2 $H
}

# -- pins: A's and B's pads widened over the nearest track crossing; X on
#    its p drain's pad and strap, over the crossing above them (the track
#    below would come within li.3 of Y's pad)
foreach {pn px} [list A $aax B $bax] {
    pin $pn li {*}[pinpad [list [- $px $hc] [- $ayc $hc] [+ $px $hc] [+ $ayc $hc]]]
}
set ty [expr {int(ceil(double($qy2 - [lindex [T track_y] 0]) / [lindex [T track_y] 1]))}]
pin X li {*}[pinpad [list $ox1 $qy1 $xs2 $qy2] "" $ty]
