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
