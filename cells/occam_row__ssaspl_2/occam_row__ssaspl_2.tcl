# occam_row__ssaspl_2 -- SSASPL pulsed latch, 7T core, drive 2, row form,
# 12 sites. The 7T core of occam_row__ssaspl_1 (nfets 0.60 um, the most
# the slice template allows; the clocked nfet M1 as two fingers around
# one VGND source; weak hvt pfets 0.36 um) holds the internal pair QI/QNI;
# two output inverters drive Q = !QNI and Q_N = !QI.
#
# One n strip, an Euler path of all ten nfets:
#   Q_N |QI| VGND |QI| QNI |D| X |CKP| VGND |CKP| X |D_N| QI |QNI| VGND |QNI| Q
#   (I3, N2, M2, M1A, M1B, M3, N1, I1)
# The cross-coupled pair is split to the two ends, each half a vertical
# inverter whose drains a li1 strap joins (QNI left, QI right), and each
# output inverter stands beside the half whose input it shares: I3 (gate
# QI) beside N2 (gate QI), I1 (gate QNI) beside N1 (gate QNI), each pair
# of gates joined by a poly bar over their shared VGND source with one
# contact there. Over them two p strips, each output inverter two 0.36 um
# hvt fingers (the slice pitch allows no wider p transistor), the outer
# one beyond the n strip's end:
#   VPWR |QI| Q_N |QI| VPWR |QI| QNI          QI |QNI| VPWR |QNI| Q |QNI| VPWR
#   (I4A, I4B, P2)                            (P1, I2A, I2B)
# Q_N and Q are the outer straps. The long connections: QI from its strap
# on met1 along the contact row to the QI contact at the left; QNI from
# its strap on met1 at the p contacts' height (its mcon stacked on QNI's
# p contact) to over the QNI contact at the right, and down to it; X on
# a li1 strap above the VGND rail under M1's source. One row of gate
# contacts: QI, D, CKP, D_N, QNI.
# Steps: frame, transistors, X, gate columns and contact row, straps, QI
# and QNI, rails, pins, features.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 12]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set hw [/ $lw 2] ; set ls [R li.s]
set ms [R m1.s] ; set me [R m1.mcon] ; set med [R m1.mcond]
set pw [R poly.w] ; set hp [/ $pw 2]
set cg [R licon.gate] ; set ce [R licon.diff]
set edge [/ [+ [R diff.s] 1] 2]                             ;# diff/tap.3 across the cell side
set gp [+ $hc $cg $hp]                                     ;# a contacted node to its gate

