# compact.tcl -- occam::compact: one-dimensional compaction of a row cell in
# x, then in y, and its re-emission as a slice cell at the slice pitch.
#
# The geometry is the cell's painted rectangles (read from its .mag), one
# list per Magic type, plus three pseudo layers for the implant hints
# (MASKHINTS_NSDM, _PSDM, _HVTP). Each pass is a constraint graph over the
# distinct coordinates along the pass direction: every rectangle edge is a
# variable, the variables keep their order (no shape crosses another, so
# connectivity and labels are kept), and each rule adds difference
# constraints V(j) - V(i) >= d between variables:
#   width      a layer's cross-section keeps its minimum width
#   spacing    facing edges of layers with a spacing rule keep it
#   enclosure  an inner layer stays inside its outer layer by the rule
#   overlap    shapes of one layer that touch across a band keep touching
#   fixed      contacts and transistor gates keep their size (W and L)
#   boundary   shapes keep half the spacing rule from the cell sides
# A rule applies between shapes that interact in the other dimension in
# the current layout (closer than the rule), and never asks for more than
# the original distance (so exceptions such as corner-touching gates keep
# what they had). The longest path from the first variable gives each edge
# its least position. Every value comes from occam::rules (asked of Magic);
# an override there changes the compaction, never Magic's own DRC.

namespace eval occam::compact {
    namespace path {::tcl::mathop ::tcl::mathfunc ::occam}

    # The slice pitch: a whole number of 0.34 um li1/met1 tracks, fixed once
    # for the project (chosen by the sweep in reports/compaction.md).
    variable track_um 0.34
    variable pitch_tracks 6

    # Magic type -> the mask layers (and classes) it belongs to
    variable layers {
        ndiff        {active diff diffng ndev}
        pdiff        {active diff diffng pdev}
        ndiffc       {active diff diffng ndev licon dcont li}
        pdiffc       {active diff diffng pdev licon dcont li}
        scnmos       {active diff ndev poly gate}
        scpmoshvt    {active diff pdev poly gate}
        poly         {poly polyng}
        polycont     {poly polyng licon pcont li}
        psubdiff     {active tap ptap}
        nsubdiff     {active tap ntap}
        psubdiffcont {active tap ptap licon tcont li}
        nsubdiffcont {active tap ntap licon tcont li}
        locali       {li}
        viali        {li mcon m1}
        metal1       {m1}
        nwell        {nwell}
        pwell        {pwell}
        NSDMH        {nsdmh}
        PSDMH        {psdmh}
        HVTPH        {hvtph}
    }
    # types whose rectangles keep their size in both directions (contacts,
    # gates, and the taps, drawn at their least area, nsd.10b / psd.10b)
    variable fixed {ndiffc pdiffc polycont psubdiffcont nsubdiffcont viali scnmos scpmoshvt
                    psubdiff nsubdiff}
    # layer: minimum width (rule key); pseudo layers keep the implant width
    variable widths {
        active diff.w  poly poly.w  li li.w  m1 m1.w  nwell nwell.w
        nsdmh implant.w  psdmh implant.w  hvtph implant.w
    }
    # layer layer rule (a rule is a key, or {key - key})
    variable spacings {
        active active diff.s
        poly   poly   poly.s
        polyng diffng poly.diff
        polyng tap    poly.tap
        li     li     li.s
        m1     m1     m1.s
        licon  licon  licon.s
        mcon   mcon   mcon.s
        dcont  gate   licon.gate
        pcont  diffng pc.ndiff
        pcont  pdev   pc.pdiff
        pcont  ntap   pc.ndiff
        pcont  ptap   pc.pdiff
        nwell  ndev   nwell.ndiff
        nwell  ptap   psd.nwell
        nwell  nwell  nwell.s
        psdmh  ndev   psdm.pdiff
        psdmh  ntap   psdm.pdiff
        nsdmh  pdev   psdm.pdiff
        nsdmh  ptap   psdm.pdiff
        psdmh  pcont  {pc.pdiff - psdm.pdiff}
    }
    # inner outer rule directional-rule (- for none); the directional rule
    # applies along the axis where the original layout meets it
    variable enclosures {
        dcont  diff   licon.diff   licon.diffd
        tcont  tap    -            tap.licon
        pcont  poly   licon.poly   licon.polyd
        licon  li     -            li.licon
        mcon   li     -            -
        mcon   m1     m1.mcon      m1.mcond
        pdev   nwell  nwell.pdiff  -
        ntap   nwell  nwell.nsd    -
        pdev   psdmh  psdm.pdiff   -
        ndev   nsdmh  psdm.pdiff   -
    }
    # layers whose touching shapes must stay connected
    variable connected {active poly li m1 nwell nsdmh psdmh hvtph}
}

