# occam_row__tie_1 -- tie cell, row form, 5 sites. HI = 1, LO = 0.
# A diode-connected pfet (gate on its own drain P1) keeps P1 near VPWR;
# P1 gates the nfet that pulls LO down; LO gates the pfet that pulls HI up.
#   p: P1 |P1| VPWR |LO| HI |LO| VPWR |LO| HI      n: VGND |P1| LO
# Gate P1 is one poly column through both strips; gate LO is three p
# fingers (HI's pull-up), joined by a poly bar in the contact row.
# Steps: frame, transistors, gate contacts, P1, LO, HI, rails, pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 5]
# device widths: one n and one p stacked stay within the slice pitch
set wn [u 0.42] ; set wp [R gate.wsc]          ;# diff/tap.2: special_pfet_01v8_hvt 0.36
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set ll [R li.licon] ; set ls [R li.s]
set yc [pcrow]
set pc1 [- $yc $hc] ; set pc2 [+ $yc $hc]
set padlo [- $pc1 $ll] ; set padhi [+ $pc2 $ll]          ;# li.5 in y

# -- transistors: the p strip from the left margin (half of diff/tap.3);
#    the n strip under its first gate. The VGND contact stays li.3 below
#    P1's contact pad; p contacts li.3 above LO's jog.
set m [/ [R diff.s] 2]
set p [strip p $m [pbot] $wp {P1 P1 VPWR LO HI LO VPWR LO HI} \
          [list [+ $pc2 $ls $ll] [lindex [cwin p] 1]]]
set nx0 [- [dict get $p g0] [/ [R poly.w] 2] [R licon.gate] $c [R licon.diff]]
set n [strip n $nx0 [- [ntop] $wn] $wn {VGND P1 LO} \
          [list [list 0 [- $padlo $ls $ll]] [cwin n]]]
set ga [dict get $p g0] ; set gb [dict get $p g1]
run poly [list $ga [dict get $n y2] $ga [dict get $p y1]]

# -- gate contacts: P1's under the P1 drain (its pad meets column P1),
#    LO's on column LO
set ax [dict get $p n0]
pcon $ax $yc y y
rect poly $ax [- $pc1 [R licon.polyd]] $ga [+ $pc2 [R licon.polyd]]
pcon $gb $yc y x
set gc [dict get $p g2] ; set gd [dict get $p g3]
run poly [list $gb [dict get $p y1] $gb $yc $gd $yc $gd [dict get $p y1]]
run poly [list $gc $yc $gc [dict get $p y1]]

# -- P1: the diode's drain comes down onto its gate contact
lassign [dict get $p c0] x1 y1 x2 y2
rect li $x1 $padlo $x2 $y2

# -- LO: the n drain rises to the contact row and runs right onto LO's
#    contact
lassign [dict get $n c1] lx1 ly1 lx2 ly2
rect li $lx1 $ly1 $lx2 $pc2
rect li $lx1 $pc1 [+ $gb $hc $ll] $pc2

# -- HI: the two drains between the LO fingers, joined on met1 over an
#    mcon on each
lassign [dict get $p c2] hx1 hy1 hx2 hy2
set hr $hx2
set hm {}
foreach k {k2 k4} {
    lassign [lindex [dict get $p $k] end] a b c d
    lappend hm [/ [+ $a $c] 2] [/ [+ $b $d] 2]
    mcon {*}[lrange $hm end-1 end] x
}
run m1 $hm

# -- rails
lassign [dict get $n c0] x1 y1 x2 y2 ; rect li $x1 0 $x2 $y2
foreach i {1 3} {
    lassign [dict get $p c$i] x1 y1 x2 y2 ; rect li $x1 $y1 $x2 $H
}

# -- pins
pin HI li $hx1 $hy1 $hr $hy2
pin LO li $lx1 $ly1 $lx2 $pc2
