# route.tcl -- occam::route: the small routing helper set for the tiled
# slice macro (Tcl inside Magic): vias and via stacks from li1 up to met4,
# Manhattan wires on any routing layer, and pin access points found by
# trial (a via stack is tried at candidate points inside a pin's li1 shape
# and the first that Magic's DRC accepts, without touching another net,
# is kept).
#
# All coordinates are Magic internal units. Every size comes from
# occam::R (rules asked of Magic, keys in rules.tcl). Magic draws a via as
# its cut plus the metal surround on all sides (via1: via.1a + 2 via.4a,
# the `via1.w` rule key), so a via here is a square of the key's width
# with its metals covering it, widened along one direction by the
# directional surround rules (via.5a, met2.5, via2.4a, via3.5).
# Layers are named li m1 m2 m3 m4; level 0..4 in that order.

namespace eval occam::route {
    namespace path {::tcl::mathop ::tcl::mathfunc ::occam}
    variable layers {li m1 m2 m3 m4}
    variable types {li locali m1 metal1 m2 metal2 m3 metal3 m4 metal4}
    # via n joins level n-1 and level n: Magic type, width key,
    # lower-metal surround keys {all-round directional}, upper likewise
    # ("-" = none beyond the drawn via)
    variable vias {
        1 {mcon  mcon.w  {- -}         {m1.mcon m1.mcond}}
        2 {via1  via1.w  {- m1.via1d}  {- m2.via1d}}
        3 {via2  via2.w  {- m2.via2d}  {m3.via2 -}}
        4 {via3  via3.w  {- m3.via3d}  {m4.via3 -}}
    }
    # a record of the shapes painted, per layer and net (for inspection):
    # list of {layer net x1 y1 x2 y2}
    variable shapes {}
    # why the last access probe failed, and every failure of the last
    # access search (point dirs why), for the report of a blocked pin
    variable why ""
    variable log {}
}

#----------------------------------------------------------------------
# occam::route::level -- 0..4 of a layer name (li m1 m2 m3 m4)
#----------------------------------------------------------------------
proc occam::route::level {layer} {
    variable layers
    set i [lsearch -exact $layers $layer]
    if {$i < 0} { error "occam: route: unknown layer '$layer' (known: $layers)" }
    return $i
}

#----------------------------------------------------------------------
# occam::route::type -- the Magic paint type of a layer name
#----------------------------------------------------------------------
proc occam::route::type {layer} {
    variable types
    return [dict get $types $layer]
}

#----------------------------------------------------------------------
# occam::route::width -- the least width of a layer (li.1, met1.1 ...)
#----------------------------------------------------------------------
proc occam::route::width {layer} {
    return [R [dict get {li li.w m1 m1.w m2 m2.w m3 m3.w m4 m4.w} $layer]]
}

#----------------------------------------------------------------------
# occam::route::space -- the least spacing of a layer (li.3, met1.2 ...)
#----------------------------------------------------------------------
proc occam::route::space {layer} {
    return [R [dict get {li li.s m1 m1.s m2 m2.s m3 m3.s m4 m4.s} $layer]]
}

#----------------------------------------------------------------------
# occam::route::area -- the least area of a layer in units^2: the least
# width times the least length of a least-width line (met1.6, met2.6,
# met3.6, met4.4a; li.6), each probed in Magic
#----------------------------------------------------------------------
proc occam::route::area {layer} {
    set len [dict get {li li.len m1 m1.len m2 m2.len m3 m3.len m4 m4.len} $layer]
    return [* [width $layer] [R $len]]
}

#----------------------------------------------------------------------
# occam::route::paint -- paint one rectangle on a layer name, recorded
# under a net name (for the router's own bookkeeping and reports)
#----------------------------------------------------------------------
proc occam::route::paint {layer net x1 y1 x2 y2} {
    variable shapes
    set b [list [min $x1 $x2] [min $y1 $y2] [max $x1 $x2] [max $y1 $y2]]
    box values {*}$b
    ::magic::paint [type $layer]
    lappend shapes [list $layer $net {*}$b]
    return $b
}

