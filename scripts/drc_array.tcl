# drc_array.tcl -- Magic full DRC of the abutment array of the row cells
# (every cell beside itself and each other, rows mirrored, kit taps at the
# row ends). env: CELLS, BUILD (cells' folders), OUT (result folder),
# optional TOP (default occam_row_array) and TAPS (default 1; 0 for the
# slice cells, which carry their own taps and abut without kit cells).
# Writes OUT/<TOP>.drc_magic and BUILD/<TOP>/<TOP>.gds.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
occam::session
set cells $env(CELLS)
foreach cell $cells { addpath [file join $env(BUILD) $cell] }
set top [expr {[info exists env(TOP)] ? $env(TOP) : "occam_row_array"}]
set taps [expr {[info exists env(TAPS)] ? $env(TAPS) : 1}]
set dir [file join $env(BUILD) $top]
file mkdir $dir
set res [file join $env(OUT) $top.drc_magic]
if {[catch {
    lassign [occam::abutarray $top $cells [occam::u 22.0] $taps] top nrows nr
    puts "array: [llength $cells] cells, [llength [occam::abutseq $cells]] in sequence, $nr rows"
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
puts "drc_magic $top: $n errors"
quit -noprompt
