# block_slice_simnet.tcl -- the tiled slice macro's netlist for simulation:
# its hierarchical extraction with capacitance (Magic `ext2spice hierarchy
# on`, written by scripts/block_slice.tcl: one .subckt per slice cell and
# the macro's .subckt with its wiring's capacitance and one instance per
# slice) with each slice's subcircuit replaced by that slice's own R-C
# extraction (<slice>_rc.spice, `make slice`).
#
# Usage: tclsh scripts/block_slice_simnet.tcl <hier_c.spice> <top> <out.spice> <rc.spice>...
#
# In the hierarchical netlist a slice's subcircuit may carry internal nodes
# as extra ports (where the macro's wiring couples to them); the R-C
# subcircuit has only the slice's pins, which must be the first ports of
# the hierarchical one, in the same order (else: error). The instance
# lines keep those pins; a coupling capacitor from the macro's wiring to a
# slice's internal node goes to ground instead (its node is inside the
# R-C subcircuit). Zero capacitors are dropped. The output starts with a
# comment line (netgen and ngspice read it as a netlist).
# Exit 0 with the netlist written, 1 with a message naming the problem.
namespace path {::tcl::mathop ::tcl::mathfunc}

proc die {msg} {
    puts stderr "block_slice_simnet.tcl: $msg"
    exit 1
}

# subckts -- dict name -> {ports {...} lines {...}} of a SPICE file
# (continuation lines joined)
proc subckts {file} {
    if {![file readable $file]} { die "no netlist $file" }
    set f [open $file]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set out [dict create]
    set cur ""
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            set cur [lindex $w 1]
            dict set out $cur ports [lrange $w 2 end]
            dict set out $cur lines {}
            continue
        }
        if {$k eq ".ends"} { set cur "" ; continue }
        if {$cur ne ""} { dict with out $cur { lappend lines $line } }
    }
    return $out
}

if {[llength $argv] < 4} {
    die "usage: tclsh scripts/block_slice_simnet.tcl <hier_c.spice> <top> <out.spice> <rc.spice>..."
}
lassign $argv hier top outfile
set rcfiles [lrange $argv 3 end]
set h [subckts $hier]
if {![dict exists $h $top]} { die "$hier has no .subckt $top" }
set rc [dict create]
foreach file $rcfiles {
    dict for {name def} [subckts $file] { dict set rc $name $def }
}
# every slice subcircuit of the hierarchy has its R-C form, with its pins
# first and in order
set npins [dict create]
dict for {name def} $h {
    if {$name eq $top} continue
    if {![dict exists $rc $name]} { die "no R-C netlist for $name among: $rcfiles" }
    set rp [dict get $rc $name ports]
    set hp [dict get $def ports]
    if {[lrange $hp 0 [- [llength $rp] 1]] ne $rp} {
        die "$name: the R-C netlist's pins ($rp) are not the first ports of the hierarchical one ($hp)"
    }
    dict set npins $name [llength $rp]
}
set body {}
set grounded 0
foreach line [dict get $h $top lines] {
    set w [regexp -all -inline {\S+} $line]
    switch -glob -- [string toupper [string index [lindex $w 0] 0]] {
        X {
            set cell [lindex $w end]
            if {![dict exists $npins $cell]} { die "$top: instance [lindex $w 0] of $cell, a subcircuit the netlist does not define" }
            lappend body [join [concat [lrange $w 0 [dict get $npins $cell]] [list $cell]] " "]
        }
        C {
            lassign $w name a b v
            if {[regexp {^0+(\.0*)?[a-zA-Z]*$} $v]} continue
            foreach t {a b} {
                if {[string first / [set $t]] >= 0} { set $t 0 ; incr grounded }
            }
            if {$a eq $b} continue
            lappend body "$name $a $b $v"
        }
        default { lappend body $line }
    }
}
set f [open $outfile w]
puts $f "* $top for simulation: [file tail $hier] (wiring capacitance) with the slices' R-C netlists"
puts $f "* ($grounded capacitor terminals on slice-internal nodes grounded)"
dict for {name def} $rc {
    if {![dict exists $npins $name]} continue
    puts $f ".subckt $name [join [dict get $def ports] { }]"
    foreach l [dict get $def lines] { puts $f $l }
    puts $f ".ends"
}
puts $f ".subckt $top [join [dict get $h $top ports] { }]"
foreach l $body { puts $f $l }
puts $f ".ends"
close $f
puts "block_slice_simnet: $outfile ([dict size $npins] slice cells, [llength $body] lines, $grounded terminals grounded)"
exit 0