#----------------------------------------------------------------------
# occam::compact::value -- a rule (key or {key - key}) in internal units
#----------------------------------------------------------------------
proc occam::compact::value {rule} {
    if {$rule eq "-"} { return 0 }
    if {[llength $rule] == 3} {
        return [- [R [lindex $rule 0]] [R [lindex $rule 2]]]
    }
    return [R $rule]
}

#----------------------------------------------------------------------
# occam::compact::readmag -- a .mag file as a dict: rects (list of
# {type x1 y1 x2 y2}), labels (raw line pairs with their boxes), props
#----------------------------------------------------------------------
proc occam::compact::readmag {file} {
    set f [open $file]
    set text [read $f]
    close $f
    set scale 2
    if {[regexp {\nmagscale 1 2\n} $text]} { set scale 1 }
    set rects {}
    set labels {}
    set props [dict create]
    set section ""
    set lines [split $text \n]
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^<< (\S+) >>$} $l -> section]} continue
        switch -- $section {
            labels {
                if {[regexp {^flabel (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) (.*)$} $l -> layer x1 y1 x2 y2 rest]} {
                    set port ""
                    if {[string match "port *" [lindex $lines [+ $i 1]]]} {
                        incr i
                        set port [lindex $lines $i]
                    }
                    lappend labels [list $layer [* $x1 $scale] [* $y1 $scale] [* $x2 $scale] [* $y2 $scale] $rest $port]
                }
            }
            properties {
                if {[regexp {^string (\S+) (.*)$} $l -> k v]} { dict set props $k $v }
            }
            checkpaint - error_p - error_s - error_ps - end - "" {}
            default {
                if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> x1 y1 x2 y2]} {
                    lappend rects [list $section [* $x1 $scale] [* $y1 $scale] [* $x2 $scale] [* $y2 $scale]]
                }
            }
        }
    }
    # the implant hints become rectangles of pseudo layers
    foreach {p t} {MASKHINTS_NSDM NSDMH MASKHINTS_PSDM PSDMH MASKHINTS_HVTP HVTPH} {
        if {![dict exists $props $p]} continue
        foreach {x1 y1 x2 y2} [dict get $props $p] {
            lappend rects [list $t [* $x1 $scale] [* $y1 $scale] [* $x2 $scale] [* $y2 $scale]]
        }
        dict unset props $p
    }
    # features carry boxes too
    foreach k [dict keys $props occam_feature_*] {
        lassign [dict get $props $k] layer x1 y1 x2 y2
        dict set props $k [list $layer [* $x1 $scale] [* $y1 $scale] [* $x2 $scale] [* $y2 $scale]]
    }
    if {[dict exists $props FIXED_BBOX]} {
        set bb {}
        foreach v [dict get $props FIXED_BBOX] { lappend bb [* $v $scale] }
        dict set props FIXED_BBOX $bb
    }
    return [dict create rects $rects labels $labels props $props]
}

#----------------------------------------------------------------------
# occam::compact::classes -- the set of layer classes of a Magic type
#----------------------------------------------------------------------
proc occam::compact::classes {type} {
    variable layers
    if {![dict exists $layers $type]} {
        return -code error "type $type"
    }
    return [dict get $layers $type]
}

