# extract.tcl -- Magic extraction of built cells. env: CELLS, BUILD.
# For each cell, in BUILD/<cell>/: <cell>.spice (LVS netlist) and
# <cell>_rc.spice (with parasitic R and C, for simulation).
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
occam::session
set cells $env(CELLS)
set i 0
foreach cell $cells {
    incr i
    set dir [file join $env(BUILD) $cell]
    cd $dir
    load $cell -silent
    occam::extract_lvs $cell
    occam::extract_rc $cell
    puts "extract $i/[llength $cells] $cell: ok"
}
quit -noprompt
