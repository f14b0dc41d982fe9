# occam_row__tie_1 -- tie cell, row form, 3 sites. HI = 1, LO = 0.
# nfet (gate HI) pulls LO down; pfet (gate LO) pulls HI up.
#   n: VGND |HI| LO      p: HI |LO| VPWR   (p strip offset to the right,
# so the two gates' poly contacts sit side by side in the contact row).
# Steps: frame, contact row, transistors, gate contacts, HI, LO, rails, pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 3]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set ll [R li.licon] ; set ls [R li.s]

# -- contact row on track y3
set yc [pcrow]
set pc1 [- $yc $hc] ; set pc2 [+ $yc $hc]

# -- transistors: n strip from the left margin (half of diff/tap.3),
#    p strip ending at the right margin
set m [/ [R diff.s] 2]
# (VGND's contacts stay li.3 below HI's pad; VPWR's above LO's)
set ntop [ntop]
set pbot [pbot]
set padlo [- $pc1 $ll] ; set padhi [+ $pc2 $ll]
set n [strip n $m [T ndiff_y1] [- $ntop [T ndiff_y1]] {VGND HI LO} \
          [list [list 0 [- $padlo $ls $ll]] [cwin n]]]
set pw [- [dict get $n x2] $m]
set p [strip p [- $W $m $pw] $pbot [- [T pdiff_y2] $pbot] {HI LO VPWR} \
          [list [cwin p] [list [+ $padhi $ls $ll] [lindex [cwin p] 1]]]]

# -- gate contacts: HI's left of the n gate (half poly.2 from the edge),
#    LO's on the p gate
set hx [+ [/ [R poly.s] 2] [R licon.poly] $hc]           ;# poly.2, licon.8
set lx [dict get $p g0]
pcon $hx $yc y y
pcon $lx $yc y x
set gn [dict get $n g0]
run poly [list $gn [dict get $n y2] $gn [+ $pc2 [R licon.polyd]]]
rect poly $hx [- $pc1 [R licon.polyd]] $gn [+ $pc2 [R licon.polyd]]
run poly [list $lx [dict get $p y1] $lx $pc1]

# -- HI: the p drain's strap comes down over the p half, crosses left
#    above the contact row (li.3 over LO's pad) and drops onto HI's contact
set tx0 [track x 0]
set hl [- $tx0 [/ $lw 2]]
lassign [dict get $p c0] hx1 hy1 hx2 hy2
set jog1 [+ $pc2 $ls]
set jog2 [+ $jog1 $lw]
rect li $hx1 $jog1 $hx2 $hy2
rect li $hl $jog1 $hx2 $jog2
rect li $hl [- $pc1 $ll] [+ $hx $hc] $jog2

# -- LO: the n drain's strap rises to the contact row and meets LO's pad
lassign [dict get $n c1] lx1 ly1 lx2 ly2
set tx1 [track x 1]
set lr [max $lx2 [+ $tx1 [/ $lw 2]]]
rect li $lx1 $ly1 $lr $pc2
rect li $lx1 $pc1 [+ $lx $hc $ll] $pc2

# -- rails
lassign [dict get $n c0] x1 y1 x2 y2 ; rect li $x1 0 $x2 $y2
lassign [dict get $p c1] x1 y1 x2 y2 ; rect li $x1 $y1 $x2 [T height]

# -- pins
pin HI li $hl [- $pc1 $ll] [+ $hx $hc] $jog2
pin LO li $lx1 $ly1 $lr $pc2