#----------------------------------------------------------------------
# occam::route::viabox -- the boxes of via n (1 = mcon li1-met1, 2 = via1,
# 3 = via2, 4 = via3) centred at (x, y): {cut lower upper}, where lower
# and upper are the metal pads; dir (x or y) is the direction of the
# directional surrounds, for the lower and the upper pad ({dl du})
#----------------------------------------------------------------------
proc occam::route::viabox {n x y {dirs {y y}}} {
    variable vias
    lassign [dict get $vias $n] t wk lo hi
    set w [R $wk]
    set h [/ $w 2]
    set cut [list [- $x $h] [- $y $h] [+ [- $x $h] $w] [+ [- $y $h] $w]]
    set out [list $cut]
    foreach sur [list $lo $hi] dir $dirs {
        lassign $sur ka kd
        set a [expr {$ka eq "-" ? 0 : [R $ka]}]
        set d [expr {$kd eq "-" ? $a : [R $kd]}]
        lassign [expr {$dir eq "x" ? [list $d $a] : [list $a $d]}] ox oy
        lassign $cut x1 y1 x2 y2
        lappend out [list [- $x1 $ox] [- $y1 $oy] [+ $x2 $ox] [+ $y2 $oy]]
    }
    return $out
}

#----------------------------------------------------------------------
# occam::route::via -- paint via n at (x, y) with its pads (see viabox);
# returns {lower upper} pads
#----------------------------------------------------------------------
proc occam::route::via {net n x y {dirs {y y}}} {
    variable vias
    variable layers
    lassign [viabox $n $x $y $dirs] cut lo hi
    set lower [lindex $layers [- $n 1]]
    set upper [lindex $layers $n]
    paint $lower $net {*}$lo
    paint $upper $net {*}$hi
    box values {*}$cut
    ::magic::paint [lindex [dict get $vias $n] 0]
    return [list $lo $hi]
}

#----------------------------------------------------------------------
# occam::route::grow -- a pad grown along dir until it holds the layer's
# least area: x or y evenly about its centre (on the grid of 2 units);
# x-, x+, y-, y+ on one side only (its other edge stays)
#----------------------------------------------------------------------
proc occam::route::grow {layer pad dir} {
    lassign $pad x1 y1 x2 y2
    set a [area $layer]
    if {[* [- $x2 $x1] [- $y2 $y1]] >= $a} { return $pad }
    set axis [string index $dir 0]
    set side [string range $dir 1 end]
    if {$axis eq "x"} {
        set need [expr {int(ceil(double($a) / ($y2 - $y1)))}]
        set g [- $need [- $x2 $x1]]
    } else {
        set need [expr {int(ceil(double($a) / ($x2 - $x1)))}]
        set g [- $need [- $y2 $y1]]
    }
    set e [expr {($g + 1) / 2}]
    lassign [dict get {"" {1 1} - {2 0} + {0 2}} $side] lo hi
    set elo [expr {$lo * $e}] ; set ehi [expr {$hi * $e}]
    if {$axis eq "x"} { return [list [- $x1 $elo] $y1 [+ $x2 $ehi] $y2] }
    return [list $x1 [- $y1 $elo] $x2 [+ $y2 $ehi]]
}

#----------------------------------------------------------------------
# occam::route::stackboxes -- the shapes of a via stack at (x, y) from
# layer `from` up to layer `to`: a list of {layer box} (metal pads, merged
# per layer, each grown to the layer's least area) and {cut-type box}
# entries. dirs: one direction per via (x|y), for both of its pads;
# default y. grow: for each layer above `from`, the direction to grow its
# pad in (default the direction of the via below it). growtop 0 leaves the
# top pad at its least size (a wire that starts there gives it its area).
#----------------------------------------------------------------------
proc occam::route::stackboxes {x y from to {dirs {}} {grow {}} {growtop 1}} {
    variable vias
    variable layers
    set l0 [level $from] ; set l1 [level $to]
    set out {}
    set pads [dict create]
    for {set n [+ $l0 1]} {$n <= $l1} {incr n} {
        set d [lindex $dirs [- $n $l0 1]]
        if {$d eq ""} { set d y }
        lassign [viabox $n $x $y [list $d $d]] cut lo hi
        dict lappend pads [lindex $layers [- $n 1]] $lo
        dict lappend pads [lindex $layers $n] $hi
        lappend out [list [lindex [dict get $vias $n] 0] $cut]
    }
    dict for {layer boxes} $pads {
        set b [bbox $boxes]
        set lv [level $layer]
        if {$lv > $l0 && ($lv < $l1 || $growtop)} {
            set g [lindex $grow [- $lv $l0 1]]
            if {$g eq ""} { set g [lindex $dirs [- $lv $l0 1]] }
            if {$g eq ""} { set g y }
            set b [grow $layer $b $g]
        }
        # the bottom layer (the pin's li1) is not painted: it is there
        if {$lv > $l0 || $layer ne "li"} { lappend out [list $layer $b] }
    }
    return $out
}

