# block_row_netlist.tcl -- write the row block's structural Verilog
# (tclsh): tclsh scripts/block_row_netlist.tcl <out.v>
# The structure is tcl/occam/block_row.tcl's; pin orders are the CDLs'.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl occam register.tcl]
source [file join $root tcl occam block_row.tcl]
set out [lindex $argv 0]
if {$out eq ""} { puts stderr "usage: tclsh scripts/block_row_netlist.tcl <out.v>"; exit 1 }
if {[catch {occam::blockrow::verilog $root} v]} { puts stderr "block_row_netlist: $v"; exit 1 }
set f [open $out.tmp w]
puts -nonewline $f $v
close $f
file rename -force $out.tmp $out
puts "block_row_netlist: [regexp -all {\(\* keep \*\)} $v] instances -> $out"