#----------------------------------------------------------------------
# occam::compact::intervals -- the cross-sections of one layer class
# along direction d: a list of {lo hi blo bhi}, lo..hi along d, in the band
# blo..bhi of the other axis (bands with equal cross-sections merged)
#----------------------------------------------------------------------
proc occam::compact::intervals {rects d} {
    if {![llength $rects]} { return {} }
    # rects are {x1 y1 x2 y2}; a = along d, b = across
    set ia [expr {$d eq "x" ? 0 : 1}] ; set ib [expr {$d eq "x" ? 1 : 0}]
    set bs {}
    foreach r $rects {
        lappend bs [lindex $r $ib] [lindex $r [+ $ib 2]]
    }
    set bs [lsort -integer -unique $bs]
    set out {}
    set prev "" ; set prevlo ""
    for {set k 0} {$k < [llength $bs] - 1} {incr k} {
        set b1 [lindex $bs $k] ; set b2 [lindex $bs [+ $k 1]]
        set segs {}
        foreach r $rects {
            if {[lindex $r $ib] <= $b1 && [lindex $r [+ $ib 2]] >= $b2} {
                lappend segs [list [lindex $r $ia] [lindex $r [+ $ia 2]]]
            }
        }
        set merged {}
        foreach s [lsort -integer -index 0 $segs] {
            lassign $s lo hi
            if {[llength $merged] && $lo <= [lindex $merged end 1]} {
                lset merged end 1 [max [lindex $merged end 1] $hi]
            } else {
                lappend merged [list $lo $hi]
            }
        }
        if {$merged eq $prev && $prev ne ""} {
            set prevhi $b2
            continue
        }
        if {$prev ne ""} {
            foreach m $prev { lappend out [list {*}$m $prevlo $prevhi] }
        }
        set prev $merged ; set prevlo $b1 ; set prevhi $b2
    }
    foreach m $prev { lappend out [list {*}$m $prevlo $prevhi] }
    return $out
}

#----------------------------------------------------------------------
# occam::compact::bygroup -- rectangles of each layer class
#----------------------------------------------------------------------
proc occam::compact::bygroup {rects} {
    set g [dict create]
    foreach r $rects {
        foreach c [classes [lindex $r 0]] {
            dict lappend g $c [lrange $r 1 4]
        }
    }
    return $g
}

#----------------------------------------------------------------------
# occam::compact::gap -- distance between the bands b1 and b2 (0 if they
# overlap or touch)
#----------------------------------------------------------------------
proc occam::compact::bandgap {a1 a2 b1 b2} {
    if {$b1 >= $a2} { return [- $b1 $a2] }
    if {$a1 >= $b2} { return [- $a1 $b2] }
    return 0
}

