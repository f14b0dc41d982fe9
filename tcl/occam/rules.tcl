# rules.tcl -- occam::rules: the design rules the cells need, asked of Magic.
#
# Every value comes from the sky130A tech file through Magic, in one of two
# ways, and from nowhere else:
#   query  Magic's own rule lookup: `tech drc width|spacing|surround|direc ...`.
#   cif    Magic's mask generation: a shape is painted, `cif see <layer>`
#          shows the mask layer Magic writes for it, and the rule is how far
#          the mask reaches beyond the shape (implant enclosures).
#   probe  Magic's DRC engine: a small pattern is painted in a scratch cell at
#          distance d and the smallest d that draws no error of the named rule
#          is the rule (bisection; the rules are monotone in d).
# Magic's lookup answers 0, or the wrong rule, for contacts and for overhang
# rules (for example `tech drc spacing scnfet ndc` returns the diffusion
# spacing, not licon.11), so those keys are probed. tests/10_rules proves each
# value: the rule's pattern is clean at the value and fails one grid step below.
#
# Values are cached per session in internal units. A rule can be overridden
# for a run with occam::rules::override, or from the environment:
#   OCCAM_RULE_OVERRIDE="li.s=0.175 poly.s=0.215"   (microns)
# Overrides are for experiments (the compactor's monotonicity test); the cells
# are always signed off with the tech file's own DRC.

namespace eval occam::rules {
    namespace path {::tcl::mathop ::tcl::mathfunc ::occam}
    variable value
    array set value {}
    variable overrides
    array set overrides {}
    variable envread 0
    # key  rule-name-in-tech-file  how-to-ask   (no values: those come from Magic)
    # Vias are as Magic draws them: the cut with its metal surround on all
    # sides (via1.w = via.1a + 2 via.4a, via1.s = via.2 - 2 via.4a, as the
    # tech file's rules state); a directional surround (m1.via1d ...) is what
    # a metal needs beyond the drawn via along one axis.
    variable spec {
        poly.w       poly.1a     {query width poly}
        poly.s       poly.2      {query spacing poly poly}
        poly.diff    poly.4      {query spacing poly ndiff}
        poly.endcap  poly.8      {probe}
        diff.w       diff/tap.1  {query width ndiff}
        diff.s       diff/tap.3  {query spacing ndiff ndiff}
        diff.ext     poly.7      {probe}
        gate.wsc     diff/tap.2  {probe}
        nwell.w      nwell.1     {query width nwell}
        nwell.pdiff  diff/tap.8  {query surround pdiff nwell}
        nwell.ndiff  diff/tap.9  {query spacing ndiff nwell}
        nwell.s      nwell.2a    {query spacing nwell nwell}
        nwell.nsd    diff/tap.10 {query surround nsd nwell}
        psd.nwell    diff/tap.11 {query spacing psd nwell}
        poly.tap     poly.5      {probe}
        tap.licon    licon.7     {probe}
        tap.len      nsd.10b     {probe}
        implant.w    diff/tap.5  {probe}
        licon.w      licon.1     {probe}
        licon.s      licon.2     {query spacing ndc ndc}
        licon.gate   licon.11    {probe}
        licon.diff   licon.5a    {query surround ndc ndiff}
        licon.diffd  licon.5c    {probe}
        licon.poly   licon.8     {query surround pc poly}
        licon.polyd  licon.8a    {probe}
        pc.ndiff     licon.14    {query spacing ndiff pc}
        pc.pdiff     licon.9     {query spacing pdiff pc}
        psdm.pdiff   psdm.5a     {cif PSDM pdiff}
        li.w         li.1        {query width li}
        li.s         li.3        {query spacing li li}
        li.licon     li.5        {query direc ndc li}
        li.len       li.6        {probe}
        mcon.w       mcon.1      {query width mcon}
        mcon.s       mcon.2      {probe}
        m1.mcon      met1.4      {query surround mcon m1}
        m1.mcond     met1.5      {probe}
        m1.w         met1.1      {query width m1}
        m1.s         met1.2      {query spacing m1 m1}
        m1.len       met1.6      {probe}
        via1.w       via.1a      {query width via1}
        via1.s       via.2       {probe}
        m1.via1d     via.5a      {query direc via1 metal1}
        m2.via1d     met2.5      {query direc via1 metal2}
        m2.w         met2.1      {query width metal2}
        m2.s         met2.2      {query spacing metal2 metal2}
        m2.len       met2.6      {probe}
        via2.w       via2.1a     {query width via2}
        via2.s       via2.2      {probe}
        m2.via2d     via2.4a     {query direc via2 metal2}
        m3.via2      met3.4      {query surround via2 metal3}
        m3.w         met3.1      {query width metal3}
        m3.s         met3.2      {query spacing metal3 metal3}
        m3.len       met3.6      {probe}
        via3.w       via3.1      {query width via3}
        via3.s       via3.2      {probe}
        m3.via3d     via3.5      {query direc via3 metal3}
        m4.via3      met4.3      {query surround via3 metal4}
        m4.w         met4.1      {query width metal4}
        m4.s         met4.2      {query spacing metal4 metal4}
        m4.len       met4.4a     {probe}
    }
}

