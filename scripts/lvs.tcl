# lvs.tcl -- netgen LVS of a Magic-extracted netlist against a hand CDL with
# the kit's sky130A_setup.tcl. PASS needs a unique match and no property
# errors (a wrong device width still "matches uniquely"). A check that could
# not run (no netlist, no report) is ERROR, not FAIL.
#   tclsh scripts/lvs.tcl <layout.spice> <layout-cell> <schematic.cdl> <cell> <result-file>
lassign $argv lay laycell sch cell res
set res [file normalize $res]
set setup $env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl
set out [file rootname $res].txt
set why ""
set ran 0
if {![file readable $lay]} {
    set why "no extracted netlist $lay"
} elseif {![file readable $sch]} {
    set why "no schematic $sch"
} else {
    catch {exec netgen -batch lvs "$lay $laycell" "$sch $cell" $setup $out 2>@1} log
    if {![file exists $out]} {
        set why "netgen wrote no report: [string range $log end-500 end]"
    } else {
        set ran 1
        set f [open $out]
        set txt [read $f]
        close $f
        if {![regexp {Circuits match uniquely\.} $log]} {
            set why "circuits do not match uniquely"
        } elseif {[regexp {Property errors were found} $txt]} {
            set why "property errors (device sizes differ)"
        } elseif {[regexp {failed pin matching|Top level cell failed pin matching} $txt]} {
            set why "pins do not match"
        }
    }
}
set f [open $res w]
if {$why eq ""} {
    puts $f "PASS match uniquely"
} elseif {$ran} {
    puts $f "FAIL $why"
} else {
    puts $f "ERROR $why"
}
close $f
puts "lvs $laycell: [expr {$why eq "" ? "match" : $why}]"