#----------------------------------------------------------------------
# occam::compact::constraints -- the constraint list {i j d why} (coordinate
# values, not yet variables) of one pass along d
#----------------------------------------------------------------------
proc occam::compact::constraints {geo d bnd dirs} {
    variable fixed
    variable widths
    variable spacings
    variable enclosures
    variable connected
    set rects [dict get $geo rects]
    set ia [expr {$d eq "x" ? 1 : 2}]
    set g [bygroup $rects]
    set iv [dict create]
    foreach c [dict keys $g] { dict set iv $c [intervals [dict get $g $c] $d] }
    set cs {}
    # fixed sizes (contacts, gates) and the frozen rails
    foreach r $rects {
        set t [lindex $r 0]
        set lo [lindex $r $ia] ; set hi [lindex $r [+ $ia 2]]
        if {$t in $fixed || ($d eq "y" && [railrect $geo $r])} {
            lappend cs [list $lo $hi [- $hi $lo] "fixed $t"] [list $hi $lo [- $lo $hi] "fixed $t"]
        }
    }
    # widths
    foreach {c key} $widths {
        if {![dict exists $iv $c]} continue
        set w [R $key]
        foreach i [dict get $iv $c] {
            lassign $i lo hi
            lappend cs [list $lo $hi [min $w [- $hi $lo]] "width $c ([rules::name $key])"]
        }
    }
    # spacings: each interval to the nearest facing interval in every band
    # closer than the rule
    foreach {a b rule} $spacings {
        if {![dict exists $iv $a] || ![dict exists $iv $b]} continue
        set s [value $rule]
        set why "spacing $a-$b ([rules::name [lindex $rule 0]])"
        foreach {p q} [list $a $b $b $a] {
            if {$p eq $q && $p ne $a} continue
            foreach i [dict get $iv $p] {
                lassign $i lo hi b1 b2
                set near [dict create]
                foreach j [dict get $iv $q] {
                    lassign $j jlo jhi c1 c2
                    if {$jlo <= $hi} continue
                    if {[bandgap $b1 $b2 $c1 $c2] >= $s} continue
                    set key "$c1,$c2"
                    if {![dict exists $near $key] || $jlo < [dict get $near $key]} {
                        dict set near $key $jlo
                    }
                }
                foreach jlo [dict values $near] {
                    lappend cs [list $hi $jlo [min $s [- $jlo $hi]] $why]
                }
            }
        }
    }
    # enclosures
    foreach {in out rule drule} $enclosures {
        if {![dict exists $iv $in] || ![dict exists $iv $out]} continue
        set e [value $rule]
        set ed [value $drule]
        set names {}
        foreach k [list $rule $drule] { if {$k ne "-"} { lappend names [rules::name $k] } }
        set why "enclosure $in in $out ([join $names {, }])"
        foreach i [dict get $iv $in] {
            lassign $i lo hi b1 b2
            set ee $e
            if {$drule ne "-" && [axis $dirs "$in $out" $d $lo $hi $b1 $b2] eq $d} { set ee [max $e $ed] }
            if {$ee == 0} continue
            foreach j [dict get $iv $out] {
                lassign $j jlo jhi c1 c2
                if {$jlo > $lo || $jhi < $hi} continue
                if {[bandgap $b1 $b2 $c1 $c2] >= $ee} continue
                lappend cs [list $jlo $lo [min $ee [- $lo $jlo]] $why] [list $hi $jhi [min $ee [- $jhi $hi]] $why]
            }
        }
    }
    # transistors: diffusion beyond the gate along its length (poly.7),
    # poly beyond it along its width (poly.8); gates stand in x
    if {[dict exists $iv gate]} {
        set along [expr {$d eq "x" ? "diff" : "poly"}]
        set key [expr {$d eq "x" ? "diff.ext" : "poly.endcap"}]
        set e [R $key]
        foreach i [dict get $iv gate] {
            lassign $i lo hi b1 b2
            foreach j [dict get $iv $along] {
                lassign $j jlo jhi c1 c2
                if {$jlo > $lo || $jhi < $hi || $c1 > $b1 || $c2 < $b2} continue
                lappend cs [list $jlo $lo [min $e [- $lo $jlo]] "gate in $along ([rules::name $key])"] \
                           [list $hi $jhi [min $e [- $jhi $hi]] "gate in $along ([rules::name $key])"]
            }
        }
    }
    # connections: touching shapes of a layer keep touching (min width)
    foreach c $connected {
        if {![dict exists $iv $c]} continue
        set w [expr {[dict exists $widths $c] ? [R [dict get $widths $c]] : 1}]
        set all [dict get $iv $c]
        foreach i $all {
            lassign $i lo hi b1 b2
            foreach j $all {
                lassign $j jlo jhi c1 c2
                if {$c1 != $b2} continue
                set olo [max $lo $jlo] ; set ohi [min $hi $jhi]
                if {$ohi <= $olo} continue
                lappend cs [list $olo $ohi [min $w [- $ohi $olo]] "overlap $c"]
            }
        }
    }
    # the cell sides: half the spacing rule, or what the shape had
    lassign $bnd b0 b1
    foreach {a b rule} $spacings {
        if {$a ne $b || ![dict exists $iv $a]} continue
        set m [expr {([value $rule] + 1) / 2}]
        foreach i [dict get $iv $a] {
            lassign $i lo hi
            if {$lo >= $b0} { lappend cs [list $b0 $lo [min $m [- $lo $b0]] "side $a"] } \
            else { lappend cs [list $lo $b0 [- $b0 $lo] "side $a"] }
            if {$hi <= $b1} { lappend cs [list $hi $b1 [min $m [- $b1 $hi]] "side $a"] } \
            else { lappend cs [list $b1 $hi [- $hi $b1] "side $a"] }
        }
    }
    return $cs
}