#----------------------------------------------------------------------
# occam::rules::keys -- every rule key, in spec order
#----------------------------------------------------------------------
proc occam::rules::keys {} {
    variable spec
    set k {}
    foreach {key name how} $spec { lappend k $key }
    return $k
}

#----------------------------------------------------------------------
# occam::rules::name -- the tech file's name for a rule (li.1, poly.2 ...)
#----------------------------------------------------------------------
proc occam::rules::name {key} {
    return [lindex [entry $key] 0]
}

proc occam::rules::entry {key} {
    variable spec
    foreach {k name how} $spec {
        if {$k eq $key} { return [list $name $how] }
    }
    error "occam: unknown rule key '$key' (known: [keys])"
}

#----------------------------------------------------------------------
# occam::rules::get -- a rule in internal units (override, cache, Magic)
#----------------------------------------------------------------------
proc occam::rules::get {key} {
    variable value
    variable overrides
    readenv
    if {[info exists overrides($key)]} { return $overrides($key) }
    if {![info exists value($key)]} {
        set value($key) [ask $key]
    }
    return $value($key)
}

#----------------------------------------------------------------------
# occam::rules::source -- "query" or "probe": how a key is asked
#----------------------------------------------------------------------
proc occam::rules::source {key} {
    return [lindex [entry $key] 1 0]
}

#----------------------------------------------------------------------
# occam::rules::override -- set (or with "" clear) a rule for this run
#----------------------------------------------------------------------
proc occam::rules::override {key {um ""}} {
    variable overrides
    entry $key
    if {$um eq ""} {
        unset -nocomplain overrides($key)
    } else {
        set overrides($key) [u $um]
    }
}

proc occam::rules::readenv {} {
    variable envread
    if {$envread} return
    set envread 1
    if {![info exists ::env(OCCAM_RULE_OVERRIDE)]} return
    foreach item $::env(OCCAM_RULE_OVERRIDE) {
        lassign [split $item =] key um
        override $key $um
    }
}

#----------------------------------------------------------------------
# occam::rules::ask -- ask Magic for one rule, fail loudly on no answer
#----------------------------------------------------------------------
proc occam::rules::ask {key} {
    lassign [entry $key] name how
    switch -- [lindex $how 0] {
        query { set v [tech drc {*}[lrange $how 1 end]] }
        cif   { set v [cifgrow {*}[lrange $how 1 end]] }
        default { set v [probe $key] }
    }
    if {![string is integer -strict $v] || $v <= 0} {
        error "occam: rule $name ($key): Magic gave no value ($how -> '$v')"
    }
    return $v
}

#----------------------------------------------------------------------
# occam::rules::cifgrow -- how far mask layer `layer` reaches beyond a
# square of `type` (the same on all four sides, or an error)
#----------------------------------------------------------------------
proc occam::rules::cifgrow {layer type} {
    set prev [cellname list window]
    load occam_rule_probe -silent
    box values -5000 -5000 5000 5000
    erase *
    r $type 0 0 200 200
    box values -5000 -5000 5000 5000
    cif see $layer
    set n [feedback count]
    if {$n != 1} { error "occam: cif layer $layer over $type gave $n shapes" }
    feedback find 1
    lassign [box values] x1 y1 x2 y2
    feedback clear
    if {$prev ne "" && $prev ne "occam_rule_probe"} { load $prev -silent }
    set g [- $x1]
    if {$y1 != -$g || $x2 != 200 + $g || $y2 != 200 + $g} {
        error "occam: cif layer $layer over $type is not a uniform grow: $x1 $y1 $x2 $y2"
    }
    return $g
}

