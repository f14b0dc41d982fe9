# occam_row__inv_1 -- inverter, drive 1, row form, 3 sites.
# Y = !A. nfet_01v8 0.65/0.15, pfet_01v8_hvt 0.975/0.15.
# Steps: frame, transistors, input contact, output strap, pins.
namespace path {::tcl::mathop ::tcl::mathfunc ::occam ::occam::row}

# -- frame
set W [frame 3]
# device widths: one n and one p stacked stay within the slice pitch
set wn [u 0.55] ; set wp [R gate.wsc]          ;# diff/tap.2: special_pfet_01v8_hvt 0.36
set c [R licon.w]
set hc [/ $c 2]

# -- input contact on li1 track (x0, y3), its cut as far right as the
#    poly-to-boundary margin (half of poly.2) allows
set ya [pcrow]
set pcx [+ [/ [R poly.s] 2] [R licon.poly] $hc 14]        ;# poly.2, licon.8
# -- transistors: diffusion tops and bottoms keep licon.14 / licon.9 from the cut
set ntop [ntop]
set pbot [pbot]
set x0 [+ $pcx $hc [R licon.poly] [R poly.diff]]           ;# gate column right of the pad
set x0 [- $x0 [R licon.diff] $c [R licon.gate] -16]
set n [strip n $x0 [- $ntop $wn] $wn {VGND A Y} [cwin n]]
set p [strip p $x0 $pbot $wp {VPWR A Y} [cwin p]]
set g [dict get $n g0]
set hl [/ [R poly.w] 2]
rect poly [- $g $hl] [dict get $n y2] [+ $g $hl] [dict get $p y1]
set pad [pcon $pcx $ya y x]
rect poly $pcx [- $ya $hc [R licon.polyd]] $g [+ $ya $hc [R licon.polyd]]
# the pin pad reaches left over track x0
set tx [track x 0]
rect li [- $tx [/ [R li.w] 2]] [lindex $pad 1] [lindex $pad 2] [lindex $pad 3]

# -- rails: source straps to VGND and VPWR
lassign [dict get $n c0] x1 y1 x2 y2 ; rect li $x1 0 $x2 $y2
lassign [dict get $p c0] x1 y1 x2 y2 ; rect li $x1 $y1 $x2 [T height]

# -- output strap from the n drain to the p drain, widened over track x2
lassign [dict get $n c1] x1 ny1 x2 -
lassign [dict get $p c1] - - - py2
set tx2 [track x 2]
set yx [+ $tx2 [/ [R li.w] 2]]
rect li $x1 $ny1 $yx $py2

# -- pins
pin A li [- $tx [/ [R li.w] 2]] [lindex $pad 1] [lindex $pad 2] [lindex $pad 3]
pin Y li $x1 $ny1 $yx $py2