# -- X's strap: li.3 above the VGND li1 rail
set xw1 [+ $hw $ls]                                        ;# li.3
set xw2 [+ $xw1 $lw]
# -- transistors: n contacts li.3 above X's strap, one on each node (li1
#    overlap in x over the strap)
set clo [+ $xw2 $ls]                                       ;# li.3
set low [list $clo [+ $clo $c]]
# D's and D_N's contacts (li1 overlap in y) stand on their gates: the
# straps beside them (QNI, QI) stand wide enough for li.3; the X nodes
# under them keep their li1 in x (li.3 below the pads), and M1's source
# between stands wide enough for li.3 to both
set xs [* 2 [- [+ $hc $ls $hw] $gp]]                       ;# li.3
set xv [* 2 [- [+ [* 2 [+ $hc [R li.licon]]] $ls] [* 2 $gp]]]   ;# li.3
set seqn [list Q_N QI VGND QI QNI+$xs D X/x CKP VGND+$xv/x CKP X/x D_N QI+$xs QNI VGND QNI Q]
set wn [u 0.60]
set ntop [max [+ $clo $c [R licon.diffd]] [+ [nbot] $wn]]  ;# licon.5c; poly.2 to a mirrored row
# the left p strip's outer finger and end node stand one gate pitch and
# an end node left of the n strip (whose first contact is licon.5a in)
set nend [max [+ $ce $c $cg] [R diff.ext]]                 ;# licon.5a, poly.7
set xn [- [+ $edge $nend $pw $cg] $ce]
# the pins D, CKP, D_N each widen over a li1 track in x (a router's via
# lands there): the strip slides right within the frame's slack until a
# track stands at most tol right of gate D and one at most tol left of
# gate D_N (D's pad widens right, D_N's left, CKP's pad between has room
# for its track either way)
set tol [u 0.04]
set need [+ $xn $ce $hc [* 17 $gp] [* 2 $xs] $xv $hp $nend $edge]
lassign [T track_x] t0 dt
set g2 [+ $xn $ce $hc [* 5 $gp] $xs]
set g25 [+ [* 6 $gp] $xv]                                  ;# gate D to gate D_N
for {set sh 0} {$sh <= [- $W $need]} {incr sh} {
    if {($t0 - $g2 - $sh) % $dt <= $tol && ($g2 + $sh + $g25 - $t0) % $dt <= $tol} break
}
if {$sh > [- $W $need]} { error "occam: no place in the frame where the pins' pads meet li1 tracks" }
set xn [+ $xn $sh]
set n [strip n $xn [- $ntop $wn] $wn $seqn $low]
if {[dict get $n g2] != [+ $g2 $sh] || [dict get $n g5] != [+ $g2 $sh $g25]} {
    error "occam: gates D, D_N off their computed places"
}
set xr [+ [dict get $n n8] $gp $hp $nend]                 ;# the right p strip's end
if {[+ $xr $edge] > $W} { error "occam: the strips need [um [+ $xr $edge]] um, the frame is [um $W] um" }

# -- heights: the contact row (QI's met1 runs along it), the p contacts
#    (QNI's met1 runs at their height)
set yc [pcrow]
set ymn [+ $clo $hc]
set w36 [R gate.wsc]
set pb [pbot]
set yp [+ $pb [R licon.diffd] $hc]                         ;# licon.5c
set pwin [list [- $yp $hc] [+ $yp $hc]]
if {$yp < [+ $yc $hc $med $ms $hc $me]} { error "occam: no room for QNI's met1 above QI's" }   ;# met1.2
set pL [strip p [+ $edge $sh] $pb $w36 [list VPWR QI Q_N QI VPWR QI QNI+$xs] $pwin]
set pR [strip p [- [dict get $n n6] $ce $hc] $pb $w36 [list QI+$xs QNI VPWR QNI Q QNI VPWR] $pwin]
foreach {s a t b} [list $pL n1 $n n0 $pL g1 $n g0 $pL g2 $n g1 $pR g0 $n g6 $pR g1 $n g7 $pR n2 $n n8] {
    if {[dict get $s $a] != [dict get $t $b]} { error "occam: p strip off its n column ($a/$b)" }
}

# -- X: M1's source between its X nodes, which drop to the strap under it
set xl [lindex [dict get $n c3] 0]
set xr2 [lindex [dict get $n c5] 2]
rect li $xl $xw1 $xr2 $xw2
foreach k {k3 k5} {
    lassign [lindex [dict get $n $k] 0] x1 y1 x2 y2
    rect li $x1 $xw1 $x2 $y2
}

