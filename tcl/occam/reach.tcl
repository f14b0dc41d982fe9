# reach.tcl -- occam::reach: can a router reach each signal pin of a
# cell from above?
#
# A cell's signal pins are li1 shapes; a router reaches one with an mcon
# on the pin's li1 and a met1 pad over it, then leaves on met1 or goes up
# through a via. An access point is a spot where
#   - the mcon (mcon.1) lies inside the pin's li1 (the labelled shape and
#     all li1 touching it);
#   - its met1 pad keeps met1.2 from every met1 of another net (the rails
#     included) and stays met1.2/2 inside the cell's sides, so that a
#     neighbour's pad or its own never meet across the boundary. The pad
#     is what a router's stack leaves there: the larger of the mcon's
#     (met1.4 round it, met1.5 more along one axis) and the via1's (via1
#     as Magic draws it, with via.4a round the cut, and via.5a more along
#     one axis), the longer side along either axis: a pad between two
#     met1 wires of the cell is reached from met2 through that via1;
#   - the mcon keeps mcon.2 from every mcon of another net.
# Every value comes from occam::rules (asked of Magic). The geometry is the
# built .mag (occam::compact::readmag).
#
# occam::reach::points <geo> [cell]   -> dict pin -> {x y} (the point
#                                         nearest the label's centre) or ""
# occam::reach::check <magfile> <cell> -> {status text}: PASS when every
#                                         signal pin has a point

namespace eval occam::reach {
    namespace path {::tcl::mathop ::tcl::mathfunc ::occam}
}

#----------------------------------------------------------------------
# occam::reach::points -- the access point of every signal pin
#----------------------------------------------------------------------
proc occam::reach::points {geo {bbox ""}} {
    set rects [dict get $geo rects]
    set hc [/ [R mcon.w] 2]                                ;# mcon.1
    set e4 [R m1.mcon] ; set e5 [R m1.mcond]               ;# met1.4, met1.5
    set hv [/ [R via1.w] 2] ; set v5 [R m1.via1d]          ;# via.1a + via.4a, via.5a
    # the pad's half sides: short and long
    set ps [max [+ $hc $e4] $hv]
    set pl [max [+ $hc $e5] [+ $hv $v5]]
    set ms [R m1.s] ; set cs [R mcon.s]                    ;# met1.2, mcon.2
    set li {} ; set m1 {} ; set vi {}
    foreach r $rects {
        set cl [occam::compact::classes [lindex $r 0]]
        if {"li" in $cl} { lappend li [lrange $r 1 4] }
        if {"m1" in $cl} { lappend m1 [lrange $r 1 4] }
        if {[lindex $r 0] eq "viali"} { lappend vi [lrange $r 1 4] }
    }
    if {$bbox ne ""} {
        lassign $bbox bx1 by1 bx2 by2
        set in [expr {$ms / 2}]
    }
    set out [dict create]
    foreach l [dict get $geo labels] {
        lassign $l layer a b c d rest port
        if {$layer ne "locali" || ![string match "*signal*" $port]} continue
        set pin [lindex $rest end]
        set lab [list [min $a $c] [min $b $d] [max $a $c] [max $b $d]]
        set net [concat [list $lab] [closure $li [list $lab]]]
        # the pin's own met1: through its mcons, then met1 touching met1
        set mine {}
        foreach v $vi { if {[touches $v $net]} { lappend mine $v } }
        set mine [concat $mine [closure $m1 $mine]]
        set cx0 [/ [+ $a $c] 2] ; set cy0 [/ [+ $b $d] 2]
        set cands {}
        # (centres anywhere on the pin's li1: an mcon may straddle the
        # pieces Magic cuts the li1 into; `covered` asks for the whole)
        foreach r $net {
            lassign $r x1 y1 x2 y2
            for {set x $x1} {$x <= $x2} {incr x} {
                for {set y $y1} {$y <= $y2} {incr y} {
                    lappend cands [list [+ [abs [- $x $cx0]] [abs [- $y $cy0]]] $x $y]
                }
            }
        }
        set best ""
        foreach cnd [lsort -integer -index 0 [lsort -unique $cands]] {
            lassign $cnd - x y
            set cut [list [- $x $hc] [- $y $hc] [+ $x $hc] [+ $y $hc]]
            if {![occam::compact::covered $net {*}$cut]} continue
            set ok 0
            foreach {ex ey} [list $pl $ps $ps $pl] {
                set pad [list [- $x $ex] [- $y $ey] [+ $x $ex] [+ $y $ey]]
                if {$bbox ne ""} {
                    lassign $pad p1 p2 p3 p4
                    if {$p1 < $bx1 + $in || $p3 > $bx2 - $in || $p2 < $by1 + $in || $p4 > $by2 - $in} continue
                }
                set clear 1
                foreach q $m1 {
                    if {$q in $mine} continue
                    if {[gap $pad $q] < $ms} { set clear 0 ; break }
                }
                if {$clear} {
                    foreach v $vi {
                        if {$v in $mine} continue
                        if {[gap $cut $v] < $cs} { set clear 0 ; break }
                    }
                }
                if {$clear} { set ok 1 ; break }
            }
            if {$ok} { set best [list $x $y] ; break }
        }
        dict set out $pin $best
    }
    return $out
}