#----------------------------------------------------------------------
# occam::rules::errors -- DRC errors of rule $key when its pattern is
# painted at distance d in the scratch cell
#----------------------------------------------------------------------
proc occam::rules::errors {key d} {
    set name [name $key]
    set prev [cellname list window]
    load occam_rule_probe -silent
    box values -5000 -5000 5000 5000
    erase *
    pattern $key $d
    box values -5000 -5000 5000 5000
    drc check
    drc catchup
    set n 0
    foreach {why rects} [drc listall why] {
        if {[string first "($name)" $why] >= 0 || [string first "($name " $why] >= 0} {
            incr n [llength $rects]
        }
    }
    if {$prev ne "" && $prev ne "occam_rule_probe"} { load $prev -silent }
    return $n
}

#----------------------------------------------------------------------
# occam::rules::probe -- the rule value: bisection between the first
# distance that fails and 1000 units, which must pass. (Some rules do not
# fire on a pattern far below the rule, where another rule takes over,
# so the search starts at the first failing distance, not at 1.)
#----------------------------------------------------------------------
proc occam::rules::probe {key} {
    set hi 1000
    if {[errors $key $hi] > 0} {
        error "occam: rule [name $key] ($key): probe pattern still fails at $hi units"
    }
    set lo 1
    while {[errors $key $lo] == 0} {
        incr lo
        if {$lo >= 100} {
            error "occam: rule [name $key] ($key): probe pattern never fails below 100 units"
        }
    }
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) / 2}]
        if {[errors $key $mid] > 0} { set lo [expr {$mid + 1}] } else { set hi $mid }
    }
    return $lo
}

