# build_cell.tcl -- Magic batch script: build the cells named in $env(CELLS)
# from cells/<name>/ (or $env(CELLDIR)/<name>/) into $env(OUT). Usage (see
# Makefile):
#   CELLS="a b" OUT=build/cells magic -dnull -noconsole -rcfile <kit rc> scripts/build_cell.tcl
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
set celldir [expr {[info exists env(CELLDIR)] ? $env(CELLDIR) : [file join $root cells]}]
set status 0
set cells $env(CELLS)
set i 0
foreach cell $cells {
    incr i
    set dir [file join $celldir $cell]
    if {[catch {
        occam::build $cell [file join $dir $cell.tcl] [file join $dir $cell.cdl] [file join $env(OUT) $cell]
    } msg]} {
        puts stderr "BUILD FAIL $cell: $msg"
        set status 1
    } else {
        puts "build [incr i 0]/[llength $cells] $cell: ok"
    }
}
if {$status} { exit 1 }
quit -noprompt
