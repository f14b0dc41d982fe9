# occam_row__or2_1 -- dual-rail DCVS OR2, drive 1, row form, 7 sites.
# X = A | B, X_N = !(A | B); complementary inputs A/A_N, B/B_N.
#
# OR2 is AND2 of the complements with the outputs exchanged: the tree of f
# (A, B in parallel) pulls X_N down; the tree of !f (A_N, B_N in series)
# pulls X down; cross-coupled weak hvt pfets (0.36 um,
# special_pfet_01v8_hvt) load X and X_N. This script is the drawing of
# occam_row__and2_1 under the name map below; the comments name the nodes
# as in AND2. Drawn for the slice form: nfets 0.60 um, one row of gate
# contacts between the strips, the cross-coupling on met1 at the heights of
# the n and p contacts (no extra met1 level).
# One n strip on the Euler path of the pull-down graph (AND2 names):
#   VGND |A_N| X |B_N| VGND |B| n1~ |A| X_N
# and one p strip above its middle:   X |X_N| VPWR |X| X_N
# The contact row holds six pads, one per gate, at the least pad pitch
# (pad width plus poly.2), in the order A_N, B_N, X_N, X, B, A: the n strip
# spreads its gates under its four pads (the middle VGND node is long), the
# p gates come down to the two middle pads. The outer pads reach outwards
# from their gates (flush with the gates' inner edges), the p gates stand
# flush with their pads' outer edges, so that six pads and the strips' end
# nodes fit in seven sites.
# Wiring (AND2 names):
#   X: from its n drain (left) along the n-contact height: left to a met1
#      riser up to an mcon on a li1 tail of its p drain (left end of the p
#      strip), right (over VGND only) to an mcon on a li1 tail left of the
#      X gate pad.
#   X_N: from its n drain (right end) along the n-contact height to a met1
#      riser right of the X gate's mcon, up to the p-contact height, along
#      it over its p drain (right end of the p strip) to above the X_N gate
#      pad, down to it.
#   The risers stand where every input pin keeps an access point (an mcon
#   in its li1 whose met1 pad -- the larger of an mcon's and a via1's,
#   what a router's stack leaves -- keeps met1.2 from other nets): A_N's
#   on the first track, A's on its pad, B_N's on its pad widened right,
#   B's on its pad widened right.
# Steps: names, frame, row, transistors, gates, rails, X, X_N, pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- names: the AND2 drawing under the map A->A_N, B->B_N, A_N->A,
#    B_N->B, X->X_N, X_N->X
set cell occam_row__or2_1
array set N {A A_N B B_N A_N A B_N B X X_N X_N X}

# -- frame
set W [frame 7]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set ls [R li.s] ; set ll [R li.licon]
set hm [/ [R m1.w] 2]
set hl [/ [R poly.w] 2]
set padx [+ $hc [R licon.poly]]                           ;# licon.8
set pp [+ [* 2 $padx] [R poly.s]]                         ;# pad pitch: poly.2
set jog [- $padx $hl]                                     ;# pad flush with a gate edge
set mc [+ $hc [R m1.mcon]]                                ;# met1.4
# a router's pad on an input: the larger of an mcon's (met1.4) and a
# via1's (via.1a with via.4a), its short half side (the long one in y)
set ap [max $mc [/ [R via1.w] 2]]

# -- the contact row and the device widths (slice: n <= 0.60, p 0.36)
set yc [pcrow]
set wn [u 0.60]
set wp [R gate.wsc]                                       ;# diff/tap.2: special_pfet_01v8_hvt