#----------------------------------------------------------------------
# occam::route::bbox -- the bounding box of a list of boxes (the union of a via's pads,
# which share a centre, is their bounding box)
#----------------------------------------------------------------------
proc occam::route::bbox {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach b $boxes {
        lassign $b a b2 c d
        set x1 [min $x1 $a] ; set y1 [min $y1 $b2] ; set x2 [max $x2 $c] ; set y2 [max $y2 $d]
    }
    return [list $x1 $y1 $x2 $y2]
}

#----------------------------------------------------------------------
# occam::route::stack -- paint a via stack (see stackboxes) for net;
# returns a dict layer -> pad box
#----------------------------------------------------------------------
proc occam::route::stack {net x y from to {dirs {}} {grow {}} {growtop 1}} {
    variable types
    set pads [dict create]
    foreach e [stackboxes $x $y $from $to $dirs $grow $growtop] {
        lassign $e t b
        if {[dict exists $types $t]} {
            paint $t $net {*}$b
            dict set pads $t $b
        } else {
            box values {*}$b
            ::magic::paint $t
        }
    }
    return $pads
}

#----------------------------------------------------------------------
# occam::route::path -- a Manhattan wire on a layer through the points
# {x1 y1 x2 y2 ...}, each segment extended by w/2 at its ends so corners
# fill; w defaults to the layer's least width
#----------------------------------------------------------------------
proc occam::route::path {layer net pts {w ""}} {
    if {$w eq ""} { set w [width $layer] }
    set h1 [/ $w 2] ; set h2 [- $w $h1]
    if {[llength $pts] == 2} { lappend pts {*}$pts }
    set n [/ [llength $pts] 2]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [lrange $pts [* 2 $i] [+ [* 2 $i] 3]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            error "occam: route: segment ($x1,$y1)-($x2,$y2) on $layer for $net is not Manhattan"
        }
        paint $layer $net [- [min $x1 $x2] $h1] [- [min $y1 $y2] $h1] [+ [max $x1 $x2] $h2] [+ [max $y1 $y2] $h2]
    }
}

#----------------------------------------------------------------------
# occam::route::pinshape -- the li1 rectangles of a cell's pin: those of
# the cell's .mag (li1, and the li1 of mcons and licons) that connect, through li1,
# to the pin's label. Returns a list of {x1 y1 x2 y2}.
#----------------------------------------------------------------------
proc occam::route::pinshape {magfile pin} {
    set geo [occam::compact::readmag $magfile]
    set lab ""
    foreach l [dict get $geo labels] {
        lassign $l layer x1 y1 x2 y2 rest
        if {[lindex $rest end] eq $pin} { set lab $l ; break }
    }
    if {$lab eq ""} { error "occam: route: $magfile has no label $pin" }
    if {[lindex $lab 0] ne "locali"} {
        error "occam: route: pin $pin of $magfile is on [lindex $lab 0], not li1"
    }
    # every Magic type that holds li1: li1 itself, mcon, and the licon types
    set litypes {locali viali ndiffc pdiffc polycont psubdiffcont nsubdiffcont}
    set li {}
    foreach r [dict get $geo rects] {
        if {[lindex $r 0] in $litypes} { lappend li [lrange $r 1 4] }
    }
    set seed [lrange $lab 1 4]
    set in {}
    set out $li
    set front [list $seed]
    while {[llength $front]} {
        set next {}
        set rest {}
        foreach r $out {
            set hit 0
            foreach f $front { if {[touch $r $f]} { set hit 1 ; break } }
            if {$hit} { lappend next $r } else { lappend rest $r }
        }
        lappend in {*}$next
        set out $rest
        set front $next
    }
    if {![llength $in]} { error "occam: route: the label $pin of $magfile lies on no li1" }
    return $in
}

