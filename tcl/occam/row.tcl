# row.tcl -- occam::row: the row-form template, as sky130_fd_sc_hd has it.
#
# The template values below are the row's geometry choices (the kit's cell
# height, site, rail and well lines), not design rules; design rules come
# from occam::rules. Everything is returned in internal units.

namespace eval occam::row {
    namespace path {::tcl::mathop ::tcl::mathfunc ::occam}
    # microns: the sky130_fd_sc_hd template (LEF SITE unithd, 2.72 um rows)
    variable spec {
        height     2.72
        site       0.46
        rail       0.48
        nwell_y1   1.305
        nwell_y2   2.91
        well_ovh   0.19
        nsdm       {-0.19 1.015}
        psdm       {1.355 2.91}
        hvtp       {1.25 2.72}
        track_x    {0.23 0.46}
        track_y    {0.17 0.34}
        ndiff_y1   0.235
        pdiff_y2   2.485
    }
    variable width 0
}

#----------------------------------------------------------------------
# occam::row::T -- a template value in internal units (lists map u)
#----------------------------------------------------------------------
proc occam::row::T {key} {
    variable spec
    set v {}
    foreach x [dict get $spec $key] { lappend v [u $x] }
    return $v
}

#----------------------------------------------------------------------
# occam::row::frame -- rails, wells, implant hints, boundary and LEF
# properties of a row cell nsites wide. Must be the first call of a cell
# script. Declares the VPWR, VGND, VPB and VNB pins.
#----------------------------------------------------------------------
proc occam::row::frame {nsites} {
    variable width
    set cell [cellname list window]
    if {![string is integer -strict $nsites] || $nsites < 1} {
        fail $cell template "width must be a whole number of sites, got '$nsites'"
    }
    set H [T height]
    set W [* $nsites [T site]]
    set width $W
    set hr [/ [T rail] 2]
    set ovh [T well_ovh]
    # met1 rails centred on the cell edges
    rect m1 0 [- $hr] $W $hr
    rect m1 0 [- $H $hr] $W [+ $H $hr]
    # li1 rails with an mcon on every li1 track of the site grid
    set hl [/ [R li.w] 2]
    rect li 0 [- $hl] $W $hl
    rect li 0 [- $H $hl] $W [+ $H $hl]
    set hc [/ [R mcon.w] 2]
    lassign [T track_x] tx0 tdx
    for {set x $tx0} {$x < $W} {incr x $tdx} {
        foreach y [list 0 $H] {
            rect mcon [- $x $hc] [- $y $hc] [+ $x $hc] [+ $y $hc]
        }
    }
    # n-well over the top part, overhanging the boundary as the kit's does
    rect nwell [- $ovh] [T nwell_y1] [+ $W $ovh] [T nwell_y2]
    # VNB: the kit's small p-well mark under the VGND rail carries the label
    rect pwell [- $tx0 $hc] [- $hc] [+ $tx0 $hc] $hc
    # full-width implant extents, so that abutted and mirrored rows merge
    lassign [T nsdm] n1 n2 ; lassign [T psdm] p1 p2 ; lassign [T hvtp] h1 h2
    property MASKHINTS_NSDM {*}[list 0 $n1 $W $n2]
    # MASKHINTS_PSDM is written by occam::row::finish, around poly contacts
    property MASKHINTS_HVTP {*}[list 0 $h1 $W $h2]
    property FIXED_BBOX [list 0 0 $W $H]
    property LEFclass CORE
    property LEFsite unithd
    property LEFsymmetry "X Y"
    pin VPWR m1 0 [- $H $hr] $W [+ $H $hr]
    pin VGND m1 0 [- $hr] $W $hr
    pin VPB nwell [- $tx0 $hc] [- $H $hc] [+ $tx0 $hc] [+ $H $hc]
    pin VNB pwell [- $tx0 $hc] [- $hc] [+ $tx0 $hc] $hc
    set ::occam::finisher ::occam::row::finish
    return $W
}