#----------------------------------------------------------------------
# occam::rules::pattern -- paint the probe pattern of a rule at distance d.
# Patterns are what the rule is about and nothing more; other rules may fail
# in them, only the named rule is counted.
#----------------------------------------------------------------------
proc occam::rules::pattern {key d} {
    switch -- $key {
        poly.w      { r poly 0 0 $d 400 }
        poly.s      { r poly 0 0 100 400 ; r poly [+ 100 $d] 0 [+ 200 $d] 400 }
        poly.diff   { r poly 0 0 100 400 ; r ndiff [+ 100 $d] 0 [+ 300 $d] 400 }
        diff.w      { r ndiff 0 0 $d 400 }
        diff.s      { r ndiff 0 0 200 400 ; r ndiff [+ 200 $d] 0 [+ 400 $d] 400 }
        nwell.w     { r nwell 0 0 $d 1000 }
        nwell.pdiff { r nwell [- 300 $d] [- 300 $d] [+ 500 $d] [+ 500 $d] ; r pdiff 300 300 500 500 }
        nwell.ndiff { r nwell 0 0 400 400 ; r ndiff [+ 400 $d] 0 [+ 600 $d] 400 }
        poly.endcap { gate 0 0 30 84 100 100 $d }
        nwell.s     { r nwell 0 0 400 400 ; r nwell [+ 400 $d] 0 [+ 800 $d] 400 }
        nwell.nsd   { r nwell [- 300 $d] [- 300 $d] [+ 500 $d] [+ 500 $d] ; r nsd 300 300 500 500 }
        psd.nwell   { r nwell 0 0 400 400 ; r psd [+ 400 $d] 0 [+ 600 $d] 400 }
        poly.tap    { r poly 0 0 100 400 ; r psd [+ 100 $d] 0 [+ 300 $d] 400 }
        tap.licon   { set w [get licon.w]
                      r psd 100 [- 100 $d] [+ 100 $w] [+ 100 $w $d]
                      r psc 100 100 [+ 100 $w] [+ 100 $w]
                      r li 100 80 [+ 100 $w] [+ 120 $w] }
        tap.len     { r nwell -200 -200 [+ 200 [get licon.w]] [+ $d 200]
                      r nsd 0 0 [get licon.w] $d }
        implant.w   { r ndiff 0 0 300 300 ; r psd 300 0 [+ 300 $d] 300
                      r ndiff [+ 300 $d] 0 [+ 600 $d] 300 }
        diff.ext    { gate 0 0 30 84 100 $d 40 }
        gate.wsc    { gate 0 0 30 $d 100 100 40 }
        licon.w     { r ndiff 0 0 300 300 ; r ndc 100 100 [+ 100 $d] [+ 100 $d]
                      r li 80 80 [+ 120 $d] [+ 120 $d] }
        licon.s     { set w [get licon.w]
                      r ndiff 0 0 [+ 200 $w $w $d] 200
                      r ndc 100 80 [+ 100 $w] [+ 80 $w]
                      r ndc [+ 100 $w $d] 80 [+ 100 $w $w $d] [+ 80 $w]
                      r li 100 60 [+ 100 $w $w $d] [+ 100 $w] }
        licon.gate  { gate 0 0 30 84 100 100 40
                      set w [get licon.w]
                      r ndc [+ 30 $d] 25 [+ 30 $d $w] [+ 25 $w]
                      r li [+ 30 $d] 9 [+ 30 $d $w] [+ 41 $w] }
        licon.diff  { set w [get licon.w]
                      r ndiff [- 100 $d] 70 [+ 100 $w $d] [+ 130 $w]
                      r ndc 100 100 [+ 100 $w] [+ 100 $w]
                      r li 100 80 [+ 100 $w] [+ 120 $w] }
        licon.diffd { set w [get licon.w] ; set s [get licon.diff]
                      r ndiff [- 100 $s] [- 100 $d] [+ 100 $w $s] [+ 100 $w $d]
                      r ndc 100 100 [+ 100 $w] [+ 100 $w]
                      r li 100 80 [+ 100 $w] [+ 120 $w] }
        licon.poly  { set w [get licon.w]
                      r poly [- 100 $d] 70 [+ 100 $w $d] [+ 130 $w]
                      r pc 100 100 [+ 100 $w] [+ 100 $w]
                      r li 100 80 [+ 100 $w] [+ 120 $w] }
        licon.polyd { set w [get licon.w] ; set s [get licon.poly]
                      r poly [- 100 $s] [- 100 $d] [+ 100 $w $s] [+ 100 $w $d]
                      r pc 100 100 [+ 100 $w] [+ 100 $w]
                      r li 100 80 [+ 100 $w] [+ 120 $w] }
        pc.ndiff -
        pc.pdiff    { set w [get licon.w]
                      set t [expr {$key eq "pc.ndiff" ? "ndiff" : "pdiff"}]
                      r poly 70 60 [+ 130 $w] [+ 140 $w]
                      r pc 100 100 [+ 100 $w] [+ 100 $w]
                      r li 100 80 [+ 100 $w] [+ 120 $w]
                      r $t [+ 100 $w $d] 0 [+ 300 $w $d] 300 }
        li.w        { r li 0 0 $d 1000 }
        li.s        { r li 0 0 100 400 ; r li [+ 100 $d] 0 [+ 200 $d] 400 }
        li.licon    { set w [get licon.w]
                      r ndiff 60 60 [+ 140 $w] [+ 140 $w]
                      r ndc 100 100 [+ 100 $w] [+ 100 $w]
                      r li 100 [- 100 $d] [+ 100 $w] [+ 100 $w $d] }
        li.len      { r li 0 0 [get li.w] $d }
        mcon.w      { r li 0 0 200 200 ; r m1 0 0 200 200 ; r mcon 80 80 [+ 80 $d] [+ 80 $d] }
        mcon.s      { set w [get mcon.w]
                      r li 0 0 [+ 200 $w $w $d] 200 ; r m1 0 0 [+ 200 $w $w $d] 200
                      r mcon 100 80 [+ 100 $w] [+ 80 $w]
                      r mcon [+ 100 $w $d] 80 [+ 100 $w $w $d] [+ 80 $w] }
        m1.mcon     { set w [get mcon.w]
                      r li 50 50 [+ 150 $w] [+ 150 $w]
                      r m1 [- 100 $d] [- 100 $d] [+ 100 $w $d] [+ 100 $w $d]
                      r mcon 100 100 [+ 100 $w] [+ 100 $w] }
        m1.mcond    { set w [get mcon.w] ; set s [get m1.mcon]
                      r li 50 50 [+ 150 $w] [+ 150 $w]
                      r m1 [- 100 $s] [- 100 $d] [+ 100 $w $s] [+ 100 $w $d]
                      r mcon 100 100 [+ 100 $w] [+ 100 $w] }
        m1.w        { r m1 0 0 $d 1000 }
        m1.s        { r m1 0 0 100 400 ; r m1 [+ 100 $d] 0 [+ 200 $d] 400 }
        m1.len      { r m1 0 0 [get m1.w] $d }
        via1.w - via2.w - via3.w {
                      lassign [vialayers $key] v lo hi
                      r $lo 0 0 400 400 ; r $hi 0 0 400 400 ; r $v 100 100 [+ 100 $d] [+ 100 $d] }
        via1.s - via2.s - via3.s {
                      lassign [vialayers $key] v lo hi
                      set w [get [string map {.s .w} $key]]
                      r $lo 0 0 [+ 200 $w $w $d] [+ 200 $w] ; r $hi 0 0 [+ 200 $w $w $d] [+ 200 $w]
                      r $v 100 100 [+ 100 $w] [+ 100 $w]
                      r $v [+ 100 $w $d] 100 [+ 100 $w $w $d] [+ 100 $w] }
        m1.via1d - m2.via1d - m2.via2d - m3.via3d {
                      lassign [vialayers $key] v lo hi
                      set w [get $v.w]
                      set m [dict get {m1.via1d metal1 m2.via1d metal2 m2.via2d metal2 m3.via3d metal3} $key]
                      set o [expr {$m eq $lo ? $hi : $lo}]
                      r $o 0 0 [+ 200 $w] [+ 200 $w]
                      r $m 100 [- 100 $d] [+ 100 $w] [+ 100 $w $d]
                      r $v 100 100 [+ 100 $w] [+ 100 $w] }
        m3.via2 - m4.via3 {
                      lassign [vialayers $key] v lo hi
                      set w [get $v.w]
                      r $lo 0 0 [+ 200 $w] [+ 200 $w]
                      r $hi [- 100 $d] [- 100 $d] [+ 100 $w $d] [+ 100 $w $d]
                      r $v 100 100 [+ 100 $w] [+ 100 $w] }
        m2.w - m3.w - m4.w {
                      r [metal $key] 0 0 $d 1000 }
        m2.s - m3.s - m4.s {
                      set m [metal $key]
                      r $m 0 0 200 1000 ; r $m [+ 200 $d] 0 [+ 400 $d] 1000 }
        m2.len - m3.len - m4.len {
                      set m [metal $key]
                      r $m 0 0 [get [string map {.len .w} $key]] $d }
        default     { error "occam: no probe pattern for rule key '$key'" }
    }
}

