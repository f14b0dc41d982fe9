# occam_row__d2s_1 -- differential-to-single-ended buffer, drive 1, row
# form, 4 sites. X = Q from the pair Q, Q_N, full swing.
#
# Four transistors: an inverter N1/P1 makes XB = !Q; X is pulled down by
# N2 (gate Q_N) and pulled up by P2 (gate XB). A complementary pair drives
# X one way through both paths (no ratioed fight); X's rising edge comes
# through the inverter, so a slow pair still gives a sharp rise.
#   n strip (0.60 um):  X |Q_N| VGND |Q| XB
#   p strip (0.36 um):          XB |Q| VPWR |XB| X
# Q is one poly column through both strips; Q_N's column is n only (left),
# XB's is p only (right). Drawn for the slice form: one row of poly
# contacts (pcrow) between the strips, the three pads 0.48 um apart
# (poly.2 between their poly): Q_N's stepped left of its column, Q's on
# its column, XB's a little right of its column. The XB node at the n
# strip's right end is widened so that its li1 keeps li.3 from Q's pad on
# its way up to XB's pad; the X node at the p strip's right end is widened
# so that X's met1 riser keeps met1.2 from XB's mcon.
# Wiring:
#   XB  li1 from the n drain up to its gate pad; met1 from the p drain
#       along the p contacts' row and down to an mcon on that li1, just
#       above X's met1;
#   X   met1 from the n drain (mcon) along the n contacts' row to the
#       right, up to the p drain (mcon).
# Steps: frame, contact row, columns, transistors, gates, XB, X, rails,
# pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 4]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set hw [/ $lw 2] ; set ls [R li.s] ; set ll [R li.licon]
set hp [/ [R poly.w] 2]
set pe [R licon.polyd] ; set pl [R licon.poly]
set ms [R m1.s] ; set hm [/ [R m1.w] 2]
# device widths: one n and one p stacked stay within the slice pitch
set wn [u 0.60] ; set wp [R gate.wsc]          ;# diff/tap.2: special_pfet_01v8_hvt 0.36

# -- the contact row: pads long in y (licon.8a), their li1 long in y (li.5)
set yc [pcrow]
set padlo [- $yc $hc $ll] ; set padhi [+ $yc $hc $ll]
set php [+ $hc $pl]                                       ;# pad poly half-width in x (licon.8)

# -- columns: the n strip from half of diff/tap.3; contacted pitch
set x0 [/ [R diff.s] 2]                                   ;# diff/tap.3 (half)
set nend [max [+ [R licon.diff] $c [R licon.gate]] [R diff.ext]]   ;# licon.5a, licon.11, poly.7
set pitch [+ [R poly.w] [* 2 [R licon.gate]] $c]          ;# licon.11
set c0 [+ $x0 $nend $hp]
set c1 [+ $c0 $pitch]
set c2 [+ $c1 $pitch]
# Q's pin pad reaches left over li1 track x1; Q_N's pad as far right as
# li.3 from it allows (its poly still overlaps Q_N's column), its pin pad
# over track x0
set qli1 [- [track x 1] $hw]
if {$qli1 > $c1 - $hc} { fail occam_row__d2s_1 track "Q's pad does not reach track x1" }
set qnx [- $qli1 $ls $hc]                                 ;# li.3
if {$qnx + $php <= $c0 - $hp} { fail occam_row__d2s_1 poly "Q_N's pad misses its column" }
# XB's pad: poly.2 right of Q's pad, its poly over the left edge of XB's
# column
set xbx [+ $c1 $php [R poly.s] $php]                      ;# poly.2
if {$xbx - $php > $c2 - $hp} { fail occam_row__d2s_1 poly "XB's pad misses its column" }
# XB's n drain contact: li.3 right of Q's pad
set xbn [+ $c1 $hc $ls $hw]                               ;# li.3 (li1 as wide as the cut)
set xbw [* 2 [- $xbn [+ $c1 $hp [R licon.gate] $hc]]]     ;# widening (the strip puts half left)
# X's p drain contact: X's met1 riser met1.2 right of XB's mcon pad
set mpad [+ $hc [R m1.mcon]]                              ;# met1.4: mcon pad half-width
set xx [+ $xbn $mpad $ms $hm]                             ;# met1.2
set xw [* 2 [max 0 [- $xx [+ $c2 $hp [R licon.gate] $hc]]]]

