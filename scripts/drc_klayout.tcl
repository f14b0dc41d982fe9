# drc_klayout.tcl -- the kit's KLayout deck (sky130A_mr.drc, feol, beol and
# offgrid on) on one GDS; writes a result file: "PASS 0" or "FAIL n" and the
# count per rule.
#   tclsh scripts/drc_klayout.tcl <gds> <topcell> <result-file>
lassign $argv gds top res
set gds [file normalize $gds]
set res [file normalize $res]
set deck $env(PDK_ROOT)/sky130A/libs.tech/klayout/drc/sky130A_mr.drc
set db [file rootname $res].lyrdb
file delete -force $db
set rc [catch {
    exec klayout -b -r $deck -rd input=$gds -rd top_cell=$top -rd report=$db \
        -rd feol=1 -rd beol=1 -rd offgrid=1 -rd seal=0 -rd floating_met=0 -rd thr=1 2>@1
} log]
set n -1
set cats [dict create]
if {[file exists $db]} {
    set f [open $db]
    set xml [read $f]
    close $f
    set n 0
    foreach {- cat} [regexp -all -inline {<item>\s*<tags[^>]*>(?:[^<]*</tags>)?\s*<category>([^<]*)</category>} $xml] {
        dict incr cats [string trim $cat "'"]
    }
    set n [regexp -all {<item>} $xml]
}
set f [open $res w]
if {$n == 0} {
    puts $f "PASS 0"
} elseif {$n < 0} {
    puts $f "ERROR KLayout did not write a report"
    puts $f [string range $log end-2000 end]
} else {
    puts $f "FAIL $n"
    dict for {c k} $cats { puts $f "  ${k}x $c" }
}
close $f
puts "drc_klayout $top: $n"
