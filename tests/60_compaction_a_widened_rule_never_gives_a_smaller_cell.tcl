# 60_compaction_a_widened_rule_never_gives_a_smaller_cell.tcl -- level 6
# (compaction): for each cell and each rule the compactor reads, the cell is
# compacted at its least height with the rule as Magic has it and again
# with the rule widened by one grid step (occam::rules::override); the
# second slice is never smaller (width and height, so area too). A run that
# stops because the widened rule cannot be met is no smaller cell either;
# it is listed. The check is shown to bite: with a rule narrowed by a few
# steps instead (what a compactor applying an override with the wrong sign
# would do), the cell should come out smaller and the same comparison call
# it so (noted per cell: a cell drawn with slack everywhere may not shrink).
# env: CELLS (row cells), BUILD (their built folders), OUT (result folder):
# writes OUT/<cell>.widen per cell.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
occam::session
namespace path {::tcl::mathop ::tcl::mathfunc}

set keys {li.s li.w m1.s m1.w poly.s poly.w diff.s diff.w licon.s mcon.s poly.diff
          licon.gate pc.ndiff nwell.ndiff nwell.pdiff implant.w}
set work [file join $env(OUT) compaction_test_[pid]]
file delete -force $work

# size -- {w h} (internal units) of the least-height slice, or the error
proc size {cell tag} {
    global env work
    set mag [file join $env(BUILD) $cell $cell.mag]
    if {[catch {occam::compact::run $cell $mag x_$tag [file join $work $tag] 0} fig]} {
        return [list error $fig]
    }
    return [list ok [occam::u [dict get $fig slice_w]] [occam::u [dict get $fig slice_h]]]
}

set cells $env(CELLS)
set total [* [llength $cells] [llength $keys]]
set n 0
foreach cell $cells {
    set fails {}
    set notes {}
    set bit 0
    lassign [size $cell base] st w0 h0
    if {$st ne "ok"} {
        set fails [list "$cell: does not compact: $w0"]
    } else {
        foreach key $keys {
            incr n
            set v [occam::rules::get $key]
            occam::rules::override $key [occam::um [+ $v 1]]
            lassign [size $cell wide] st w h
            occam::rules::override $key
            set what "[occam::rules::name $key] ($key) [occam::um $v] -> [occam::um [+ $v 1]] um"
            if {$st ne "ok"} {
                lappend notes "$what: stops ([string range $w 0 120])"
                set verdict "stops"
            } elseif {$w < $w0 || $h < $h0} {
                lappend fails "$what: [occam::um $w] x [occam::um $h] um, smaller than [occam::um $w0] x [occam::um $h0]"
                set verdict "SMALLER"
            } else {
                set verdict "[occam::um $w] x [occam::um $h] (was [occam::um $w0] x [occam::um $h0])"
            }
            puts "widen case $n of $total: $cell, $what: $verdict"
        }
        # the control: a narrowed rule, seen to give a smaller cell
        foreach key {li.s m1.s poly.s diff.s} {
            set v [occam::rules::get $key]
            occam::rules::override $key [occam::um [- $v 4]]
            lassign [size $cell narrow] st w h
            occam::rules::override $key
            if {$st eq "ok" && ($w < $w0 || $h < $h0)} { set bit $key ; break }
        }
    }
    set f [open [file join $env(OUT) $cell.widen] w]
    if {[llength $fails]} {
        puts $f "FAIL [llength $fails] of [llength $keys] rules"
        foreach x $fails { puts $f "  $x" }
    } else {
        puts $f "PASS [llength $keys] rules widened, none gave a smaller cell"
    }
    if {$bit ne "0"} {
        puts $f "  control: $bit narrowed by 4 steps gives a smaller cell, and the comparison says so"
    } else {
        puts $f "  control: no narrowed rule gave a smaller cell"
    }
    foreach x $notes { puts $f "  note: $x" }
    close $f
}
file delete -force $work
quit -noprompt
