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
    # The slice template (um above the VGND side): where the n-well's lower
    # edge and the implant bands' inner edges meet the cell's sides, in
    # every slice alike, as the kit's row template fixes them for rows.
    # side {type {edge height} ...}, edge 0 = lower, 1 = upper. On the right
    # side the cell's bands (n+ below, p+ above); on the left side the tap
    # column's (p+ below round the p tap, n+ above round the n tap). Where
    # a left side meets a right side the n+ bands overlap by more than an
    # implant width (diff/tap.5: 0.40 um), the p+ bands stay further apart.
    variable template {
        right { nwell {0 1.23}  NSDMH {1 1.10}  PSDMH {0 1.32}  HVTPH {0 1.23} }
        left  { nwell {0 1.23}  PSDMH {1 0.68}  NSDMH {0 0.68}  HVTPH {0 1.23} }
    }

    # Magic type -> the mask layers (and classes) it belongs to
    variable layers {
        ndiff        {active diff diffng ndev}
        pdiff        {active diff diffng pdev}
        ndiffc       {active diff diffng ndev licon dcont li}
        pdiffc       {active diff diffng pdev licon dcont li}
        scnmos       {active diff ndev poly gate ngate}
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
        M1KEEP       {m1keep}
    }
    # types whose rectangles keep their size in both directions (contacts,
    # gates, and the taps, drawn at their least area, nsd.10b / psd.10b)
    variable fixed {ndiffc pdiffc polycont psubdiffcont nsubdiffcont viali scnmos scpmoshvt
                    psubdiff nsubdiff M1KEEP}
    # layer: minimum width (rule key); pseudo layers keep the implant width
    variable widths {
        active diff.w  poly poly.w  li li.w  m1 m1.w  nwell nwell.w
        nsdmh implant.w  psdmh implant.w  hvtph implant.w
    }
    # layer layer rule (a rule is a key, or {key - key}, {key + key})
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
        pcont  ngate  pc.ndiff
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
        psdmh  psdmh  implant.w
        nsdmh  nsdmh  implant.w
        m1keep m1     {m1.s + m1.via1d}
        m1keep m1keep {m1.s + m1.via1d + m1.via1d}
    }
    # spacings held in the y passes only: a tap's own implant (psdm.5a
    # round it) against the bands of its kind. The last pass is in y, and
    # it keeps the rule wherever the shapes stand closer than it in x, so
    # the result is the same; the x pass is not made to push the tap column
    # away from bands that the y pass takes out of its way.
    variable yspacings {}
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
        ptap   psdmh  psdm.pdiff   -
        ntap   nsdmh  psdm.pdiff   -
    }
    # layers whose touching shapes must stay connected
    variable connected {active poly li m1 nwell nsdmh psdmh hvtph}
}

#----------------------------------------------------------------------
# occam::compact::value -- a rule (key or {key - key}) in internal units
#----------------------------------------------------------------------
proc occam::compact::value {rule} {
    if {$rule eq "-"} { return 0 }
    if {[llength $rule] >= 3} {
        # key op key op key ... from the left
        set v [R [lindex $rule 0]]
        foreach {op k} [lrange $rule 1 end] { set v [$op $v [R $k]] }
        return $v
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
    # each access point (occam::access, the property occam_access: pin x y
    # ...) becomes a pseudo rectangle M1KEEP of a via1's size (via.1a)
    # centred on it, tagged with its pin: other met1 keeps met1.2 beyond
    # the via1's pad (via.5a along either axis) from it, and it rides on
    # the access point's mcon (occam::compact::pass)
    if {[dict exists $props occam_access]} {
        set h [/ [R via1.w] 2]
        foreach {pin x y} [dict get $props occam_access] {
            set x [* $x $scale] ; set y [* $y $scale]
            lappend rects [list M1KEEP [- $x $h] [- $y $h] [+ $x $h] [+ $y $h] $pin]
        }
        dict unset props occam_access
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
    # Magic's short names, as the scripts write them
    set alias {ndc ndiffc pdc pdiffc pc polycont li locali m1 metal1 mcon viali
               nsc nsubdiffcont psc psubdiffcont}
    if {[dict exists $alias $type]} { set type [dict get $alias $type] }
    if {![dict exists $layers $type]} {
        return -code error "type $type"
    }
    return [dict get $layers $type]
}

#----------------------------------------------------------------------
# occam::compact::intervals -- the cross-sections of one layer class along
# direction d: a list of {lo hi blo bhi loid hiid}: lo..hi along d (with
# the variables of the edges that give them), in the band blo..bhi of the
# other axis (neighbouring bands with equal cross-sections merged). rects
# are {x1 y1 x2 y2 idlo idhi}, the ids of their edges along d.
#----------------------------------------------------------------------
proc occam::compact::intervals {rects d} {
    if {![llength $rects]} { return {} }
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
                lappend segs [list [lindex $r $ia] [lindex $r [+ $ia 2]] [lindex $r 4] [lindex $r 5]]
            }
        }
        set merged {}
        foreach g [lsort -integer -index 0 $segs] {
            lassign $g lo hi il ih
            if {[llength $merged] && $lo <= [lindex $merged end 1]} {
                if {$hi > [lindex $merged end 1]} {
                    lset merged end 1 $hi
                    lset merged end 3 $ih
                }
            } else {
                lappend merged [list $lo $hi $il $ih]
            }
        }
        if {$merged eq $prev && $prev ne ""} {
            set prevhi $b2
            continue
        }
        if {$prev ne ""} {
            foreach m $prev {
                lassign $m lo hi il ih
                lappend out [list $lo $hi $prevlo $prevhi $il $ih]
            }
        }
        set prev $merged ; set prevlo $b1 ; set prevhi $b2
    }
    foreach m $prev {
        lassign $m lo hi il ih
        lappend out [list $lo $hi $prevlo $prevhi $il $ih]
    }
    return $out
}