#----------------------------------------------------------------------
# occam::compact::railrect -- is r a piece of a rail (within half a rail of
# the bottom or top side)? Rails keep their height.
#----------------------------------------------------------------------
proc occam::compact::railrect {geo r} {
    lassign [dict get $geo props FIXED_BBOX] - y0 - y1
    set hr [/ [row::T rail] 2]
    lassign $r t x1 ry1 x2 ry2
    if {$t ni {metal1 locali viali pwell}} { return 0 }
    foreach y [list $y0 $y1] {
        if {$ry1 >= $y - $hr && $ry2 <= $y + $hr} { return 1 }
    }
    return 0
}

#----------------------------------------------------------------------
# occam::compact::directions -- for every inner rectangle of a directional
# enclosure, the axis along which the layout meets the longer overlap
# ("x": the outer layer reaches it left and right, else "y"): a dict
# class -> list of {x1 y1 x2 y2 axis}
#----------------------------------------------------------------------
proc occam::compact::directions {geo} {
    variable enclosures
    set g [bygroup [dict get $geo rects]]
    set dirs [dict create]
    foreach {in out rule drule} $enclosures {
        if {$drule eq "-" || ![dict exists $g $in] || ![dict exists $g $out]} continue
        set ed [value $drule]
        foreach r [dict get $g $in] {
            lassign $r x1 y1 x2 y2
            set inx [covered [dict get $g $out] [- $x1 $ed] $y1 [+ $x2 $ed] $y2]
            dict lappend dirs "$in $out" [list {*}$r [expr {$inx ? "x" : "y"}]]
        }
    }
    return $dirs
}

#----------------------------------------------------------------------
# occam::compact::axis -- the directional axis of the inner rectangle that
# holds an interval (lo..hi along d, band b1..b2 across), or ""
#----------------------------------------------------------------------
proc occam::compact::axis {dirs key d lo hi b1 b2} {
    if {[dict exists $dirs $key]} {
        foreach r [dict get $dirs $key] {
            lassign $r x1 y1 x2 y2 a
            if {$d eq "x"} {
                if {$x1 <= $lo && $x2 >= $hi && $y1 <= $b1 && $y2 >= $b2} { return $a }
            } elseif {$y1 <= $lo && $y2 >= $hi && $x1 <= $b1 && $x2 >= $b2} { return $a }
        }
    }
    return ""
}

#----------------------------------------------------------------------
# occam::compact::covered -- is the box fully covered by the rects?
#----------------------------------------------------------------------
proc occam::compact::covered {rects x1 y1 x2 y2} {
    set parts {}
    foreach r $rects {
        lassign $r a b c e
        if {$c <= $x1 || $a >= $x2 || $e <= $y1 || $b >= $y2} continue
        lappend parts [list [max $a $x1] [max $b $y1] [min $c $x2] [min $e $y2]]
    }
    set area 0
    foreach i [intervals $parts x] {
        lassign $i lo hi b1 b2
        incr area [* [- $hi $lo] [- $b2 $b1]]
    }
    return [expr {$area == ($x2 - $x1) * ($y2 - $y1)}]
}

