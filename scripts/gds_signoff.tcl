# gds_signoff.tcl -- Magic batch script: sign-off of a routed block's
# merged GDS. env: GDS (the merged GDS), TOP (its top cell), OUT (folder
# for the netlists), RESULT (the DRC result file).
#   1. Magic full DRC (drc(full)) on the top cell flattened: RESULT gets
#      "PASS 0" or "FAIL n" with the reasons;
#   2. extraction for LVS (no parasitics): OUT/<TOP>.spice;
#   3. extraction with capacitance, flat (no resistance; lumped per net), for the
#      simulation of the routed netlist: OUT/<TOP>_c.spice.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
occam::session
set top $env(TOP)
set out [file normalize $env(OUT)]
file mkdir $out
set res [file normalize $env(RESULT)]
set t0 [exec date +%s]
if {[catch {
    gds noduplicates true
    gds readonly true
    gds read [file normalize $env(GDS)]
    load $top -silent
    puts "gds_signoff $top: read in [expr {[exec date +%s] - $t0}] s"
    lassign [occam::drccount] n why
    set f [open $res w]
    puts $f "[expr {$n == 0 ? "PASS" : "FAIL"}] $n"
    foreach {w rects} $why { puts $f "  [llength $rects]x $w  at [lrange $rects 0 3]" }
    close $f
    puts "gds_signoff $top: Magic DRC $n errors ([expr {[exec date +%s] - $t0}] s)"
    load $top -silent
    cd $out
    occam::extract_lvs $top
    puts "gds_signoff $top: LVS netlist ([expr {[exec date +%s] - $t0}] s)"
    select top cell
    extract do all
    extract no resistance
    extract all
    ext2spice lvs
    # flat: the hierarchical writer drops capacitance (magic issue #557)
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o ${top}_c.spice
    puts "gds_signoff $top: netlist with capacitance ([expr {[exec date +%s] - $t0}] s)"
} msg]} {
    set f [open $res w]
    puts $f "ERROR $msg"
    close $f
    puts "gds_signoff $top: ERROR $msg"
}
quit -noprompt
