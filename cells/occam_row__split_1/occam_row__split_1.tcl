# occam_row__split_1 -- single-to-dual splitter, drive 1, row form, 7 sites.
# X = A and X_N = !A with matched edges.
#
# X takes two inverters (N1 = !A, then X = !N1); X_N takes one inverter
# whose pull-down is a stack of three nfets, so that the one-stage path is
# as slow as the two-stage one. Drawn for the slice form: nfets at most
# 0.60 um, pfets 0.36 um special_pfet_01v8_hvt fingers; the first
# inverter's pfet, both of the second inverter's devices and X_N's pfet
# are two fingers each. Sizes, set on the extracted netlists of the row
# and the slice form (scripts/measure_io.tcl): the two inverters' nfets
# 0.60 um, the stack 0.42 um (the n strip steps its width in the VGND node
# between them); X_N's pfet fingers 0.17 um long (within the
# special_pfet_01v8_hvt bin), which slows X_N's rise to X's fall without
# touching the other edges. Stacked short-channel devices track the single
# ones over the corners (a long-channel device would not).
# One Euler path per strip, one n gate over one p gate of the same net in
# every column:
#   n: N1 |A| VGND |N1| X |N1| VGND |A| S2 |A| S1 |A| X_N
#   p: N1 |A| VPWR |N1| X |N1| VPWR |A| X_N |A| VPWR |A| N1
# (S1, S2: the stack's inner nodes, uncontacted). One row of poly
# contacts (pcrow) between the strips, no two on neighbouring gates: A's
# on the first column; N1's on the third (a poly bar joins the second);
# A's again on the last (a poly bar joins the fourth and fifth).
# Wiring:
#   X    a li1 strap from the n drain to the p drain, its crossing of the
#        contact row stepped left over N1's first gate, li.3 from N1's pad;
#   N1   met1: up the left end (mcons on both drains), along a run just
#        above the contact row's mcons to the right end, up to its p drain
#        (mcon), and down from the run to N1's gate contact (mcon on it);
#   A    met1: from an mcon on the first pad's li1 (right of its cut) down
#        to the n contacts' row, along it, up to the last pad (mcon on it);
#   X_N  li1 from its p drain down to the n contacts' row, along it over
#        the stack to its n drain.
# The pins X and X_N sit on their p drains, widened up over a li1 track
# crossing that no other net's met1 covers (A's run covers the n row).
# Steps: frame, contact row, columns, transistors, gates, X, N1, A, X_N,
# rails, pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 7]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set hw [/ $lw 2] ; set ls [R li.s] ; set ll [R li.licon]
set hp [/ [R poly.w] 2]
set pe [R licon.polyd] ; set pl [R licon.poly]
set ms [R m1.s] ; set hm [/ [R m1.w] 2]
# device widths: one n and one p stacked stay within the slice pitch. The
# strip is drawn at the stack's width wn; the first three columns (MN1,
# MN2A, MN2B) are widened downwards to w1, with the width step in the VGND
# node right of them (poly.7 of the wide part, then poly.4 to the next gate)
set wn [u 0.42] ; set wp [R gate.wsc]          ;# diff/tap.2: special_pfet_01v8_hvt 0.36
set w1 [u 0.60]
# X_N's pull-up fingers MP3A/B (p gates of the fourth and fifth column)
# are longer, l3 (within the special_pfet_01v8_hvt bin): their nodes are
# widened by lw3 so that the contacts keep licon.11
set l3 [u 0.17]
set lw3 [- $l3 [R poly.w]]                               ;# licon.11 on both sides

# -- the contact row: pads long in y (licon.8a), their li1 long in y (li.5)
set yc [pcrow]
set padlo [- $yc $hc $ll] ; set padhi [+ $yc $hc $ll]

