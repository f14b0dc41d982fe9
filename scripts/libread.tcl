# libread.tcl -- a small Liberty reader (tclsh). Source it, then:
#   lib::read <file>      -> the library group
# A group is a dict: type, args (list), attrs (list of {name value}: simple
# attributes `name : value ;`, values unquoted), complex (list of
# {name args}: `name (a, b) ;`), groups (list of groups), in file order.
#   lib::groups <g> <type>          children of type
#   lib::attr <g> <name> ?default?  a simple attribute's value
#   lib::complex <g> <name>         a complex attribute's argument list
#   lib::table <g>                  {index_1 index_2 values} of a table group,
#                                   values as a list of rows (numbers)
namespace eval lib {}

proc lib::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    return [regexp -all -inline {"(?:[^"\\]|\\.)*"|[^\s(){}:;,"]+|[(){}:;,]} $text]
}

proc lib::unq {s} {
    if {[string index $s 0] eq "\"" && [string index $s end] eq "\""} { return [string range $s 1 end-1] }
    return $s
}

proc lib::read {file} {
    set f [open $file]; set text [::read $f]; close $f
    variable tok [tokens $text]
    variable i 0
    set g [parse_stmt]
    if {$g eq "" || [dict get $g type] ne "library"} { error "$file: no library group" }
    return $g
}

# parse_stmt -- one statement at the cursor; returns a group, or {} for an
# attribute (stored in the caller through upvar)
proc lib::parse_stmt {} {
    variable tok
    variable i
    set name [lindex $tok $i]; incr i
    set t [lindex $tok $i]
    if {$t eq ":"} {
        incr i
        set v {}
        while {[lindex $tok $i] ne ";" && [lindex $tok $i] ne "\}" && $i < [llength $tok]} {
            lappend v [unq [lindex $tok $i]]; incr i
        }
        if {[lindex $tok $i] eq ";"} { incr i }
        return [list attr $name [join $v " "]]
    }
    if {$t ne "("} { error "Liberty: expected ( or : after '$name' (token $i)" }
    incr i
    set args {}
    while {[lindex $tok $i] ne ")"} {
        if {$i >= [llength $tok]} { error "Liberty: unterminated ( after $name" }
        set a [lindex $tok $i]
        if {$a ne ","} { lappend args [unq $a] }
        incr i
    }
    incr i
    if {[lindex $tok $i] eq "\{"} {
        incr i
        set g [dict create type $name args $args attrs {} complex {} groups {}]
        while {[lindex $tok $i] ne "\}"} {
            if {$i >= [llength $tok]} { error "Liberty: unterminated group $name" }
            set s [parse_stmt]
            switch -- [lindex $s 0] {
                attr { dict lappend g attrs [lrange $s 1 2] }
                complex { dict lappend g complex [lrange $s 1 2] }
                default { dict lappend g groups $s }
            }
        }
        incr i
        return $g
    }
    if {[lindex $tok $i] eq ";"} { incr i }
    return [list complex $name $args]
}

proc lib::groups {g type} {
    set out {}
    foreach c [dict get $g groups] { if {[dict get $c type] eq $type} { lappend out $c } }
    return $out
}
proc lib::attr {g name {default ""}} {
    foreach a [dict get $g attrs] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    return $default
}
proc lib::complex {g name} {
    foreach a [dict get $g complex] { if {[lindex $a 0] eq $name} { return [lindex $a 1] } }
    return {}
}
proc lib::nums {s} { return [regexp -all -inline {[-+0-9.eE]+} $s] }
proc lib::table {g} {
    set i1 [nums [join [complex $g index_1]]]
    set i2 [nums [join [complex $g index_2]]]
    set rows [lmap r [complex $g values] {nums $r}]
    return [list $i1 $i2 $rows]
}
