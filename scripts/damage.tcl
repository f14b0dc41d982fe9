# damage.tcl -- make damaged copies of built cells for the damage tests
# (each check must catch its damage). env: CASES (lines "name cell damage"),
# BUILD (built cells), OUT (folder for the copies). A copy is
# <cell>__dmg_<name>, made from the built cell, never from committed GDS:
#   spacing          a li1 block one grid step closer than li.3 to the
#                    first input pin's shape
#   erase:<feature>  the cell's named feature erased (a contact becomes
#                    plain diffusion; a wire is cut)
#   swap:<A>:<B>     pins A and B exchange their shapes (ports keep order)
#   cover:<PIN>      a met1 plate of no net over pin PIN's li1 shape, met1.2
#                    beyond it on every side (a router can no longer reach it)
#   edge             a met1 wire of no net on the cell's left side (met1.2
#                    from a neighbour's met1 is no longer kept)
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
occam::session
namespace path {::tcl::mathop ::tcl::mathfunc}

#----------------------------------------------------------------------
# copymag -- the built .mag of cell as <copy>.mag in OUT/<copy>/, with
# the shapes of labels a and b exchanged if asked
#----------------------------------------------------------------------
proc copymag {cell copy {a ""} {b ""}} {
    set f [open [file join $::env(BUILD) $cell $cell.mag]]
    set text [read $f]
    close $f
    if {$a ne ""} {
        set lines [split $text \n]
        set ia -1 ; set ib -1
        set i 0
        foreach l $lines {
            if {[regexp {^flabel \S+ (?:s )?(-?\d+ -?\d+ -?\d+ -?\d+) .* (\S+)$} $l -> box name]} {
                if {$name eq $a} { set ia $i ; set boxa $box }
                if {$name eq $b} { set ib $i ; set boxb $box }
            }
            incr i
        }
        if {$ia < 0 || $ib < 0} { error "cell $cell has no pins $a and $b to swap" }
        lset lines $ia [string map [list $boxa $boxb] [lindex $lines $ia]]
        lset lines $ib [string map [list $boxb $boxa] [lindex $lines $ib]]
        set text [join $lines \n]
    }
    set dir [file join $::env(OUT) $copy]
    file mkdir $dir
    set f [open [file join $dir $copy.mag] w]
    puts -nonewline $f $text
    close $f
    return $dir
}

set n 0
foreach line [split $env(CASES) \n] {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} continue
    lassign $line name cell damage
    set copy ${cell}__dmg_$name
    incr n
    lassign [split $damage :] kind a b
    set dir [copymag $cell $copy {*}[expr {$kind eq "swap" ? [list $a $b] : {}}]]
    addpath $dir
    load $copy -silent
    switch -- $kind {
        spacing {
            # (a slice's pins are its row cell's)
            set base [string map {occam_slice__ occam_row__} $cell]
            set cdl [occam::cdl [file join $root cells $base $base.cdl] $base]
            set pin ""
            foreach p [dict get $cdl pins] {
                if {[dict get $cdl dirs $p] eq "I" && $p ni {VPWR VGND VPB VNB}} { set pin $p ; break }
            }
            set f [open [file join $dir $copy.mag]]
            regexp "\nflabel locali (?:s )?(-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \[^\n\]* $pin\n" [read $f] -> x1 y1 x2 y2
            close $f
            # a li1 block li.w x li.len, li.3 less one grid step from the
            # pin's shape, on the first side where nothing else is near
            set s [occam::R li.s] ; set w [occam::R li.w] ; set l [occam::R li.len]
            set placed 0
            foreach side {right left up down} {
                switch $side {
                    right { set b [list [+ $x2 $s -1] $y1 [+ $x2 $s -1 $w] [+ $y1 $l]] }
                    left  { set b [list [- $x1 $s -1 $w] $y1 [- $x1 $s -1] [+ $y1 $l]] }
                    up    { set b [list $x1 [+ $y2 $s -1] [+ $x1 $l] [+ $y2 $s -1 $w]] }
                    down  { set b [list $x1 [- $y1 $s -1 $w] [+ $x1 $l] [- $y1 $s -1]] }
                }
                lassign $b bx1 by1 bx2 by2
                # clear of all li1 by li.s, except towards the pin
                set g [dict get {right {1 0 0 0} left {0 0 1 0} up {0 1 0 0} down {0 0 0 1}} $side]
                lassign $g gl gb gr gt
                box values [- $bx1 [expr {$gl ? $s - 2 : $s}]] [- $by1 [expr {$gb ? $s - 2 : $s}]] \
                           [+ $bx2 [expr {$gr ? $s - 2 : $s}]] [+ $by2 [expr {$gt ? $s - 2 : $s}]]
                select area li
                if {[llength [lindex [what -list] 0]] == 0} {
                    occam::rect li {*}$b
                    set placed 1
                    break
                }
            }
            select clear
            if {!$placed} { error "no free side beside pin $pin of $cell for the spacing damage" }
        }
        erase {
            lassign [property occam_feature_$a] layer x1 y1 x2 y2
            if {$layer eq ""} { error "cell $cell has no feature $a" }
            box values $x1 $y1 $x2 $y2
            erase $layer
            if {$layer in {ndc pdc}} { paint [dict get {ndc ndiff pdc pdiff} $layer] }
        }
        swap {}
        cover {
            set f [open [file join $dir $copy.mag]]
            set text [read $f]
            close $f
            if {![regexp "\nflabel locali (?:s )?(-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \[^\n\]* $a\n" $text -> x1 y1 x2 y2]} {
                error "cell $cell has no li1 pin $a to cover"
            }
            set s [occam::R m1.s]
            # (.mag coordinates are in half units under magscale 1 2)
            set k [expr {[regexp {\nmagscale 1 2\n} $text] ? 1 : 2}]
            occam::rect m1 [- [* $k $x1] $s] [- [* $k $y1] $s] [+ [* $k $x2] $s] [+ [* $k $y2] $s]
        }
        edge {
            # a met1 wire of the least width touching the cell's left side
            # half-way up (a neighbour's met1 across the side would meet it)
            set bb [property FIXED_BBOX]
            if {$bb eq ""} { error "cell $cell has no FIXED_BBOX for the edge damage" }
            lassign $bb bx1 by1 bx2 by2
            set w [occam::R m1.w]
            set ym [/ [+ $by1 $by2] 2]
            occam::rect m1 $bx1 [- $ym $w] [+ $bx1 $w] [+ $ym $w]
        }
        default { error "unknown damage '$damage'" }
    }
    select top cell
    set here [pwd]
    cd $dir
    save $copy
    cd $here
    puts "damage $n: $copy ($damage)"
}
quit -noprompt
