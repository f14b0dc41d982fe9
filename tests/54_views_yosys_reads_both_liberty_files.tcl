# 54_views_yosys_reads_both_liberty_files.tcl -- Yosys reads each Liberty
# file with `read_liberty -lib` and imports every row cell (tclsh driving
# yosys).
#
#   tclsh tests/54_views_yosys_reads_both_liberty_files.tcl -libs "lib1 lib2"
#         -cells "c1 c2 ..." -out <result.test>
#
# Per file, one yosys run: read_liberty -lib, then `select -list =*` of
# the design's modules (the cells, as blackboxes). FAIL: yosys reports an error, or a
# cell is not imported. ERROR: yosys could not be run.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
set opt [check_begin "views yosys" [dict create -libs "" -cells "" -out ""] 31]
set lines {}
set fails 0
foreach lib [dict get $opt -libs] {
    if {![file readable $lib]} { result ERROR "no Liberty file $lib" }
    set name [file tail $lib]
    set rc [catch {exec timeout 300 yosys -p "read_liberty -lib [file normalize $lib]; select -list =*" 2>@1} log]
    if {$rc && ![string match "*ERROR*" $log]} { result ERROR "yosys did not run on $lib: [string range $log 0 300]" }
    if {[regexp {ERROR: ([^\n]*)} $log -> m]} { incr fails; lappend lines "$name: yosys error: $m"; continue }
    # `select -list =*` lists each module (and its ports as module/port)
    set got [regexp -all -line -inline {^occam_row__[^/\s]+$} $log]
    set miss {}
    foreach c [dict get $opt -cells] { if {$c ni $got} { lappend miss $c } }
    if {[llength $miss]} { incr fails; lappend lines "$name: not imported: $miss" } else {
        lappend lines "$name: [llength [dict get $opt -cells]] cells imported"
    }
}
if {$fails} { result FAIL "$fails Liberty files not read completely" $lines }
result PASS "yosys read_liberty -lib read [llength [dict get $opt -libs]] files, every row cell in each" $lines
