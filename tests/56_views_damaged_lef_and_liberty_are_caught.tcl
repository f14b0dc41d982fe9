# 56_views_damaged_lef_and_liberty_are_caught.tcl -- damaged copies of the
# committed LEF and Liberty files, each of which the views checks must
# catch (tclsh).
#
#   tclsh tests/56_views_damaged_lef_and_liberty_are_caught.tcl
#         -cases tests/cases/views_damage.list -lef lef/occam_row.lef
#         -lef-regen build/views/lef/occam_row.lef
#         -lib lib/occam_row__tt_025C_1v80.lib -lib-regen build/views/lib/occam_row__tt_025C_1v80.lib
#         -corner tt_025C_1v80 -build build -cells "c1 c2 ..." -out <result.test>
#
# Damages (tests/cases/views_damage.list):
#   move-pin:<cell>:<pin>   the first RECT of the pin's PORT moves by its own
#                           width plus one site (0.46 um) along x (to the
#                           left if that would leave the cell): off its shape
#   nudge-pin:<cell>:<pin>:<dx>  the same RECT moves by dx um: partly off
#   halve-rect:<cell>:<pin> the same RECT loses its right half (a rail pin:
#                           the rail no longer spans the cell)
#   halve:<cell>:<table>    every value of the cell's first <table> group
#                           (e.g. cell_rise) is halved
# Checks run on the copy: lef_pins (test 50), equal (test 51, the copy
# against the regenerated file), resim (test 52 on the damaged cell). A case
# is caught when every listed check FAILs. Results of the checks go to
# <out dir>/views_damage/<case>.<check>.test; one result per case to
# <out dir>/views_damage_<case>.test (PASS: caught by every listed check).
# PASS: every case caught. FAIL: a check passed (or errored) on a damaged
# copy. ERROR: a copy could not be made.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
set opt [check_begin "views damage" [dict create -cases "" -lef "" -lef-regen "" -lib "" -lib-regen "" -corner "" -build "" -cells "" -out ""]]
set dir [file join [file dirname $out] views_damage]
file delete -force $dir
foreach f [glob -nocomplain [file join [file dirname $out] views_damage_*.test]] { file delete $f }
file mkdir $dir
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; fconfigure $h -translation lf; puts -nonewline $h $t; close $h }

# move_pin -- text of a LEF with the first RECT of cell's pin moved by its
# width plus a site, or by dx um if given
proc move_pin {text cell pin {dx ""}} {
    set lines [split $text \n]
    set inm 0; set inp 0; set w ""
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^MACRO (\S+)} $l -> m]} { set inm [expr {$m eq $cell}] }
        if {$inm && [regexp {^\s*SIZE (\S+) BY} $l -> w]} {}
        if {$inm && [regexp {^\s*PIN (\S+)} $l -> p]} { set inp [expr {$p eq $pin}] }
        if {$inm && $inp && [regexp {^(\s*RECT )(\S+) (\S+) (\S+) (\S+)( ;.*)$} $l -> a x1 y1 x2 y2 z]} {
            if {$dx eq ""} {
                set dx [expr {($x2 - $x1) + 0.46}]
                if {$x2 + $dx > $w} { set dx [expr {-$dx}] }
            }
            lset lines $i [format "%s%.3f %s %.3f %s%s" $a [expr {$x1 + $dx}] $y1 [expr {$x2 + $dx}] $y2 $z]
            return [list [join $lines \n] "RECT $x1 $y1 $x2 $y2 of $cell $pin moved by [format %.3f $dx] um in x"]
        }
    }
    error "no RECT of $cell $pin"
}
# halve_rect -- text of a LEF with the first RECT of cell's pin cut to its
# left half
proc halve_rect {text cell pin} {
    set lines [split $text \n]
    set inm 0; set inp 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^MACRO (\S+)} $l -> m]} { set inm [expr {$m eq $cell}] }
        if {$inm && [regexp {^\s*PIN (\S+)} $l -> p]} { set inp [expr {$p eq $pin}] }
        if {$inm && $inp && [regexp {^(\s*RECT )(\S+) (\S+) (\S+) (\S+)( ;.*)$} $l -> a x1 y1 x2 y2 z]} {
            set xm [format %.3f [expr {($x1 + $x2) / 2.0}]]
            lset lines $i "$a$x1 $y1 $xm $y2$z"
            return [list [join $lines \n] "RECT $x1 $y1 $x2 $y2 of $cell $pin cut to $x1 .. $xm"]
        }
    }
    error "no RECT of $cell $pin"
}
# halve -- text of a Liberty file with the cell's first <table> group halved
proc halve {text cell table} {
    set lines [split $text \n]
    set inc 0; set intab 0; set done 0; set n 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regexp {^\s*cell \("?([^")]+)"?\)} $l -> c]} { set inc [expr {$c eq $cell}] }
        if {$inc && !$done && [regexp "^\\s*$table \\(" $l]} { set intab 1 }
        if {$intab && [regexp {values} $l]} { set invals 1 }
        if {$intab && [info exists invals]} {
            set new [regsub -all {(-?[0-9]+\.[0-9]+)} $l {[format %.6f [expr {\1 / 2.0}]]}]
            set new [subst -nobackslashes -novariables $new]
            incr n [regexp -all -- {-?[0-9]+\.[0-9]+} $l]
            lset lines $i $new
            if {[string match *\;* $l]} { set intab 0; set done 1; unset invals }
        }
    }
    if {!$done} { error "no $table table in $cell" }
    return [list [join $lines \n] "$n values of $cell's first $table table halved"]
}

