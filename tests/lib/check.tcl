# check.tcl -- the header every tclsh check shares: its options and its
# result file. Sourced:
#   source [file join $root tests lib check.tcl]
#   set opt [check_begin "views sta" {-libs "" -out "" ...} 31]
#   ...
#   result PASS "summary" $lines
#
# check_begin parses ::argv (-key value pairs; an unknown key: a message
# on stderr, exit 1) over the defaults, sets ::out to -out and makes its
# folder; returns the options. The label heads the printed result line;
# show is how many detail lines are printed after it ("" all).

# the result file (write_result)
source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] scripts lib result.tcl]

proc check_begin {label defaults {show ""}} {
    global argv out
    set opt $defaults
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { puts stderr "unknown option $k"; exit 1 }
        dict set opt $k $v
    }
    set out [dict get $opt -out]
    file mkdir [file dirname $out]
    set ::check_label $label
    set ::check_show $show
    return $opt
}

# result -- write ::out (first line "<status> <summary>", then the detail
#           lines), print it, exit 0
proc result {status summary {lines {}}} {
    write_result $::out "$status $summary" $lines
    puts "$::check_label: $status $summary"
    set shown [expr {$::check_show eq "" ? $lines : [lrange $lines 0 [expr {$::check_show - 1}]]}]
    foreach l $shown { puts "  $l" }
    exit 0
}
