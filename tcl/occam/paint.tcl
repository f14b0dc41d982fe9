# paint.tcl -- occam's paint helpers: rectangles, wires, contacts, devices,
# pins and features. All coordinates are Magic internal units; every size
# that a rule fixes comes from occam::rules::get with the rule named.

namespace eval occam {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    variable pins {}
    variable features {}
    variable nets {}
    variable pcs {}
    variable access {}
}

#----------------------------------------------------------------------
# occam::R -- a rule value (internal units): shorthand for rules::get
#----------------------------------------------------------------------
proc occam::R {key} {
    return [rules::get $key]
}

#----------------------------------------------------------------------
# occam::rect -- paint one rectangle; corners in any order
#----------------------------------------------------------------------
proc occam::rect {type x1 y1 x2 y2} {
    box values [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2]
    paint $type
}

#----------------------------------------------------------------------
# occam::run -- a Manhattan path of width w through the points
# {x1 y1 x2 y2 ...}; each segment is extended by w/2 at both ends so
# corners are filled. w defaults to the layer's minimum width.
#----------------------------------------------------------------------
proc occam::run {type pts {w ""}} {
    if {$w eq ""} {
        set w [R [dict get {li li.w locali li.w m1 m1.w metal1 m1.w poly poly.w} $type]]
    }
    set h1 [expr {$w / 2}]
    set h2 [expr {$w - $h1}]
    if {[llength $pts] == 2} { lappend pts {*}$pts }
    set n [expr {[llength $pts] / 2}]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $pts [* 2 $i] [+ [* 2 $i] 3]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "occam: wire segment ($x1,$y1)-($x2,$y2) on $type is not Manhattan"
        }
        rect $type [- [min $x1 $x2] $h1] [- [min $y1 $y2] $h1] [+ [max $x1 $x2] $h2] [+ [max $y1 $y2] $h2]
    }
}

#----------------------------------------------------------------------
# occam::pcon -- poly contact centred at (x, y): the licon cut (licon.1),
# poly around it (licon.8 on two sides, licon.8a on the other two) and li1
# over it (li.5 in one direction). pdir/ldir: "x" or "y", the direction
# of the longer poly and li1 overlaps.
#----------------------------------------------------------------------
proc occam::pcon {x y {pdir y} {ldir x}} {
    set c [R licon.w]
    set x1 [- $x [/ $c 2]] ; set y1 [- $y [/ $c 2]]
    set x2 [+ $x1 $c] ; set y2 [+ $y1 $c]
    lassign [overlaps $pdir [R licon.poly] [R licon.polyd]] px py    ;# licon.8 / licon.8a
    rect poly [- $x1 $px] [- $y1 $py] [+ $x2 $px] [+ $y2 $py]
    lassign [overlaps $ldir 0 [R li.licon]] lx ly                       ;# li.5
    rect li [- $x1 $lx] [- $y1 $ly] [+ $x2 $lx] [+ $y2 $ly]
    rect pc $x1 $y1 $x2 $y2
    variable pcs
    lappend pcs [list $x1 $y1 $x2 $y2]
    return [list [- $x1 $lx] [- $y1 $ly] [+ $x2 $lx] [+ $y2 $ly]]
}

#----------------------------------------------------------------------
# occam::mcon -- li1-to-met1 contact (mcon) centred at (x, y): li1 under it
# (exact), met1 over it (met1.4 all round, met1.5 in direction mdir).
# Returns the met1 pad.
#----------------------------------------------------------------------
proc occam::mcon {x y {mdir y}} {
    set c [R mcon.w]
    set x1 [- $x [/ $c 2]] ; set y1 [- $y [/ $c 2]]
    set x2 [+ $x1 $c] ; set y2 [+ $y1 $c]
    lassign [overlaps $mdir [R m1.mcon] [R m1.mcond]] mx my          ;# met1.4 / met1.5
    rect m1 [- $x1 $mx] [- $y1 $my] [+ $x2 $mx] [+ $y2 $my]
    rect li $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
    return [list [- $x1 $mx] [- $y1 $my] [+ $x2 $mx] [+ $y2 $my]]
}