#----------------------------------------------------------------------
# occam::row::finish -- the p-implant hint: the full-width band of the
# template with a notch under every poly contact that reaches into it.
# Magic's rules cannot see mask hints, so the notch keeps licon.9's
# distance from cut to p-implant: Magic's licon.9 (cut to p-diffusion) less
# the p-implant Magic draws around p-diffusion (psdm.5a). Notches open from
# the band's lower edge (no sliver below); notches closer together than m,
# and notches closer than m to a cell side, merge (with each other, or out
# to the side), so no implant sliver narrower than m is left (m is twice
# licon.9's cut-to-p-diffusion distance, wider than the implant width rules,
# which the KLayout deck checks). A notch at a side is a step in the band's
# edge there, as kit cells have where their implant edges differ.
#----------------------------------------------------------------------
proc occam::row::finish {cell} {
    variable width
    set W $width
    lassign [T psdm] p1 p2
    set s [- [R pc.pdiff] [R psdm.pdiff]]                ;# licon.9 - psdm.5a
    # implant left between notches, and beside the cell sides: at least
    # twice licon.9's cut-to-p-diffusion distance (wider than the implant
    # width rules, which the KLayout deck checks)
    set m [* 2 [R pc.pdiff]]
    set holes {}
    foreach cut $::occam::pcs {
        lassign $cut x1 y1 x2 y2
        if {[+ $y2 $s] <= $p1} continue
        lappend holes [list [- $x1 $s] [+ $y2 $s]]
        lappend holes [list [+ $x2 $s] [+ $y2 $s]]
    }
    # merge into notches {x1 x2 top}, sorted; closer than 2*s -> one notch
    set notches {}
    foreach {a b} $holes {
        lappend notches [list [lindex $a 0] [lindex $b 0] [lindex $a 1]]
    }
    set notches [lsort -integer -index 0 $notches]
    set merged {}
    foreach n $notches {
        lassign $n x1 x2 top
        if {[llength $merged] && $x1 - [lindex $merged end 1] < $m} {
            lassign [lindex $merged end] mx1 mx2 mtop
            lset merged end [list $mx1 [max $mx2 $x2] [max $mtop $top]]
        } else {
            lappend merged [list $x1 $x2 $top]
        }
    }
    set rects {}
    set x 0
    foreach n $merged {
        lassign $n x1 x2 top
        if {$x1 < $m} { set x1 0 }
        if {$x2 > $W - $m} { set x2 $W }
        if {$top >= $p2} {
            fail $cell licon.9 "poly contact near x=[um [/ [+ $x1 $x2] 2]] um cuts the p-implant band through"
        }
        if {$x1 > $x} { lappend rects $x $p1 $x1 $p2 }
        lappend rects $x1 $top $x2 $p2
        set x $x2
    }
    if {$x < $W} { lappend rects $x $p1 $W $p2 }
    property MASKHINTS_PSDM {*}$rects
}

#----------------------------------------------------------------------
# occam::row::width -- the width of the frame drawn last
#----------------------------------------------------------------------
proc occam::row::width {} {
    variable width
    return $width
}

#----------------------------------------------------------------------
# occam::row::cwin -- the window where diffusion contacts may go in
# the n (below the middle) and p (above it) halves: their li1 must clear
# the li1 rails by li.3, with li.5's overlap.
#----------------------------------------------------------------------
proc occam::row::cwin {kind} {
    set edge [+ [/ [R li.w] 2] [R li.s] [R li.licon]]       ;# li.1/2 + li.3 + li.5
    if {$kind eq "n"} {
        return [list $edge [T height]]
    }
    return [list 0 [- [T height] $edge]]
}

#----------------------------------------------------------------------
# occam::row::track -- centre of li1 routing track i along axis x or y
#----------------------------------------------------------------------
proc occam::row::track {axis i} {
    lassign [T track_$axis] t0 dt
    return [+ $t0 [* $i $dt]]
}

#----------------------------------------------------------------------
# occam::row::pcrow -- centre line of the highest row of poly contacts
# that stays clear of the p-implant band (licon.9 less psdm.5a)
#----------------------------------------------------------------------
proc occam::row::pcrow {} {
    lassign [T psdm] p1
    return [- $p1 [- [R pc.pdiff] [R psdm.pdiff]] [/ [R licon.w] 2]]
}

#----------------------------------------------------------------------
# occam::row::ntop, occam::row::pbot -- the highest n-diffusion top and
# the lowest p-diffusion bottom that the n-well line and the poly-contact
# row allow (diff/tap.9, diff/tap.8, licon.14, licon.9)
#----------------------------------------------------------------------
proc occam::row::ntop {} {
    set hc [/ [R licon.w] 2]
    return [min [- [T nwell_y1] [R nwell.ndiff]] [- [pcrow] $hc [R pc.ndiff]]]
}
proc occam::row::pbot {} {
    set hc [/ [R licon.w] 2]
    return [max [+ [T nwell_y1] [R nwell.pdiff]] [+ [pcrow] $hc [R pc.pdiff]]]
}

#----------------------------------------------------------------------
# occam::row::pinpad -- widen a li1 pad {x1 y1 x2 y2} over a li1 track
# crossing (a router's via lands there): the crossing nearest the pad's
# centre, or the track indices given; returns the widened pad, which is
# painted
#----------------------------------------------------------------------
proc occam::row::pinpad {box {tx ""} {ty ""}} {
    lassign $box x1 y1 x2 y2
    set h [/ [R li.w] 2]
    set b {}
    foreach axis {x y} lo [list $x1 $y1] hi [list $x2 $y2] want [list $tx $ty] {
        lassign [T track_$axis] t0 dt
        set i [expr {$want ne "" ? $want : round(double(($lo + $hi) / 2 - $t0) / $dt)}]
        set t [+ $t0 [* $i $dt]]
        lappend b [min $lo [- $t $h]] [max $hi [+ $t $h]]
    }
    lassign $b bx1 bx2 by1 by2
    rect li $bx1 $by1 $bx2 $by2
    return [list $bx1 $by1 $bx2 $by2]
}


#----------------------------------------------------------------------
# occam::row::nbot, occam::row::ptop -- the lowest n-diffusion bottom and
# the highest p-diffusion top: a gate's end cap (poly.8) then half the
# poly spacing (poly.2) from the cell side, so that poly of a mirrored
# neighbour row keeps poly.2
#----------------------------------------------------------------------
proc occam::row::nbot {} {
    return [+ [R poly.endcap] [/ [+ [R poly.s] 1] 2]]
}
proc occam::row::ptop {} {
    return [- [T height] [nbot]]
}