#----------------------------------------------------------------------
# occam::compact::solve -- least positions for the coordinate values under
# the constraints {i j d why} (V(j) - V(i) >= d) and their order; returns a
# dict old -> new, the first coordinate kept where it was. A positive cycle
# (constraints that cannot all hold) is an error naming its rules.
#----------------------------------------------------------------------
proc occam::compact::solve {coords cs cell d} {
    set coords [lsort -integer -unique $coords]
    set n [llength $coords]
    set idx [dict create]
    for {set k 0} {$k < $n} {incr k} { dict set idx [lindex $coords $k] $k }
    # adjacency
    for {set k 0} {$k < $n} {incr k} { set adj($k) {} }
    for {set k 0} {$k < $n - 1} {incr k} { lappend adj($k) [list [+ $k 1] 0 order] }
    foreach c $cs {
        lassign $c i j w why
        lappend adj([dict get $idx $i]) [list [dict get $idx $j] $w $why]
    }
    # longest path (SPFA); V(0) = first coordinate
    for {set k 0} {$k < $n} {incr k} { set v($k) -Inf ; set cnt($k) 0 ; set inq($k) 0 ; set from($k) "" }
    set v(0) [lindex $coords 0]
    set queue {0}
    set inq(0) 1
    set head 0
    while {$head < [llength $queue]} {
        set k [lindex $queue $head]
        incr head
        set inq($k) 0
        foreach e $adj($k) {
            lassign $e j w why
            if {$v($k) + $w > $v($j)} {
                set v($j) [+ $v($k) $w]
                set from($j) [list $k $why]
                if {!$inq($j)} {
                    incr cnt($j)
                    if {$cnt($j) > $n} {
                        set whys {}
                        set m $j
                        for {set s 0} {$s < 12 && $from($m) ne ""} {incr s} {
                            lappend whys [lindex $from($m) 1]
                            set m [lindex $from($m) 0]
                        }
                        fail $cell compaction "constraints in $d cannot all hold near [um [lindex $coords $j]] um: [join [lsort -unique $whys] {; }]"
                    }
                    lappend queue $j
                    set inq($j) 1
                }
            }
        }
        if {$head > 4096} {
            set queue [lrange $queue $head end]
            set head 0
        }
    }
    set map [dict create]
    for {set k 0} {$k < $n} {incr k} { dict set map [lindex $coords $k] $v($k) }
    return $map
}

#----------------------------------------------------------------------
# occam::compact::remap -- move every coordinate along d through the map
#----------------------------------------------------------------------
proc occam::compact::remap {geo map d} {
    set ia [expr {$d eq "x" ? 1 : 2}]
    set rects {}
    foreach r [dict get $geo rects] {
        lset r $ia [dict get $map [lindex $r $ia]]
        lset r [+ $ia 2] [dict get $map [lindex $r [+ $ia 2]]]
        lappend rects $r
    }
    dict set geo rects $rects
    set labels {}
    foreach l [dict get $geo labels] {
        lset l $ia [dict get $map [lindex $l $ia]]
        lset l [+ $ia 2] [dict get $map [lindex $l [+ $ia 2]]]
        lappend labels $l
    }
    dict set geo labels $labels
    set props [dict get $geo props]
    foreach k [dict keys $props occam_feature_*] {
        set f [dict get $props $k]
        lset f $ia [dict get $map [lindex $f $ia]]
        lset f [+ $ia 2] [dict get $map [lindex $f [+ $ia 2]]]
        dict set props $k $f
    }
    set bb [dict get $props FIXED_BBOX]
    set ib [expr {$d eq "x" ? 0 : 1}]
    lset bb $ib [dict get $map [lindex $bb $ib]]
    lset bb [+ $ib 2] [dict get $map [lindex $bb [+ $ib 2]]]
    dict set props FIXED_BBOX $bb
    dict set geo props $props
    return $geo
}

#----------------------------------------------------------------------
# occam::compact::coords -- every coordinate along d in the geometry
#----------------------------------------------------------------------
proc occam::compact::coords {geo d} {
    set ia [expr {$d eq "x" ? 1 : 2}]
    set ib [expr {$d eq "x" ? 0 : 1}]
    set cs {}
    foreach r [dict get $geo rects] { lappend cs [lindex $r $ia] [lindex $r [+ $ia 2]] }
    foreach l [dict get $geo labels] { lappend cs [lindex $l $ia] [lindex $l [+ $ia 2]] }
    foreach k [dict keys [dict get $geo props] occam_feature_*] {
        set f [dict get $geo props $k]
        lappend cs [lindex $f $ia] [lindex $f [+ $ia 2]]
    }
    set bb [dict get $geo props FIXED_BBOX]
    lappend cs [lindex $bb $ib] [lindex $bb [+ $ib 2]]
    return $cs
}

