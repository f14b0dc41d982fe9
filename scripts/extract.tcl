# extract.tcl -- Magic extraction of built cells. env: CELLS, BUILD, RC
# (optional, default 1; 0 = the LVS netlist only).
# For each cell, in BUILD/<cell>/: <cell>.spice (LVS netlist) and
# <cell>_rc.spice (with parasitic R and C, for simulation). A cell that
# fails is reported and the others go on.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
occam::session
set build [file normalize $env(BUILD)]
set here [pwd]
set cells $env(CELLS)
set i 0
foreach cell $cells {
    incr i
    if {[catch {
        cd [file join $build $cell]
        load $cell -silent
        occam::extract_lvs $cell
        if {![info exists env(RC)] || $env(RC)} { occam::extract_rc $cell }
    } msg]} {
        puts "extract $i/[llength $cells] $cell: FAILED: $msg"
    } else {
        puts "extract $i/[llength $cells] $cell: ok"
    }
    cd $here
}
quit -noprompt
