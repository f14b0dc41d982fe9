# occam_row__ssaspl9t_1 -- SSASPL pulsed latch, 9T (the 7T latch of
# occam_row__ssaspl_1 plus the input inverter that makes DN = !D), row
# form, 11 sites. Single-ended D. All nfets 0.60 um (the most the slice template
# allows), all pfets 0.36 um hvt (special_pfet_01v8_hvt); the clocked
# nfet M1 is two fingers around one VGND source, as in ssaspl_1.
#
# No signal crosses the core: the cross-coupled pair is split to the two
# ends of the cell, each half a vertical "inverter" (n and p on one gate
# column, their drains joined by a li1 strap), and the inverter I1/I2
# stands between M2 (gate D) and M3 (gate DN), so that D runs right from
# M2 to the inverter and DN right from the inverter to M3. Three n strips
# (their ends are different nets):
#   VGND |Q| Q_N |D| X     VGND |D| DN     X |CKP| VGND |CKP| X |DN| Q |Q_N| VGND
#   (N2, M2)               (I1)            (M1A, M1B, M3, N1)
# and over them three p strips:
#   VPWR |Q| Q_N           VPWR |D| DN                        Q |Q_N| VPWR
#   (P2)                   (I2)                               (P1)
# The long connections: Q (from its strap at the right to gate Q at the
# left) on met1 at the contact row, Q_N (from its strap at the left to
# gate Q_N at the right) on met1 at the p contacts' height (its mcon
# stacked on Q_N's p contact, so no lane is added above them: the lane
# there was what kept the earlier single-strip drawing, whose D and DN
# gates stood on both sides of the pair, from the 2.04 um slice pitch;
# the compactor knows no met2); X on a li1 strap above
# the VGND rail, under the n contacts; D on poly along the contact row
# from M2's gate to the inverter's; DN from its strap through a poly
# contact right of the inverter, then on poly above the contact row (no
# p diffusion stands between the inverter and M3) over M1 and down beside
# M3's gate into it. One row of gate contacts: Q, D (the pin), DN (right
# of the inverter), CKP (over M1's VGND source), Q_N.
# Access: Q's met1 runs over the input pads, so D and CKP rise on li1
# (short: the pins' load is the pulse generator's and the previous
# stage's) to access points on their x tracks between Q's lane, just
# under the contact row, and Q_N's, over it; a router's mcon and met1 pad
# there keep met1.2 from both (the pins are labelled on their pads, which
# the slice form keeps). CKP's li1 would meet DN's at the p contacts'
# height, which is why DN is not on li1.
# Steps: frame, transistors, X, contact row, D, DN, Q and Q_N, rails,
# pins, features.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 11]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set hw [/ $lw 2] ; set ls [R li.s] ; set lil [R li.licon]
set ms [R m1.s] ; set me [R m1.mcon] ; set med [R m1.mcond]
set hm [/ [R m1.w] 2]
set pw [R poly.w] ; set hp [/ $pw 2]
set cg [R licon.gate] ; set ce [R licon.diff]
set ds [R diff.s]                                          ;# diff/tap.3
set edge [/ [+ $ds 1] 2]                                   ;# half of it to the cell side

# -- X's strap: li.3 above the VGND li1 rail
set xw1 [+ $hw $ls]                                        ;# li.3
set xw2 [+ $xw1 $lw]
# -- transistors: n contacts li.3 above X's strap, one on each node (li1
#    overlap in x where the strap passes under)
set clo [+ $xw2 $ls]                                       ;# li.3
set low [list $clo [+ $clo $c]]
# DN's contact steps left from M3's gate over X's node: the node stands
# wide enough for the contact's poly to keep poly.2 from the CKP finger
# left of it
set xdn [* 2 [- [+ [R licon.poly] $hc [R poly.s]] [+ $cg $hc]]]   ;# poly.2
set seqA [list VGND Q Q_N D X]
# the inverter's two nodes stand over X's strap (li1 overlaps in x): wide
# enough apart for li.3 between them
set xb [- [+ $hc $lil $ls $hc $lil] [+ $hc $cg $pw $cg $hc]]   ;# li.3
set seqB [list VGND+$xb/x D DN+$xb/x]
set seqC [list X CKP VGND/x CKP X+$xdn DN Q Q_N VGND]
set wn [u 0.60]
set ntop [max [+ $clo $c [R licon.diffd]] [+ [nbot] $wn]]  ;# licon.5c; poly.2 to a mirrored row
set y0 [- $ntop $wn]
set nA [strip n $edge $y0 $wn $seqA $low]
set nB [strip n [+ [dict get $nA x2] $ds] $y0 $wn $seqB $low]     ;# diff/tap.3
set nC [strip n [+ [dict get $nB x2] $ds] $y0 $wn $seqC $low]
if {[+ [dict get $nC x2] $edge] > $W} {
    error "occam: the strips need [um [+ [dict get $nC x2] $edge]] um, the frame is [um $W] um"
}

