# 53_views_opensta_reads_both_liberty_files.tcl -- OpenSTA (sta) reads each
# Liberty file and finds every row cell in it with its pins and, for cells
# that have them, timing arcs (tclsh driving sta).
#
#   tclsh tests/53_views_opensta_reads_both_liberty_files.tcl
#         -libs "lib1 lib2" -cells "c1 c2 ..." -out <result.test> [-work dir]
#
# Per file, one sta run: read_liberty, then for each cell get_lib_cells,
# its pins, and its timing arcs (report_lib_cell's "Timing arcs"). FAIL: a
# cell is missing, has no pins, a cell with inputs has no arc, or sta
# reports an error while reading; warnings are listed in the result.
# ERROR: sta could not be run.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
set opt [check_begin "views sta" [dict create -libs "" -cells "" -out "" -work ""] 31]
set work [dict get $opt -work]
if {$work eq ""} { set work [file join [file dirname $out] views_sta.work] }
file mkdir $work
set lines {}
set fails 0
foreach lib [dict get $opt -libs] {
    if {![file readable $lib]} { result ERROR "no Liberty file $lib" }
    set script [file join $work sta_[file rootname [file tail $lib]].tcl]
    set f [open $script w]
    puts $f "if {\[catch {read_liberty [file normalize $lib]} msg\]} { puts \"READ_ERROR \$msg\"; exit }"
    puts $f "foreach c {[dict get $opt -cells]} {"
    puts $f "    set lc \[get_lib_cells -quiet */\$c\]"
    puts $f "    if {\$lc eq \"\"} { puts \"CELL \$c missing\"; continue }"
    puts $f "    set pins \[get_lib_pins -quiet */\$c/*\]"
    puts $f "    puts \"CELL \$c pins \[llength \$pins\]\""
    puts $f "    report_lib_cell \$c"
    puts $f "}"
    puts $f "exit"
    close $f
    if {[catch {exec timeout 300 sta -no_init -exit $script 2>@1} log]} {
        if {![string match "*CELL*" $log]} { result ERROR "sta did not run on $lib: [string range $log 0 300]" }
    }
    set fh [open [file join $work [file rootname [file tail $lib]].log] w]; puts $fh $log; close $fh
    set name [file tail $lib]
    if {[regexp {READ_ERROR (.*)} $log -> m]} { incr fails; lappend lines "$name: read_liberty failed: $m"; continue }
    foreach l [split $log \n] {
        if {[regexp {^(Error|\[?ERROR)} $l]} { incr fails; lappend lines "$name: $l" }
        if {[regexp {^(Warning|\[?WARNING)} $l]} { lappend lines "$name: (warning) $l" }
    }
    # per cell: pins, and arcs unless it has no input pin
    set cur ""
    set arcs [dict create]; set npins [dict create]
    foreach l [split $log \n] {
        if {[regexp {^CELL (\S+) missing} $l -> c]} { incr fails; lappend lines "$name: $c missing"; continue }
        if {[regexp {^CELL (\S+) pins (\d+)} $l -> c n]} { set cur $c; dict set npins $c $n; dict set arcs $c 0; continue }
        if {$cur ne "" && [regexp {^\s+\S+ -> \S+$} $l]} { dict incr arcs $cur }
    }
    dict for {c n} $npins {
        set a [dict get $arcs $c]
        if {$n == 0} { incr fails; lappend lines "$name: $c has no pins" }
        lappend lines "$name: $c: $n pins, $a timing arcs"
    }
}
# a cell with input pins must have arcs (the tie cell has none)
foreach l $lines {
    if {[regexp {^(\S+): (\S+): (\d+) pins, 0 timing arcs} $l -> name c n]} {
        if {![string match *tie* $c]} { incr fails; lappend lines "$name: $c has no timing arcs" }
    }
}
if {$fails} { result FAIL "$fails problems reading [llength [dict get $opt -libs]] Liberty files" $lines }
result PASS "sta read [llength [dict get $opt -libs]] Liberty files, [llength [dict get $opt -cells]] cells each" $lines
