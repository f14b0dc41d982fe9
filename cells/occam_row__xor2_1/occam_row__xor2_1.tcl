# occam_row__xor2_1 -- dual-rail DCVS XOR2, drive 1, row form, 10 sites.
#
# Drawn for the slice form: 0.60 um nfets, 0.36 um special_pfet_01v8_hvt
# pull-ups, one row of poly contacts between the strips.
#
# Pull-down: the shared DCVS XOR2 tree (B, B_N at the bottom, four A-level
# nfets) on one n strip, an Euler path of the tree:
#   N2 |B_N| VGND |B| N1 |A| X |A_N| N2 |A| X_N |A_N| N1
# (nodes n0..n6, gates g0..g5). The two weak hvt pfets on one p strip right
# of it:   X |X_N| VPWR |X| X_N   (gates gp0, gp1).
# Wiring, by level (bottom up):
#   - under the n contacts: N1 on a li1 strap (L0) from n2 to n6; N2 on met1
#     (M0) from n0 to n4; VGND (n1) drops on li1 to its rail.
#   - just above the n contacts: X_N leaves n5 on met1 (low) to the p strip.
#     X's contact n3 rises on li1 to an mcon met1.2 above M0 and leaves on
#     met1 up to U1.
#   - at the contact row's mcon pads: A_N's two contacts (g3, g5) joined on
#     met1, one rectangle as high as the pads; g3's mcon stands on a li1
#     tail right of g3, met1.2 clear of X's lifted pad (were the two pads
#     over each other, the slice would need 0.02 um more than the contact
#     row leaves under the p-implant line).
#   - the contact row: every gate contact, li1 pads long in x (B's long in
#     y, under the li1 tail its pin rises on), 0.50 um apart.
#   - above the contact row (U1): A's two contacts (g2, g4) rise on li1 and
#     join on a li1 strap; X runs on met1 from its riser to the p strip.
#     A's strap, under that met1, has a li1 tail up to a track crossing
#     above it: A's access point (an mcon whose met1 pad keeps met1.2).
#   - the p strip: X's met1 (U1) takes the X drain (left) and the contact
#     of gate X (right); X_N's met1 (low) takes the contact of gate X_N and
#     rises right of the strip to the X_N drain (the latch's crossing).
# Steps: frame, levels, transistors, gates, N1/N2/VGND, A, A_N, X, X_N,
# rails, pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}
set cell occam_row__xor2_1

# -- frame
set W [frame 10]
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
set ym0 [+ $hr $ms $hm]                                     ;# met1.2
# X's lifted mcon: its pad met1.2 above M0
set yx [+ $ym0 $hm $ms $mp]                                 ;# met1.2, met1.4
# mid met1 (A_N) at the contact row's mcon pads: met1.2 above the n mcons
# and X's lifted pad
if {[- $yc $mpd] < [+ $ymn $mp $ms]} { fail $cell met1.2 "no room for A_N's met1" }
# U1: met1.2 above the contact row's mcon pads (A_N's, mdir y), li.3 above
# its li1 pads (long in x)
set yU [max [+ $yc $mpd $ms $hm] [+ $yc $hc $ls $hw]]      ;# met1.2, li.3

# -- n strip: 0.60 um, bottom poly.8 + poly.2/2 above the cell side
set wn [u 0.60]
set ntop [max [+ $clo $c [R licon.diffd]] [+ [nbot] $wn]]  ;# licon.5c
if {$ntop > [ntop]} { fail $cell licon.14 "n strip too high for the contact row" }
# gate pitches: the pads' poly poly.2 apart and their li1 li.3 apart (pads
# long in x, or in y for B's); /x nodes keep li.3 across a gate (+16)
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
# A_N's mcon on g3's pad stands right of it, met1.2 clear of X's lifted
# pad (mdir x) left of g3, on a li1 tail; g4's pad li.3 right of the tail
set n3g [+ [/ [R poly.w] 2] [R licon.gate] [- $w3 [/ $w3 2]] $hc]   ;# n3 left of g3
set e [- [+ $mpd $ms $mp] $n3g]                            ;# met1.2
set w4 [apply $gw [+ $e $hc] $lx 16]
set w5 [apply $gw $lx $lx 16]
set x0 [/ [R diff.s] 2]                                    ;# diff/tap.3 across the edge
set n [strip n $x0 [- $ntop $wn] $wn \
          [list N2 B_N VGND+$w1/x B N1+$w2/x A X+$w3/x A_N N2+$w4/x A \
               X_N+$w5/x A_N N1+16/x] $low]
set ny2 [dict get $n y2]
foreach ix {0 1 2 3 4 5} { set g$ix [dict get $n g$ix] }
foreach ix {0 1 2 3 4 5 6} { set n$ix [dict get $n n$ix] ; set k$ix [dict get $n c$ix] }

# -- p strip right of the n strip (gate X_N's pad long in y, a pad pitch
#    right of gate A_N's); 0.36 um (special_pfet_01v8_hvt, diff/tap.2)
set wp [R gate.wsc]
set xgp0 [+ $g5 $base [apply $gw $lx $ly]]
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
foreach g [list $gp0 $gp1] pk {p0 p1} ld {y x} {
    set pad($pk) [pcon $g $yc y $ld]
    run poly [list $g $yc $g $py1]
}