# -- heights: the contact row, Q's met1 through it; Q_N's met1 lane above
#    (met1.2 from Q's and over its mcon pads); the p contacts
set yc [pcrow]
set ymn [+ $clo $hc]
set w36 [R gate.wsc]
set pb [pbot]
set yp [+ $pb [R licon.diffd] $hc]                         ;# licon.5c
set pwin [list [- $yp $hc] [+ $yp $hc]]
# Q's lane runs just under the contact row (met1.2 over the VGND
# sources' mcon pads, its top edge not level with the contact row's li1
# pads' bottom: the compactor would tie the two edges); Q_N's lane over
# the middle, its mcon on Q_N's p contact. Between the lanes the inputs'
# access pads (a router's mcon, its met1 pad met1.5 long in y) keep
# met1.2 from both, their li1 squares clear above the input pads' li1;
# Q_N's lane still overlaps its p contact's mcon pad (so that the slice
# form, which keeps the order of overlapping shapes, need not stack them)
if {$yp < [+ $yc $hc $med $ms $hc $me]} { error "occam: no room for Q_N's mcon above Q's" }
set yi [+ $ymn $hc $me $ms $hm]                            ;# met1.2
if {$yi + $hm == $yc - $hc} { incr yi [u 0.015] }
set ya [max [+ $yi $hm $ms $hc $med] [+ $yc $hc $hw]]       ;# met1.2; the pads' li1
set yq [+ $ya $hc $med $ms $hm]                            ;# met1.2
if {[+ $yi $hm] <= [- $yc $hc $med] || [- $yq $hm] >= [+ $yp $hc $me]} {
    error "occam: Q's or Q_N's lane misses its mcon pads"
}
set pA [strip p $edge $pb $w36 [list VPWR Q Q_N] $pwin]
set pB [strip p [dict get $nB x1] $pb $w36 [list VPWR+$xb D DN+$xb] $pwin]
# P1's strip starts at M3's Q node (a first node's contact stands
# licon.5a in from the diffusion's end)
set pC [strip p [- [dict get $nC n3] $ce $hc] $pb $w36 [list Q Q_N VPWR] $pwin]
foreach {a b} {A g0 B g0 C g3} {
    set gn [dict get [set n$a] $b] ; set gp [dict get [set p$a] [expr {$a eq "C" ? "g0" : $b}]]
    if {$gn != $gp} { error "occam: p gate of strip $a off its n column ([um $gn] / [um $gp])" }
}

# -- X: the strap from M2's X to M3's X, under the nodes between
set xl [lindex [dict get $nA c2] 0]
set xr [lindex [dict get $nC c2] 2]
rect li $xl $xw1 $xr $xw2
foreach {s k} [list $nA k2 $nC k0 $nC k2] {
    lassign [lindex [dict get $s $k] 0] x1 y1 x2 y2
    rect li $x1 $xw1 $x2 $y2
}

# -- gate columns: the pair's and the inverter's gates run from n to p
#    diffusion; the others end at the contact row
set ny2 [dict get $nA y2] ; set py1 [dict get $pA y1]
foreach {s g} [list $nA g0 $nB g0 $nC g3] {
    set gx [dict get $s $g]
    run poly [list $gx $ny2 $gx $py1]
}
foreach {s g} [list $nA g1 $nC g0 $nC g1 $nC g2] {
    set gx [dict get $s $g]
    run poly [list $gx $ny2 $gx $yc]
}
# -- the contact row, each contact over a node beside its gate (nothing
#    else stands at the row there): Q (over N2's VGND), D (over M2's X),
#    CKP (over M1's VGND, the two fingers joined by a poly bar), DN (over
#    M3's X), Q_N (over N1's VGND)
set hb [+ $hc [R licon.polyd]]                             ;# licon.8a
proc bar {x1 x2} { upvar 1 yc yc hb hb ; rect poly $x1 [- $yc $hb] $x2 [+ $yc $hb] }
set pad(Q)   [pcon [dict get $nA n0] $yc y x] ; bar [dict get $nA n0] [dict get $nA g0]
set pad(D)   [pcon [dict get $nA n2] $yc y x]
set pad(CKP) [pcon [dict get $nC n1] $yc y x] ; bar [dict get $nC g0] [dict get $nC g1]
# DN's contact: right of the inverter's DN node, its poly poly.4 clear of
# the inverter's p diffusion (the poly rises from it)
set dnx [dict get $nB n1]
set dcx [max [+ [dict get $pB x2] [R poly.diff] $hp] [+ [dict get $nB x2] [R poly.diff] $hp]]   ;# poly.4
set pad(DN)  [pcon $dcx $yc y x]
set pad(QN)  [pcon [dict get $nC n4] $yc y x] ; bar [dict get $nC g3] [dict get $nC n4]
# -- D: poly along the contact row from M2's gate to the inverter's
run poly [list [dict get $nA g1] $yc [dict get $nB g0] $yc]