#----------------------------------------------------------------------
# occam::compact::bygroup -- rectangles (with their edge ids along d, when
# ids are given) of each layer class
#----------------------------------------------------------------------
proc occam::compact::bygroup {rects {ids {}}} {
    set g [dict create]
    set i 0
    foreach r $rects {
        set box [lrange $r 1 4]
        if {[llength $ids]} { lappend box [lindex $ids $i 0] [lindex $ids $i 1] }
        foreach c [classes [lindex $r 0]] {
            dict lappend g $c $box
        }
        incr i
    }
    return $g
}

#----------------------------------------------------------------------
# occam::compact::bandgap -- distance between the bands a1..a2 and b1..b2
# (0 if they overlap or touch)
#----------------------------------------------------------------------
proc occam::compact::bandgap {a1 a2 b1 b2} {
    if {$b1 >= $a2} { return [- $b1 $a2] }
    if {$a1 >= $b2} { return [- $a1 $b2] }
    return 0
}

#----------------------------------------------------------------------
# occam::compact::constraints -- the constraints {i j w why} (V(j) - V(i)
# >= w, between edge variables) of one pass along d. ids: per rectangle
# {idlo idhi}; bnd: {id value} of the cell's two sides.
#----------------------------------------------------------------------
proc occam::compact::constraints {geo d ids bnd dirs} {
    variable fixed
    variable widths
    variable spacings
    variable enclosures
    variable connected
    set rects [dict get $geo rects]
    set ia [expr {$d eq "x" ? 1 : 2}]
    set g [bygroup $rects $ids]
    set iv [dict create]
    foreach c [dict keys $g] { dict set iv $c [intervals [dict get $g $c] $d] }
    set cs {}
    # fixed sizes (contacts, gates, taps) and the rails' height
    set k 0
    foreach r $rects {
        set t [lindex $r 0]
        lassign [lindex $ids $k] il ih
        set w [- [lindex $r [+ $ia 2]] [lindex $r $ia]]
        if {$t in $fixed || ($d eq "y" && [railrect $geo $r])} {
            lappend cs [list $il $ih $w "fixed $t"] [list $ih $il [- $w] "fixed $t"]
        }
        incr k
    }
    # widths
    foreach {c key} $widths {
        if {![dict exists $iv $c]} continue
        set w [R $key]
        foreach i [dict get $iv $c] {
            lassign $i lo hi - - il ih
            lappend cs [list $il $ih [min $w [- $hi $lo]] "width $c ([rules::name $key])"]
        }
    }
    # spacings: each interval to the nearest facing interval in every band
    # closer than the rule
    variable yspacings
    foreach {a b rule} [concat $spacings [expr {$d eq "y" ? $yspacings : {}}]] {
        if {![dict exists $iv $a] || ![dict exists $iv $b]} continue
        set s [value $rule]
        set why "spacing $a-$b ([rules::name [lindex $rule 0]])"
        foreach {p q} [list $a $b $b $a] {
            if {$p eq $q && $p ne $a} continue
            foreach i [dict get $iv $p] {
                lassign $i lo hi b1 b2 il ih
                set near [dict create]
                foreach j [dict get $iv $q] {
                    lassign $j jlo jhi c1 c2 jl jh
                    if {$jlo <= $hi} continue
                    if {[bandgap $b1 $b2 $c1 $c2] >= $s} continue
                    set key "$c1,$c2"
                    if {![dict exists $near $key] || $jlo < [lindex [dict get $near $key] 0]} {
                        dict set near $key [list $jlo $jl]
                    }
                }
                foreach v [dict values $near] {
                    lassign $v jlo jl
                    lappend cs [list $ih $jl [min $s [- $jlo $hi]] $why]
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
            lassign $i lo hi b1 b2 il ih
            set ee $e
            if {$drule ne "-" && [axis $dirs "$in $out" $d $lo $hi $b1 $b2] eq $d} { set ee [max $e $ed] }
            if {$ee == 0} continue
            foreach j [dict get $iv $out] {
                lassign $j jlo jhi c1 c2 jl jh
                if {$jlo > $lo || $jhi < $hi} continue
                if {[bandgap $b1 $b2 $c1 $c2] >= $ee} continue
                lappend cs [list $jl $il [min $ee [- $lo $jlo]] $why] [list $ih $jh [min $ee [- $jhi $hi]] $why]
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
            lassign $i lo hi b1 b2 il ih
            foreach j [dict get $iv $along] {
                lassign $j jlo jhi c1 c2 jl jh
                if {$jlo > $lo || $jhi < $hi || $c1 > $b1 || $c2 < $b2} continue
                lappend cs [list $jl $il [min $e [- $lo $jlo]] "gate in $along ([rules::name $key])"] \
                           [list $ih $jh [min $e [- $jhi $hi]] "gate in $along ([rules::name $key])"]
            }
        }
    }
    # connections: touching shapes of a layer keep touching (min width)
    foreach c $connected {
        if {![dict exists $iv $c]} continue
        set w [expr {[dict exists $widths $c] ? [R [dict get $widths $c]] : 1}]
        set all [dict get $iv $c]
        foreach i $all {
            lassign $i lo hi b1 b2 il ih
            foreach j $all {
                lassign $j jlo jhi c1 c2 jl jh
                if {$c1 != $b2} continue
                set olo [max $lo $jlo] ; set ohi [min $hi $jhi]
                if {$ohi <= $olo} continue
                set vl [expr {$lo >= $jlo ? $il : $jl}]
                set vh [expr {$hi <= $jhi ? $ih : $jh}]
                lappend cs [list $vl $vh [min $w [- $ohi $olo]] "overlap $c"]
            }
        }
    }
    # the cell sides: everything stays between them as it was (overhangs
    # kept), and shapes keep half the spacing rule from them. An edge on a
    # side or beyond it (rails, wells, implants: what abutment joins) keeps
    # its place relative to that side.
    lassign $bnd b0 v0 b1 v1
    set k 0
    foreach r $rects {
        foreach side {0 1} {
            set id [lindex $ids $k $side]
            set v [lindex $r [+ $ia [* 2 $side]]]
            lappend cs [list $b0 $id [min 0 [- $v $v0]] "inside"] [list $id $b1 [min 0 [- $v1 $v]] "inside"]
            if {$v <= $v0} { lappend cs [list $id $b0 [- $v0 $v] "on side"] }
            if {$v >= $v1} { lappend cs [list $b1 $id [- $v $v1] "on side"] }
        }
        incr k
    }
    # the slice template: on the left and right sides, the n-well's and
    # the implants' edges stand at the template's heights, so that any two
    # slices abut
    if {$d eq "y"} {
        variable template
        lassign [dict get $geo props FIXED_BBOX] sx0 - sx1 -
        # (an edge where another piece of the layer continues along the
        # side is no boundary: Magic splits a saved layer into strips)
        set along [dict create]
        foreach r $rects {
            lassign $r t x1 y1 x2 y2
            if {$x1 <= $sx0} { dict lappend along left,$t $y1 $y2 }
            if {$x2 >= $sx1} { dict lappend along right,$t $y1 $y2 }
        }
        set k 0
        foreach r $rects {
            lassign $r t x1 y1 x2 y2
            foreach {sd on} [list left [<= $x1 $sx0] right [>= $x2 $sx1]] {
                if {!$on || ![dict exists $template $sd $t]} continue
                lassign [dict get $template $sd $t] side h
                set e [expr {$side ? $y2 : $y1}]
                set cont 0
                foreach {q1 q2} [dict get $along $sd,$t] {
                    if {($side && $q1 == $e) || (!$side && $q2 == $e)} { set cont 1 }
                }
                if {$cont} continue
                set id [lindex $ids $k $side]
                set h [u $h]
                lappend cs [list $b0 $id $h "template $t"] [list $id $b0 [- $h] "template $t"]
            }
            incr k
        }
    }
    foreach {a b rule} $spacings {
        if {$a ne $b || ![dict exists $iv $a]} continue
        set m [expr {([value $rule] + 1) / 2}]
        foreach i [dict get $iv $a] {
            lassign $i lo hi - - il ih
            if {$lo >= $v0} { lappend cs [list $b0 $il [min $m [- $lo $v0]] "side $a"] }
            if {$hi <= $v1} { lappend cs [list $ih $b1 [min $m [- $v1 $hi]] "side $a"] }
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
        foreach r [whole [dict get $g $in]] {
            lassign $r x1 y1 x2 y2
            set inx [covered [dict get $g $out] [- $x1 $ed] $y1 [+ $x2 $ed] $y2]
            dict lappend dirs "$in $out" [list {*}$r [expr {$inx ? "x" : "y"}]]
        }
    }
    return $dirs
}

#----------------------------------------------------------------------
# occam::compact::whole -- rectangles with the pieces of one rectangle
# (touching pieces whose union is their bounding box: Magic stores a cut
# that meets another layer as several) joined into it
#----------------------------------------------------------------------
proc occam::compact::whole {rects} {
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} { set up($i) $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rects $i] a b c e
        for {set j [+ $i 1]} {$j < $n} {incr j} {
            lassign [lindex $rects $j] p q u v
            if {$u < $a || $p > $c || $v < $b || $q > $e} continue
            set ri $i ; while {$up($ri) != $ri} { set ri $up($ri) }
            set rj $j ; while {$up($rj) != $rj} { set rj $up($rj) }
            set up($ri) $rj
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set ri $i ; while {$up($ri) != $ri} { set ri $up($ri) }
        dict lappend groups $ri [lindex $rects $i]
    }
    set out {}
    dict for {k parts} $groups {
        if {[llength $parts] == 1} { lappend out [lindex $parts 0] ; continue }
        set x1 Inf ; set y1 Inf ; set x2 -Inf ; set y2 -Inf
        foreach r $parts {
            lassign $r a b c e
            set x1 [min $x1 $a] ; set y1 [min $y1 $b] ; set x2 [max $x2 $c] ; set y2 [max $y2 $e]
        }
        if {[covered $parts $x1 $y1 $x2 $y2]} {
            lappend out [list $x1 $y1 $x2 $y2]
        } else {
            lappend out {*}$parts
        }
    }
    return $out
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
# occam::compact::solve -- least positions of the variables under the
# constraints {i j w why} (V(j) - V(i) >= w), the root held at its value;
# returns a dict variable -> position. A positive cycle (constraints that
# cannot all hold) is an error naming its rules. The critical path to the
# far side is kept in occam::compact::critical (what sets the size).
#----------------------------------------------------------------------
proc occam::compact::solve {vars root rootval far cs cell d {shrink {}}} {
    variable critical
    foreach k $vars { set adj($k) {} ; set v($k) -Inf ; set cnt($k) 0 ; set inq($k) 0 ; set from($k) "" }
    foreach c $cs {
        lassign $c i j w why
        lappend adj($i) [list $j $w $why]
    }
    set n [llength $vars]
    set v($root) $rootval
    set queue [list $root]
    set inq($root) 1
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
                        fail $cell compaction "constraints in $d cannot all hold: [join [lsort -unique $whys] {; }]"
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
    foreach k $vars {
        if {$v($k) == -Inf} { fail $cell compaction "edge $k in $d is tied to nothing" }
    }
    # each shape's low edge that is no other shape's high edge moves up to
    # where its outgoing constraints allow (right to left): shapes shrink
    # towards what holds them, nothing else moves, every constraint holds
    set order {}
    foreach k $shrink { lappend order [list $k $v($k)] }
    foreach kv [lsort -integer -decreasing -index 1 $order] {
        set k [lindex $kv 0]
        set lim Inf
        foreach e $adj($k) {
            lassign $e j w
            set lim [min $lim [- $v($j) $w]]
        }
        if {$lim != Inf && $lim > $v($k)} { set v($k) $lim }
    }
    set map [dict create]
    foreach k $vars { dict set map $k $v($k) }
    set critical {}
    set m $far
    while {$from($m) ne ""} {
        lassign $from($m) k why
        lappend critical [list [- $v($m) $v($k)] $why $m $v($m)]
        set m $k
    }
    set critical [lreverse $critical]
    return $map
}

#----------------------------------------------------------------------
# occam::compact::interact -- do shapes of these layer classes bear on
# each other (one layer, poly over diffusion, wells and implants over it)?
#----------------------------------------------------------------------
proc occam::compact::interact {ca cb} {
    foreach c $ca { if {$c in $cb} { return 1 } }
    foreach {a b} {poly active nwell active nsdmh active psdmh active hvtph active nsdmh psdmh} {
        if {($a in $ca && $b in $cb) || ($b in $ca && $a in $cb)} { return 1 }
    }
    return 0
}

#----------------------------------------------------------------------
# occam::compact::find -- union-find over edge names (the caller's array)
#----------------------------------------------------------------------
proc occam::compact::find {upvar x} {
    upvar 1 $upvar up
    while {$up($x) ne $x} {
        set up($x) $up($up($x))
        set x $up($x)
    }
    return $x
}

#----------------------------------------------------------------------
# occam::compact::pass -- one compaction pass along d. Every rectangle
# edge is a variable; edges where two shapes of one layer abut, and label
# and feature edges lying on a shape's edge, are one variable. `extra`
# adds constraints over the cell sides "b.0" and "b.1" (the pitch).
# Returns the new geometry.
#----------------------------------------------------------------------
proc occam::compact::pass {geo d cell {extra {}} {frozen {}}} {
    set ia [expr {$d eq "x" ? 1 : 2}]
    set ib [expr {$d eq "x" ? 2 : 1}]
    set rects [dict get $geo rects]
    set phys {active poly li m1 nwell pwell nsdmh psdmh hvtph licon mcon}
    # variables and unions
    set n [llength $rects]
    for {set i 0} {$i < $n} {incr i} {
        set up(r$i.0) r$i.0 ; set up(r$i.1) r$i.1
        set r [lindex $rects $i]
        dict lappend los [lindex $r $ia] $i
        dict lappend his [lindex $r [+ $ia 2]] $i
        set cl($i) {}
        foreach c [classes [lindex $r 0]] { if {$c in $phys} { lappend cl($i) $c } }
    }
    foreach v [dict keys $his] {
        if {![dict exists $los $v]} continue
        foreach a [dict get $his $v] {
            set ra [lindex $rects $a]
            foreach b [dict get $los $v] {
                set rb [lindex $rects $b]
                if {[min [lindex $ra [+ $ib 2]] [lindex $rb [+ $ib 2]]] <= [max [lindex $ra $ib] [lindex $rb $ib]]} continue
                set share 0
                foreach c $cl($a) { if {$c in $cl($b)} { set share 1 ; break } }
                if {!$share} continue
                set up([find up r$a.1]) [find up r$b.0]
            }
        }
    }
    # a polygon's straight edges stay straight: shapes of one layer that
    # touch across d keep an edge they share the line of
    set bys [dict create]
    for {set i 0} {$i < $n} {incr i} {
        set r [lindex $rects $i]
        dict lappend bys lo[lindex $r $ib] $i
        dict lappend bys hi[lindex $r [+ $ib 2]] $i
    }
    foreach key [dict keys $bys hi*] {
        set lokey lo[string range $key 2 end]
        if {![dict exists $bys $lokey]} continue
        foreach a [dict get $bys $key] {
            set ra [lindex $rects $a]
            foreach b [dict get $bys $lokey] {
                set rb [lindex $rects $b]
                if {[min [lindex $ra [+ $ia 2]] [lindex $rb [+ $ia 2]]] <= [max [lindex $ra $ia] [lindex $rb $ia]]} continue
                set share 0
                foreach c $cl($a) { if {$c in $cl($b)} { set share 1 ; break } }
                if {!$share} continue
                foreach s {0 1} {
                    if {[lindex $ra [+ $ia [* 2 $s]]] == [lindex $rb [+ $ia [* 2 $s]]]} {
                        set up([find up r$a.$s]) [find up r$b.$s]
                    }
                }
            }
        }
    }
    # labels and features ride on a shape's edges of their layer
    set tied {}
    set k 0
    foreach l [dict get $geo labels] {
        lappend tied [list l$k [lindex $l 0] [lrange $l 1 4]]
        incr k
    }
    foreach f [dict keys [dict get $geo props] occam_feature_*] {
        set fv [dict get $geo props $f]
        lappend tied [list $f [lindex $fv 0] [lrange $fv 1 4]]
    }
    set loose {}
    foreach t $tied {
        lassign $t name layer box
        set lcls [expr {[catch {classes $layer} x] ? {} : $x}]
        set lo [lindex $box [- $ia 1]] ; set hi [lindex $box [+ $ia 1]]
        set blo [lindex $box [- $ib 1]] ; set bhi [lindex $box [+ $ib 1]]
        foreach side {0 1} {
            set up($name.$side) $name.$side
            set val [expr {$side ? $hi : $lo}]
            # a shape edge of the layer at that value: first among shapes
            # under the box, then among any
            set found 0
            foreach under {1 0} {
                for {set i 0} {$i < $n && !$found} {incr i} {
                    set r [lindex $rects $i]
                    set over [expr {[lindex $r [+ $ib 2]] > $blo && [lindex $r $ib] < $bhi}]
                    if {$under && !$over} continue
                    set share 0
                    foreach c [classes [lindex $r 0]] { if {$c in $lcls} { set share 1 } }
                    if {!$share} continue
                    foreach rs {0 1} {
                        if {[lindex $r [+ $ia [* 2 $rs]]] == $val} {
                            set up($name.$side) [find up r$i.$rs]
                            set found 1
                            break
                        }
                    }
                }
                if {$found} break
            }
            if {!$found} { lappend loose [list $name $side $lcls $lo $hi $blo $bhi] }
        }
    }
    # the cell sides
    set bb [dict get $geo props FIXED_BBOX]
    set v0 [lindex $bb [- $ia 1]] ; set v1 [lindex $bb [+ $ia 1]]
    set up(b.0) b.0 ; set up(b.1) b.1
    # constraints on representatives
    set ids {}
    for {set i 0} {$i < $n} {incr i} { lappend ids [list [find up r$i.0] [find up r$i.1]] }
    set dirs [directions $geo]
    if {[catch {constraints $geo $d $ids [list b.0 $v0 b.1 $v1] $dirs} cs]} {
        fail $cell compaction "geometry the compactor does not understand: $cs"
    }
    # an access point's keep-out (M1KEEP) keeps its place on its mcon: its
    # edges stay where they were from the edges of the mcon under its
    # centre
    for {set k 0} {$k < $n} {incr k} {
        set r [lindex $rects $k]
        if {[lindex $r 0] ne "M1KEEP"} continue
        set c [/ [+ [lindex $r $ia] [lindex $r [+ $ia 2]]] 2]
        set cb [/ [+ [lindex $r $ib] [lindex $r [+ $ib 2]]] 2]
        set home ""
        for {set m 0} {$m < $n && $home eq ""} {incr m} {
            set q [lindex $rects $m]
            if {[lindex $q 0] eq "viali" && [lindex $q $ia] <= $c && [lindex $q [+ $ia 2]] >= $c
                && [lindex $q $ib] <= $cb && [lindex $q [+ $ib 2]] >= $cb} { set home $m }
        }
        if {$home eq ""} {
            fail $cell compaction "the access point of pin [lindex $r 5] lies on no mcon (occam::access)"
        }
        set off [- [lindex $r $ia] [lindex $rects $home $ia]]
        set a [lindex $ids $home 0] ; set b [lindex $ids $k 0]
        lappend cs [list $a $b $off "access [lindex $r 5]"] [list $b $a [- $off] "access [lindex $r 5]"]
    }
    # an edge on no shape edge stays inside the shape under its box, the
    # box keeping its size
    foreach l $loose {
        lassign $l name side lcls lo hi blo bhi
        set id [find up $name.$side]
        set other [find up $name.[expr {1 - $side}]]
        set home ""
        for {set i 0} {$i < $n && $home eq ""} {incr i} {
            set r [lindex $rects $i]
            set share 0
            foreach c [classes [lindex $r 0]] { if {$c in $lcls} { set share 1 } }
            if {$share && [lindex $r $ia] <= $lo && [lindex $r [+ $ia 2]] >= $hi
                && [lindex $r $ib] <= $blo && [lindex $r [+ $ib 2]] >= $bhi} { set home $i }
        }
        if {$home eq ""} { fail $cell compaction "label or feature $name ([join $lcls ,]) lies on no shape" }
        lassign [lindex $ids $home] hl hh
        set l0 [find up $name.0] ; set l1 [find up $name.1]
        lappend cs [list $hl $l0 0 "inside $name"] [list $l1 $hh 0 "inside $name"] \
                   [list $l0 $l1 [- $hi $lo] "size $name"] [list $l1 $l0 [- $lo $hi] "size $name"]
    }
    # shapes that overlap or touch across d keep the order of their edges
    # along d (no shape crosses another it meets); shapes apart across d
    # are free of each other but for the rules above
    set byb {}
    for {set i 0} {$i < $n} {incr i} {
        set r [lindex $rects $i]
        lappend byb [list $i [lindex $r $ib] [lindex $r [+ $ib 2]]]
    }
    set byb [lsort -integer -index 1 $byb]
    set active {}
    foreach e $byb {
        lassign $e i b1 b2
        set keep {}
        foreach a $active {
            lassign $a j c1 c2
            if {$c2 < $b1} continue
            lappend keep $a
            if {![interact $cl($i) $cl($j)]} continue
            set ri [lindex $rects $i] ; set rj [lindex $rects $j]
            foreach si {0 1} {
                set vi [lindex $ri [+ $ia [* 2 $si]]]
                set ii [lindex $ids $i $si]
                foreach sj {0 1} {
                    set vj [lindex $rj [+ $ia [* 2 $sj]]]
                    set jj [lindex $ids $j $sj]
                    if {$ii eq $jj} continue
                    if {$vi < $vj} {
                        lappend cs [list $ii $jj 0 order]
                    } elseif {$vj < $vi} {
                        lappend cs [list $jj $ii 0 order]
                    } else {
                        lappend cs [list $ii $jj 0 order] [list $jj $ii 0 order]
                    }
                }
            }
        }
        lappend keep $e
        set active $keep
    }
    foreach e $extra {
        lassign $e a b w why
        lappend cs [list [find up $a] [find up $b] $w $why]
    }
    # frozen shapes (where Magic's DRC found the compaction at fault) keep
    # their size and their distances to each other
    foreach i $frozen {
        lassign [lindex $ids $i] il ih
        set w [- [lindex $rects $i [+ $ia 2]] [lindex $rects $i $ia]]
        lappend cs [list $il $ih $w frozen] [list $ih $il [- $w] frozen]
        foreach j $frozen {
            if {$j == $i} continue
            foreach si {0 1} {
                foreach sj {0 1} {
                    set a [lindex $ids $i $si] ; set b [lindex $ids $j $sj]
                    set g [- [lindex $rects $j [+ $ia [* 2 $sj]]] [lindex $rects $i [+ $ia [* 2 $si]]]]
                    if {$g >= 0 && $a ne $b} { lappend cs [list $a $b $g frozen] }
                }
            }
        }
    }
    set vars {}
    foreach k [array names up] { if {$up($k) eq $k} { lappend vars $k } }
    # low edges that are no high edge (and no side) may shrink their shapes,
    # unless a shape of the layer touching one across d is thinner than the
    # layer's width alone (shrinking would leave it a sliver)
    variable widths
    set his {}
    foreach p $ids { dict set his [lindex $p 1] 1 }
    set noshrink {}
    foreach key [dict keys $bys hi*] {
        set lokey lo[string range $key 2 end]
        if {![dict exists $bys $lokey]} continue
        foreach a [dict get $bys $key] {
            foreach b [dict get $bys $lokey] {
                set ra [lindex $rects $a] ; set rb [lindex $rects $b]
                if {[min [lindex $ra [+ $ia 2]] [lindex $rb [+ $ia 2]]] <= [max [lindex $ra $ia] [lindex $rb $ia]]} continue
                foreach c $cl($a) {
                    if {$c ni $cl($b) || ![dict exists $widths $c]} continue
                    set w [R [dict get $widths $c]]
                    foreach {x y} [list $a $b $b $a] {
                        set rx [lindex $rects $x]
                        if {[lindex $rx [+ $ib 2]] - [lindex $rx $ib] < $w} { dict set noshrink [lindex $ids $y 0] 1 }
                    }
                }
            }
        }
    }
    set shrink {}
    foreach p $ids {
        set l [lindex $p 0]
        if {![dict exists $his $l] && ![dict exists $noshrink $l] && $l ni {b.0 b.1} && $l ni $shrink} { lappend shrink $l }
    }
    if {[info exists ::env(OCCAM_NOSHRINK)]} { set shrink {} }
    set map [solve $vars b.0 $v0 b.1 $cs $cell $d $shrink]
    # (in x) a source or drain at a strip's free end that the solve stretched (its
    # low edge left behind at its least position) is drawn in again from
    # the low side, as far as the latest positions allow: the cell keeps
    # its size, the junction its least area
    set gatehi [dict create]
    for {set i 0} {$i < $n} {incr i} {
        if {"active" in [classes [lindex $rects $i 0]]} { dict set gatehi [find up r$i.1] 1 }
    }
    set pulls {}
    for {set i 0} {$i < $n} {incr i} {
        set r [lindex $rects $i]
        if {[lindex $r 0] ni {ndiff pdiff}} continue
        set lo [find up r$i.0] ; set hi [find up r$i.1]
        # only a strip's free end (a low edge that no active shape ends
        # on): a node between two gates is as long as their places make it
        if {[dict exists $gatehi $lo]} continue
        set w0 [- [lindex $r [+ $ia 2]] [lindex $r $ia]]
        if {[dict get $map $hi] - [dict get $map $lo] > $w0} {
            lappend pulls $lo [- [dict get $map $hi] $w0]
        }
    }
    if {[llength $pulls] && $d eq "x"} {
        set far [dict get $map [find up b.1]]
        set rev {}
        foreach c $cs { lassign $c i j w why ; lappend rev [list $j $i $w $why] }
        variable critical
        set keep $critical
        set late [solve $vars [find up b.1] 0 [find up b.0] $rev $cell $d]
        set critical $keep
        set extra {}
        foreach {v t} $pulls {
            set t [min $t [- $far [dict get $late $v]]]
            if {$t > [dict get $map $v]} {
                lappend extra [list [find up b.0] $v [- $t [dict get $map [find up b.0]]] "pull"]
            }
        }
        if {[llength $extra]} {
            set map [solve $vars b.0 $v0 b.1 [concat $cs $extra] $cell $d $shrink]
        }
    }
    # move every edge
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set r [lindex $rects $i]
        lset r $ia [dict get $map [find up r$i.0]]
        lset r [+ $ia 2] [dict get $map [find up r$i.1]]
        lappend out $r
    }
    dict set geo rects $out
    set labels {}
    set k 0
    foreach l [dict get $geo labels] {
        lset l $ia [dict get $map [find up l$k.0]]
        lset l [+ $ia 2] [dict get $map [find up l$k.1]]
        lappend labels $l
        incr k
    }
    dict set geo labels $labels
    set props [dict get $geo props]
    foreach f [dict keys $props occam_feature_*] {
        set fv [dict get $props $f]
        lset fv $ia [dict get $map [find up $f.0]]
        lset fv [+ $ia 2] [dict get $map [find up $f.1]]
        dict set props $f $fv
    }
    lset bb [- $ia 1] [dict get $map [find up b.0]]
    lset bb [+ $ia 1] [dict get $map [find up b.1]]
    dict set props FIXED_BBOX $bb
    dict set geo props $props
    return $geo
}

#----------------------------------------------------------------------
# occam::compact::checked -- a pass whose result Magic's DRC checks: shapes
# at a DRC error are frozen (kept as drawn, with their distances to each
# other) and the pass is made again, until it is clean; an error that
# freezing cannot remove stops with the rules Magic names
#----------------------------------------------------------------------
proc occam::compact::checked {geo d cell {extra {}}} {
    set frozen {}
    for {set it 0} {$it < 8} {incr it} {
        set out [pass $geo $d $cell $extra $frozen]
        set errs [drcerrors $out]
        if {![llength $errs]} { return $out }
        set add {}
        set k 0
        foreach r [dict get $out rects] {
            lassign $r - x1 y1 x2 y2
            foreach {why box} $errs {
                lassign $box ex1 ey1 ex2 ey2
                if {$x1 <= $ex2 + 1 && $x2 >= $ex1 - 1 && $y1 <= $ey2 + 1 && $y2 >= $ey1 - 1} {
                    if {$k ni $frozen && $k ni $add} { lappend add $k }
                }
            }
            incr k
        }
        if {![llength $add]} { break }
        lappend frozen {*}$add
    }
    set whys {}
    foreach {why box} $errs { lappend whys $why }
    fail $cell compaction "Magic's DRC still finds [join [lsort -unique $whys] {; }] after the $d pass"
}

#----------------------------------------------------------------------
# occam::compact::drcerrors -- Magic's full DRC on a geometry: a flat list
# {why box why box ...}
#----------------------------------------------------------------------
proc occam::compact::drcerrors {geo} {
    variable scratch
    if {![info exists scratch]} { set scratch 0 }
    set name occam_compact_check[incr scratch]
    set tmp [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set dir [file join $tmp occam_compact_[pid]]
    file mkdir $dir
    set prev [cellname list window]
    writemag $geo $name [file join $dir $name.mag]
    addpath $dir
    load $name -silent
    select top cell
    drc check
    drc catchup
    set out {}
    foreach {why boxes} [drc listall why] {
        foreach b $boxes { lappend out $why $b }
    }
    if {$prev ne ""} { load $prev -silent }
    file delete -force $dir
    return $out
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
    set T 400
    set xl [- $x0 $T]
    set cx [- $x0 [/ $T 2]]
    set hr [/ [row::T rail] 2]
    set hl [/ [R li.w] 2]
    lassign [row::T nwell_y1] nw1
    set ovh [row::T well_ovh]
    set r {}
    # taps as narrow as their contact, as long as licon.7 and their least
    # area (nsd.10b) ask
    set th [/ [+ [max [+ $c [* 2 $e]] [R tap.len]] 1] 2]
    # p tap: low in the p-well (half of diff/tap.3 from the side), strap
    # down to the VGND li1 rail
    set py [+ $y0 [/ [+ [R diff.s] 1] 2] $th]
    lappend r [list psubdiff [- $cx $hc] [- $py $th] [+ $cx $hc] [+ $py $th]]
    lappend r [list psubdiffcont [- $cx $hc] [- $py $hc] [+ $cx $hc] [+ $py $hc]]
    lappend r [list locali [- $cx $hc] [- $y0 $hl] [+ $cx $hc] [+ $py $hc [R li.licon]]]
    # n tap: high in the n-well, strap up to the VPWR li1 rail
    set ny [- $y1 $hr [R psdm.pdiff] $e $hc 40]
    lappend r [list nsubdiff [- $cx $hc] [- $ny $th] [+ $cx $hc] [+ $ny $th]]
    lappend r [list nsubdiffcont [- $cx $hc] [- $ny $hc] [+ $cx $hc] [+ $ny $hc]]
    lappend r [list locali [- $cx $hc] [- $ny $hc [R li.licon]] [+ $cx $hc] [+ $y1 $hl]]
    # rails, n-well, implant bands over the column
    foreach y [list $y0 $y1] {
        lappend r [list metal1 $xl [- $y $hr] $x0 [+ $y $hr]]
        lappend r [list locali $xl [- $y $hl] $x0 [+ $y $hl]]
    }
    lappend r [list nwell [- $xl $ovh] $nw1 $x0 [+ $y1 $ovh]]
    # the column's implant bands: p+ below round the p tap, n+ above round
    # the n tap (the slice template's left side), the n+ band reaching down
    # beside the cell's n+ band by an implant width (one shape with it)
    set yc [- [lindex [row::T nsdm] 1] [R implant.w]]
    lappend r [list PSDMH $xl [- $y0 $ovh] $x0 $yc]
    lappend r [list NSDMH $xl $yc $x0 [+ $y1 $ovh]]
    lassign [row::T hvtp] h1 h2
    lappend r [list HVTPH $xl $h1 $x0 $h2]
    dict set geo rects [concat [dict get $geo rects] $r]
    dict set geo props FIXED_BBOX [list $xl $y0 $x1 $y1]
    return $geo
}

#----------------------------------------------------------------------
# occam::compact::slimrails -- the slice's met1 rails: as wide as their
# mcons need (met1.4 round them), still centred on the cell's sides (the
# li1 rails stay: li1 that abuts across a side meets li1 of its own net)
#----------------------------------------------------------------------
proc occam::compact::slimrails {geo} {
    lassign [dict get $geo props FIXED_BBOX] - y0 - y1
    set h [+ [/ [R mcon.w] 2] [R m1.mcon]]                  ;# met1.4
    set hr [/ [row::T rail] 2]
    set out {}
    foreach r [dict get $geo rects] {
        # met1 that met the wide rail's edge meets the slim rail's
        if {[lindex $r 0] eq "metal1" && ![railrect $geo $r]} {
            if {[lindex $r 2] == $y0 + $hr} { lset r 2 [+ $y0 $h] }
            if {[lindex $r 4] == $y1 - $hr} { lset r 4 [- $y1 $h] }
        }
        if {[lindex $r 0] eq "metal1" && [railrect $geo $r]} {
            lassign $r t x1 ry1 x2 ry2
            foreach y [list $y0 $y1] {
                if {$ry2 > $y - $h - 1 && $ry1 < $y + $h + 1} {
                    set ry1 [max $ry1 [- $y $h]] ; set ry2 [min $ry2 [+ $y $h]]
                }
            }
            if {$ry2 <= $ry1} continue
            set r [list $t $x1 $ry1 $x2 $ry2]
        }
        lappend out $r
    }
    dict set geo rects $out
    # the rails' labels follow
    set labels {}
    foreach l [dict get $geo labels] {
        lassign $l layer x1 ly1 x2 ly2
        if {$layer eq "metal1"} {
            foreach y [list $y0 $y1] {
                if {$ly1 < $y && $ly2 > $y} {
                    lset l 2 [max $ly1 [- $y $h]]
                    lset l 4 [min $ly2 [+ $y $h]]
                }
            }
        }
        lappend labels $l
    }
    dict set geo labels $labels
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
    # each access point (M1KEEP) goes back to the property occam_access,
    # and gets its met1 pad again, square, as wide as a via1's pad along
    # either axis (via.1a, via.5a): compaction may have drawn the pad in to
    # what the mcon alone needs, below met1.6's area; the keep-out holds
    # met1.2 round this pad
    set acc {}
    set hp [+ [/ [R via1.w] 2] [R m1.via1d]]
    foreach r [dict get $geo rects] {
        if {[lindex $r 0] eq "M1KEEP"} {
            lassign $r - x1 y1 x2 y2 pin
            set cx [/ [+ $x1 $x2] 2] ; set cy [/ [+ $y1 $y2] 2]
            lappend acc $pin $cx $cy
            dict lappend bytype metal1 [list [- $cx $hp] [- $cy $hp] [+ $cx $hp] [+ $cy $hp]]
        }
    }
    foreach t [dict keys $bytype] {
        if {$t in {NSDMH PSDMH HVTPH M1KEEP}} continue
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
    if {[llength $acc]} { dict set props occam_access $acc }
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
# occam::compact::tidy -- the finished slice moved to the origin (its box
# from 0,0), and each label shrunk onto the largest piece of a shape of its
# layer that it covers (compaction moves a label's edges with different
# shapes; a label of a layer with no shapes keeps its box); the body
# pins VPB and VNB go (the slice's own taps tie the wells to its rails)
#----------------------------------------------------------------------
proc occam::compact::tidy {geo} {
    lassign [dict get $geo props FIXED_BBOX] x0 y0 x1 y1
    set rects {}
    foreach r [dict get $geo rects] {
        lassign $r t a b c d
        lappend rects [lreplace $r 1 4 [- $a $x0] [- $b $y0] [- $c $x0] [- $d $y0]]
    }
    set labels {}
    foreach l [dict get $geo labels] {
        lassign $l layer a b c d
        # the wells are tied to the rails inside the slice: no body pins
        if {[lindex [lindex $l 5] end] in {VPB VNB}} continue
        set a [- [min $a $c] $x0] ; set c [- [max [lindex $l 1] $c] $x0]
        set b [- [min $b $d] $y0] ; set d [- [max [lindex $l 2] $d] $y0]
        set best {} ; set ba -1
        foreach r $rects {
            if {[lindex $r 0] ne $layer} continue
            lassign $r - p q u v
            set ix1 [max $a $p] ; set iy1 [max $b $q]
            set ix2 [min $c $u] ; set iy2 [min $d $v]
            if {$ix2 < $ix1 || $iy2 < $iy1} continue
            set ar [* [- $ix2 $ix1] [- $iy2 $iy1]]
            if {$ar > $ba} { set ba $ar ; set best [list $ix1 $iy1 $ix2 $iy2] }
        }
        if {$best ne ""} { lassign $best a b c d }
        lset l 1 $a ; lset l 2 $b ; lset l 3 $c ; lset l 4 $d
        lappend labels $l
    }
    set props [dict get $geo props]
    foreach k [dict keys $props occam_feature_*] {
        lassign [dict get $props $k] layer a b c d
        dict set props $k [list $layer [- $a $x0] [- $b $y0] [- $c $x0] [- $d $y0]]
    }
    dict set props FIXED_BBOX [list 0 0 [- $x1 $x0] [- $y1 $y0]]
    return [dict create rects $rects labels $labels props $props]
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
# written. form: row (a row cell: the tap column and slim rails are added)
# or slice (a slice compacted again). Returns a dict of figures.
#----------------------------------------------------------------------
proc occam::compact::run {cell mag slice outdir {pitch ""} {form row}} {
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
    # a row cell gets its tap column and slim rails; a slice (form slice,
    # compacted again) has them
    if {$form eq "row"} {
        set geo [addtap $geo]
        set geo [slimrails $geo]
    }
    # x, then y
    set geo [checked $geo x $cell]
    set geo [checked $geo y $cell]
    lassign [dict get $geo props FIXED_BBOX] - y0 - y1
    set hmin [- $y1 $y0]
    if {$pitch > 0} {
        if {$pitch < $hmin} {
            fail $cell pitch "needs [um $hmin] um, more than the slice pitch [um $pitch] um"
        }
        set geo [checked $geo y $cell [list [list b.0 b.1 $pitch "slice pitch"]]]
    }
    set geo [tidy $geo]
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
