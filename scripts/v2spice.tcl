# v2spice.tcl -- the schematic of a routed block for netgen: its powered
# structural Verilog netlist (OpenROAD's write_verilog -include_pwr_gnd)
# turned into a SPICE subcircuit, in one file with the cells' own
# schematics (tclsh).
#
#   tclsh scripts/v2spice.tcl -verilog <block.v> -top <module> -out <file>
#         -lib "<spice or cdl file> ..."
#
# Every instance's pins are written in the order of its cell's .subckt line
# in the -lib files (our hand CDLs, the kit's spice/sky130_fd_sc_hd.spice);
# a pin the instance leaves open gets a net of its own. An instance of a
# cell that no -lib file defines is an error naming the cell. The output
# starts with a comment line (netgen reads a first `.subckt` line as an
# unknown file type) and holds the -lib files' text, then the top.

proc usage {msg} {
    puts stderr "v2spice: $msg"
    exit 1
}

set opt [dict create -verilog "" -top "" -out "" -lib ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { usage "unknown option $k" }
    dict set opt $k $v
}
foreach k {-verilog -top -out} {
    if {[dict get $opt $k] eq ""} { usage "$k is required" }
}

# the cells' pin orders
set pins [dict create]
set libtext ""
foreach lib [dict get $opt -lib] {
    if {![file readable $lib]} { usage "no such library netlist $lib" }
    set f [open $lib]
    set t [read $f]
    close $f
    append libtext "* ---- $lib\n$t\n"
    regsub -all {\n\+} $t " " t
    foreach line [split $t \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> c rest]} {
            set ps {}
            foreach p $rest { if {[string first = $p] < 0} { lappend ps $p } }
            dict set pins $c $ps
        }
    }
}

# the Verilog module: ports, instances with named connections
set f [open [dict get $opt -verilog]]
set v [read $f]
close $f
regsub -all {//[^\n]*} $v "" v
regsub -all {/\*.*?\*/} $v "" v
set top [dict get $opt -top]
if {![regexp "module\\s+$top\\s*\\((.*?)\\);(.*?)endmodule" $v -> portlist body]} {
    usage "no module $top in [dict get $opt -verilog]"
}
set ports {}
foreach p [split $portlist ,] { lappend ports [string trim $p] }
# escaped names (\name ) become plain names with the escapes dropped
proc net {n} {
    set n [string trim $n]
    if {[string index $n 0] eq "\\"} { set n [string range $n 1 end] }
    return [string map {[ _ ] _} $n]
}
set insts {}
set open 0
foreach stmt [split $body ";"] {
    set stmt [string trim $stmt]
    if {$stmt eq "" || [regexp {^(input|output|inout|wire|assign)\M} $stmt]} {
        if {[regexp {^assign\M} $stmt]} { usage "assign statements are not supported: $stmt" }
        continue
    }
    if {![regexp {^(\S+)\s+(\S+)\s*\((.*)\)$} $stmt -> cell name conns]} {
        usage "cannot read the statement: [string range $stmt 0 80]"
    }
    if {![dict exists $pins $cell]} { usage "cell $cell (instance $name) has no .subckt in the -lib files" }
    set map [dict create]
    foreach {- p n} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $conns] {
        dict set map $p [net $n]
    }
    set line "X[net $name]"
    foreach p [dict get $pins $cell] {
        if {[dict exists $map $p] && [dict get $map $p] ne ""} {
            append line " [dict get $map $p]"
        } else {
            append line " __open_[incr open]"
        }
    }
    lappend insts "$line $cell"
}

set f [open [dict get $opt -out] w]
puts $f "* $top: schematic from [file tail [dict get $opt -verilog]] (scripts/v2spice.tcl)"
puts $f $libtext
puts $f ".subckt $top [join [lmap p $ports {net $p}] { }]"
foreach l $insts { puts $f $l }
puts $f ".ends $top"
close $f
puts "v2spice: $top, [llength $insts] instances -> [dict get $opt -out]"