#----------------------------------------------------------------------
# occam::route::touch -- do two boxes overlap or share an edge (not only a corner)
#----------------------------------------------------------------------
proc occam::route::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    return [expr {$ox >= 0 && $oy >= 0 && ($ox > 0 || $oy > 0)}]
}

#----------------------------------------------------------------------
# occam::route::candidates -- points where an mcon lies wholly on a pin's
# li1 shape (the li1 under the cut is the pin's own), on a grid of `step`
# units over the shape, nearest to (px, py) first
#----------------------------------------------------------------------
proc occam::route::candidates {shape px py {step 5}} {
    set c [R mcon.w]
    set h [/ $c 2]
    lassign [bbox $shape] bx1 by1 bx2 by2
    set d {}
    for {set x [+ $bx1 $h]} {$x <= $bx2 - $h} {incr x $step} {
        for {set y [+ $by1 $h]} {$y <= $by2 - $h} {incr y $step} {
            if {[covered $shape [- $x $h] [- $y $h] [+ [- $x $h] $c] [+ [- $y $h] $c]]} {
                lappend d [list [+ [abs [- $x $px]] [abs [- $y $py]]] $x $y]
            }
        }
    }
    set out {}
    foreach e [lsort -integer -index 0 $d] { lappend out [lrange $e 1 2] }
    return $out
}

#----------------------------------------------------------------------
# occam::route::foreignm1 -- the cell's met1 rectangles (metal1, and the
# met1 of mcons) that are not on the net of a pin's li1 shape: those the
# pin's mcons reach, and met1 touching them, are the pin's own
#----------------------------------------------------------------------
proc occam::route::foreignm1 {magfile shape} {
    set geo [occam::compact::readmag $magfile]
    set m1 {}
    set seed {}
    foreach r [dict get $geo rects] {
        set t [lindex $r 0]
        set b [lrange $r 1 4]
        if {$t ni {metal1 viali}} continue
        lappend m1 $b
        if {$t eq "viali"} {
            foreach s $shape { if {[touch $b $s]} { lappend seed $b ; break } }
        }
    }
    set own $seed
    set rest {}
    foreach b $m1 { if {$b ni $own} { lappend rest $b } }
    set front $own
    while {[llength $front]} {
        set next {}
        set keep {}
        foreach b $rest {
            set hit 0
            foreach f $front { if {[touch $b $f]} { set hit 1 ; break } }
            if {$hit} { lappend next $b } else { lappend keep $b }
        }
        set rest $keep
        set front $next
    }
    return $rest
}

#----------------------------------------------------------------------
# occam::route::owncuts -- the centres of the mcons a cell already has on
# a pin's li1 (a stack that lands on one of them needs no new mcon
# spacing): from the .mag, viali rectangles touching the pin's shape
#----------------------------------------------------------------------
proc occam::route::owncuts {magfile shape} {
    set geo [occam::compact::readmag $magfile]
    set cuts {}
    foreach r [dict get $geo rects] {
        if {[lindex $r 0] ne "viali"} continue
        lassign [lrange $r 1 4] x1 y1 x2 y2
        foreach s $shape {
            if {[touch [list $x1 $y1 $x2 $y2] $s]} {
                lappend cuts [list $x1 $y1 $x2 $y2]
                break
            }
        }
    }
    # Magic splits a cut into several rectangles: merge touching pieces
    set merged {}
    foreach c $cuts {
        set hit -1
        for {set i 0} {$i < [llength $merged]} {incr i} {
            if {[touch [lindex $merged $i] $c]} { set hit $i ; break }
        }
        if {$hit < 0} { lappend merged $c } else { lset merged $hit [bbox [list [lindex $merged $hit] $c]] }
    }
    set pts {}
    foreach m $merged {
        lassign $m x1 y1 x2 y2
        if {$x2 - $x1 == [R mcon.w] && $y2 - $y1 == [R mcon.w]} {
            lappend pts [list [/ [+ $x1 $x2] 2] [/ [+ $y1 $y2] 2]]
        }
    }
    return $pts
}

