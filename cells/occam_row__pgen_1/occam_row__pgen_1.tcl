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
#   BN  met1: up the BN column (mcons on both drains), along the n
#       contacts' row to BN's gate, up to its contact;
#   Y   met1: from Y's gate contact up to the p contacts' row, along it
#       over the NAND's p drain (mcon) to the last column, down to the
#       NAND's n drain (mcon).
# Steps: frame, contact row, transistors, gates, X, BN, Y, rails, pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 7]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set ls [R li.s] ; set ll [R li.licon]
set hw [/ $lw 2]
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
#    BN's end node is widened on its gate side so that B's contact pad, on
#    B's gate, keeps li.3 from BN's li1 strap (n drain to p drain) in its
#    column: from the node's contact centre to the gate, li.1 and li.3
#    (half a pad each side) instead of the contacted half pitch d. (An end
#    node's widening goes half to its gate side.) The VGND node between B
#    and Y is widened so that their two contacts' poly pads keep poly.2.
set wb [* 2 [max 0 [- [+ $c $ls] $d]]]
set wv [max 0 [- [+ [* 2 [+ $hc [R licon.poly]]] [R poly.s]] [+ [R poly.w] [* 2 [R licon.gate]] $c]]]
set wv [* 2 [/ [+ $wv 1] 2]]
#    X's p drain carries the pin X over an li1 track crossing; the X node
#    is widened further (in steps of two units) until a track crosses the
#    drain's pad (from the contact to X's strap) li.3 clear of the VPWR
#    straps either side (the node centres follow strip's rule: d from gate
#    centre to contact centre, a widening split in halves)
set g1 [+ $x0 [max [+ [R licon.diff] $c [R licon.gate] [- $wb [/ $wb 2]]] [R diff.ext]] $hp $d [/ $wv 2] $d [- $wv [/ $wv 2]]]
set n1 [- $g1 $d [- $wv [/ $wv 2]]]
lassign [T track_x] tx0 tdx
set xtr ""
for {set xw0 $xw} {$xw0 <= $xw + 200} {incr xw0 2} {
    set n2 [+ $g1 $d [/ $xw0 2]]
    set n3 [+ $n2 $d [- $xw0 [/ $xw0 2]] $d]
    set lo [- $n2 $hc] ; set hi [+ $g1 $hc $ls $lw]
    for {set i 0} {$tx0 + $i * $tdx < $n3} {incr i} {
        set t [+ $tx0 [* $i $tdx]]
        if {[min $lo [- $t $hw]] >= $n1 + $hc + $ls && [max $hi [+ $t $hw]] <= $n3 - $hc - $ls} {
            set xtr $i
            break
        }
    }
    if {$xtr ne ""} break
}
if {$xtr eq ""} { fail occam_row__pgen_1 li.3 "no li1 track crosses X's p drain clear of the VPWR straps" }
set xw $xw0
set n [strip n $x0 [- $ntop $wn] $wn [list BN+$wb B VGND+$wv Y X+$xw Y VGND BN M A Y] $nlow]
set p [strip p $x0 $pbot $wp [list BN+$wb B VPWR+$wv Y X+$xw Y VPWR BN Y A VPWR] $phigh]
foreach g {g0 g1 g2 g3 g4} {
    set gx [dict get $n $g]
    run poly [list $gx [dict get $n y2] $gx [dict get $p y1]]
}
set py1 [- $yc $hc $pe] ; set py2 [+ $yc $hc $pe]        ;# licon.8a

# -- gate contacts: B's on its gate; Y's on the first Y gate, joined to
#    the second by a poly bridge; BN's on its gate; A's right over the last
#    column, on a poly jog from its gate, far enough right for Y's met1 to
#    come down between BN's contact and A's access point (met1.2 from BN's
#    mcon pad, met1.1, then kp: half a via1, via.5a, met1.2)
set kp [+ [/ [R via1.w] 2] [R m1.via1d] [R m1.s]]
set hm [/ [R m1.w] 2]
set me [R m1.mcon]
set padB [pcon [dict get $n g0] $yc y y]
set gb [dict get $n g3]
set xyd [+ $gb $hc $me [R m1.s] $hm]
set xa [max [dict get $n n5] [+ $xyd $hm $kp]]
if {$xa + $hc + [R licon.poly] + [R poly.s] / 2 > $W} {
    fail occam_row__pgen_1 poly.2 "A's contact at x=[um $xa] um does not fit inside the cell"
}
set padA [pcon $xa $yc y y]
rect poly [dict get $n g4] $py1 $xa $py2
set gy [dict get $n g1]
set padY [pcon $gy $yc y y]
rect poly $gy [- $yc $hc] [dict get $n g2] [+ $yc $hc]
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

# -- BN: a li1 strap from its n drain to its p drain in its column; met1
#    from the n drain along the n row to its gate, up to its contact
set xb [dict get $n n0]
lassign [dict get $n c0] sx1 sy1 sx2 -
lassign [dict get $p c0] - - - sy2
rect li $sx1 $sy1 $sx2 $sy2
mcon $xb $ymn x
mcon $gb $yc y
run m1 [list $xb $ymn $gb $ymn $gb $yc]

# -- Y: from its gate contact up to the p row, along it over the NAND's p
#    drain, down at xyd (between BN's contact and A's access point) to the
#    n row, along it to the NAND's n drain
set xn5 [dict get $n n5]
mcon $gy $yc y
mcon [dict get $p n4] $ymp x
mcon $xn5 $ymn x
run m1 [list $gy $yc $gy $ymp $xyd $ymp $xyd $ymn $xn5 $ymn]
# (along the n row as high as the drain's mcon pad: no notch beside it)
rect m1 [- $xyd $hm] [- $ymn $hc $me] $xn5 [+ $ymn $hc $me]

# -- access points for the tiled slice macro (occam::access): B and A on
#    their contacts; X on li1 from its strap, kp right of Y's mcon pad
#    (its met1 kp left of BN's, its li1 li.3 left of BN's pad)
access B [dict get $n g0] $yc
access A $xa $yc
set xx [max [+ $gy $hc $me $kp] [+ $xs1 $hc]]
if {$xx + $kp > $gb - $hc - $me || $xx + $hc + $ls > [lindex $padBN 0]} {
    fail occam_row__pgen_1 met1.2 "no room for X's access point between Y's and BN's contacts"
}
rect li $xs1 [- $yc $hc] [+ $xx $hc] [+ $yc $hc]
access X $xx $yc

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
pin A li {*}[pinpad $padA]
pin B li {*}[pinpad $padB]
set ty [expr {int(ceil(double($qy2 - [lindex [T track_y] 0]) / [lindex [T track_y] 1]))}]
pin X li {*}[pinpad [list $ox1 $qy1 $xs2 $qy2] $xtr $ty]
