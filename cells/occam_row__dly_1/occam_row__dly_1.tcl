# occam_row__dly_1 -- delay stage, row form, 5 sites. X = A, delayed.
# Two inverters: a long-channel one (L = 1.0 um, n and p 0.42 um) whose
# weak current sets the delay, then a minimum one (0.42/0.15) that
# restores the edge for the next stage and the pulse generator:
#   n: N1 |A (L 1.0)| VGND |N1| X      p: N1 |A (L 1.0)| VPWR |N1| X
# Each strip is two strip calls (the gate lengths differ) that share the
# rail node's contact. Devices 0.42 um wide keep the gap between the strips
# free for wiring: A's contact sits on the long gate on li1 track y3; N1
# rises on li1 at the left and crosses A's gate one li.3 above A's pad to
# N1's gate; X rises on li1 at the right, stepped right of N1's pad.
# Steps: frame, transistors, gates, N1, X, rails, pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 5]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set ls [R li.s] ; set ll [R li.licon]
set w42 [u 0.42]
set L [u 1.0]                                             ;# delay-setting length

# -- contact rows: A's pad centred on li1 track y3; N1's bridge and gate
#    contact one li.3 above it; n contacts as low and p contacts as high
#    as the template's windows allow (room for the rows between)
set ya [track y 3]
set yb [+ $ya $lw $ls]                                    ;# li.3
set nlo [lindex [cwin n] 0] ; set phi [lindex [cwin p] 1]
set nwin [list $nlo [+ $nlo $c]]
set pwin [list [- $phi $c] $phi]
set ny1 [T ndiff_y1]
set py1 [- [T pdiff_y2] $w42]
if {[- [- $ya $hc] [+ $ny1 $w42]] < [R pc.ndiff]} {
    fail occam_row__dly_1 licon.14 "A's contact row is too close to the n strip"
}
if {[- $py1 [+ $yb $hc]] < [R pc.pdiff]} {
    fail occam_row__dly_1 licon.9 "N1's contact row is too close to the p strip"
}

# -- transistors. The second strip starts so that its first contact lands
#    on the first strip's last one (licon.5a left, licon.11 right).
set x0 [/ [R diff.s] 2]                                   ;# diff/tap.3 (half)
set end [max [+ [R licon.diff] $c [R licon.gate]] [R diff.ext]]   ;# licon.5a, licon.11, poly.7
set x2 [- [+ $x0 $end $L [R licon.gate]] [R licon.diff]]
set n1 [strip n $x0 $ny1 $w42 {N1 A VGND} $nwin $L]
set n2 [strip n $x2 $ny1 $w42 {VGND N1 X} $nwin]
set p1 [strip p $x0 $py1 $w42 {N1 A VPWR} $pwin $L]
set p2 [strip p $x2 $py1 $w42 {VPWR N1 X} $pwin]
if {[dict get $n1 k1] ne [dict get $n2 k0]} {
    fail occam_row__dly_1 licon.1 "the two strips' rail contacts do not coincide"
}
set ga [dict get $n1 g0] ; set gn [dict get $n2 g0]
rect poly [- $ga [/ $L 2]] [dict get $n1 y2] [+ $ga [/ $L 2]] $py1
run poly [list $gn [dict get $n2 y2] $gn $py1]

# -- A: contact on the long gate (its pad lies inside the gate's poly)
set padA [pcon $ga $ya y x]

# -- N1: strap from the n drain to the p drain at the left, bridge over A's
#    gate to N1's gate contact
set padN [pcon $gn $yb y y]
lassign [dict get $n1 c0] sx1 sy1 sx2 -
lassign [dict get $p1 c0] - - - sy2
rect li $sx1 $sy1 $sx2 $sy2
rect li $sx1 [- $yb $hc] [lindex $padN 2] [+ $yb $hc]

# -- X: the drains at the right, joined by a strap stepped right of N1's
#    pad (li.3), kept half of li.3 inside the cell side
lassign [dict get $n2 c1] ox1 oy1 ox2 -
lassign [dict get $p2 c1] - - - qy2
set xs1 [+ [lindex $padN 2] $ls]                          ;# li.3
set xs2 [+ $xs1 $lw]
if {$xs2 > $W - $ls / 2} {
    fail occam_row__dly_1 li.3 "X's strap does not fit inside the cell"
}
rect li $ox1 $oy1 $xs2 [lindex [dict get $n2 c1] 3]
rect li $xs1 $oy1 $xs2 $qy2
lassign [dict get $p2 c1] - qy1 - -
rect li $ox1 $qy1 $xs2 $qy2

# -- rails: the shared rail contacts down to VGND and up to VPWR
lassign [dict get $n1 c1] x1 y1 x2 y2 ; rect li $x1 0 $x2 $y2
lassign [dict get $p1 c1] x1 y1 x2 y2 ; rect li $x1 $y1 $x2 $H

# -- pins: A's pad widened over the nearest track crossing; X on the p
#    drain's pad and the strap's top (it holds a track crossing)
pin A li {*}[pinpad $padA]
pin X li {*}[pinpad [list $ox1 $qy1 $xs2 $qy2]]