# overlaps -- {ox oy}: `small` all round, `big` along direction dir
proc occam::overlaps {dir small big} {
    if {$dir eq "x"} { return [list $big $small] }
    return [list $small $big]
}

#----------------------------------------------------------------------
# occam::strip -- a row of transistors on one diffusion strip.
#   kind   n (scnfet, nfet_01v8) or p (scpfethvt, pfet_01v8_hvt)
#   x0     left edge of the diffusion
#   y0, w  bottom of the diffusion and the transistor width
#   seq    node gate node gate ... node; a node named with a trailing ~
#          is an uncontacted series node; one ending in /x gets its li1
#          overlap (li.5) left and right instead of above and below; name+N
#          widens a contacted node by N (its gates stand further apart)
#   cwin   {ylo yhi}: where contacts may go (default: the diffusion inset
#          by licon.5c), or one such window per node; each node gets as many
#          contacts as its window holds
#   l      gate length (default poly.1a)
# Paints diffusion, gates (with poly.8 end caps), contacts and their li1
# (li.5). Returns a dict: g<i> gate centre x, n<i> node centre x,
# c<i> {x1 y1 x2 y2} li1 over node i's contacts, k<i> the list of node i's
# contact cuts, x1 x2 the diffusion extent, y1 y2 its bottom and top.
#----------------------------------------------------------------------
proc occam::strip {kind x0 y0 w seq {cwin ""} {l ""}} {
    if {$l eq ""} { set l [R poly.w] }
    set dtype [dict get {n ndiff p pdiff} $kind]
    set ctype [dict get {n ndc p pdc} $kind]
    set gtype [dict get {n scnfet p scpfethvt} $kind]
    set c [R licon.w]
    set cg [R licon.gate]         ;# licon.11: contact to gate
    set ce [R licon.diff]         ;# licon.5a: diffusion around contact
    set cy [R licon.diffd]        ;# licon.5c: ... in one direction
    set pe [R poly.endcap]        ;# poly.8
    set ext [R diff.ext]          ;# poly.7: diffusion beyond a gate
    if {$w < [R gate.wsc]} {
        error "occam: strip $kind: width [um $w] below diff/tap.2 ([um [R gate.wsc]])"
    }
    if {[llength $seq] % 2 != 1} { error "occam: strip sequence must be node gate ... node: $seq" }
    if {$cwin eq ""} { set cwin [list [+ $y0 $cy] [- [+ $y0 $w] $cy]] }
    set nn [expr {([llength $seq] + 1) / 2}]
    if {[llength [lindex $cwin 0]] == 1} { set cwin [lrepeat $nn $cwin] }
    set y1 $y0 ; set y2 [+ $y0 $w]
    set out [dict create y1 $y1 y2 $y2 x1 $x0]
    set x $x0
    for {set i 0} {$i < [llength $seq]} {incr i} {
        set tok [lindex $seq $i]
        if {$i % 2 == 1} {
            # gate
            set g [/ $i 2]
            rect $gtype $x $y1 [+ $x $l] $y2
            rect poly $x [- $y1 $pe] [+ $x $l] $y1
            rect poly $x $y2 [+ $x $l] [+ $y2 $pe]
            dict set out g$g [+ $x [/ $l 2]]
            set x [+ $x $l]
            continue
        }
        set k [/ $i 2]
        set lix [string match */x $tok]
        set tok [string map {/x {}} $tok]
        set wider 0
        regexp {^(.*)\+(\d+)$} $tok -> tok wider
        lassign [lindex $cwin $k] cy1 cy2
        set cy1 [max $cy1 [+ $y0 $cy]]
        set cy2 [min $cy2 [- [+ $y0 $w] $cy]]
        set ncut [expr {($cy2 - $cy1 + [R licon.s]) / ($c + [R licon.s])}]   ;# licon.2
        set end [expr {$i == 0 || $i == [llength $seq] - 1}]
        if {[string index $tok end] eq "~"} {
            if {$end} { error "occam: strip end node '$tok' must be contacted" }
            set dx [R poly.s]
            rect $dtype $x $y1 [+ $x $dx] $y2
            dict set out n$k [+ $x [/ $dx 2]]
            set x [+ $x $dx]
            continue
        }
        if {$ncut < 1} { error "occam: strip $kind: no room for a contact on node '$tok' in [um [- $cy2 $cy1]] um" }
        # contacted node: [edge or gate gap] contact [gate gap or edge]
        set left [expr {$i == 0 ? $ce : $cg + $wider / 2}]
        set right [expr {$i == [llength $seq] - 1 ? $ce : $cg + $wider - $wider / 2}]
        set dx [+ $left $c $right]
        if {$end} { set dx [max $dx $ext] }
        if {$i == 0} { set cx [- [+ $x $dx] $right $c] } else { set cx [+ $x $left] }
        rect $dtype $x $y1 [+ $x $dx] $y2
        set top [+ $cy1 [* $ncut $c] [* [- $ncut 1] [R licon.s]]]
        # centre the contact column in the window
        set off [/ [- $cy2 $top] 2]
        set cuts {}
        for {set j 0} {$j < $ncut} {incr j} {
            set yy [+ $cy1 $off [* $j [+ $c [R licon.s]]]]
            rect $ctype $cx $yy [+ $cx $c] [+ $yy $c]
            lappend cuts [list $cx $yy [+ $cx $c] [+ $yy $c]]
        }
        set ly1 [+ $cy1 $off]
        set ly2 [+ $cy1 $off [* $ncut $c] [* [- $ncut 1] [R licon.s]]]
        set lx1 $cx ; set lx2 [+ $cx $c]
        if {$lix} {                                             ;# li.5
            set lx1 [- $lx1 [R li.licon]] ; set lx2 [+ $lx2 [R li.licon]]
        } else {
            set ly1 [- $ly1 [R li.licon]] ; set ly2 [+ $ly2 [R li.licon]]
        }
        rect li $lx1 $ly1 $lx2 $ly2
        dict set out c$k [list $lx1 $ly1 $lx2 $ly2]
        dict set out k$k $cuts
        dict set out n$k [+ $cx [/ $c 2]]
        set x [+ $x $dx]
    }
    dict set out x2 $x
    return $out
}

