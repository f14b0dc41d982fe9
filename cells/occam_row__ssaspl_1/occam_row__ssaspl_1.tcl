# occam_row__ssaspl_1 -- SSASPL pulsed latch, 7T, drive 1, row form, 6 sites.
#
# One n strip holds all five nfets on an Euler path of the pull-down:
#   VGND |CKP| X |D| Q_N |Q| VGND |Q_N| Q |D_N| X
# (M1, M2, N2, N1, M3); the two weak hvt pfets sit over the cross-coupled
# gates:   Q_N |Q| VPWR |Q_N| Q.
# Wiring: Q and Q_N leave their n drains on met1 (mcons just met1.2 above
# the VGND rail) and run up to their p drains; X joins its two ends on a
# li1 strap above those mcons; the gate contacts stand in two rows above
# the strap (row L, row U), alternating so that no two neighbouring gates
# share a row, in notches of the p implant; the CKP contact steps left of
# the strap onto the template's contact line; each cross-coupled gate
# reaches the far drain on met1 along its row.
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

# -- transistors: the n strip centred; its contacts low (one each on the
#    sources and on Q, Q_N), under X's strap
set nw [+ [* 2 [+ [R licon.diff] $c [R licon.gate]]] \
          [* 4 [+ $c [* 2 [R licon.gate]]]] [* 5 [R poly.w]]]   ;# licon.5a, licon.11
set x0 [/ [- $W $nw] 2]
set clo [+ [T ndiff_y1] [R licon.diffd]]                  ;# licon.5c
set low [list $clo [+ $clo $c]]
set n [strip n $x0 [T ndiff_y1] [- [ntop] [T ndiff_y1]] \
          {VGND CKP X D Q_N/x Q VGND Q_N Q/x D_N X} \
          [list $low [cwin n] $low $low $low [cwin n]]]
# weak pfets (0.42 um) at the top of the row, over the cross-coupled gates;
# their contacts on li1 track y6 (the output pins)
set w42 [u 0.42]
set pbot [- [T pdiff_y2] $w42]
set yp [track y 6]
set pcw [list [- $yp $hc] [+ $yp $hc]]
set px0 [- [dict get $n n2] $hc [R licon.diff]]
set p [strip p $px0 $pbot $w42 {Q_N/x Q VPWR Q_N Q/x} [list $pcw $pcw $pcw]]

# -- rows. The Q and Q_N mcons sit met1.2 above the VGND rail; X's strap
#    li.3 above them; row L li.3 above the strap; row U so that the poly
#    pads (licon.8a in y) of neighbouring gates, one per row, keep poly.2
set ym [+ $hr [R m1.s] [R m1.mcon] $hc]                   ;# met1.2, met1.4
set xw1 [+ [max [lindex [dict get $n c3] 3] [+ $ym $hc]] $ls]   ;# li.3
set xw2 [+ $xw1 $lw]
set yL [max [pcrow] [+ $xw2 $ls $hc]]                     ;# li.3
set yU [+ $yL [* 2 [+ $hc $pe]] [R poly.s]]               ;# poly.2
if {[+ $yU $hc [R pc.pdiff]] > [dict get $p y1]} {
    fail occam_row__ssaspl_1 licon.9 "row U of poly contacts reaches the p strip"
}

# -- gates: Q and D_N contacts in row L, D and Q_N in row U; CKP's steps
#    left of X's strap (li.3 beside it) onto the template's contact line
set ny2 [dict get $n y2]
set xl [lindex [dict get $n c1] 0]
set ckx [- $xl $ls [R li.licon] $hc]                      ;# li.3, li.5
set g0 [dict get $n g0]
set pad(g0) [pcon $ckx [pcrow] y x]
run poly [list $g0 $ny2 $g0 [pcrow]]
rect poly $ckx [- [pcrow] $hc $pe] $g0 [+ [pcrow] $hc $pe]
foreach {g row} {g1 U g2 L g3 U g4 L} {
    set gx [dict get $n $g]
    set gy [expr {$row eq "L" ? $yL : $yU}]
    set pad($g) [pcon $gx $gy y x]
    if {$g in {g2 g3}} {
        run poly [list $gx $ny2 $gx [dict get $p y1]]
    } else {
        run poly [list $gx $ny2 $gx $gy]
    }
}

# -- X: both ends rise to the li1 strap
set xr [lindex [dict get $n c5] 2]
rect li $xl $xw1 $xr $xw2
foreach k {c1 c5} {
    lassign [dict get $n $k] x1 y1 x2 y2
    rect li $x1 $y1 $x2 $xw2
}

# -- Q_N and Q on met1: each drain pair (n, p) joined by a vertical, kept
#    met1.2 clear of the gate contacts' pads; each cross-coupled gate's
#    contact runs along its row to the far vertical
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

# -- rails: VGND drains down, the VPWR source up
foreach k {c0 c3} {
    lassign [dict get $n $k] x1 y1 x2 y2
    rect li $x1 0 $x2 $y2
}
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
feature inner_node li $x1 $xw1 $x2 $xw2
