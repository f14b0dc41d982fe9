# occam_row__xor3_1 -- dual-rail DCVS XOR3, drive 1, row form, 16 sites.
#
# Drawn for the slice form: 0.60 um nfets, 0.36 um special_pfet_01v8_hvt
# pull-ups, one row of poly contacts between the strips.
#
# The shared XOR3 tree is two XOR2 trees stacked: the C and B levels make
# M (B ^ C = 1) and MP (B ^ C = 0), the A level takes M and MP where
# occam_row__xor2_1's A level takes N1 and N2. The cell is drawn as that
# XOR2 with its B level replaced by a whole XOR2 tree (strip L) on the left:
#   strip L (nodes n0..n6, gates g0..g5), the C and B levels:
#     C0 |C_N| VGND |C| C1 |B| MP |B_N| C0 |B| M |B_N| C1
#   strip R (nodes m0..m4, gates a0..a3), the A level:
#     M |A| X |A_N| MP |A| X_N |A_N| M
# and the two weak hvt pfets on one p strip right of them:
#     X |X_N| VPWR |X| X_N   (gates gp0, gp1)
# Wiring, by level (bottom up), as in occam_row__xor2_1:
#   - under the n contacts: strip L: C1 on a li1 strap (L0) from n2 to n6,
#     C0 on met1 (M0) from n0 to n4, VGND (n1) down on li1; strip R: M on
#     L0 from the gap to m4, MP on M0 from the gap to m2.
#   - just above the n contacts: M leaves n5 on met1 (low) to the gap, where
#     an mcon takes it down onto strip R's L0. MP's contact n3 rises on li1
#     to an mcon above M0 and on met1 to U1, along U1 to the gap, and down
#     to strip R's M0. In strip R, X (m1) and X_N (m3) leave as MP and M
#     leave strip L, to the p strip.
#   - at the contact row's mcon pads: B_N's contacts (g3, g5) and A_N's
#     (a1, a3) joined on met1, each pair in one rectangle.
#   - the contact row: every gate contact, li1 pads long in x (C's long in
#     y, under the li1 tail its pin rises on), 0.50 um apart.
#   - above the contact row (U1): B's contacts (g2, g4) and A's (a0, a2)
#     rise on li1 and join on li1 straps; MP and X run on met1 over them,
#     so each strap has a li1 tail up to a track crossing above U1: the
#     pin's access point (an mcon whose met1 pad keeps met1.2).
#   - the p strip: X's met1 (U1) takes the X drain (left) and the contact
#     of gate X (right); X_N's met1 (low) takes the contact of gate X_N and
#     rises right of the strip to the X_N drain.
# Steps: frame, levels, strip L, strip R, p strip, gates, strip L's nodes
# and inputs, M and MP across the gap, strip R's inputs, X, X_N, rails,
# pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}
set cell occam_row__xor3_1

# -- frame
set W [frame 16]
set H [T height]
set c [R licon.w] ; set hc [/ $c 2]
set lw [R li.w] ; set hw [/ $lw 2] ; set ls [R li.s] ; set ll [R li.licon]
set ms [R m1.s] ; set hm [/ [R m1.w] 2]
set mp [+ $hc [R m1.mcon]]                     ;# met1.4: mcon pad half-width
set mpd [+ $hc [R m1.mcond]]                   ;# met1.5: ... along mdir
set hr [/ [T rail] 2]
set yc [pcrow]

# -- levels (y)
# L0: li.3 above the VGND li1 rail; the n contacts li.3 above L0
set l0a [+ $hw $ls] ; set l0b [+ $l0a $lw]                ;# li.3
set clo [+ $l0b $ls]                                       ;# li.3
set low [list $clo [+ $clo $c]]
set ymn [+ $clo $hc]                                       ;# n mcons (mdir x)
# M0: met1.2 above the VGND met1 rail
set ym0 [+ $hr $ms $hm]                                    ;# met1.2
# the lifted mcons (MP at n3, X at m1): their pads met1.2 above M0
set yx [+ $ym0 $hm $ms $mp]                                ;# met1.2, met1.4
# the met1 at the contact row's mcon pads: met1.2 above the n mcons
if {[- $yc $mpd] < [+ $ymn $mp $ms]} { fail $cell met1.2 "no room for the met1 at the contact row" }
# U1: met1.2 above the contact row's mcon pads (mdir y), li.3 above its
# li1 pads (long in x)
set yU [max [+ $yc $mpd $ms $hm] [+ $yc $hc $ls $hw]]      ;# met1.2, li.3

