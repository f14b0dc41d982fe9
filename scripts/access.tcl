# access.tcl -- Magic batch script: can a router reach every signal pin of
# each built cell from above (occam::access)? env: CELLS, BUILD (folder
# holding <cell>/<cell>.mag), OUT (result folder). Writes
# OUT/<cell>.access: "PASS ..." or "FAIL ..." naming the pins without an
# access point.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
occam::session
set cells $env(CELLS)
set i 0
foreach cell $cells {
    incr i
    if {[catch {
        occam::reach::check [file join $env(BUILD) $cell $cell.mag] $cell
    } res]} {
        set res [list ERROR "$cell: $res"]
    }
    lassign $res st text
    set f [open [file join $env(OUT) $cell.access] w]
    puts $f "$st $text"
    close $f
    puts "access $i/[llength $cells] $cell: $st"
}
quit -noprompt
