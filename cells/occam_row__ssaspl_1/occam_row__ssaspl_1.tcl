# occam_row__ssaspl_1 -- SSASPL pulsed latch, 7T, drive 1, row form, 8 sites.
#
# One n strip holds all the nfets on an Euler path of the pull-down:
#   X |CKP| VGND |CKP| X |D| Q_N |Q| VGND |Q_N| Q |D_N| X
# (M1 as two fingers, M2, N2, N1, M3); the two weak hvt pfets sit over the
# cross-coupled gates:   Q_N |Q| VPWR |Q_N| Q.
# M1 has two fingers: it is in series with M2 (M3) against a pull-up, and
# the slice form's tighter wiring (more resistance into the same
# capacitance) needs the stronger clocked device to write within the
# margin test's ceiling.
# The layout is drawn for compaction: one row of gate contacts, so that the
# slice form can be as low as the devices allow. Gates D, Q, Q_N, D_N stand
# wide enough apart (node+16) for their contact pads to share the row; the
# CKP contact steps left over the VGND source.
# Wiring, from the VGND rail up: X's strap on li1 (li.3 above the rail)
# joins X's two ends under the other contacts; the middle VGND source
# reaches the met1 rail through an mcon; Q_N and Q leave their n drains on
# met1 (mcons over the contacts) and rise to their p drains; the contact of
# gate Q runs on met1 just above the n contacts to Q's riser, the contact of
# gate Q_N on met1 above the contact row to Q_N's riser.
# Steps: frame, transistors, X, contact row, cross-coupling, rails, pins,
# features.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 8]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set hw [/ $lw 2] ; set ls [R li.s]
set ms [R m1.s] ; set me [R m1.mcon] ; set med [R m1.mcond]
set hm [/ [R m1.w] 2]

# -- X's strap: li.3 above the VGND li1 rail
set xw1 [+ $hw $ls]                                        ;# li.3
set xw2 [+ $xw1 $lw]
# -- transistors: n contacts li.3 above X's strap, one on each node
set clo [+ $xw2 $ls]                                       ;# li.3
set low [list $clo [+ $clo $c]]
set wide [- [+ $c [* 2 [R li.licon]] $ls] [+ $c [* 2 [R licon.gate]] [R poly.w]]]   ;# x-ext pads li.3 apart
# the VGND and Q nodes either side of gate Q_N stand further off, so that
# the p contacts above them keep li.3 from gate Q_N's li1 riser
set far [* 2 [- [+ $hw $ls $hc] [+ [/ [R poly.w] 2] [R licon.gate] $hc]]]
set nseq [list X CKP VGND/x CKP X D Q_N+$wide/x Q VGND+$far/x Q_N Q+$far/x D_N X]
set nw [+ [* 2 [+ [R licon.diff] $c [R licon.gate]]] [* 5 [+ $c [* 2 [R licon.gate]]]] \
          $wide [* 2 $far] [* 6 [R poly.w]]]
set x0 [/ [- $W $nw] 2]
set wn [u 0.60]
set ntop [max [+ $clo $c [R licon.diffd]] [+ [nbot] $wn]]  ;# licon.5c; poly.2 to a mirrored row
set n [strip n $x0 [- $ntop $wn] $wn $nseq $low]
# weak pfets over the cross-coupled gates, 0.36 um (diff/tap.2's least
# standard-cell width: special_pfet_01v8_hvt), as low as the n-well line
# allows, their contacts high in the diffusion (li.3 above gate Q_N's li1
# riser)
set w42 [R gate.wsc]
set ymn [+ $clo $hc]
# gate Q's run to Q's riser passes met1.2 above the n mcons and under gate
# Q's mcon, overlapping it (so that compaction may slide it under)
set yb [max [+ $ymn $hc $me $ms $hm] [- [pcrow] $hc]]        ;# met1.2
set y3 [+ $yb $hm $ms $me $hc]                             ;# met1.2
set yp [+ $y3 $hc $ls [R li.licon] $hc]                    ;# li.3 above gate Q_N's riser
set pbot [max [pbot] [- [+ $yp $hc [R licon.diffd]] $w42]] ;# licon.5c
set pseq [list Q_N/x Q VPWR+$far Q_N Q+$far]
set px0 [- [dict get $n g3] [/ [R poly.w] 2] [R licon.gate] $c [R licon.diff]]
set p [strip p $px0 $pbot $w42 $pseq [list [- $yp $hc] [+ $yp $hc]]]

# -- X: its three nodes drop to the strap
set xl [lindex [dict get $n c0] 0]
set xr [lindex [dict get $n c6] 2]
rect li $xl $xw1 $xr $xw2
foreach k {k0 k2 k6} {
    lassign [lindex [dict get $n $k] 0] x1 y1 x2 y2
    rect li $x1 $xw1 $x2 $y2
}

# -- the contact row: poly pads licon.8a in y, li1 pads li.5 in x; CKP's
#    two fingers meet on a poly bar over VGND, their contact in its middle
set yc [pcrow]
set ny2 [dict get $n y2]
set g0 [dict get $n g0] ; set g1 [dict get $n g1]
set ckx [dict get $n n1]
set pad(g0) [pcon $ckx $yc y x]
run poly [list $g0 $ny2 $g0 $yc]
run poly [list $g1 $ny2 $g1 $yc]
rect poly $g0 [- $yc $hc [R licon.polyd]] $g1 [+ $yc $hc [R licon.polyd]]
foreach g {g2 g3 g4 g5} {
    set gx [dict get $n $g]
    set pad($g) [pcon $gx $yc y x]
    if {$g in {g3 g4}} {
        run poly [list $gx $ny2 $gx [dict get $p y1]]
    } else {
        run poly [list $gx $ny2 $gx $yc]
    }
}