#----------------------------------------------------------------------
# occam::pin -- declare a pin: a label on a shape already painted
#----------------------------------------------------------------------
proc occam::pin {name layer x1 y1 x2 y2} {
    variable pins
    lappend pins [list $name $layer $x1 $y1 $x2 $y2]
}

#----------------------------------------------------------------------
# occam::net -- name an inner net (a label, not a port) on a shape already
# painted, so that benches can reach it in the extracted netlist (for
# example the latch core's QI and QNI behind drive 2's output inverters);
# the name must be the CDL's name of that net
#----------------------------------------------------------------------
proc occam::net {name layer x1 y1 x2 y2} {
    variable nets
    lappend nets [list $name $layer $x1 $y1 $x2 $y2]
}

#----------------------------------------------------------------------
# occam::feature -- name a spot of the layout for the damage tests
# (for example the only contact on the clocked nfet's source)
#----------------------------------------------------------------------
proc occam::feature {name layer x1 y1 x2 y2} {
    variable features
    lappend features [list $name $layer $x1 $y1 $x2 $y2]
}

#----------------------------------------------------------------------
# occam::access -- a pin's access point from above: an mcon (with its li1
# and met1 pad, see mcon) at (x, y) on the pin's li1, where a via1 and the
# stack above it can land. The cell keeps every other net's met1 clear of
# the via1's pad there (via.1a with via.5a along either axis, and met1.2
# beyond it); the compactor keeps that clearance in the slice form (the
# cell property occam_access: pin x y ...), and the tiled macro stacks its
# vias on it (occam::route::access). The met1 pad is a via1's (via.1a,
# with via.5a along mdir), which also holds met1.6's least area. Returns
# the met1 pad.
#----------------------------------------------------------------------
proc occam::access {pin x y {mdir y}} {
    variable access
    mcon $x $y $mdir
    set h [/ [R via1.w] 2]
    lassign [overlaps $mdir $h [+ $h [R m1.via1d]]] hx hy
    set pad [list [- $x $hx] [- $y $hy] [+ $x $hx] [+ $y $hy]]
    rect m1 {*}$pad
    lappend access $pin $x $y
    return $pad
}