#----------------------------------------------------------------------
# occam::route::covered -- is the box wholly covered by the union of the (disjoint,
# as Magic writes them) rectangles
#----------------------------------------------------------------------
proc occam::route::covered {rects x1 y1 x2 y2} {
    set a 0
    foreach r $rects {
        lassign $r a1 b1 a2 b2
        set w [- [min $x2 $a2] [max $x1 $a1]]
        set h [- [min $y2 $b2] [max $y1 $b1]]
        if {$w > 0 && $h > 0} { incr a [* $w $h] }
    }
    return [expr {$a >= ($x2 - $x1) * ($y2 - $y1)}]
}

#----------------------------------------------------------------------
# occam::route::access -- the access point of a cell's pin: the first
# candidate (the pin's own mcons, then points of its li1 nearest the
# preferred point, default the li1's centre) at which a via stack from li1
# up to layer `top`, with each choice of pad directions, passes probe:
# Magic's full DRC of the cell with the stack is clean and the stack
# touches no other net (its met1 no other net's met1, its net as Magic
# traces it no label but the pin's). The top pad is grown to its layer's
# least area as a wire would make it. others: stacks already chosen for the cell's
# other pins ({x y top dirs} each), painted in every trial, so that the
# pins' stacks also clear one another. The cell must be loadable (its
# folder on the path). Returns a dict: x y dirs top (and tried: how many
# stacks). Fails, naming the cell and the pin, when no candidate is
# clean.
#----------------------------------------------------------------------
proc occam::route::access {cell pin top {prefer {}} {dirsets {}} {magfile ""} {others {}}} {
    if {$magfile eq ""} {
        set magfile [file join [file dirname [cellname filepath $cell]] $cell.mag]
        if {![file readable $magfile]} {
            load $cell -silent
            set magfile [file join [cellname filepath $cell] $cell.mag]
        }
    }
    set shape [pinshape $magfile $pin]
    set foreign [foreignm1 $magfile $shape]
    if {$prefer eq ""} {
        lassign [bbox $shape] x1 y1 x2 y2
        set prefer [list [/ [+ $x1 $x2] 2] [/ [+ $y1 $y2] 2]]
    }
    set nv [level $top]
    if {$dirsets eq ""} {
        set dirsets {}
        foreach d1 {y x} { foreach d2 {y x} { foreach d3 {y x} { foreach d4 {y x} {
            lappend dirsets [lrange [list $d1 $d2 $d3 $d4] 0 [- $nv 1]]
        }}}}
        set u {}
        foreach d $dirsets { if {$d ni $u} { lappend u $d } }
        set dirsets $u
    }
    set prev [cellname list window]
    set scratch occam_route_probe
    set tried 0
    variable log {}
    variable why
    # the pin's own mcons first, then points of its li1 nearest the
    # preferred point
    set pts [owncuts $magfile $shape]
    foreach p [candidates $shape {*}$prefer] { if {$p ni $pts} { lappend pts $p } }
    foreach p $pts {
        lassign $p x y
        foreach dirs $dirsets {
            incr tried
            if {[probe $cell $scratch $pin $x $y $top $dirs $others $foreign]} {
                if {$prev ne ""} { load $prev -silent }
                return [dict create x $x y $y dirs $dirs top $top tried $tried]
            }
            lappend log [list $x $y $dirs $why]
        }
    }
    if {$prev ne ""} { load $prev -silent }
    fail $cell access "pin $pin: no via stack up to $top is clean at any of\
        [llength $pts] points of its li1 ($tried tried)"
}