# -- Q_N and Q: met1 risers from the n drains (mcons on the contacts) to
#    the p drains. Pads: an mcon's met1 reaches met1.4 round it and met1.5
#    along one axis; risers keep met1.2 from the gate contacts' mcons.
set g2x [dict get $n g3] ; set g3x [dict get $n g4]
set plong [+ $hc $med] ; set pshort [+ $hc $me]           ;# met1.5, met1.4
# gate Q's mcon pad is long in y, gate Q_N's long in x
set xqn [- $g2x $pshort $ms $hm]                           ;# met1.2
set xq  [+ $g3x $plong $ms $hm]
foreach {node xv} [list n3 $xqn n5 $xq] {
    mcon [dict get $n $node] $ymn x
    run m1 [list $xv $ymn $xv $yp]
}
# Q_N's p drain: its li1 runs left onto the riser, whose mcon sits at the
# riser's top (the diffusion stays short; the li1 may stretch)
lassign [dict get $p c0] x1 y1 x2 y2
rect li [min $x1 [- $xqn $hc]] $y1 $x2 $y2
mcon $xqn $yp x
# Q's p mcon steps right, met1.2 clear of gate Q_N's mcon
set qpx [+ $g3x $plong $ms $plong]
lassign [dict get $p c2] x1 y1 x2 y2
rect li $x1 $y1 [max $x2 [+ $qpx $hc]] $y2
mcon $qpx $yp x
run m1 [list $xq $yp $qpx $yp]
# gate Q: its mcon on the contact, met1 just above the n mcons to Q's riser
mcon $g2x $yc y
run m1 [list $g2x $yc $g2x $yb $xq $yb]
# gate Q_N: its mcon met1.2 above that run; one solid block of met1
# (all Q_N) from it to Q_N's p mcon, met1.2 above gate Q's mcon
rect li [- $g3x $hw] [- $yc $hc [R li.licon]] [+ $g3x $hw] [+ $y3 $hc]
set m3pad [mcon $g3x $y3 x]
set yq [+ $yc $plong $ms]                                  ;# met1.2 over gate Q's mcon
rect m1 [- $xqn $hm] $yq [lindex $m3pad 2] [+ $yp $hc $me]

# -- rails: the VGND sources (over X's strap) through mcons whose met1
#    joins the rail, the VPWR source up
foreach k {n1 n4} {
    set m3 [mcon [dict get $n $k] $ymn x]
    rect m1 [lindex $m3 0] 0 [lindex $m3 2] [lindex $m3 1]
}
lassign [dict get $p c1] x1 y1 x2 y2
rect li $x1 $y1 $x2 $H

# -- access points for the tiled slice macro (occam::access): an mcon on
#    CKP, D and D_N where a via1 lands clear of the other nets' met1 (kp:
#    half a via1, via.5a, met1.2). D's sits on li1 from its pad, left of
#    Q_N's riser; CKP's at the left side, on li1 from its pad
#    (the slice's tap column comes in there; the tiled macro's hop tracks
#    run between it and D); D_N's on its poly contact (stacked), right
#    of Q's riser.
set kp [+ [/ [R via1.w] 2] [R m1.via1d] $ms]
lassign $pad(g2) dx1 dy1 dx2 dy2
set ax [- $xqn $hm $kp]
set ay [+ $yc $hc]                                       ;# half over the contact (stacked)
if {$ax - $hc < [lindex $pad(g0) 2] + $ls} {
    fail occam_row__ssaspl_1 li.3 "D's access point comes within li.3 of CKP's pad"
}
rect li [- $ax $hc] $dy1 [+ $ax $hc] $ay
access D $ax $ay
set cx [max [+ [/ [+ $ls 1] 2] $hc] \
            [+ [/ [R via1.w] 2] [/ [+ $ms 1] 2]]]              ;# li.3, met1.2 (half) from the side
if {$cx + $kp + [/ [R via1.w] 2] + [R m1.via1d] > $ax} {
    fail occam_row__ssaspl_1 met1.2 "CKP's access point does not fit left of D's"
}
lassign $pad(g0) cx1 cy1 cx2 cy2
rect li [- $cx $hc] [- $yc $hc] $cx1 [+ $yc $hc]
access CKP $cx $yc
lassign $pad(g5) nx1 ny1 nx2 ny2
set ax [+ $xq $hm $kp]
rect li $nx1 $ny1 [max $nx2 [+ $ax $hc]] $ny2
access D_N $ax $yc

# -- pins: input pads and the output drains widened over li1 track crossings
pin CKP li {*}[pinpad $pad(g0)]
pin D   li {*}[pinpad $pad(g2)]
pin D_N li {*}[pinpad $pad(g5)]
pin Q_N li {*}[pinpad [dict get $p c0]]
pin Q   li {*}[pinpad [dict get $p c2] [expr {[row::width] / [T site] - 2}]]   ;# the track right of Q's drain

# -- features for the damage tests: the clocked nfet's only source
#    contact; X's strap between its two ends
feature clk_source_contact ndc {*}[lindex [dict get $n k1] 0]
lassign [dict get $n c4] x1 - x2 -
feature inner_node li $x1 $xw1 $x2 $xw2