# -- gate pitches: the pads' poly poly.2 apart and their li1 li.3 apart;
#    /x nodes keep li.3 across a gate (+16)
set wn [u 0.60]
set ntop [max [+ $clo $c [R licon.diffd]] [+ [nbot] $wn]]  ;# licon.5c
if {$ntop > [ntop]} { fail $cell licon.14 "n strips too high for the contact row" }
set base [+ [R poly.w] [* 2 [R licon.gate]] $c]            ;# licon.11
set lx [+ $hc $ll] ; set ly $hc                            ;# li1 pad half-widths
set ppoly [+ [* 2 [+ $hc [R licon.poly]]] [R poly.s]]      ;# poly.2
#    (gw: the widening of the node between pads of li1 half-widths a, b)
set gw {{a b {min 0}} {
    upvar 1 base base ppoly ppoly ls ls
    set w [expr {max($ppoly, $a + $ls + $b) - $base}]
    set w [expr {max($w, $min)}]
    return [expr {$w + ($w % 2)}]
}}
set w1 [apply $gw $lx $ly 16]
set w2 [apply $gw $ly $lx 16]
set w3 [apply $gw $lx $lx 16]
# B_N's (A_N's) mcon on g3's (a1's) pad stands right of it, met1.2 clear of
# MP's (X's) lifted pad (mdir x) left of that gate, on a li1 tail; the next
# pad li.3 right of the tail
set n3g [+ [/ [R poly.w] 2] [R licon.gate] [- $w3 [/ $w3 2]] $hc]   ;# n3 left of g3
set e [- [+ $mpd $ms $mp] $n3g]                            ;# met1.2
set w4 [apply $gw [+ $e $hc] $lx 16]
set w5 [apply $gw $lx $lx 16]

# -- strip L
set x0 [/ [R diff.s] 2]                                    ;# diff/tap.3 across the edge
set ny1 [- $ntop $wn]
set sl [strip n $x0 $ny1 $wn \
          [list C0 C_N VGND+$w1/x C C1+$w2/x B MP+$w3/x B_N C0+$w4/x B \
               M+$w5/x B_N C1] $low]
set ny2 [dict get $sl y2]
foreach ix {0 1 2 3 4 5} { set g$ix [dict get $sl g$ix] }
foreach ix {0 1 2 3 4 5 6} { set n$ix [dict get $sl n$ix] ; set k$ix [dict get $sl c$ix] }

# -- the gap: M's mcon (x_m) li.3 right of C1's li1, MP's met1 down (x_d)
#    met1.2 right of it and of B_N's met1; strip R's X (m1) met1.2 right of
#    that, and its diffusion diff/tap.3 from strip L's
set xm [+ [lindex $k6 2] $ls $hc]                          ;# li.3
set xd [max [+ $xm $mpd $ms $hm] [+ $g5 $mp $ms $hm]]      ;# met1.2
set m1a [+ [/ [R poly.w] 2] [R licon.gate] [/ $w3 2] $hc]  ;# m1 right of a0
set e0 [max [+ [R licon.diff] $c [R licon.gate]] [R diff.ext]]   ;# strip R's first node
set sx0 [max [+ [dict get $sl x2] [R diff.s]] \
             [- [+ $xd $hm $ms $mpd] $m1a [/ [R poly.w] 2] $e0]] ;# diff/tap.3, met1.2
set sr [strip n $sx0 $ny1 $wn \
          [list M A X+$w3/x A_N MP+$w4/x A X_N+$w5/x A_N M+16/x] $low]
foreach ix {0 1 2 3} { set a$ix [dict get $sr g$ix] }
foreach ix {0 1 2 3 4} { set m$ix [dict get $sr n$ix] ; set j$ix [dict get $sr c$ix] }

# -- p strip right of strip R (gate X_N's pad long in y, a pad pitch right
#    of gate A_N's); 0.36 um (special_pfet_01v8_hvt, diff/tap.2)
set wp [R gate.wsc]
set xgp0 [+ $a3 $base [apply $gw $lx $ly]]
set px0 [- $xgp0 [/ [R poly.w] 2] [R licon.gate] $c [R licon.diff]]
set p [strip p $px0 [pbot] $wp \
          [list X X_N VPWR+[apply $gw $ly $lx] X X_N]]
