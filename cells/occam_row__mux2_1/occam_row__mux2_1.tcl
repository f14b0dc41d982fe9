# occam_row__mux2_1 -- dual-rail DCVS MUX2, drive 1, row form, 10 sites.
# X = S ? A1 : A0, X_N = !X; complementary inputs A0/A0_N, A1/A1_N, S/S_N.
#
# The tree of f (A1 over S, A0 over S_N) pulls X_N down; the tree of !f
# (A1_N over S, A0_N over S_N) pulls X down. The S and S_N nfets are shared
# by both trees: A1 and A1_N meet at node M1 over S, A0 and A0_N at M0 over
# S_N. Cross-coupled weak hvt pfets (0.36 um, special_pfet_01v8_hvt) load X
# and X_N. Drawn for the slice form: nfets 0.60 um, one row of gate
# contacts between the strips.
# One n strip on an Euler path of the pull-down graph (from M1 to M0, the
# two nodes of odd degree):
#   M1 |A1| X_N |A0| M0 |A0_N| X |A1_N| M1 |S| VGND |S_N| M0
# M1's two ends are joined by a li1 strap just above the VGND rail's li1
# (the contacts above it have their li1 left and right); M0's two ends by
# met1 under the height of the n contacts (met1.2 above the VGND rail),
# under X, M1 and VGND, which leave their contacts on li1 only.
# Two p strips:  VPWR |X_N| X   and   X_N |X| VPWR.
# The contact row holds eight pads, one per gate, and two gaps through
# which X_N and X rise on li1 from their n drains to the p strips:
#   A1 [X_N] A0 pX_N A0_N [X] A1_N pX S S_N
# (pX_N, pX: the gates of the pfets that pull X and X_N up). Pads stand at
# the least pad pitch (pad width plus poly.2), the gaps add li.3 on both
# sides of a li1 riser; the outer pads are flush with the outer edges of
# their gates.
# Wiring:
#   X:   the riser meets the drain of the first p strip on li1; an mcon on
#        the riser just above its n contact takes it on met1 under the
#        contact row (met1.2 above M0) to below the pX pad, up to its mcon.
#        No met1 of X lies in the contact row, so that A0_N and A1_N keep
#        an access point on their pads (an mcon whose met1 pad keeps met1.2
#        from other nets; A0_N's pad widened left for it).
#   X_N: the riser's top carries an mcon; met1 along the height of the p
#        contacts over the first p strip (down to the pX_N pad) to the
#        drain of the second.
# Steps: frame, rows, slots, transistors, gates, rails, M1, M0, X, X_N,
# pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}
set cell occam_row__mux2_1

# -- frame
set W [frame 10]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set hw [/ $lw 2] ; set ls [R li.s]
set hm [/ [R m1.w] 2] ; set ms [R m1.s]
set hr [/ [T rail] 2]
set hl [/ [R poly.w] 2]
set padx [+ $hc [R licon.poly]]                           ;# licon.8
set pp [+ [* 2 $padx] [R poly.s]]                         ;# pad pitch: poly.2
set pg [+ $lw [* 2 $ls] [* 2 $hc]]                        ;# pad to pad across a riser: li.3
set jog [- $padx $hl]                                     ;# pad flush with a gate edge
set mc  [+ $hc [R m1.mcon]]                               ;# met1.4

# -- device widths (slice: n <= 0.60, p 0.36)
set wn [u 0.60]
set wp [R gate.wsc]                                       ;# diff/tap.2: special_pfet_01v8_hvt

# -- rows (y): M1's li1 strap li.3 above the VGND rail's li1; the n
#    contacts li.3 above it, their mcons' met1 met1.2 above the VGND rail
set yc [pcrow]
set s1 [+ $hw $ls] ; set s2 [+ $s1 $lw]                   ;# li.3
set ncut [max [+ $s2 $ls] [- [+ $hr $ms $mc] $hc]]        ;# li.3, met1.2
set yn [+ $ncut $hc]
set ntop [ntop]
if {[+ $ncut $c [R licon.diffd]] > $ntop} {
    fail $cell licon.5c "the n contacts do not fit under the contact row"
}
set ny1 [- $ntop $wn]
if {$ny1 < [nbot]} { fail $cell poly.2 "the n strip reaches below nbot" }