# -- gate columns: the pair's and the inverters' gates run from n to p
#    diffusion, the outer fingers from p diffusion down to the contact
#    row; the others end at the contact row
set ny2 [dict get $n y2] ; set py1 [dict get $pL y1]
foreach g {g0 g1 g6 g7} {
    set gx [dict get $n $g]
    run poly [list $gx $ny2 $gx $py1]
}
foreach {s g} [list $pL g0 $pR g2] {
    set gx [dict get $s $g]
    run poly [list $gx $py1 $gx $yc]
}
foreach g {g2 g3 g4 g5} {
    set gx [dict get $n $g]
    run poly [list $gx $ny2 $gx $yc]
}
# -- the contact row: poly bars (licon.8a high) join each gate group,
#    its contact over a node where nothing else stands at the row
set hb [+ $hc [R licon.polyd]]                             ;# licon.8a
proc bar {x1 x2} { upvar 1 yc yc hb hb ; rect poly $x1 [- $yc $hb] $x2 [+ $yc $hb] }
set pad(QI)  [pcon [dict get $n n1] $yc y x] ; bar [dict get $pL g0] [dict get $n g1]
set pad(D)   [pcon [dict get $n g2] $yc y y]
set pad(CKP) [pcon [dict get $n n4] $yc y x] ; bar [dict get $n g3] [dict get $n g4]
set pad(D_N) [pcon [dict get $n g5] $yc y y]
set pad(QNI) [pcon [dict get $n n7] $yc y x] ; bar [dict get $n g6] [dict get $pR g2]

# -- straps: the drains of each vertical pair (Q_N, QNI, QI, Q) on li1
set straps {}
foreach {kn s kp} [list c0 $pL c1 c2 $pL c3 c6 $pR c0 c8 $pR c2] {
    lassign [dict get $n $kn] x1 y1 x2 -
    lassign [dict get $s $kp] - - - y2
    rect li $x1 $y1 $x2 $y2
    lappend straps [list $x1 $y1 $x2 $y2]
}

# -- QI: met1 from its strap's mcon to its contact's, both in the contact
#    row, along a lane just under the row (met1.2 over the mcon pad of
#    M1's source); QNI: met1 from its strap (the mcon on its p contact)
#    along a lane over the middle, to over its contact, and down to it.
#    Between the lanes the inputs' access pads (a router's mcon, its met1
#    pad met1.5 long in y) keep met1.2 from both; QNI's lane still
#    overlaps its p contact's mcon pad (so that the slice form, which
#    keeps the order of overlapping shapes, need not stack them)
set hm [/ [R m1.w] 2]
# The inputs' access points (where a router lands on D, CKP, D_N and goes
# up through a via1: its lanes leave no met1 way out) stand between the
# lanes on three li1 tracks in x -- the met2 tracks, a pitch apart, so
# that two neighbours' stacks keep met1.2 and met2.2 in any orientation.
# The router's pad there is the larger of an mcon's (met1.4, met1.5) and
# a via1's (via.4a, via.5a), its half sides aps and apl; the strap mcons
# of QNI and QI beside D and D_N step aside (onto their li1, short in x)
# until that pad keeps met1.2 from them, long side either way.
# trk -- index of the first li1 track in x whose wire fits right of a
#        box's left edge (dir 1), or the last left of its right edge (-1)
proc trk {box dir} {
    lassign $box x1 - x2 -
    lassign [T track_x] t0 dt
    set h [/ [R li.w] 2]
    if {$dir > 0} { return [expr {int(ceil(double($x1 + $h - $t0) / $dt))}] }
    return [expr {int(floor(double($x2 - $h - $t0) / $dt))}]
}
set aps [max [+ $hc $me] [/ [R via1.w] 2]]                 ;# met1.4, via.4a
set apl [max [+ $hc $med] [+ [/ [R via1.w] 2] [R m1.via1d]]]   ;# met1.5, via.5a
set ax(D)   [track x [trk $pad(D) 1]]
set ax(CKP) [track x [expr {round(double(([lindex $pad(CKP) 0] + [lindex $pad(CKP) 2]) / 2 - $t0) / $dt)}]]
set ax(D_N) [track x [trk $pad(D_N) -1]]
if {$ax(CKP) - $ax(D) < $dt || $ax(D_N) - $ax(CKP) < $dt} {
    error "occam: the inputs' access tracks are not a track pitch apart"
}
# (its top edge not level with the contact row's li1 pads' bottom: the
# compactor would tie the two edges)
set yi [+ $ymn $hc $me $ms $hm]                            ;# met1.2
if {$yi + $hm == $yc - $hc} { incr yi [u 0.015] }
# (and the access point's li1 square clear above the input pads' li1, on
# the riser alone)
set ya [max [+ $yi $hm $ms $apl] [+ $yc $hc [R li.licon] $hw]]   ;# met1.2, li.5
set yq [+ $ya $apl $ms $hm]                                ;# met1.2
if {[+ $yi $hm] <= [- $yc $hc $med] || [- $yq $hm] >= [+ $yp $hc $med]} {
    error "occam: QI's or QNI's lane misses its mcon pads"
}
# (each mcon pad widened in y to its lane's far side: no sliver of met1
# where a pad and a lane overlap)
set qix [dict get $n n6] ; set gqix [dict get $n n1]
set xqi [max $qix [+ $ax(D_N) $apl $ms $hc $me]]            ;# met1.2, met1.4
foreach x [list $gqix $xqi] {
    set qipad [mcon $x $yc y]
    rect m1 [lindex $qipad 0] [- $yi $hm] [lindex $qipad 2] [lindex $qipad 3]
}
if {[- [lindex $pad(QNI) 0] [+ $xqi $hc]] < $ls} {
    error "occam: QI's strap mcon meets QNI's pad (li.3)"
}
run m1 [list $gqix $yi $xqi $yi]
set qnix [dict get $n n2] ; set gqnix [dict get $n n7]
set xqn [min $qnix [- $ax(D) $apl $ms $hc $me]]            ;# met1.2, met1.4
if {[- $xqn $hc] < [+ [lindex [dict get $pL c2] 2] $ls]} {
    error "occam: QNI's strap mcon meets VPWR's contact (li.3)"
}
set qnipad [mcon $xqn $yp y]
rect m1 [lindex $qnipad 0] [lindex $qnipad 1] [lindex $qnipad 2] [+ $yq $hm]
mcon $gqnix $yc y
run m1 [list $xqn $yq $gqnix $yq $gqnix $yc]