# -- N1: L0 under the strip, its two ends drop to it
rect li [lindex $k2 0] $l0a [lindex $k6 2] $l0b
foreach x [list $n2 $n6] k [list $k2 $k6] {
    rect li [- $x $hc] $l0a [+ $x $hc] [lindex $k 3]
}
# -- N2: M0, from mcons on its two contacts
foreach x [list $n0 $n4] {
    lassign [mcon $x $ymn x] x1 - x2 -
    rect m1 $x1 [- $ym0 $hm] $x2 $ymn                      ;# no met1.2 notch
}
run m1 [list $n0 $ym0 $n4 $ym0]
# -- VGND: n1 down to the rail
rect li [- $n1 $hc] 0 [+ $n1 $hc] [lindex $k1 3]

# -- A: li1 risers from g2's and g4's pads to a strap along U1
foreach g [list $g2 $g4] { rect li [- $g $hw] $yc [+ $g $hw] [+ $yU $hw] }
rect li [- $g2 $hw] [- $yU $hw] [+ $g4 $hw] [+ $yU $hw]

# -- A_N: mcons (mdir y) on g5's pad and on a li1 tail of g3's, the mid met1
#    joining them (one rectangle as high as the pads: no thin strips for the
#    compactor)
set xa [+ $g3 $e]
rect li $g3 [- $yc $hc] [+ $xa $hc] [+ $yc $hc]
mcon $xa $yc y
mcon $g5 $yc y
rect m1 [- $xa $mp] [- $yc $mpd] [+ $g5 $mp] [+ $yc $mpd]

# -- X: n3's li1 up to an mcon met1.2 above M0; met1 up to U1 (met1.2 clear
#    of A_N's met1) and along U1 to the p strip: the X drain (p0) and gate
#    X's contact (gp1)
rect li [- $n3 $hc] [lindex $k3 1] [+ $n3 $hc] [+ $yx $hc]
mcon $n3 $yx x
set xr [min $n3 [- $xa $mp $ms $hm]]                       ;# met1.2
run m1 [list $xr $yx $xr $yU $gp1 $yU]
mcon $p0 $ypm x
run m1 [list $p0 $yU $p0 $ypm]
mcon $gp1 $yc x
run m1 [list $gp1 $yU $gp1 $yc]

# -- X_N: n5's mcon, low met1 to the p strip: gate X_N's contact (gp0), and
#    up right of the strip (met1.2 clear of gate X's mcon pad) to the X_N
#    drain (p2)
mcon $n5 $ymn x
mcon $gp0 $yc x
#    (the drain's mcon on a li1 tail at the riser: its pad met1.2 clear of
#    X's met1 at gate X)
set xn [max $p2 [+ $gp1 $mpd $ms $hm] [+ $gp1 $hm $ms $mpd]]  ;# met1.2
run m1 [list $n5 $ymn $xn $ymn $xn $ypm]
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
#    (B_N's crossing on its left; B's pad has none clear of its neighbours:
#    a li1 tail rises from it to the crossing up and left; X's above and
#    left of its drain)
#    (ti: the index of the track at or below v along axis, or nearest)
set ti {{axis v {how floor}} {
    lassign [::occam::row::T track_$axis] t0 dt
    set f [expr {double($v - $t0) / $dt}]
    return [expr {$how eq "round" ? int(round($f)) : int(floor($f))}]
}}
#    (A's strap lies under X's met1 along U1 and its pads under met1 or
#    beside X's riser: a li1 tail rises from the strap to the crossing
#    above U1, where an mcon's met1 pad keeps met1.2 from U1)
set sA [list [- $g2 $hw] [- $yU $hw] [+ $g4 $hw] [+ $yU $hw]]
set tx [track x [apply $ti x [/ [+ $g2 $g4] 2] round]]
set ty [track y [expr {[apply $ti y [+ $yU $hm $ms $mp]] + 1}]]
rect li [- $tx $hw] $yU [+ $tx $hw] [+ $ty $hw]
pin A   li {*}$sA
pin A_N li {*}[pinpad $pad(5)]
pin B_N li {*}[pinpad $pad(0) [apply $ti x $g0]]
set tx [track x [apply $ti x $g1]] ; set ty [track y [apply $ti y $yU round]]
rect li [- $g1 $hw] $yc [+ $g1 $hw] [+ $ty $hw]
pin B   li [- $tx $hw] [- $ty $hw] [+ $g1 $hw] [+ $ty $hw]
rect li [- $tx $hw] [- $ty $hw] [+ $g1 $hw] [+ $ty $hw]
pin X   li {*}[pinpad $q0 [apply $ti x $p0] [+ [apply $ti y $ypm] 1]]
#    (X_N's crossing the first one li.3 clear of the VPWR source's li1)
lassign [T track_x] t0 dt
set tn [expr {int(ceil(double([lindex $q1 2] + $ls + $hw - $t0) / $dt))}]
if {[+ [track x $tn] $hw [/ $ls 2]] > $W} { fail $cell li.3 "no li1 track crossing for X_N" }
#    (and above the X_N drain's mcon, so that a whole mcon fits in li1
#    clear of it, met1.2 from X's met1 along U1)
pin X_N li {*}[pinpad $q2 $tn [+ [apply $ti y $ypm] 1]]
