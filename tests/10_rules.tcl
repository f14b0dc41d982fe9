# 10_rules.tcl -- level 1 test: every design rule occam reads from Magic is
# the rule Magic enforces. For each rule asked by query or probe, its DRC
# pattern is clean at the value and draws that rule's error one grid step
# below; a mask-generation rule (cif) is re-measured on a second shape size.
# The override mechanism is exercised too. env OUT: the result file; the
# table of rules goes to <OUT without extension>.md.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
occam::session
namespace path {::tcl::mathop ::tcl::mathfunc}

set fails {}
set n 0
set table "| rule key | rule | um | asked by |\n|---|---|---|---|\n"
set i 0
set keys [occam::rules::keys]
foreach key $keys {
    incr i
    set v [occam::rules::get $key]
    set src [occam::rules::source $key]
    set name [occam::rules::name $key]
    append table "| $key | $name | [occam::um $v] | $src |\n"
    if {$src eq "cif"} {
        lassign [lindex [occam::rules::entry $key] 1] - layer type
        set again [occam::rules::cifgrow $layer $type]
        if {$again != $v} { lappend fails "$key ($name): $v then $again" }
    } else {
        set at [occam::rules::errors $key $v]
        set below [occam::rules::errors $key [- $v 1]]
        if {$at != 0} { lappend fails "$key ($name): $at errors at its own value [occam::um $v]" }
        if {$below == 0} { lappend fails "$key ($name): no error one step below [occam::um $v]" }
    }
    incr n
    puts "rule $i of [llength $keys] $key ($name): [occam::um $v] um by $src"
}
# the override: one rule changed for a run, then restored
set before [occam::rules::get li.s]
occam::rules::override li.s [occam::um [+ $before 1]]
if {[occam::rules::get li.s] != $before + 1} { lappend fails "override of li.s did not take" }
occam::rules::override li.s
if {[occam::rules::get li.s] != $before} { lappend fails "override of li.s was not cleared" }
# an unknown rule is an error naming it
if {![catch {occam::rules::get no.such} msg] || ![string match *no.such* $msg]} {
    lappend fails "an unknown rule key gave no error naming it"
}

set f [open $env(OUT) w]
if {[llength $fails]} {
    puts $f "FAIL [llength $fails] of $n rules"
    foreach x $fails { puts $f "  $x" }
} else {
    puts $f "PASS $n rules proven by their DRC patterns (and the override)"
}
close $f
set f [open [file rootname $env(OUT)].md w]
puts -nonewline $f $table
close $f
quit -noprompt