# -- columns. The first A pad's li1 reaches right to an mcon over the
#    VGND/VPWR node (d: gate centre to contact centre) and over li1 track
#    x1; X's strap crosses the contact row li.3 right of the VGND/VPWR
#    contacts' li1 (over N1's first gate), N1's pad li.3 right of it: the
#    X node is widened by xw for that.
set nend [max [+ [R licon.diff] $c [R licon.gate]] [R diff.ext]]   ;# licon.5a, licon.11, poly.7
set d [+ $hp [R licon.gate] $hc]
set pitch [* 2 $d]                                        ;# licon.11
set c0 [max [+ [/ [R diff.s] 2] $nend $hp] [- [+ [track x 1] $hw] $d $hc]]   ;# diff/tap.3, track x1
set x0 [- $c0 $hp $nend]
set sw [max 0 [- [+ [R diff.ext] [R poly.diff] $hp] [- $pitch $hp]]]   ;# poly.7, poly.4
set sw [* 2 [/ [+ $sw 1] 2]]                              ;# even: split in halves
set c1 [+ $c0 $pitch]
set sx1 [+ $c1 [- $d] $hc $ls]                            ;# li.3 right of the VGND contact's li1
set sx2 [+ $sx1 $lw]
set xw [max 0 [- [+ $sx2 $ls $hc] [+ $c1 $pitch]]]        ;# li.3 to N1's pad (li1 as wide as the cut)
set xw [* 2 [/ [+ $xw 1] 2]]                              ;# even: split in halves

# -- transistors: contacts li.3 below / above the contact row's pads
set nwin [list [lindex [cwin n] 0] [- $padlo $ls $ll]]    ;# li.3, li.5
set pwin [list [+ $padhi $ls $ll] [lindex [cwin p] 1]]
set n [strip n $x0 [- [ntop] $wn] $wn [list N1 A VGND N1 X+$xw N1 VGND+$sw A S2+$lw3 A S1+$lw3 A X_N] $nwin]
# the stack's inner nodes S2, S1 stand as wide as the p nodes above them
# (drawn as contacted nodes); their contacts and li1 are taken out again
foreach k {c4 c5} { box values {*}[dict get $n $k] ; erase li }
foreach k {k4 k5} {
    foreach cut [dict get $n $k] { box values {*}$cut ; erase ndc ; rect ndiff {*}$cut }
}
set p [strip p $x0 [pbot] $wp [list N1 A VPWR N1 X+$xw N1 VPWR+$sw A X_N+$lw3 A VPWR+$lw3 A N1] $pwin]
foreach i {0 1 2 3 4 5} {
    set g($i) [dict get $p g$i]
    if {[dict get $n g$i] != $g($i)} { fail occam_row__split_1 columns "n and p gate $i off one column" }
}
if {$g(0) != $c0 || $g(1) != $c1} { fail occam_row__split_1 columns "gates off their columns" }
if {[dict get $p x2] + [R diff.s] / 2 > $W || [dict get $n x2] + [R diff.s] / 2 > $W} {
    fail occam_row__split_1 diff/tap.3 "a strip ends past the cell"
}
# MN1, MN2A, MN2B widened downwards to w1: their gates (end caps below),
# and the diffusion from the strip's left end to poly.7 past the third gate
set yb [- [dict get $n y2] $w1]
set y1 [dict get $n y1]
rect ndiff $x0 $yb [+ [dict get $n g2] $hp [R diff.ext]] $y1
foreach i {0 1 2} {
    set gx [dict get $n g$i]
    rect scnfet [- $gx $hp] $yb [+ $gx $hp] $y1
    rect poly [- $gx $hp] [- $yb [R poly.endcap]] [+ $gx $hp] $yb
}
dict set n y1 $yb
# MP3A/B at length l3: their gates (and end caps) widened on both sides;
# the node left of them keeps licon.11 through the VGND step's widening
set hl3 [/ $l3 2]
if {[dict get $p g3] - $hl3 - [lindex [lindex [dict get $p k3] 0] 2] < [R licon.gate]} {
    fail occam_row__split_1 licon.11 "the VPWR contact left of MP3A is too close"
}
foreach i {3 4} {
    set gx [dict get $p g$i]
    rect scpfethvt [- $gx $hl3] [dict get $p y1] [+ $gx $hl3] [dict get $p y2]
    rect poly [- $gx $hl3] [dict get $p y2] [+ $gx $hl3] [+ [dict get $p y2] [R poly.endcap]]
    rect poly [- $gx $hl3] $yc [+ $gx $hl3] [dict get $p y1]
}
if {[dict get $n y1] < [nbot]} { fail occam_row__split_1 poly.2 "n strip below nbot" }
if {[lindex [dict get $n c2] 0] > $sx2} { fail occam_row__split_1 li "X's strap misses its contacts" }

