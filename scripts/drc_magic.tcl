# drc_magic.tcl -- Magic full DRC of built cells, each placed between two kit
# tap cells. env: CELLS (names), BUILD (folder holding <cell>/<cell>.mag),
# OUT (result folder). Writes OUT/<cell>.drc_magic: "PASS n" or "FAIL n" and
# the reasons; the wrapper's GDS goes to BUILD/<cell>/<cell>__tap.gds for the
# KLayout deck. TAPS=0 (slice cells, which carry their own taps): each cell
# is checked alone and its GDS goes to BUILD/<cell>/<cell>.gds.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
occam::session
set cells $env(CELLS)
set taps [expr {[info exists env(TAPS)] ? $env(TAPS) : 1}]
set i 0
foreach cell $cells {
    incr i
    set dir [file join $env(BUILD) $cell]
    set res [file join $env(OUT) $cell.drc_magic]
    if {[catch {
        addpath $dir
        if {$taps} {
            set top [occam::tapped $cell]
        } else {
            load $cell -silent
            set top $cell
        }
        lassign [occam::drccount] n why
        set here [pwd]
        cd $dir
        gds write $top.gds
        cd $here
    } msg]} {
        set n -1
        set why [list "error: $msg" {}]
    }
    set f [open $res w]
    puts $f "[expr {$n == 0 ? "PASS" : $n > 0 ? "FAIL" : "ERROR"}] $n"
    foreach {w rects} $why { puts $f "  [llength $rects]x $w  at [lrange $rects 0 3]" }
    close $f
    puts "drc_magic [incr i 0]/[llength $cells] $cell: $n errors"
}
quit -noprompt