# -- slots (x): pads and risers, left to right
set x0 [/ [R diff.s] 2]
set xend [+ [R licon.diff] $c [R licon.gate]]             ;# licon.5a, licon.11
set S(A1) [- [+ $x0 $xend $hl] $jog]
set S(A0)   [+ $S(A1) $pg]
set S(PXN)  [+ $S(A0) $pp]
set S(A0_N) [+ $S(PXN) $pp]
set S(A1_N) [+ $S(A0_N) $pg]
set S(PX)   [+ $S(A1_N) $pp]
set S(S)    [+ $S(PX) $pp]
set S(S_N)  [+ $S(S) $pp]
set rXN [/ [+ $S(A1) $S(A0)] 2]                           ;# the risers
set rX  [/ [+ $S(A0_N) $S(A1_N)] 2]
# n gates: under their pads, A1 and S_N flush with their pads' outer edges
array set G [list A1 [+ $S(A1) $jog] A0 $S(A0) A0_N $S(A0_N) A1_N $S(A1_N) \
                  S $S(S) S_N [- $S(S_N) $jog]]
if {[+ $G(S_N) $hl $xend $x0] > $W} {
    fail $cell diff/tap.3 "the n strip's right end is too close to the side"
}

# -- transistors. n strip: each contacted node widened to its gates'
#    distance; the contacts of X_N and X under their risers
set cn [+ $c [* 2 [R licon.gate]]]                        ;# a contacted node between gates
foreach {a b} {A1 A0 A0 A0_N A0_N A1_N A1_N S S S_N} {
    set wd($a) [- $G($b) $G($a) [R poly.w] $cn]
}
set seq [list M1 A1 X_N+$wd(A1)/x A0 M0+$wd(A0)/x A0_N \
              X+$wd(A0_N)/x A1_N M1+$wd(A1_N) S VGND+$wd(S) S_N M0]
# M1's two contacts sit low, on their strap (li.3 above the VGND rail's
# li1; clear of A1's pad above), the others over it
set lo [max [lindex [cwin n] 0] [+ $ny1 [R licon.diffd]]]             ;# licon.5c
set lo [list $lo [+ $lo $c]]
set hi [list $ncut [+ $ncut $c]]
# VGND's contact low too (li1 down to the rail); M0's right end as high as
# li.3 below the pads' li1 allows (its li1 up and down, beside VGND's)
set ll [R li.licon]
set mid [- $yc $hc $ll $ls $ll $c]                        ;# li.5, li.3
set mid [list $mid [+ $mid $c]]
set n [strip n [- $G(A1) $hl $xend] $ny1 $wn $seq [list $lo $hi $hi $hi $lo $lo $mid]]
foreach {g k} {g0 A1 g1 A0 g2 A0_N g3 A1_N g4 S g5 S_N} {
    if {[dict get $n $g] != $G($k)} { fail $cell layout "n gate $k is not under its pad" }
}
foreach {k r} [list c1 $rXN c3 $rX] {
    lassign [dict get $n $k] x1 - x2 -
    if {$x1 > $r - $hw || $x2 < $r + $hw} {
        fail $cell layout "a riser leaves its n contact's li1"
    }
}
if {[+ [dict get $n y2] [R pc.ndiff]] > [- $yc $hc]} {
    fail $cell licon.14 "the n strip reaches the contact row"
}
# p strips: the first (gate X_N, drain X) over the pX_N slot, the second
# (gate X, drain X_N) over the pX slot; the drains' li1 left and right,
# VPWR's up and down (li.3 between them)
set py1 [pbot]
set pa [strip p [- $S(PXN) $hl $xend] $py1 $wp {VPWR X_N X/x}]
set pb [strip p [- $S(PX) $hl $xend] $py1 $wp {X_N/x X VPWR}]
set yp [/ [+ [lindex [dict get $pa c0] 1] [lindex [dict get $pa c0] 3]] 2]

# -- gates: each column from its strip to the row, then its pad
set ny2 [dict get $n y2]
foreach {k s} {A1 n A0 n PXN p A0_N n A1_N n PX p S n S_N n} {
    if {$s eq "n"} {
        run poly [list $G($k) $ny2 $G($k) $yc]
    } else {
        run poly [list $S($k) $py1 $S($k) $yc]
    }
    set pad($k) [pcon $S($k) $yc y y]
}

