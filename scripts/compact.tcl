# compact.tcl -- compact built row cells into slice cells. env: CELLS (row
# cell names), BUILD (built row cells), OUT (slice cells' folder), PITCH
# (optional, um; default the project's slice pitch; 0 = least height).
# Each slice cell occam_slice__<x> (from occam_row__<x>) is written to
# OUT/<slice>/<slice>.mag and .gds, checked with Magic's full DRC on its own
# (it carries its tap), and its figures go to OUT/<slice>/compact.txt.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
occam::session
set pitch ""
if {[info exists env(PITCH)] && $env(PITCH) ne ""} { set pitch [occam::u $env(PITCH)] }
set cells $env(CELLS)
set i 0
set status 0
foreach cell $cells {
    incr i
    set slice [string map {occam_row__ occam_slice__} $cell]
    set dir [file join $env(OUT) $slice]
    if {[catch {
        set fig [occam::compact::run $cell [file join $env(BUILD) $cell $cell.mag] $slice $dir $pitch]
        set here [pwd]
        cd $dir
        load $slice -silent
        select top cell
        save $slice
        gds write $slice.gds
        lassign [occam::drccount] n why
        cd $here
        dict set fig drc $n
        set f [open [file join $dir compact.txt] w]
        dict for {k v} $fig { puts $f "$k $v" }
        foreach {w rects} $why { puts $f "drc [llength $rects]x $w at [lrange $rects 0 2]" }
        close $f
    } msg]} {
        puts "compact $i/[llength $cells] $cell: FAILED: $msg"
        if {[info exists env(OCCAM_DEBUG)]} { puts $::errorInfo }
        set status 1
        continue
    }
    puts "compact $i/[llength $cells] $cell -> $slice: [dict get $fig row_w] x [dict get $fig row_h] -> [dict get $fig slice_w] x [dict get $fig slice_h] um (least height [dict get $fig hmin]), [dict get $fig ms] ms, DRC $n"
}
quit -noprompt