# -- x: the strips' ends half of diff/tap.3 from the sides; six pads at
#    the pad pitch, the first flush with the right edge of the first gate
set x0 [/ [R diff.s] 2]
set xend [+ [R licon.diff] $c [R licon.gate]]             ;# licon.5a, licon.11
set g0 [+ $x0 $xend $hl]
set P0 [- $g0 $jog]
for {set i 0} {$i < 6} {incr i} { set P($i) [+ $P0 [* $i $pp]] }
# n gates: A_N under P0 and A under P5 (flush with their pads' inner
# edges), B_N under P1, B under P4 poly.2 left of A (over the uncontacted
# n1)
set gAN $g0
set gBN $P(1)
set gA [- $P(5) $jog]
set gB [- $gA [R poly.w] [R poly.s]]                      ;# uncontacted node: poly.2
if {[+ $gA $hl $xend $x0] > $W} {
    fail $cell diff/tap.3 "the n strip's right end is too close to the side"
}
if {[- [min [- $gA $hl] [- $P(5) $padx]] [max [+ $gB $hl] [+ $P(4) $padx]]] < [R poly.s]} {
    fail $cell poly.2 "the poly of B and A in the contact row"
}
set gx  [- $P(2) $jog]                                    ;# p gate X_N, flush left
set gxx [+ $P(3) $jog]                                    ;# p gate X, flush right
set cn [+ $c [* 2 [R licon.gate]]]                        ;# a contacted node between gates
set wX [- $gBN $gAN [R poly.w] $cn]                       ;# widening of node X
set wG [- $gB $gBN [R poly.w] $cn]                        ;# ... of the middle VGND
set wV [- $gxx $gx [R poly.w] $cn]                        ;# ... of VPWR
foreach v {wX wG wV} { if {[set $v] < 0} { fail $cell layout "node widening $v < 0" } }

# -- transistors. n strip at the bottom (poly.2 to a mirrored row), its
#    contacts low: li.3 above the VGND rail's li1, and their mcons' met1
#    met1.2 above the VGND rail
set ny1 [nbot]
set cl [max [lindex [cwin n] 0] [- [+ [/ [T rail] 2] [R m1.s] $mc] $hc]]   ;# li.3, met1.2
set n [strip n $x0 $ny1 $wn \
          [list VGND $N(A_N) $N(X)+$wX $N(B_N) VGND+$wG $N(B) n1~ $N(A) $N(X_N)] \
          [list $cl [+ $cl $c]]]
if {[dict get $n g0] != $gAN || [dict get $n g1] != $gBN || [dict get $n g2] != $gB
    || [dict get $n g3] != $gA} {
    fail $cell layout "n gates not under their pads"
}
if {[+ [dict get $n y2] [R pc.ndiff]] > [- $yc $hc]} {
    fail $cell licon.14 "the n strip reaches the contact row"
}
# p strip at the template's lowest line, its contacts' li1 left and right
# (li.3 above the pads' li1; VPWR's node widened so that its li1 keeps li.3
# from the drains')
set py1 [pbot]
set px0 [- $gx $hl $xend]
set p [strip p $px0 $py1 $wp [list $N(X)/x $N(X_N) VPWR+$wV/x $N(X) $N(X_N)/x]]
if {[dict get $p g0] != $gx || [dict get $p g1] != $gxx} {
    fail $cell layout "p gates not at their pads"
}

# -- gates: each column from its strip to the row, then its pad
set ny2 [dict get $n y2]
foreach {s gc px} [list n $gAN $P(0) n $gBN $P(1) p $gx $P(2) p $gxx $P(3) \
                        n $gB $P(4) n $gA $P(5)] {
    set ye [expr {$s eq "n" ? $ny2 : $py1}]
    run poly [list $gc $ye $gc $yc]
    lappend pads [pcon $px $yc y y]
}
lassign $pads padAN padBN padPXN padPX padB padA

# -- rails: the VGND nodes down, the VPWR node up
foreach k {c0 c2} {
    lassign [dict get $n $k] x1 y1 x2 y2
    rect li $x1 0 $x2 $y2
}
lassign [dict get $p c1] x1 y1 x2 y2
rect li $x1 $y1 $x2 $H