set cases {}
foreach l [split [slurp [dict get $opt -cases]] \n] {
    set l [string trim $l]
    if {$l eq "" || [string index $l 0] eq "#"} continue
    lappend cases $l
}
set lines {}
set missed 0; set caught 0
foreach c $cases {
    set checks [lassign $c name kind damage]
    if {[catch {
        set parts [split $damage :]
        switch -- $kind {
            lef {
                lassign $parts how cell pin dx
                if {$how ni {move-pin nudge-pin halve-rect}} { error "unknown LEF damage $how" }
                if {$how eq "nudge-pin" && ![string is double -strict $dx]} { error "nudge-pin:<cell>:<pin>:<dx um>" }
                if {$how eq "halve-rect"} {
                    lassign [halve_rect [slurp [dict get $opt -lef]] $cell $pin] text what
                } else {
                    lassign [move_pin [slurp [dict get $opt -lef]] $cell $pin $dx] text what
                }
                set copy [file join $dir $name.lef]
                set regen [dict get $opt -lef-regen]
            }
            lib {
                lassign $parts how cell table
                if {$how ne "halve"} { error "unknown Liberty damage $how" }
                lassign [halve [slurp [dict get $opt -lib]] $cell $table] text what
                set copy [file join $dir $name.lib]
                set regen [dict get $opt -lib-regen]
            }
            default { error "unknown file kind $kind" }
        }
        spit $copy $text
    } msg]} {
        result ERROR "case $name: the damaged copy could not be made: $msg" $lines
    }
    lappend lines "case $name: $what"
    set cl {}; set cmiss 0
    foreach ck $checks {
        set res [file join $dir $name.$ck.test]
        switch -- $ck {
            lef_pins { set cmd [list tclsh [file join $root tests 50_views_lef_pins_lie_on_drawn_pin_shapes.tcl] \
                -lef $copy -build [file join [dict get $opt -build] cells] -cells [dict get $opt -cells] -out $res] }
            equal { set cmd [list tclsh [file join $root tests 51_views_lef_and_liberty_equal_regenerated.tcl] \
                -pairs [list $copy $regen] -out $res] }
            resim { set cmd [list tclsh [file join $root tests 52_views_liberty_arc_resimulated_within_10pct.tcl] \
                -lib $copy -corner [dict get $opt -corner] -build [dict get $opt -build] -cells $cell -out $res] }
            default { result ERROR "case $name: unknown check $ck" $lines }
        }
        catch {exec {*}$cmd} log
        set st ERROR; set first "(no result)"
        if {[file exists $res]} {
            set first [lindex [split [slurp $res] \n] 0]
            set st [lindex $first 0]
        }
        if {$st eq "FAIL"} {
            incr caught
            lappend lines "  $ck: caught ($first)"
            lappend cl "$ck: caught ($first)"
        } else {
            incr missed; incr cmiss
            lappend lines "  $ck: MISSED ($first)"
            lappend cl "$ck: MISSED ($first)"
        }
    }
    # one result per case, for the summary: PASS when every check caught it
    set f [open [file join [file dirname $out] views_damage_$name.test] w]
    if {$cmiss} { puts $f "FAIL $what: $cmiss of [llength $checks] checks missed it" } else {
        puts $f "PASS $what: caught by [join $checks {, }]"
    }
    foreach l $cl { puts $f $l }
    close $f
}
if {$missed} { result FAIL "$missed of [expr {$missed + $caught}] damage checks did not catch their damaged copy" $lines }
result PASS "[llength $cases] damaged copies, each caught by every listed check ($caught checks)" $lines