# -- gates: every column through both strips; poly bars in the contact
#    row join N1's two and A's last three; pads on A's first, N1's second
#    and A's last gate
set ny2 [dict get $n y2] ; set py1 [dict get $p y1]
foreach i {0 1 2 3 4 5} { run poly [list $g($i) $ny2 $g($i) $py1] }
run poly [list $g(1) $yc $g(2) $yc]
run poly [list $g(3) $yc $g(5) $yc]
set pad(A0) [pcon $g(0) $yc y y]
set pad(N1) [pcon $g(2) $yc y y]
set pad(A5) [pcon $g(5) $yc y y]

# -- met1 rows: the n and p contacts' centre lines
set ymn [/ [+ [lindex [dict get $n c0] 1] [lindex [dict get $n c0] 3]] 2]
set ymp [/ [+ [lindex [dict get $p c0] 1] [lindex [dict get $p c0] 3]] 2]

# -- X: a strap from the n drain to the p drain, crossing the contact row
#    over N1's first gate
lassign [dict get $n c2] - y1 - -
lassign [dict get $p c2] - - - y2
rect li $sx1 $y1 $sx2 $y2

# -- N1: up the left end (mcons on both drains), along a met1 run met1.2
#    above the contact row's mcons to the right end, up to its p drain;
#    down from the run to its gate contact. The p contacts' row stays free
#    of met1 but for N1's ends: the output pins' crossings above it.
set nl [dict get $n n0]
set nr [dict get $p n6]
set yr [+ $yc $hc [R m1.mcond] $ms $hm]                   ;# met1.2 over the row's mcons (met1.5 in y)
mcon $nl $ymn y
mcon $nl $ymp y
mcon $nr $ymp y
mcon $g(2) $yc y
run m1 [list $nl $ymn $nl $ymp]
run m1 [list $nl $yr $nr $yr $nr $ymp]
run m1 [list $g(2) $yr $g(2) $yc]

# -- A: the first pad's li1 right to an mcon over the VGND/VPWR node, down
#    to the n row, along it to the last column, up to the last pad
set am [dict get $n n1]
rect li [lindex $pad(A0) 0] [lindex $pad(A0) 1] [+ $am $hc] [lindex $pad(A0) 3]
mcon $am $yc y
mcon $g(5) $yc y
run m1 [list $am $yc $am $ymn $g(5) $ymn $g(5) $yc]

# -- X_N: from the p drain down to the n row, along it to the n drain
lassign [dict get $p c4] x1 - x2 y2
lassign [dict get $n c6] - y1 nx2 ny2c
rect li $x1 $y1 $x2 $y2
rect li $x1 $y1 $nx2 $ny2c

# -- rails: VGND sources down, VPWR sources up
foreach k {c1 c3} {
    lassign [dict get $n $k] x1 y1 x2 y2 ; rect li $x1 0 $x2 $y2
}
foreach k {c1 c3 c5} {
    lassign [dict get $p $k] x1 y1 x2 y2 ; rect li $x1 $y1 $x2 $H
}

# -- pins, each over a li1 track crossing
pin A   li {*}[pinpad [list [lindex $pad(A0) 0] [lindex $pad(A0) 1] [+ $am $hc] [lindex $pad(A0) 3]] 1]
# X and X_N on their p drains, over the first track crossing met1.2 clear
# of N1's run (a router's via: mcon with met1.5 in y)
lassign [T track_y] ty0 tdy
set ty [expr {int(ceil(double($yr + $hm + $ms + $hc + [R m1.mcond] - $ty0) / $tdy))}]
if {[track y $ty] + $hw + $ls + $hw > $H} { fail occam_row__split_1 li.3 "no track for X and X_N under the VPWR rail" }
pin X   li {*}[pinpad [dict get $p c2] "" $ty]
pin X_N li {*}[pinpad [dict get $p c4] "" $ty]