# -- rails: the VGND node down, the VPWR nodes up
lassign [dict get $n c5] x1 y1 x2 y2
rect li $x1 0 $x2 $y2
foreach {q k} {pa c0 pb c1} {
    lassign [dict get [set $q] $k] x1 y1 x2 y2
    rect li $x1 $y1 $x2 $H
}

# -- M1: both ends down to a li1 strap
lassign [dict get $n c0] mx1 - - -
lassign [dict get $n c4] - - mx2 -
rect li $mx1 $s1 $mx2 $s2
foreach k {c0 c4} {
    lassign [dict get $n $k] x1 y1 x2 y2
    rect li $x1 $s1 $x2 $y2
}

# -- M0: both ends' mcons joined on met1 under the n contacts' height,
#    met1.2 above the VGND rail (M0 level); each mcon's pad reaches down to
#    it (no met1.2 notch)
set ym0 [+ $hr $ms $hm]                                   ;# met1.2
set y6 [/ [+ [lindex [dict get $n c6] 1] [lindex [dict get $n c6] 3]] 2]
foreach x [list [dict get $n n2] [dict get $n n6]] y [list $yn $y6] {
    lassign [mcon $x $y x] x1 - x2 -
    rect m1 $x1 [- $ym0 $hm] $x2 $y
}
run m1 [list [dict get $n n2] $ym0 [dict get $n n6] $ym0]

# -- X: li1 riser from its n drain to the p contacts' height, left onto
#    the first p strip's drain; an mcon low on the riser (its pad met1.2
#    above M0), met1 under the A1_N pad (met1.2 below its access pad) to
#    below the pX pad, up to its mcon. No met1 of X in the contact row:
#    A0_N's and A1_N's pads keep room for an access point.
set yx [max [+ $ym0 $hm $ms $mc] [+ [lindex [dict get $n c3] 3] $hc]]   ;# met1.2, above the n contact
lassign [dict get $pa c1] x1 y1 x2 y2
rect li [- $rX $hw] [lindex [dict get $n c3] 1] [+ $rX $hw] $y2
set tailX [list $x1 $y1 [+ $rX $hw] $y2]
rect li {*}$tailX
if {[- $yx $mc] < [lindex [dict get $n c3] 1]} { fail $cell mcon.1 "X's low mcon leaves its riser" }
mcon $rX $yx x
lassign [mcon $S(PX) $yc y] x1 y1 x2 -
run m1 [list $rX $yx $S(PX) $yx]
rect m1 $x1 [- $yx $hm] $x2 $y1                           ;# no met1.2 notch

# -- X_N: li1 riser from its n drain to the p contacts' height, an mcon on
#    its top; met1 along that height over the first p strip to the second
#    strip's drain, down to the pX_N pad on the way
set xd [dict get $pb n0]
rect li [- $rXN $hw] [lindex [dict get $n c1] 1] [+ $rXN $hw] [+ $yp $hc]
set riserXN [list [- $rXN $hw] [- $yp $hc] [+ $rXN $hw] [+ $yp $hc]]
mcon $rXN $yp x
mcon $xd $yp x
mcon $S(PXN) $yc x
run m1 [list $rXN $yp $xd $yp]
run m1 [list $S(PXN) $yp $S(PXN) $yc]

# -- pins: inputs on their pads (widened over a track crossing where one
#    is clear of the risers and neighbours); outputs on their li1 above
#    the contact row
set tyo [expr {round(double($yp - [lindex [T track_y] 0]) / [lindex [T track_y] 1]) + 1}]
pin A1   li {*}[pinpad $pad(A1)]
pin A0   li {*}[pinpad $pad(A0)]
#    (A0_N's pad widened left, li.3 from the pX_N pad's li1: an access pad
#    there keeps met1.2 from X's low mcon right of it and from the pX_N
#    mcon left of it)
lassign $pad(A0_N) x1 y1 x2 y2
set pad(A0_N) [list [+ [lindex $pad(PXN) 2] $ls] $y1 $x2 $y2]   ;# li.3
rect li {*}$pad(A0_N)
pin A0_N li {*}$pad(A0_N)
pin A1_N li {*}$pad(A1_N)
pin S    li {*}$pad(S)
pin S_N  li {*}[pinpad $pad(S_N)]
pin X    li {*}[pinpad $tailX "" $tyo]
pin X_N  li {*}[pinpad $riserXN "" $tyo]