# vialayers -- {via lower-metal upper-metal} of a via rule key
proc occam::rules::vialayers {key} {
    switch -glob -- $key {
        via1.* - m1.via1d - m2.via1d { return {via1 metal1 metal2} }
        via2.* - m2.via2d - m3.via2  { return {via2 metal2 metal3} }
        via3.* - m3.via3d - m4.via3  { return {via3 metal3 metal4} }
    }
    error "occam: rule key '$key' names no via"
}

# metal -- the Magic type of a metal rule key (m2.*, m3.*, m4.*)
proc occam::rules::metal {key} {
    return metal[string index $key 1]
}

# r -- paint one rectangle (internal units)
proc occam::rules::r {type x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $type
}

# gate -- a standard-cell nfet: gate x0..x0+l, y0..y0+w, with left and right
# diffusion of the given widths and poly end caps of length cap
proc occam::rules::gate {x0 y0 l w left right cap} {
    r scnfet $x0 $y0 [+ $x0 $l] [+ $y0 $w]
    r ndiff [- $x0 $left] $y0 $x0 [+ $y0 $w]
    r ndiff [+ $x0 $l] $y0 [+ $x0 $l $right] [+ $y0 $w]
    r poly $x0 [- $y0 $cap] [+ $x0 $l] $y0
    r poly $x0 [+ $y0 $w] [+ $x0 $l] [+ $y0 $w $cap]
}

#----------------------------------------------------------------------
# occam::rules::table -- every rule: key, name, um, source (for reports)
#----------------------------------------------------------------------
proc occam::rules::table {} {
    set t {}
    foreach key [keys] {
        lappend t [list $key [name $key] [um [get $key]] [source $key]]
    }
    return $t
}