# -- transistors: contacts li.3 below / above the contact row's pads
set ntop [ntop]
set pbot [pbot]
set nwin [list [lindex [cwin n] 0] [- $padlo $ls $ll]]    ;# li.3, li.5
set pwin [list [+ $padhi $ls $ll] [lindex [cwin p] 1]]
set n [strip n $x0 [- $ntop $wn] $wn [list X Q_N VGND Q XB+$xbw] $nwin]
set p [strip p [- $c1 $hp $nend] $pbot $wp [list XB Q VPWR XB X+$xw] $pwin]
if {[dict get $n g0] != $c0 || [dict get $n g1] != $c1 || [dict get $p g0] != $c1
    || [dict get $p g1] != $c2 || [dict get $n n2] != $xbn || [dict get $p n2] != $xx} {
    fail occam_row__d2s_1 columns "gates or contacts off their columns"
}
if {[dict get $p x2] + [R diff.s] / 2 > $W} {
    fail occam_row__d2s_1 diff/tap.3 "the p strip ends [um [- [+ [dict get $p x2] [R diff.s] / 2] $W]] um past the cell"
}
if {[dict get $n y1] < [nbot]} { fail occam_row__d2s_1 poly.2 "n strip below nbot" }

# -- gates: Q through both strips; Q_N up to its pad, XB down to its pad
set ny2 [dict get $n y2] ; set py1 [dict get $p y1]
run poly [list $c0 $ny2 $c0 $yc]
run poly [list $c1 $ny2 $c1 $py1]
run poly [list $c2 $yc $c2 $py1]
set pad(QN) [pcon $qnx $yc y y]
set pad(Q)  [pcon $c1 $yc y y]
set pad(XB) [pcon $xbx $yc y y]
rect poly $qnx [- $yc $hc $pe] $c0 [+ $yc $hc $pe]

# -- met1 rows: the n and p contacts' centre lines
set ymn [/ [+ [lindex [dict get $n c0] 1] [lindex [dict get $n c0] 3]] 2]
set ymp [/ [+ [lindex [dict get $p c0] 1] [lindex [dict get $p c0] 3]] 2]

# -- XB: the n drain's li1 up to the gate pad; the p drain on met1 along
#    the p row and down to an mcon on that li1
lassign [dict get $n c2] x1 y1 x2 -
rect li $x1 $y1 $x2 [lindex $pad(XB) 1]
rect li $x1 [lindex $pad(XB) 1] [lindex $pad(XB) 2] [lindex $pad(XB) 3]
set xbp [dict get $p n0]
mcon $xbp $ymp x
# XB's mcon met1.2 above X's run on the n row (below the gate pad's cut:
# an mcon partly over a licon splits into pieces)
set ymx [+ $ymn $hc [R m1.mcon] $ms $hc [R m1.mcond]]    ;# met1.2, met1.5
if {$ymx + $hc > $yc - $hc} { fail occam_row__d2s_1 met1.2 "no room for XB's mcon under the contact row" }
mcon $xbn $ymx y
run m1 [list $xbp $ymp $xbn $ymp $xbn $ymx]

# -- X: met1 from the n drain along the n row, up to the p drain
set xn [dict get $n n0]
mcon $xn $ymn x
mcon $xx $ymp y
run m1 [list $xn $ymn $xx $ymn $xx $ymp]

# -- rails: VGND source down, VPWR source up
lassign [dict get $n c1] x1 y1 x2 y2 ; rect li $x1 0 $x2 $y2
lassign [dict get $p c1] x1 y1 x2 y2 ; rect li $x1 $y1 $x2 $H

# -- pins: each over a li1 track crossing
pin Q_N li {*}[pinpad $pad(QN) 0]
pin Q   li {*}[pinpad $pad(Q) 1]
pin X   li {*}[pinpad [dict get $n c0] 0]