#----------------------------------------------------------------------
# occam::compact::pass -- one compaction pass along d; `extra` adds
# constraints (the pitch); returns the new geometry
#----------------------------------------------------------------------
proc occam::compact::pass {geo d cell {extra {}}} {
    set ib [expr {$d eq "x" ? 0 : 1}]
    set bb [dict get $geo props FIXED_BBOX]
    set bnd [list [lindex $bb $ib] [lindex $bb [+ $ib 2]]]
    set dirs [directions $geo]
    if {[catch {constraints $geo $d $bnd $dirs} cs]} {
        fail $cell compaction "geometry the compactor does not understand: $cs"
    }
    lappend cs {*}$extra
    set map [solve [coords $geo $d] $cs $cell $d]
    return [remap $geo $map $d]
}

#----------------------------------------------------------------------
# occam::compact::addtap -- the slice's own tap, a column left of the
# cell: a p tap tied to VGND and an n tap (in the n-well) tied to VPWR,
# each on a li1 strap to its rail; rails, n-well and the rails' implant
# bands extend over it. Drawn loose; the compaction draws it in.
#----------------------------------------------------------------------
proc occam::compact::addtap {geo} {
    lassign [dict get $geo props FIXED_BBOX] x0 y0 x1 y1
    set c [R licon.w] ; set hc [/ $c 2]
    set e [R tap.licon]                         ;# licon.7
    set s [R licon.diff]                        ;# licon.5a
    set T 400
    set xl [- $x0 $T]
    set cx [- $x0 [/ $T 2]]
    set hr [/ [row::T rail] 2]
    set hl [/ [R li.w] 2]
    lassign [row::T nwell_y1] nw1
    set ovh [row::T well_ovh]
    set r {}
    # p tap: low in the p-well, strap down to the VGND li1 rail
    set py [+ $y0 $hr [R psdm.pdiff] $e $hc 40]
    lappend r [list psubdiff [- $cx $hc $s] [- $py $hc $e] [+ $cx $hc $s] [+ $py $hc $e]]
    lappend r [list psubdiffcont [- $cx $hc] [- $py $hc] [+ $cx $hc] [+ $py $hc]]
    lappend r [list locali [- $cx $hc] [- $y0 $hl] [+ $cx $hc] [+ $py $hc [R li.licon]]]
    # n tap: high in the n-well, strap up to the VPWR li1 rail
    set ny [- $y1 $hr [R psdm.pdiff] $e $hc 40]
    lappend r [list nsubdiff [- $cx $hc $s] [- $ny $hc $e] [+ $cx $hc $s] [+ $ny $hc $e]]
    lappend r [list nsubdiffcont [- $cx $hc] [- $ny $hc] [+ $cx $hc] [+ $ny $hc]]
    lappend r [list locali [- $cx $hc] [- $ny $hc [R li.licon]] [+ $cx $hc] [+ $y1 $hl]]
    # rails, n-well, implant bands over the column
    foreach y [list $y0 $y1] {
        lappend r [list metal1 $xl [- $y $hr] $x0 [+ $y $hr]]
        lappend r [list locali $xl [- $y $hl] $x0 [+ $y $hl]]
    }
    lappend r [list nwell [- $xl $ovh] $nw1 $x0 [+ $y1 $ovh]]
    lappend r [list NSDMH $xl [- $y0 $ovh] $x0 [+ $y0 [/ [R implant.w] 2] 2]]
    lappend r [list PSDMH $xl [- $y1 [/ [R implant.w] 2] 2] $x0 [+ $y1 $ovh]]
    lassign [row::T hvtp] h1 h2
    lappend r [list HVTPH $xl $h1 $x0 $h2]
    dict set geo rects [concat [dict get $geo rects] $r]
    dict set geo props FIXED_BBOX [list $xl $y0 $x1 $y1]
    return $geo
}