#----------------------------------------------------------------------
# occam::route::probe -- one trial of access: the stack's met1 touches
# no met1 of another net of the cell (a short no rule sees, labelled net or
# not) and no pad of another pin's stack; in a flat copy of the cell with
# the stack (and the other pins' stacks) Magic's full DRC finds nothing;
# the stack's net, traced in Magic, holds no label but the pin's
#----------------------------------------------------------------------
proc occam::route::probe {cell scratch pin x y top dirs {others {}} {foreign {}}} {
    variable shapes
    variable vias
    variable why
    # a short that no rule sees: the stack's met1 touching the cell's met1
    # of another net (labelled or not), or a pad touching another pin's
    # stack
    foreach e [stackboxes $x $y li $top $dirs] {
        lassign $e t b
        if {$t eq "m1"} {
            foreach f $foreign {
                if {[touch $b $f]} { set why "touches another net's met1" ; return 0 }
            }
        }
        foreach o $others {
            foreach oe [stackboxes {*}[lrange $o 0 1] li [lindex $o 2] [lindex $o 3]] {
                if {[lindex $oe 0] eq $t && [touch $b [lindex $oe 1]]} {
                    set why "touches another pin's stack" ; return 0
                }
            }
        }
    }
    set saved $shapes
    load $cell -silent
    catch {cellname delete $scratch}
    flatten $scratch
    load $scratch -silent
    foreach o $others {
        stack other {*}[lrange $o 0 1] li [lindex $o 2] [lindex $o 3]
    }
    set pads [stack $pin $x $y li $top $dirs]
    set shapes $saved
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    if {$n ne "" && $n > 0} {
        set rules {}
        foreach {w r} [drc listall why] {
            regexp {\(([^ )]+)} $w -> w
            lappend rules $w
        }
        set why "DRC [join [lsort -unique $rules] ,]"
        return 0
    }
    # trace the net from the top pad
    lassign [dict get $pads $top] x1 y1 x2 y2
    set cx [/ [+ $x1 $x2] 2] ; set cy [/ [+ $y1 $y2] 2]
    box values $cx $cy $cx $cy
    # (the pad's centre holds the top via: trace from the via's type, as a
    # trace from a point picks one layer there and the n-well would do)
    select clear
    select net [lindex [dict get $vias [level $top]] 0]
    set labels [lindex [what -list] 1]
    select clear
    if {![llength $labels]} { set why "no label on the stack's net" ; return 0 }
    foreach l $labels {
        if {[lindex $l 0] ne $pin} { set why "touches net [lindex $l 0]" ; return 0 }
    }
    set why ""
    return 1
}

#----------------------------------------------------------------------
# occam::route::blockers -- why a pin has no access: the cell's met1 of
# other nets over or within met1.2 of the pin's li1, per net. Returns a
# list of {net box} (net = the net's label, or "internal" for a net with
# none; box = the bounding box of that met1 near the pin). The cell must
# be loadable.
#----------------------------------------------------------------------
proc occam::route::blockers {cell pin magfile} {
    set shape [pinshape $magfile $pin]
    lassign [bbox $shape] x1 y1 x2 y2
    set g [R m1.s]
    set near [list [- $x1 $g] [- $y1 $g] [+ $x2 $g] [+ $y2 $g]]
    set prev [cellname list window]
    load $cell -silent
    set out [dict create]
    foreach f [foreignm1 $magfile $shape] {
        if {![touch $f $near]} continue
        lassign $f a b c d
        set cx [/ [+ $a $c] 2] ; set cy [/ [+ $b $d] 2]
        box values $cx $cy $cx $cy
        select clear
        select net metal1
        set labels {}
        foreach l [lindex [what -list] 1] { lappend labels [lindex $l 0] }
        select clear
        set net [expr {[llength $labels] ? [join [lsort -unique $labels] ,] : "internal"}]
        # clip to the neighbourhood of the pin
        set clip [list [max $a [lindex $near 0]] [max $b [lindex $near 1]] [min $c [lindex $near 2]] [min $d [lindex $near 3]]]
        if {[dict exists $out $net]} {
            dict set out $net [bbox [list [dict get $out $net] $clip]]
        } else {
            dict set out $net $clip
        }
    }
    if {$prev ne ""} { load $prev -silent }
    set l {}
    dict for {n b} $out { lappend l [list $n $b] }
    return $l
}
