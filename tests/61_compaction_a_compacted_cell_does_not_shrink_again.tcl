# 61_compaction_a_compacted_cell_does_not_shrink_again.tcl -- level 6
# (compaction): each slice cell compacted again (form slice: it has its tap
# column and rails) at its least height comes out no more than one grid step
# narrower or lower than it is, and clean in Magic's full DRC.
# env: CELLS (slice cells), BUILD (their folders), OUT (result folder):
# writes OUT/<slice>.recompact per cell.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
occam::session
namespace path {::tcl::mathop ::tcl::mathfunc}

set work [file join $env(OUT) recompact_test_[pid]]
set i 0
foreach cell $env(CELLS) {
    incr i
    set res [file join $env(OUT) $cell.recompact]
    set mag [file join $env(BUILD) $cell $cell.mag]
    if {[catch {
        set fig [occam::compact::run $cell $mag again $work 0 slice]
        set here [pwd]
        cd $work
        load again -silent
        lassign [occam::drccount] drc why
        cd $here
        set w0 [occam::u [dict get $fig row_w]] ; set h0 [occam::u [dict get $fig row_h]]
        set w [occam::u [dict get $fig slice_w]] ; set h [occam::u [dict get $fig slice_h]]
        set msg "[occam::um $w0] x [occam::um $h0] -> [occam::um $w] x [occam::um $h] um, DRC $drc"
        if {$w < $w0 - 1 || $h < $h0 - 1} {
            set line "FAIL shrinks again by more than a grid step: $msg"
        } elseif {$drc != 0} {
            set line "FAIL DRC after recompaction: $msg ([lindex $why 0])"
        } else {
            set line "PASS $msg"
        }
    } err]} {
        set line "FAIL does not compact again: $err"
    }
    set f [open $res w]
    puts $f $line
    close $f
    puts "recompact $i of [llength $env(CELLS)] $cell: $line"
}
file delete -force $work
quit -noprompt
