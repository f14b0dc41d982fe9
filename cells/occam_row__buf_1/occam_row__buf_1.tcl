# occam_row__buf_1 -- buffer, drive 1, row form, 4 sites.
# X = A through two inverters sharing the rail nodes:
#   n1 |A| VGND |n1| X  (n and p strips alike).
# Steps: frame, contact row, transistors, input, internal node, output, pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 4]
# device widths: one n and one p stacked stay within the slice pitch
set wn [u 0.55] ; set wp [R gate.wsc]          ;# diff/tap.2: special_pfet_01v8_hvt 0.36
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set hw [/ $lw 2]
set ll [R li.licon] ; set ls [R li.s]

# -- the contact row: poly contacts on li1 track y3
set yc [pcrow]
set pc1 [- $yc $hc] ; set pc2 [+ $yc $hc]
set padlo [- $pc1 $ll] ; set padhi [+ $pc2 $ll]        ;# li.5 in y over the cuts
set ntop [ntop]
set pbot [pbot]
# contacts beside a poly-contact pad keep li.3 from it
set nlow [list 0 [- $padlo $ls $ll]]
set phigh [list [+ $padhi $ls $ll] [lindex [cwin p] 1]]

# -- input A's contact: as far left as half of poly.2 from the boundary allows
set ax [+ [/ [R poly.s] 2] [R licon.poly] $hc 14]       ;# poly.2, licon.8
set aright [+ $ax $hc]

# -- transistors: the n1 contact keeps li.3 from A's pad
set x0 [- [+ $aright $ls] [R licon.diff]]               ;# li.3, licon.5a
set seq {N1 A VGND N1 X}
set n [strip n $x0 [- $ntop $wn] $wn $seq \
          [list [cwin n] $nlow $nlow]]
set p [strip p $x0 $pbot $wp $seq \
          [list [cwin p] $phigh $phigh]]
foreach g {g0 g1} {
    set gx [dict get $n $g]
    run poly [list $gx [dict get $n y2] $gx [dict get $p y1]]
}

# -- input A: contact left of the n1 strap, pad over track x0
pcon $ax $yc y y
set py1 [- $pc1 [R licon.polyd]] ; set py2 [+ $pc2 [R licon.polyd]]
rect poly $ax $py1 [dict get $n g0] $py2
set aleft [- [track x 0] $hw]
rect li $aleft $padlo [+ $ax $hc] $padhi

# -- internal node N1: strap from n to p drain, bridge to the second gate
lassign [dict get $n c0] sx1 sy1 sx2 -
lassign [dict get $p c0] - - - sy2
rect li $sx1 $sy1 $sx2 $sy2
set g1 [dict get $n g1]
pcon $g1 $yc y y
rect li $sx2 $pc1 $g1 $pc2

# -- rails
lassign [dict get $n c1] x1 y1 x2 y2 ; rect li $x1 0 $x2 $y2
lassign [dict get $p c1] x1 y1 x2 y2 ; rect li $x1 $y1 $x2 [T height]

# -- output X: drains joined by a strap at the right edge (li.3 from the
#    N1 contact pad), widened over track x3 in the n and p halves
set xr [- $W [/ $ls 2]]
set xl [- $xr $lw]
lassign [dict get $n c2] ox1 oy1 - oy2
lassign [dict get $p c2] - qy1 - qy2
rect li $ox1 $oy1 $xr $oy2
rect li $ox1 $qy1 $xr $qy2
rect li $xl $oy1 $xr $qy2

# -- pins
pin A li $aleft $padlo [+ $ax $hc] $padhi
pin X li $ox1 $oy1 $xr $oy2
