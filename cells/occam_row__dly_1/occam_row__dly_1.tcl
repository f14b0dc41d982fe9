# occam_row__dly_1 -- delay stage, row form, 6 sites. X = A, delayed.
# Two inverters. The first pulls N1 down through a long-channel nfet
# (0.42 um, L = 1.5 um) whose weak current sets the delay of X's rising
# edge (the edge the pulse generators time); its pull-up is a minimum
# special_pfet_01v8_hvt (0.36/0.15), so X falls soon (the chain is ready
# for the next clock). The second, n 0.42 / p 0.36, restores the edge for
# the next stage and the pulse generators:
#   n: N1 |A (L 1.5)| VGND |N1| X      p: N1 |A| VPWR (long) |N1| X
# Each strip is two strip calls (the gate lengths differ) that share the
# rail node's contact. The long gate is long in x, so it costs width, not
# height (1.5 um is about as long as 6 sites hold); the short p gate
# stands at the left of its column. Drawn for the slice form: one n over
# one p in every column and one row of poly contacts (pcrow), between the
# strips:
#   A's contact sits on the long gate; N1's contact on the short gate;
#   N1 rises on li1 at the left (n drain to p drain) and crosses under A's
#   pad on met1 (mcons on the strap and on N1's pad), clear of A's access
#   point (an mcon on A's contact, where the tiled macro lands a via1); X's drains are
#   joined by a li1 strap at the right side, li.3 right of N1's pad.
#   N1's mcon stands left of its contact, on the pad's li1 widened left,
#   its met1 pad short in x: the pad keeps a router's pad on X's strap
#   (an mcon's, met1.5 long in x) met1.2 away, and a router's met1 wire
#   on X's track beside the cell's right side clear of it.
# The rail node's contacts keep li.3 (with li.5) from the contact row.
# Steps: frame, contact row, transistors, gates, N1, X, rails, pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 6]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set hw [/ $lw 2]
set ls [R li.s] ; set ll [R li.licon]
set wn [u 0.42]                                           ;# nfet_01v8's least
set wp [R gate.wsc]                     ;# diff/tap.2: special_pfet_01v8_hvt 0.36
set L [u 1.50]                                            ;# delay-setting length

# -- the contact row: poly contacts on pcrow, their li1 pads long in y (li.5)
set yc [pcrow]
set padlo [- $yc $hc $ll] ; set padhi [+ $yc $hc $ll]
set ntop [ntop]
set pbot [pbot]
# contacts beside a poly-contact pad keep li.3 from it
set nlow [list 0 [- $padlo $ls $ll]]
set phigh [list [+ $padhi $ls $ll] [lindex [cwin p] 1]]

# -- transistors. The second strip starts so that its first contact lands
#    on the first strip's last one (licon.5a left, licon.11 right).
set x0 [/ [R diff.s] 2]                                   ;# diff/tap.3 (half)
set end [max [+ [R licon.diff] $c [R licon.gate]] [R diff.ext]]   ;# licon.5a, licon.11, poly.7
set x2 [- [+ $x0 $end $L [R licon.gate]] [R licon.diff]]
#    The p gate under the long n gate is short, at the column's left; its
#    VPWR node is widened (on its gate side) by the difference of the
#    lengths, so that its contact lands on the n strip's VGND column.
set ny1 [- $ntop $wn]
set pw [* 2 [- $L [R poly.w]]]
set n1 [strip n $x0 $ny1 $wn {N1 A VGND} [list [cwin n] $nlow] $L]
set n2 [strip n $x2 $ny1 $wn {VGND N1 X} [list $nlow $nlow]]
set p1 [strip p $x0 $pbot $wp [list N1 A VPWR+$pw] [list [cwin p] $phigh]]
set p2 [strip p $x2 $pbot $wp {VPWR N1 X} [list $phigh $phigh]]
if {[dict get $n1 k1] ne [dict get $n2 k0] || [dict get $p1 k1] ne [dict get $p2 k0]} {
    fail occam_row__dly_1 licon.1 "the two strips' rail contacts do not coincide"
}
set ga [dict get $n1 g0] ; set gn [dict get $n2 g0]
if {[dict get $p1 g0] - [R poly.w] / 2 != $ga - $L / 2} {
    fail occam_row__dly_1 poly.1a "the short p gate does not start the long column"
}
# A's poly: the long gate's width up to poly.4 under the p strip, then the
# short p gate's
set ypw [- $pbot [R poly.diff]]                           ;# poly.4
rect poly [- $ga [/ $L 2]] [dict get $n1 y2] [+ $ga [/ $L 2]] $ypw
set gp [dict get $p1 g0]
run poly [list $gp $ypw $gp $pbot]
run poly [list $gn [dict get $n2 y2] $gn $pbot]