# -- rails: VGND sources down (M1's through an mcon whose met1 joins the
#    rail, over X's strap), VPWR sources up
foreach k {c1 c7} {
    lassign [dict get $n $k] x1 y1 x2 y2
    rect li $x1 0 $x2 $y2
}
set m [mcon [dict get $n n4] $ymn x]
rect m1 [lindex $m 0] 0 [lindex $m 2] [lindex $m 1]
foreach {s k} [list $pL c0 $pL c2 $pR c1 $pR c3] {
    lassign [dict get $s $k] x1 y1 x2 y2
    rect li $x1 $y1 $x2 $H
}

# -- pins: the input pads and the output straps widened over li1 track
#    crossings; the outputs at the n contacts' track row, away from the
#    core (nothing else stands beyond the n strip's ends there)
# QI's met1 runs over the input pads, so each input pad rises on li1
# (short: the pins' load is the pulse generator's and the previous
# stage's) to its access point between QI's and QNI's lanes, on its track
foreach p {D CKP D_N} {
    rect li [- $ax($p) $hw] [lindex $pad($p) 1] [+ $ax($p) $hw] [+ $ya $hw]
    pin $p li {*}$pad($p)    ;# on the pad (the slice form draws the riser in to nothing)
}
set ty [track y 2]
foreach {k p dir} {0 Q_N -1 3 Q 1} {
    lassign [lindex $straps $k] x1 - x2 -
    set stub [list $x1 [- $ty $hw] $x2 [+ $ty $hw]]
    set tx [track x [trk $stub $dir]]
    pinpad $stub [trk $stub $dir] 2
    pin $p li [- $tx $hw] [- $ty $hw] [+ $tx $hw] [+ $ty $hw]     ;# the crossing
}

# -- features for the damage tests: the clocked nfet's only source
#    contact (both fingers')
feature clk_source_contact ndc {*}[lindex [dict get $n k4] 0]

# -- the core's own nets, named for the margins' ratio bench (the pins Q
#    and Q_N are the output inverters')
net QI  li {*}$pad(QI)
net QNI li {*}$pad(QNI)