#----------------------------------------------------------------------
# occam::reach::check -- PASS/FAIL of one built cell
#----------------------------------------------------------------------
proc occam::reach::check {magfile cell} {
    set geo [occam::compact::readmag $magfile]
    set props [dict get $geo props]
    set bbox ""
    if {[dict exists $props FIXED_BBOX]} { set bbox [dict get $props FIXED_BBOX] }
    set pts [points $geo $bbox]
    set bad {} ; set good {}
    dict for {p xy} $pts {
        if {$xy eq ""} {
            lappend bad $p
        } else {
            lassign $xy x y
            lappend good "$p ([um $x] [um $y])"
        }
    }
    if {![dict size $pts]} { return [list ERROR "$cell: no signal pin on li1"] }
    set side [sides $geo $bbox]
    if {[llength $side]} {
        return [list FAIL "$cell: [join $side {; }]"]
    }
    if {[llength $bad]} {
        return [list FAIL "$cell: no access point (mcon.1 in the pin's li1, its mcon or via1 pad met1.2 clear) on [join $bad {, }]; reached: [join $good {, }]"]
    }
    return [list PASS "[dict size $pts] signal pins, each with an access point: [join $good {, }]"]
}

#----------------------------------------------------------------------
# occam::reach::sides -- the cell's own li1 and met1 off its sides: a
# neighbour abutted left or right may draw (or a router may route) the
# same layer up to half a spacing from the shared side, so every shape
# that does not run the cell's whole width (the rails) keeps li.3/2 and
# met1.2/2 from the left and right sides. Returns the faults.
#----------------------------------------------------------------------
proc occam::reach::sides {geo bbox} {
    if {$bbox eq ""} { return {} }
    lassign $bbox bx1 - bx2 -
    set lim [dict create li [/ [R li.s] 2] m1 [/ [R m1.s] 2]]    ;# li.3, met1.2
    set name [dict create li li.3 m1 met1.2]
    set bad {}
    foreach k {li m1} {
        # the layer's shapes; the rails (and their own shapes touching
        # them) are exempt
        set all {} ; set rail {}
        foreach r [dict get $geo rects] {
            if {$k ni [occam::compact::classes [lindex $r 0]]} continue
            lassign $r type x1 y1 x2 y2
            lappend all [list $x1 $y1 $x2 $y2]
        }
        # (Magic stores a rail in pieces: a rail is a group of touching
        # shapes that reaches both sides)
        foreach b $all {
            if {[lindex $b 0] > $bx1 || $b in $rail} continue
            set grp [concat [list $b] [closure $all [list $b]]]
            foreach g $grp {
                if {[lindex $g 2] >= $bx2} { set rail [concat $rail $grp] ; break }
            }
        }
        foreach b $all {
            if {$b in $rail} continue
            lassign $b x1 y1 x2 y2
            set d [min [- $x1 $bx1] [- $bx2 $x2]]
            if {$d < [dict get $lim $k]} {
                lappend bad "$k at ([um $x1] [um $y1] [um $x2] [um $y2]) is [um $d] um from a side, [dict get $name $k] asks [um [dict get $lim $k]] (half the spacing)"
            }
        }
    }
    return $bad
}

#----------------------------------------------------------------------
# helpers: closure (shapes touching the seed, transitively), touches,
# gap (the larger of the x and y gaps between two boxes; 0 if they touch)
#----------------------------------------------------------------------
proc occam::reach::closure {shapes seed} {
    set got $seed
    set left $shapes
    set grew 1
    while {$grew} {
        set grew 0
        set rest {}
        foreach s $left {
            if {[touches $s $got]} { lappend got $s ; set grew 1 } else { lappend rest $s }
        }
        set left $rest
    }
    return [lrange $got [llength $seed] end]
}
proc occam::reach::touches {box list} {
    lassign $box a b c d
    foreach q $list {
        lassign $q p r u v
        if {$p <= $c && $u >= $a && $r <= $d && $v >= $b} { return 1 }
    }
    return 0
}
proc occam::reach::gap {p q} {
    lassign $p a b c d
    lassign $q e f g h
    set dx [max 0 [- $e $c] [- $a $g]]
    set dy [max 0 [- $f $d] [- $b $h]]
    if {$dx > 0 && $dy > 0} { return [sqrt [+ [* $dx $dx] [* $dy $dy]]] }
    return [max $dx $dy]
}