# -- gate contacts: A on the long gate (its poly lies inside the gate's),
#    N1 on the short one
set padA [pcon $ga $yc y y]
set padN [pcon $gn $yc y y]

# -- N1: strap from the n drain to the p drain at the left; met1 from an
#    mcon on the strap over A's pad to an mcon on N1's pad
lassign [dict get $n1 c0] sx1 sy1 sx2 -
lassign [dict get $p1 c0] - - - sy2
rect li $sx1 $sy1 $sx2 $sy2
#    (it dips under A's access point, keeping met1.2 from a via1's pad
#    there: kp is half a via1, via.5a, met1.2)
set sxm [dict get $n1 n0]
mcon $sxm $yc x
#    N1's mcon: its met1 pad (met1.4 across, short in x) met1.2 left of a
#    router's pad centred on X's strap, long in x: the larger of an mcon's
#    (met1.5) and a via1's (via.4a, via.5a)
set me [R m1.mcon] ; set ms [R m1.s]
set med [- [max [+ $hc [R m1.mcond]] [+ [/ [R via1.w] 2] [R m1.via1d]]] $hc]
lassign [dict get $n2 c1] ox1 - ox2 -
set xs1 [+ [lindex $padN 2] $ls]                          ;# li.3: X's strap
set xsc [/ [+ $xs1 [max [+ $xs1 $lw] $ox2]] 2]
set xm [min $gn [- $xsc $hc $med $ms $me $hc]]            ;# met1.5/via.5a, met1.2, met1.4
lassign $padN px1 py1 px2 py2
if {$xm - $hc < $px1} {
    set padN [list [- $xm $hc] $py1 $px2 $py2]
    rect li {*}$padN
}
mcon $xm $yc y
set kp [+ [/ [R via1.w] 2] [R m1.via1d] [R m1.s]]
set yl [- $yc $kp [/ [R m1.w] 2]]
run m1 [list $sxm $yc $sxm $yl $xm $yl $xm $yc]
# A's access point for the tiled slice macro: an mcon on its contact
access A $ga $yc

# -- X: the drains at the right, joined by a strap li.3 right of N1's pad,
#    kept half of li.3 inside the cell side
lassign [dict get $n2 c1] ox1 oy1 ox2 oy2
lassign [dict get $p2 c1] - qy1 - qy2
set xs1 [+ [lindex $padN 2] $ls]                          ;# li.3
set xs2 [max [+ $xs1 $lw] $ox2]
if {$xs2 > $W - $ls / 2} {
    fail occam_row__dly_1 li.3 "X's strap does not fit inside the cell"
}
rect li $ox1 $oy1 $xs2 $oy2
rect li $ox1 $qy1 $xs2 $qy2
rect li $xs1 $oy1 $xs2 $qy2

# -- rails: the shared rail contacts down to VGND and up to VPWR
lassign [dict get $n1 c1] x1 y1 x2 y2 ; rect li $x1 0 $x2 $y2
lassign [dict get $p1 c1] x1 y1 x2 y2 ; rect li $x1 $y1 $x2 $H

# -- pins: A's pad widened over the nearest track crossing; X's p drain
#    pad over the crossing above it (the strap stands too close to N1's pad
#    to hold one, and the track below would come within li.3 of that pad)
pin A li {*}[pinpad $padA]
set ty [expr {int(ceil(double($qy2 - [lindex [T track_y] 0]) / [lindex [T track_y] 1]))}]
pin X li {*}[pinpad [list $ox1 $qy1 $xs2 $qy2] "" $ty]
