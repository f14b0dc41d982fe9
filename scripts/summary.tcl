# summary.tcl -- the cell-by-check summary of build/results, and the verdict.
#   tclsh scripts/summary.tcl -out <results> -cells "..." -corners "..."
#         -latches "..." -library "name file ..." -damage <damage.list>
#         [-cellchecks "pattern:check ..."] [-cell <one cell>]
# (-cellchecks: cells matching a glob pattern have that check as well)
# A result file's first line is PASS ..., FAIL ... (the check ran and found
# a fault) or ERROR ... (the check could not run); ERROR and a missing file
# count as failures. Damage cases pass when every listed check FAILED on the
# damaged copy (for check:rule, with that rule named in the result); an
# ERROR there is not a catch. Prints the table and a
# last line "N passed, N failed"; exits 1 if anything failed.
namespace path {::tcl::mathop ::tcl::mathfunc}

#----------------------------------------------------------------------
# result -- {status text} of a result file (status PASS, FAIL or missing)
#----------------------------------------------------------------------
proc result {file} {
    if {![file exists $file]} { return {missing {}} }
    set f [open $file]
    set text [read $f]
    close $f
    set first [lindex [split $text \n] 0]
    set status [lindex $first 0]
    if {$status ni {PASS FAIL ERROR}} { set status ERROR }
    return [list $status $text]
}

set opt [dict create -out build/results -cells "" -corners "" -latches "" -damage "" -cell "" -library "" \
             -cellchecks ""]
foreach {k v} $argv { dict set opt $k $v }
set out [dict get $opt -out]
set corners [dict get $opt -corners]
set pass 0
set fail 0
set failed {}

proc tally {ok what} {
    global pass fail failed
    if {$ok} { incr pass } else { incr fail ; lappend failed $what }
}

# cells x checks
set checks {drc_magic drc_klayout lvs}
foreach k $corners { lappend checks sim_$k }
set mchecks {}
foreach k $corners { lappend mchecks margins_$k }
set xchecks {}
foreach pc [dict get $opt -cellchecks] {
    lassign [split $pc :] pat ck
    if {$ck ni $xchecks} { lappend xchecks $ck }
}
lappend mchecks {*}$xchecks
set w 24
puts [format "%-${w}s %s" cell [join [concat $checks $mchecks] " "]]
foreach c [dict get $opt -cells] {
    set row [format "%-${w}s" $c]
    set cks $checks
    if {$c in [dict get $opt -latches]} { foreach k $corners { lappend cks margins_$k } }
    foreach pc [dict get $opt -cellchecks] {
        lassign [split $pc :] pat ck
        if {[string match $pat $c]} { lappend cks $ck }
    }
    foreach ck [concat $checks $mchecks] {
        if {$ck ni $cks} { append row [format " %-[string length $ck]s" -] ; continue }
        lassign [result [file join $out $c.$ck]] st
        tally [expr {$st eq "PASS"}] "$c $ck ($st)"
        append row [format " %-[string length $ck]s" $st]
    }
    puts $row
}

# the whole library: rules, abutment arrays, compactor properties ...
if {[dict get $opt -cell] eq ""} {
    foreach {what file} [dict get $opt -library] {
        lassign [result [file join $out $file]] st
        tally [expr {$st eq "PASS"}] "$what ($st)"
        puts [format "%-${w}s %s" $what $st]
    }
}

# damage cases
if {[dict get $opt -damage] ne ""} {
    set f [open [dict get $opt -damage]]
    foreach line [split [read $f] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set checks [lassign $line name cell damage]
        if {[dict get $opt -cell] ne "" && $cell ne [dict get $opt -cell]} continue
        set copy ${cell}__dmg_$name
        set row [format "%-${w}s" "damage $name"]
        foreach ck $checks {
            lassign [split $ck :] check rule
            lassign [result [file join $out $copy.$check]] st text
            set caught [expr {$st eq "FAIL" && ($rule eq "" || [string first $rule $text] >= 0)}]
            tally $caught "damage $name: $check [expr {$caught ? "caught" : "NOT caught ($st)"}]"
            append row " $check:[expr {$caught ? "caught" : "MISSED"}]"
        }
        puts $row
    }
    close $f
}

if {[llength $failed]} {
    puts "\nfailed:"
    foreach x $failed { puts "  $x" }
}
puts "\n$pass passed, $fail failed"
exit [expr {$fail > 0}]
