# margins_report.tcl -- summarise the latch margin results into Markdown.
#
# Usage:
#   tclsh scripts/margins_report.tcl [-out build/results] [-report reports/margins.md]
#
# Reads every <out>/<cell>.margins_<corner> written by scripts/margins.tcl
# (first line PASS/FAIL <summary>, then `key value unit` lines) and writes
# one table row per latch and corner (tt_025C_1v80 first, then
# ss_100C_1v60, then any other corner by name).  Exit 0 when written,
# 1 on usage errors or when no result file was found.

set root [file dirname [file dirname [file normalize [info script]]]]

proc usage {{msg ""}} {
    if {$msg ne ""} { puts stderr "margins_report.tcl: $msg" }
    puts stderr "usage: tclsh scripts/margins_report.tcl \[-out <dir>\] \[-report <file.md>\]"
    exit 1
}

proc read_result {file} {
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set first [string trim [lindex $lines 0]]
    if {![regexp {^(PASS|FAIL)\s*(.*)$} $first -> status summary]} {
        set status FAIL; set summary "malformed result file"
    }
    set kv [dict create]
    foreach l [lrange $lines 1 end] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] >= 2} { dict set kv [lindex $w 0] [lindex $w 1] }
    }
    return [list $status $summary $kv]
}

# get -- value of key k as written (no numeric reformatting), or '-'
proc get {kv k} { if {[dict exists $kv $k]} { return [dict get $kv $k] }; return - }

proc main {argv} {
    global root
    set opt [dict create -out [file join $root build results] \
        -report [file join $root reports margins.md]]
    if {[llength $argv] % 2} { usage "odd number of arguments" }
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { usage "unknown option $k" }
        dict set opt $k $v
    }
    set out [dict get $opt -out]
    # the damaged copies are the damage test's business, not the report's
    set files [lsearch -all -inline -not [glob -nocomplain -directory $out *.margins_*] *__dmg_*]
    if {![llength $files]} { usage "no *.margins_* files in $out" }
    set order {tt_025C_1v80 ss_100C_1v60}
    set rows {}
    foreach file $files {
        if {![regexp {^(.+)\.margins_(.+)$} [file tail $file] -> cell corner]} continue
        set rank [lsearch $order $corner]
        if {$rank < 0} { set rank [llength $order] }
        lappend rows [list $cell $rank $corner $file]
    }
    set rows [lsort -index 2 $rows]
    set rows [lsort -integer -index 1 $rows]
    set rows [lsort -index 0 $rows] ;# lsort is a stable merge sort

    set loads {}; set edges {}; set ceils {}; set nws {}
    set table {}
    foreach r $rows {
        lassign $r cell - corner file
        lassign [read_result $file] status summary kv
        foreach {var key} {loads load_fF edges edge_ps ceils pw_ceiling_ps} {
            set v [get $kv $key]
            if {$v ne "-" && $v ni [set $var]} { lappend $var $v }
        }
        set res $status
        if {$status eq "FAIL"} {
            # the first reason: the summary up to the first ': ' or '; '
            set why [lindex [split [string map {": " \x01 "; " \x01} $summary] \x01] 0]
            set res "FAIL: [string map {| /} $why]"
        }
        lappend table [format "| %s | %s | %s | %s | %s / %s | %s / %s | %s / %s | %s / %s |" \
            $cell $corner $res [get $kv min_pw_ps] [get $kv min_pw_rise_ps] [get $kv min_pw_fall_ps] \
            [get $kv i_pd_uA] [get $kv i_pu_uA] [get $kv ratio] [get $kv ratio_n] \
            [get $kv noise_worst_V] [get $kv noise_worst2_V]]
    }
    set j {l {if {![llength $l]} { return ? }; join $l ", "}}
    set report [dict get $opt -report]
    file mkdir [file dirname $report]
    set f [open $report w]
    puts $f "# Pulsed-latch margins"
    puts $f ""
    puts $f "Written by scripts/margins_report.tcl from the results of scripts/margins.tcl"
    puts $f "(extracted netlists with parasitic R and C; tt_025C_1v80 = tt, 25 C, 1.80 V;"
    puts $f "ss_100C_1v60 = ss, 100 C, 1.60 V)."
    puts $f ""
    puts $f "- Loads [apply $j $loads] fF on Q and on Q_N; input edges [apply $j $edges] ps (0-100 %);\
        pulse width measured between the 50 % points."
    puts $f "- Min pulse width: each trial follows a full 1 ns write of the opposite state in the same\
        transient; written = Q and Q_N past 90 %/10 % of VDD from 1 ns after the pulse to the end\
        of the 6 ns slot. Bisection 50-1000 ps to 1 ps; PASS needs <= [apply $j $ceils] ps both ways."
    puts $f "- Ratio: Q at 0 V, Q_N at VDD/2 (forced), D=1, D_N=0; I_pd = I(CKP=1) - I(CKP=0) at Q_N,\
        I_pu = P2's current at CKP=0; ratio_n is the mirror side (M1-M3 vs P1). PASS needs > 1 both."
    puts $f "- Noise: CKP low, D and D_N pulsed together against the held state, full swing, 200 ps\
        and 1 ns; worst excursion of Q/Q_N from its rail. PASS needs no flip."
    puts $f "- occam_row__ssaspl_2 (and its slice): Q and Q_N are its output inverters' outputs, so the\
 ratio and noise columns measure those buffers, not the latch core; the core's ratio is in its CDL\
 header (cells/occam_row__ssaspl_2/occam_row__ssaspl_2.drive.tcl)."
    puts $f ""
    puts $f "| Latch | Corner | Result | Min PW (ps) | 0->1 / 1->0 (ps) | I_pd / I_pu (uA) | Ratio D / D_N | Noise 200 ps / 1 ns (V) |"
    puts $f "|---|---|---|---|---|---|---|---|"
    foreach l $table { puts $f $l }
    close $f
    puts "margins_report: [llength $table] rows -> $report"
}

main $argv
exit 0