#----------------------------------------------------------------------
# occam::compact::writemag -- the geometry as a .mag file of cell `name`
#----------------------------------------------------------------------
proc occam::compact::writemag {geo name file} {
    set bytype [dict create]
    foreach r [dict get $geo rects] {
        dict lappend bytype [lindex $r 0] [lrange $r 1 4]
    }
    set out "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n"
    foreach t [dict keys $bytype] {
        if {$t in {NSDMH PSDMH HVTPH}} continue
        append out "<< $t >>\n"
        foreach b [dict get $bytype $t] { append out "rect [join $b { }]\n" }
    }
    append out "<< labels >>\n"
    foreach l [dict get $geo labels] {
        lassign $l layer x1 y1 x2 y2 rest port
        append out "flabel $layer $x1 $y1 $x2 $y2 $rest\n"
        if {$port ne ""} { append out "$port\n" }
    }
    append out "<< properties >>\n"
    set props [dict get $geo props]
    foreach {k t} {MASKHINTS_NSDM NSDMH MASKHINTS_PSDM PSDMH MASKHINTS_HVTP HVTPH} {
        if {[dict exists $bytype $t]} {
            dict set props $k [join [dict get $bytype $t] { }]
        }
    }
    dict for {k v} $props {
        if {$k in {GDS_FILE GDS_START GDS_END}} continue
        append out "string $k $v\n"
    }
    append out "<< end >>\n"
    set f [open $file w]
    puts -nonewline $f $out
    close $f
}

#----------------------------------------------------------------------
# occam::compact::area -- width, height and area (um, um2) of a geometry
#----------------------------------------------------------------------
proc occam::compact::size {geo} {
    lassign [dict get $geo props FIXED_BBOX] x0 y0 x1 y1
    return [list [um [- $x1 $x0]] [um [- $y1 $y0]]]
}

#----------------------------------------------------------------------
# occam::compact::run -- compact row cell `cell` (its built .mag) into the
# slice cell `slice` at the pitch (internal units; 0 = no pitch, the least
# height) in folder outdir, through a temporary file: nothing half-made is
# written. Returns a dict of figures.
#----------------------------------------------------------------------
proc occam::compact::run {cell mag slice outdir {pitch ""}} {
    variable track_um
    variable pitch_tracks
    if {$pitch eq ""} { set pitch [u [* $track_um $pitch_tracks]] }
    if {![file readable $mag]} { fail $cell compaction "no built layout $mag" }
    set t0 [exec date +%s%3N]
    set geo [readmag $mag]
    set row [size $geo]
    foreach r [dict get $geo rects] {
        if {[catch {classes [lindex $r 0]}]} {
            fail $cell compaction "layer [lindex $r 0] is not one the compactor understands"
        }
    }
    set geo [addtap $geo]
    # x, then y
    set geo [pass $geo x $cell]
    set geo [pass $geo y $cell]
    lassign [dict get $geo props FIXED_BBOX] - y0 - y1
    set hmin [- $y1 $y0]
    if {$pitch > 0} {
        if {$pitch < $hmin} {
            fail $cell pitch "needs [um $hmin] um, more than the slice pitch [um $pitch] um"
        }
        set geo [pass $geo y $cell [list [list $y0 $y1 $pitch "slice pitch"]]]
    }
    dict set geo props LEFclass CORE
    dict set geo props LEFsymmetry {"X Y"}
    dict unset geo props LEFsite
    set ms [- [exec date +%s%3N] $t0]
    file mkdir $outdir
    set tmp [file join $outdir .$slice.mag]
    writemag $geo $slice $tmp
    file rename -force $tmp [file join $outdir $slice.mag]
    lassign $row rw rh
    lassign [size $geo] sw sh
    return [dict create row_w $rw row_h $rh slice_w $sw slice_h $sh hmin [um $hmin] ms $ms]
}
