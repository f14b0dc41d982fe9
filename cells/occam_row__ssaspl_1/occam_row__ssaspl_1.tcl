# occam_row__ssaspl_1 -- SSASPL pulsed latch, 7T, drive 1, row form, 6 sites.
#
# One n strip holds all five nfets on an Euler path of the pull-down:
#   VGND |CKP| X |D| Q_N |Q| VGND |Q_N| Q |D_N| X
# (M1, M2, N2, N1, M3); the two weak hvt pfets sit over the cross-coupled
# gates:   Q_N |Q| VPWR |Q_N| Q.
# Wiring: X joins its two ends on li1 under the VGND met1 rail, in place of
# the template's li1 rail there (the middle VGND drain reaches the met1 rail
# through its own mcon); Q and Q_N run on met1 from their n drains to their
# p drains; the gate contacts stand in two rows (row L on the template's
# contact line, row U in a notch of the p implant), alternating so that no
# two neighbouring gates share a row; each cross-coupled gate reaches the
# far drain on met1 along its row.
# Steps: frame, transistors, rows, gates, X, Q and Q_N, VGND and VPWR,
# pins, features.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 6]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set hw [/ $lw 2] ; set ls [R li.s]
set pe [R licon.polyd]
set hr [/ [T rail] 2]

# -- transistors: the n strip centred; n contacts li.3 above the X strap
set nw [+ [* 2 [+ [R licon.diff] $c [R licon.gate]]] \
          [* 4 [+ $c [* 2 [R licon.gate]]]] [* 5 [R poly.w]]]   ;# licon.5a, licon.11
set x0 [/ [- $W $nw] 2]
set n [strip n $x0 [T ndiff_y1] [- [ntop] [T ndiff_y1]] \
          {VGND CKP X D Q_N Q VGND Q_N Q D_N X} [cwin n]]
# weak pfets (0.42 um) at the top of the row, over the cross-coupled gates;
# their contacts on li1 track y6 (the output pins)
set w42 [u 0.42]
set pbot [- [T pdiff_y2] $w42]
set yp [track y 6]
set pcw [list [- $yp $hc] [+ $yp $hc]]
set px0 [- [dict get $n n2] $hc [R licon.diff]]
set p [strip p $px0 $pbot $w42 {Q_N/x Q VPWR Q_N Q/x} [list $pcw $pcw $pcw]]

# -- rows: row L on the template's contact line; row U so that the poly
#    pads (licon.8a in y) of neighbouring gates, one per row, keep poly.2
set yL [pcrow]
set yU [+ $yL [* 2 [+ $hc $pe]] [R poly.s]]               ;# poly.2
if {[+ $yU $hc [R pc.pdiff]] > [dict get $p y1]} {
    fail occam_row__ssaspl_1 licon.9 "row U of poly contacts reaches the p strip"
}

# -- gates: CKP, Q and D_N contacts in row L, D and Q_N in row U
set ny2 [dict get $n y2]
foreach {g row} {g0 L g1 U g2 L g3 U g4 L} {
    set gx [dict get $n $g]
    set gy [expr {$row eq "L" ? $yL : $yU}]
    set pad($g) [pcon $gx $gy y x]
    if {$g in {g2 g3}} {
        run poly [list $gx $ny2 $gx [dict get $p y1]]
    } else {
        run poly [list $gx $ny2 $gx $gy]
    }
}

# -- X: both ends drop to a li1 strap under the VGND rail; the template's
#    li1 rail stays only left of it, li.3 away
set xl [lindex [dict get $n c1] 0]
set xr [lindex [dict get $n c5] 2]
cutrail VGND [- $xl $ls] $W
rect li $xl [- $hw] $xr $hw
foreach k {c1 c5} {
    lassign [dict get $n $k] x1 y1 x2 y2
    rect li $x1 [- $hw] $x2 $y2
}

# -- Q_N and Q on met1: each drain pair (n, p) joined by a vertical, kept
#    met1.2 clear of the gate contacts' pads and above the VGND rail; each
#    cross-coupled gate's contact runs along its row to the far vertical
set ym [+ $hr [R m1.s] [R m1.mcon] $hc]                   ;# met1.2, met1.4
set g2x [dict get $n g2] ; set g3x [dict get $n g3]
set padhalf [+ $hc [R m1.mcon]]                           ;# met1.4
set hm [/ [R m1.w] 2]
set xqn [- $g2x $padhalf [R m1.s] $hm]                    ;# met1.2
set xq  [+ $g3x $padhalf [R m1.s] $hm]
foreach {node xv} [list n2 $xqn n4 $xq] {
    set nx [dict get $n $node]
    mcon $nx $ym x
    mcon $nx $yp x
    run m1 [list $xv $ym $xv $yp]
}
mcon $g2x $yL y
run m1 [list $g2x $yL $xq $yL]
mcon $g3x $yU y
run m1 [list $g3x $yU $xqn $yU]

# -- VGND: the left drain to the li1 rail; the middle one through an mcon
#    whose met1 joins the rail (li.3 above the X strap)
lassign [dict get $n c0] x1 y1 x2 y2
rect li $x1 0 $x2 $y2
set gx [dict get $n n3]
mcon $gx [+ $hw $ls $hc] y
# -- VPWR: the p source to the li1 rail
lassign [dict get $p c1] x1 y1 x2 y2
rect li $x1 $y1 $x2 $H

# -- pins: each input pad widened over the nearest li1 track crossing
pin CKP li {*}[pinpad $pad(g0)]
pin D   li {*}[pinpad $pad(g1)]
pin D_N li {*}[pinpad $pad(g4)]
pin Q_N li {*}[dict get $p c0]
pin Q   li {*}[dict get $p c2]

# -- features for the damage tests: the clocked nfet's only source
#    contact; X's strap between its two ends
feature clk_source_contact ndc {*}[lindex [dict get $n k0] 0]
lassign [dict get $n c3] x1 - x2 -
feature inner_node li $x1 [- $hw] $x2 $hw