set gp0 [dict get $p g0] ; set gp1 [dict get $p g1]
set py1 [dict get $p y1]
foreach ix {0 1 2} { set p$ix [dict get $p n$ix] ; set q$ix [dict get $p c$ix] }
set ypm [/ [+ [lindex $q0 1] [lindex $q0 3]] 2]             ;# p mcons

# -- gate contacts: all in the contact row
foreach ix {0 1 2 3 4 5} ld {x y x x x x} {
    set g [set g$ix]
    set pad($ix) [pcon $g $yc y $ld]
    run poly [list $g $ny2 $g $yc]
}
foreach ix {0 1 2 3} {
    set g [set a$ix]
    set pad(a$ix) [pcon $g $yc y x]
    run poly [list $g $ny2 $g $yc]
}
foreach g [list $gp0 $gp1] pk {p0 p1} ld {y x} {
    set pad($pk) [pcon $g $yc y $ld]
    run poly [list $g $yc $g $py1]
}

# -- strip L: C1 on L0, its two ends drop to it; C0 on M0 from mcons on its
#    two contacts; VGND (n1) down to the rail
rect li [lindex $k2 0] $l0a [lindex $k6 2] $l0b
foreach x [list $n2 $n6] k [list $k2 $k6] {
    rect li [- $x $hc] $l0a [+ $x $hc] [lindex $k 3]
}
foreach x [list $n0 $n4] {
    lassign [mcon $x $ymn x] x1 - x2 -
    rect m1 $x1 [- $ym0 $hm] $x2 $ymn                      ;# no met1.2 notch
}
run m1 [list $n0 $ym0 $n4 $ym0]
rect li [- $n1 $hc] 0 [+ $n1 $hc] [lindex $k1 3]

# -- inputs on strip L and strip R: B (A) rises on li1 from g2 and g4 (a0
#    and a2) to a strap along U1; B_N (A_N): mcons (mdir y) on g5's (a3's)
#    pad and on a li1 tail of g3's (a1's), one met1 rectangle as high as the
#    pads (no thin strips for the compactor)
foreach {u v} [list $g2 $g4 $a0 $a2] {
    foreach g [list $u $v] { rect li [- $g $hw] $yc [+ $g $hw] [+ $yU $hw] }
    rect li [- $u $hw] [- $yU $hw] [+ $v $hw] [+ $yU $hw]
}
foreach {u v} [list $g3 $g5 $a1 $a3] {
    set xa($u) [+ $u $e]
    rect li $u [- $yc $hc] [+ $xa($u) $hc] [+ $yc $hc]
    mcon $xa($u) $yc y
    mcon $v $yc y
    rect m1 [- $xa($u) $mp] [- $yc $mpd] [+ $v $mp] [+ $yc $mpd]
}

# -- M: n5's mcon, low met1 to the gap, an mcon down onto li1 and L0 under
#    strip R (its two ends drop to it)
mcon $n5 $ymn x
run m1 [list $n5 $ymn $xm $ymn]
mcon $xm $ymn x
rect li [- $xm $hc] $l0a [+ $m0 $hc] [+ $ymn $hc]          ;# one block with m0's li1
rect li [- $xm $hc] $l0a [lindex $j4 2] $l0b
foreach x [list $m0 $m4] k [list $j0 $j4] {
    rect li [- $x $hc] $l0a [+ $x $hc] [lindex $k 3]
}

# -- MP: n3's li1 up to an mcon met1.2 above M0, met1 up to U1 (met1.2
#    clear of B_N's met1), along U1 to the gap, down to M0 and along it to
#    an mcon on m2
rect li [- $n3 $hc] [lindex $k3 1] [+ $n3 $hc] [+ $yx $hc]
mcon $n3 $yx x
set xr [min $n3 [- $xa($g3) $mp $ms $hm]]                  ;# met1.2
run m1 [list $xr $yx $xr $yU $xd $yU $xd $ym0 $m2 $ym0]
lassign [mcon $m2 $ymn x] x1 - x2 -
rect m1 $x1 [- $ym0 $hm] $x2 $ymn                          ;# no met1.2 notch