# -- the crossing, kept clear of the input pins' access points (an mcon
#    in the pin's li1 whose router's pad keeps met1.2 from other nets):
#    X's riser stands met1.2 right of A_N's access pad on the first li1
#    track, B_N's access pad met1.2 right of it on B_N's pad (widened
#    right); the X gate's mcon sits
#    on a li1 tail left of its pad, met1.2 from the X_N gate's mcon pad;
#    X_N rises met1.2 right of that, B's access pad met1.2 further right on
#    B's pad (widened), and A's pad has no met1 over it.
set ms [R m1.s]
set yn [/ [+ [lindex [dict get $n c1] 1] [lindex [dict get $n c1] 3]] 2]
set yp [/ [+ [lindex [dict get $p c0] 1] [lindex [dict get $p c0] 3]] 2]
set xr [+ [track x 0] $ap $ms $hm]                        ;# met1.2
set xbn [+ $xr $hm $ms $ap]                               ;# B_N's access, met1.2
set x3 [+ $P(2) $mc $ms $mc]                              ;# met1.2 (pads mdir y)
set xv [+ $x3 $mc $ms $hm]                                ;# met1.2
set xb [+ $xv $hm $ms $ap]                                ;# B's access, met1.2
if {[- [lindex $padA 0] [+ $xb $hc]] < $ls} {
    fail $cell li.3 "B's widened pad meets A's"
}
if {[+ $xbn $ap $ms] > [- $P(2) $mc]} {
    fail $cell met1.2 "X's riser leaves B_N no access pad"
}
if {[- [lindex $padPXN 0] [+ $xbn $hc]] < $ls} {
    fail $cell li.3 "B_N's widened pad meets X_N's gate pad"
}

# -- X: n drain (node 1) along the n-contact height to the riser, up to an
#    mcon on a li1 tail of its p drain (p node 0); along the n-contact
#    height to the X gate's mcon
set xX [dict get $n n1]
mcon $xX $yn x
lassign [dict get $p c0] x1 y1 x2 y2
set tailX [list [- $xr $hc] $y1 $x2 $y2]
rect li {*}$tailX
#    (its pad short in x: a router's met1 wire rising from B_N's access
#    point keeps met1.2 from it)
mcon $xr $yp y
rect li [- $x3 $hc] [- $yc $hc] $P(3) [+ $yc $hc]
mcon $x3 $yc y
run m1 [list $xr $yp $xr $yn $x3 $yn $x3 $yc]

# -- X_N: n drain (right end) along the n-contact height to its riser, up
#    to the p-contact height, along it over its p drain (p node 2) to the
#    X_N gate pad, down to it
set xXN [dict get $n n4]
mcon $xXN $yn x
mcon [dict get $p n2] $yp x
mcon $P(2) $yc y
run m1 [list $xXN $yn $xv $yn $xv $yp]
run m1 [list [max $xv [dict get $p n2]] $yp $P(2) $yp $P(2) $yc]

# -- pins: inputs on their pads (the outer two widened over a track
#    crossing, B's widened right to its access point), outputs on the p
#    drains' li1 widened over a crossing above them
set tyo [expr {round(double($yp - [lindex [T track_y] 0]) / [lindex [T track_y] 1]) + 1}]
lassign $padB x1 y1 x2 y2
set padB [list $x1 $y1 [max $x2 [+ $xb $hc]] $y2]
rect li {*}$padB
pin $N(A_N) li {*}[pinpad $padAN]
pin $N(A)   li {*}[pinpad $padA]
lassign $padBN x1 y1 x2 y2
set padBN [list $x1 $y1 [max $x2 [+ $xbn $hc]] $y2]
rect li {*}$padBN
pin $N(B_N) li {*}$padBN
pin $N(B)   li {*}$padB
pin $N(X)   li {*}[pinpad $tailX "" $tyo]
pin $N(X_N) li {*}[pinpad [dict get $p c2] "" $tyo]
