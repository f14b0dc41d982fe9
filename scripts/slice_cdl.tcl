# slice_cdl.tcl -- the LVS schematic of a slice cell, from its row cell's
# hand-written CDL (never from the layout): the same devices under the
# slice's name, with the body nets VPB and VNB on VPWR and VGND (the
# slice's own taps tie the wells to its rails) and no body pins.
#   tclsh scripts/slice_cdl.tcl <row.cdl> <row-cell> <slice-cell> <out.cdl>
lassign $argv cdl row slice out
if {[llength $argv] != 4} {
    puts stderr "usage: tclsh scripts/slice_cdl.tcl <row.cdl> <row-cell> <slice-cell> <out.cdl>"
    exit 1
}
if {![file readable $cdl]} {
    puts stderr "slice_cdl: cell $row: no CDL $cdl"
    exit 1
}
set f [open $cdl]
set lines [split [read $f] \n]
close $f
set body {}
set in 0
set found 0
foreach l $lines {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> name pins]} {
        set in [expr {$name eq $row}]
        if {$in} {
            set found 1
            set keep [lsearch -all -inline -not -regexp $pins {^(VPB|VNB)$}]
            lappend body "* $slice: slice form of $row (schematic: cells/$row/$row.cdl)"
            lappend body ".subckt $slice [join $keep { }]"
        }
        continue
    }
    if {!$in} continue
    if {[regexp -nocase {^\.ends} $l]} { lappend body ".ends" ; set in 0 ; continue }
    if {[regexp {^\*} $l] || [string trim $l] eq ""} continue
    set t {}
    foreach w [regexp -all -inline {\S+} $l] {
        lappend t [expr {$w eq "VPB" ? "VPWR" : $w eq "VNB" ? "VGND" : $w}]
    }
    lappend body [join $t { }]
}
if {!$found} {
    puts stderr "slice_cdl: cell $row: no .subckt $row in $cdl"
    exit 1
}
file mkdir [file dirname $out]
set f [open $out.tmp w]
puts $f [join $body \n]
close $f
file rename -force $out.tmp $out