# -- straps: each vertical pair's drains (Q_N, DN, Q) on li1
set straps {}
foreach {n p kn kp} [list $nA $pA c1 c1 $nB $pB c1 c1 $nC $pC c3 c0] {
    lassign [dict get $n $kn] x1 y1 x2 -
    lassign [dict get $p $kp] - - - y2
    rect li $x1 $y1 $x2 $y2
    lappend straps [list $x1 $y1 $x2 $y2]
}
# -- DN: its strap joins its contact's li1 pad in the contact row; the
#    poly rises from the contact poly.2 above the contact row's poly, runs
#    right over M1 (CKP's li1 crosses it) and comes down over M3's X node
#    (poly.2 from CKP's finger) into M3's gate
rect li [- $dnx $hw] [lindex $pad(DN) 1] [lindex $pad(DN) 2] [lindex $pad(DN) 3]
set ydp [+ $yc $hb [R poly.s] $hp]                         ;# poly.2
set dgx [dict get $nC n2]
run poly [list $dcx $yc $dcx $ydp $dgx $ydp $dgx $yc [dict get $nC g2] $yc]
if {[+ $dgx $hp [R poly.diff]] > [dict get $pC x1]} { error "occam: DN's poly comes within poly.4 of P1's diffusion" }

# -- Q: met1 from gate Q's contact to Q's strap along its lane; Q_N:
#    met1 from Q_N's strap along its lane to over gate Q_N's contact, and
#    down to it (each mcon pad widened in y to its lane's far side: no
#    sliver of met1 where a pad and a lane overlap)
set gqx [dict get $nA n0] ; set qx [dict get $nC n3]
foreach x [list $gqx $qx] {
    lassign [mcon $x $yc y] x1 - x2 y2
    rect m1 $x1 [- $yi $hm] $x2 $y2
}
run m1 [list $gqx $yi $qx $yi]
set qnx [dict get $nA n1] ; set gqnx [dict get $nC n4]
lassign [mcon $qnx $yp x] x1 y1 x2 -
rect m1 $x1 $y1 $x2 [+ $yq $hm]
mcon $gqnx $yc y
run m1 [list $qnx $yq $gqnx $yq $gqnx $yc]

# -- rails: the end VGND sources down on li1, the VGND sources over X's
#    strap through mcons whose met1 joins the rail, the VPWR sources up
foreach {s k} [list $nA c0 $nC c4] {
    lassign [dict get $s $k] x1 y1 x2 y2
    rect li $x1 0 $x2 $y2
}
foreach {s k} [list $nB n0 $nC n1] {
    set m [mcon [dict get $s $k] $ymn x]
    rect m1 [lindex $m 0] 0 [lindex $m 2] [lindex $m 1]
}
foreach {s k} [list $pA c0 $pB c0 $pC c1] {
    lassign [dict get $s $k] x1 y1 x2 y2
    rect li $x1 $y1 $x2 $H
}

# -- pins: input pads and the pair's straps, widened over li1 track
#    crossings
set yt $ya
lassign [T track_x] t0 dt
foreach p {D CKP} {
    set tx [track x [expr {round(double(([lindex $pad($p) 0] + [lindex $pad($p) 2]) / 2 - $t0) / $dt)}]]
    rect li [- $tx $hw] [lindex $pad($p) 1] [+ $tx $hw] [+ $yt $hw]
    # labelled on the pad (the slice form draws the riser in to nothing)
    pin $p li {*}$pad($p)
}
# the outputs widen at the li1 track row just under the p contacts, where
# their straps have no li1 beside them
set ty [track y 4]
foreach {k p} {0 Q_N 2 Q} {
    lassign [lindex $straps $k] x1 - x2 -
    pin $p li {*}[pinpad [list $x1 [- $ty $hw] $x2 [+ $ty $hw]]]
}

# -- features for the damage tests: the clocked nfet's only source
#    contact; X's strap under the inverter (M2 cut off from M1 and M3)
feature clk_source_contact ndc {*}[lindex [dict get $nC k1] 0]
feature inner_node li [dict get $nB x1] $xw1 [dict get $nB x2] $xw2
