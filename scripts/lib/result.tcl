# result.tcl -- the result file every check writes: a first line
# "<PASS|FAIL|ERROR> <summary>", then detail lines (`key value unit`
# lines, mismatches, faults). Plain Tcl, sourced by scripts/lib/spice.tcl
# and tests/lib/check.tcl.

# write_result -- a result file: its first line, then every element of
#                 each further list as a line
proc write_result {file first args} {
    set f [open $file w]
    puts $f $first
    foreach lines $args { foreach l $lines { puts $f $l } }
    close $f
}

# read_result -- {status summary lines kv} of a result file: its first
#                line split, the further lines, and its `key value [unit]`
#                lines with a number as value (MISSING when unreadable)
proc read_result {file} {
    if {![file readable $file]} { return [list MISSING "no result ($file)" {} {}] }
    set f [open $file]
    set lines [split [string trimright [read $f]] \n]
    close $f
    set st "" ; set sum ""
    regexp {^(\S+)\s*(.*)$} [lindex $lines 0] -> st sum
    set kv [dict create]
    foreach l [lrange $lines 1 end] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] in {2 3} && ([string is double -strict [lindex $w 1]] || [lindex $w 1] in {inf -inf})} {
            dict set kv [lindex $w 0] [lindex $w 1]
        }
    }
    return [list $st $sum [lrange $lines 1 end] $kv]
}

# kv -- value of key k in a read_result, or d
proc kv {r k {d -}} {
    set kv [lindex $r 3]
    if {[dict exists $kv $k]} { return [dict get $kv $k] }
    return $d
}