# -- X: m1's li1 up to an mcon met1.2 above M0; met1 up to U1 and along U1
#    to the p strip: the X drain (p0) and gate X's contact (gp1)
rect li [- $m1 $hc] [lindex $j1 1] [+ $m1 $hc] [+ $yx $hc]
mcon $m1 $yx x
set xr [min $m1 [- $xa($a1) $mp $ms $hm]]                  ;# met1.2
run m1 [list $xr $yx $xr $yU $gp1 $yU]
mcon $p0 $ypm x
run m1 [list $p0 $yU $p0 $ypm]
mcon $gp1 $yc x
run m1 [list $gp1 $yU $gp1 $yc]

# -- X_N: m3's mcon, low met1 to the p strip: gate X_N's contact (gp0), and
#    up right of the strip (met1.2 clear of gate X's mcon pad and X's met1)
#    to the X_N drain (p2), whose mcon stands on a li1 tail at the riser
mcon $m3 $ymn x
mcon $gp0 $yc x
set xn [max $p2 [+ $gp1 $mpd $ms $hm] [+ $gp1 $hm $ms $mpd]]  ;# met1.2
run m1 [list $m3 $ymn $xn $ymn $xn $ypm]
run m1 [list $gp0 $ymn $gp0 $yc]
lassign $q2 x1 y1 x2 y2
set q2 [list $x1 $y1 [max $x2 [+ $xn $hc]] $y2]
rect li {*}$q2
set pad(xn) [mcon $xn $ypm x]


set need [max [+ [lindex $pad(xn) 2] [/ $ms 2]] [+ [dict get $p x2] [/ [R diff.s] 2]]]   ;# met1.2, diff/tap.3
if {$need > $W} { fail $cell template "needs [um $need] um, more than [um $W] um" }
# -- rails: VPWR up from p1
lassign $q1 x1 y1 x2 y2 ; rect li $x1 $y1 $x2 $H

# -- pins (li1), each widened over a li1 track crossing
#    (C_N's crossing on its left; C's pad has none clear of its neighbours:
#    a li1 tail rises from it to the crossing up and left; X's above and
#    left of its drain)
#    (ti: the index of the track at or below v along axis, or nearest)
set ti {{axis v {how floor}} {
    lassign [::occam::row::T track_$axis] t0 dt
    set f [expr {double($v - $t0) / $dt}]
    return [expr {$how eq "round" ? int(round($f)) : int(floor($f))}]
}}
#    (A's and B's straps lie under met1 along U1 (X's, MP's) and their pads
#    under met1 or beside a riser: a li1 tail rises from each strap to the
#    crossing above U1, where an mcon's met1 pad keeps met1.2 from U1)
set ty [track y [expr {[apply $ti y [+ $yU $hm $ms $mp]] + 1}]]
foreach {p u v} [list A $a0 $a2 B $g2 $g4] {
    set tx [track x [apply $ti x [/ [+ $u $v] 2] round]]
    rect li [- $tx $hw] $yU [+ $tx $hw] [+ $ty $hw]
    pin $p li [- $u $hw] [- $yU $hw] [+ $v $hw] [+ $yU $hw]
}
pin A_N li {*}[pinpad $pad(a3)]
pin B_N li {*}[pinpad $pad(5)]
pin C_N li {*}[pinpad $pad(0) [apply $ti x $g0]]
set tx [track x [apply $ti x $g1]] ; set ty [track y [apply $ti y $yU round]]
rect li [- $g1 $hw] $yc [+ $g1 $hw] [+ $ty $hw]
pin C   li [- $tx $hw] [- $ty $hw] [+ $g1 $hw] [+ $ty $hw]
rect li [- $tx $hw] [- $ty $hw] [+ $g1 $hw] [+ $ty $hw]
pin X   li {*}[pinpad $q0 [apply $ti x $p0] [+ [apply $ti y $ypm] 1]]
#    (X_N's crossing the first one li.3 clear of the VPWR source's li1)
lassign [T track_x] t0 dt
set tn [expr {int(ceil(double([lindex $q1 2] + $ls + $hw - $t0) / $dt))}]
if {[+ [track x $tn] $hw [/ $ls 2]] > $W} { fail $cell li.3 "no li1 track crossing for X_N" }
pin X_N li {*}[pinpad $q2 $tn]
