# occam_row__pgen_1 -- pulse generator, row form, 6 sites. X = A & !B.
# A is a delayed clock and B the same clock n delay stages later: X is a
# pulse from A's rising edge to B's. Circuit: an inverter makes BN from B,
# a NAND2 of A and BN makes Y, and a two-finger inverter drives X (the
# latch clock pins) from Y. The output fingers sit in the middle of one
# Euler path per strip, which needs no break:
#   n: BN |B| VGND |Y| X |Y| VGND |A| M |BN| Y
#   p: BN |B| VPWR |Y| X |Y| VPWR |A| Y |BN| VPWR
# (the NAND's n stack is Y-BN-M-A-VGND; M is contacted so that the n and p
# nodes line up, its pad is not wired). Devices: n 0.65 um, p 0.42 um; the
# p strip is kept narrow so that the wiring rows fit between the strips.
# Wiring, between the strips, bottom to top:
#   row 1 (li1 track y3): the contacts of B and A (the pins);
#   row 2: Y's contact on a poly bridge that joins the two Y gates over
#          the X column, and Y's li1 run to the right;
#   row 3: BN's li1 run from its strap at the left side (stepped left of
#          B's pad) to BN's gate contact at the right;
# X joins its n and p drains on met1 (an li1 strap there would leave Y's
# gates no contact); Y reaches the NAND's p drain and n drain on met1.
# Steps: frame, transistors, gates, BN, Y, X, rails, pins, features.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 6]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set ls [R li.s] ; set ll [R li.licon]
set pe [R licon.polyd]
set hr [/ [T rail] 2]

# -- rows
set y1 [track y 3]                                        ;# B and A contacts
set y2 [+ $y1 $lw $ls]                                    ;# li.3: Y's contact and run
set y3 [+ $y2 $lw $ls]                                    ;# li.3: BN's run
set nlo [lindex [cwin n] 0] ; set phi [lindex [cwin p] 1]
set nwin [list $nlo [+ $nlo $c]]
set pwin [list [- $phi $c] $phi]
# BN's gate contact: as high as licon.9 lets it under the p strip; its pad
# (li.5 in y) reaches row 3's run
set w42 [u 0.42]
set py1 [- [T pdiff_y2] $w42]
set ybn [- $py1 [R pc.pdiff] $hc]                         ;# licon.9
if {[+ $y3 $hc $ls] > [- $phi $c $ll]} {
    fail occam_row__pgen_1 li.3 "row 3 reaches the p contacts' pads"
}
if {[- [- $y1 $hc] [ntop]] < [R pc.ndiff]} {
    fail occam_row__pgen_1 licon.14 "row 1 is too close to the n strip"
}
if {[+ $ybn $hc $ll] < [- $y3 $hc]} {
    fail occam_row__pgen_1 li.5 "BN's contact pad does not reach row 3"
}

# -- transistors
set x0 [+ [/ [R diff.s] 2] [u 0.05]]                      ;# diff/tap.3 (half) + BN's step
set nseq {BN B VGND Y X Y VGND A M BN Y}
set pseq {BN B VPWR Y X Y VPWR A Y BN VPWR}
set n [strip n $x0 [T ndiff_y1] [- [ntop] [T ndiff_y1]] $nseq $nwin]
set p [strip p $x0 $py1 $w42 $pseq $pwin]
foreach g {g0 g1 g2 g3 g4} {
    set gx [dict get $n $g]
    run poly [list $gx [dict get $n y2] $gx $py1]
}

# -- B and A: contacts in row 1 (B's pad li.5 in y, clear of BN's strap)
set padB [pcon [dict get $n g0] $y1 y y]
set padA [pcon [dict get $n g3] $y1 y x]

# -- Y: the two Y gates joined by a poly bridge over the X column, Y's
#    contact on it, li1 run right to a via; met1 from there to the NAND's
#    p drain (node 4 of p) and on to its n drain (node 5 of n)
set gy1 [dict get $n g1] ; set gy2 [dict get $n g2]
set hp [/ [R poly.w] 2]
set xm [dict get $n n2]
rect poly [- $gy1 $hp] [- $y2 $hc $pe] [+ $gy2 $hp] [+ $y2 $hc $pe]   ;# licon.8a
pcon $xm $y2 y x
set gbn [dict get $n g4]
set padBNx1 [- $gbn $hc]                                  ;# BN's pad (li.5 in y)
set vy [- $padBNx1 $ls $hc]                               ;# li.3 from it
rect li $xm [- $y2 $hc] [+ $vy $hc] [+ $y2 $hc]
mcon $vy $y2 y
set xp4 [dict get $p n4] ; set xn5 [dict get $n n5]
set ymn [+ $hr [R m1.s] [R m1.mcon] $hc]                  ;# met1.2, met1.4 over VGND
set ymp [- $H $hr [R m1.s] [R m1.mcon] $hc]               ;# ... under VPWR
mcon $xp4 $ymp x
mcon $xn5 $ymn x
run m1 [list $vy $y2 $vy $ymp $xn5 $ymp $xn5 $ymn]

# -- BN: strap from the n and p drains at the left, stepped left so that it
#    clears B's pad (li.3), run in row 3 to BN's gate contact
lassign [dict get $n c0] sx1 sy1 sx2 -
lassign [dict get $p c0] - - - sy2
set bx2 [- [lindex $padB 0] $ls]                          ;# li.3
set bx1 [- $bx2 $lw]
if {$bx1 < $ls / 2} { fail occam_row__pgen_1 li.3 "BN's strap leaves the cell" }
rect li $bx1 $sy1 $sx2 [lindex [dict get $n c0] 3]
rect li $bx1 [lindex [dict get $p c0] 1] $sx2 $sy2
rect li $bx1 $sy1 $bx2 $sy2
set padBN [pcon $gbn $ybn y y]
rect li $bx1 [- $y3 $hc] [lindex $padBN 2] [+ $y3 $hc]

# -- X: n and p drains of the output fingers joined on met1
mcon $xm $ymn x
mcon $xm $ymp x
run m1 [list $xm $ymn $xm $ymp]

# -- rails: VGND sources down, VPWR sources up
foreach k {c1 c3} {
    lassign [dict get $n $k] x1 y1_ x2 y2_
    rect li $x1 0 $x2 $y2_
}
foreach k {c1 c3 c5} {
    lassign [dict get $p $k] x1 y1_ x2 y2_
    rect li $x1 $y1_ $x2 $H
}

# -- pins: A and B pads widened over the nearest track crossing; X on the
#    output fingers' p drain pad
pin A li {*}[pinpad $padA]
pin B li {*}[pinpad $padB]
pin X li {*}[pinpad [dict get $p c2]]
