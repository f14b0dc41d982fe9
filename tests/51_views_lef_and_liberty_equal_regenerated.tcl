# 51_views_lef_and_liberty_equal_regenerated.tcl -- the committed LEF and
# Liberty files are byte for byte the ones the build regenerates (tclsh).
#
#   tclsh tests/51_views_lef_and_liberty_equal_regenerated.tcl
#         -pairs "committed1 regenerated1 committed2 regenerated2 ..." -out <result.test>
#
# PASS: every pair is equal. FAIL: a committed file differs from its
# regenerated one, or is missing (not committed); the result names the
# first differing line of each. ERROR: a regenerated file is missing (the
# build did not make it). Nothing is compared loosely: the generators
# round every number themselves (scripts/liberty.tcl, Magic's LEF), so
# equal inputs give equal text on any machine.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
set opt [check_begin "views equal" [dict create -pairs "" -out ""]]
proc lines {file} { set f [open $file]; set t [read $f]; close $f; return [split $t \n] }
set pairs [dict get $opt -pairs]
if {![llength $pairs] || [llength $pairs] % 2} { result ERROR "no pairs of files given" }
set diffs {}
set n 0
foreach {com reg} $pairs {
    incr n
    if {![file exists $reg]} { result ERROR "regenerated $reg is missing (the build did not make it)" }
    if {![file exists $com]} { lappend diffs "$com: not committed (regenerated: $reg)"; continue }
    set a [lines $com]; set b [lines $reg]
    if {$a eq $b} continue
    set i 0
    foreach x $a y $b {
        incr i
        if {$x ne $y} {
            lappend diffs "$com differs from $reg at line $i:"
            lappend diffs "    committed:   [string range $x 0 150]"
            lappend diffs "    regenerated: [string range $y 0 150]"
            break
        }
    }
}
if {[llength $diffs]} {
    result FAIL "[llength [lsearch -all $diffs {* differs *}]] of $n files differ from the regenerated ones\
        ([llength [lsearch -all $diffs {*not committed*}]] not committed)" $diffs
}
result PASS "$n committed files equal the regenerated ones"
