# block_slice_report.tcl -- reports/block_slice.md: the tiled slice macro's
# size, cells, check results and simulation figures, from the result files
# in <out> (written by scripts/block_slice.tcl, drc_klayout.tcl, lvs.tcl,
# block_slice_sim.tcl).
#   tclsh scripts/block_slice_report.tcl -out build/results -report reports/block_slice.md
#         [-top occam_block_slice] [-corners "tt_025C_1v80 ss_100C_1v60"]
#         [-access build/block_slice/occam_block_slice/access.txt]
namespace path {::tcl::mathop ::tcl::mathfunc}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl occam register.tcl]

set opt [dict create -out "" -report "" -top $occam::register::top \
    -corners "tt_025C_1v80 ss_100C_1v60" -access ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "block_slice_report: unknown option $k" ; exit 1 }
    dict set opt $k $v
}
foreach k {-out -report} {
    if {[dict get $opt $k] eq ""} { puts stderr "block_slice_report: $k is required" ; exit 1 }
}
set out [dict get $opt -out]
set top [dict get $opt -top]

source [file join [file dirname [file normalize [info script]]] lib result.tcl]

set b [read_result [file join $out $top.build]]
set t "# The tiled slice macro\n\n"
append t "Written by scripts/block_slice_report.tcl (`make block-slice-report`) from the\n"
append t "results of `make block-slice-check`. The macro ($top) is a\n"
append t "$occam::register::bits-bit shift register of pulsed latches in groups of\n"
append t "k = $occam::register::k (one temporary latch per group), assembled and\n"
append t "routed inside Magic by scripts/block_slice.tcl from the slice cells\n"
append t "(tcl/occam/register.tcl holds its structure; tcl/occam/route.tcl the\n"
append t "routing helpers). Nothing built is committed: `build/block_slice/`.\n\n"

append t "## Floorplan\n\n"
append t "k+1 = [occam::register::rows] rows of slices, odd rows mirrored in y so that neighbours\n"
append t "share a rail; row r holds the latches of pulse k-r (row 0 = L1 of every\n"
append t "group ... row k = T), one column per group; left of them, each row's\n"
append t "delay stage beside the latches and its pulse generator (the chain runs\n"
append t "down the rows), and at the far left the chain's last stage and the last\n"
append t "tap's load stage (rows 0 and 2; the power straps' vias stand off the\n"
append t "rails into the free rows of that column). Wiring above the cells only,\n"
append t "landing on each pin's access point (an mcon the row cell draws and the\n"
append t "compactor keeps clear for a via1, `occam::access`): met4 one pulse line\n"
append t "per row and the two power straps at the left end (VGND, VPWR; the\n"
append t "slices' met1 rails join by abutment); met2 Q -> D and met3 Q_N -> D_N\n"
append t "up each column, and from T of a group down to L1 of the next on two\n"
append t "tracks right of the next column's CKP stacks; met2/met3 for the clock\n"
append t "chain. Pins: CLK (top), SI/SI_N (bottom), SO/SO_N (right), VPWR/VGND\n"
append t "(met4 straps).\n\n"

# cells
set count [dict create]
foreach i [occam::register::instances] { dict incr count [dict get $i cell] }
append t "## Size and cells\n\n"
if {[lindex $b 0] eq "PASS"} {
    append t "| width um | height um | area um2 |\n|---|---|---|\n"
    append t "| [kv $b width_um] | [kv $b height_um] | [kv $b area_um2] |\n\n"
} else {
    append t "Not built: [lindex $b 0] [lindex $b 1]\n\n"
    foreach l [lindex $b 2] {
        if {![string match planned_* [string trim $l]]} { append t "- [string trim $l]\n" }
    }
    append t "\n"
    if {[kv $b planned_area_um2] ne "-"} {
        append t "The floorplan (the cells placed, before routing) would be:\n\n"
        append t "| width um | height um | area um2 |\n|---|---|---|\n"
        append t "| [kv $b planned_width_um] | [kv $b planned_height_um] | [kv $b planned_area_um2] |\n\n"
    }
}
append t "| cell | instances | role |\n|---|---|---|\n"
dict for {c n} $count {
    set role [dict get {latch "latches (L1..Lk and T of every group)" pgen "pulse generators (one per pulse)" dly "delay stages (the chain, its last stage and the last tap's load)"} \
        [expr {[string match *ssaspl* $c] ? "latch" : [string match *pgen* $c] ? "pgen" : "dly"}]]
    append t "| $c | $n | $role |\n"
}
append t "\n"

# checks
append t "## Checks\n\n| check | result |\n|---|---|\n"
set checks [list build "$top.build" "Magic full DRC (flattened)" "$top.drc_magic" \
    "KLayout deck (sky130A_mr.drc, feol beol offgrid)" "$top.drc_klayout" \
    "netgen LVS against the generated schematic" "$top.lvs"]
foreach c [dict get $opt -corners] {
    lappend checks "ngspice shift test on the extracted netlist, $c" "$top.sim_$c"
}
lappend checks "the shift test on the schematic with L1_1's D and D_N swapped (must find it)" \
    "$top.sim_catches_a_swapped_latch"
foreach {name file} $checks {
    set r [read_result [file join $out $file]]
    append t "| $name | [lindex $r 0] [string map {| /} [lindex $r 1]] |\n"
}
append t "\n"

# simulation figures
append t "## Simulation\n\n"
append t "A pattern (7-bit LFSR) shifted in at SI for bits + 2 clocks; at the end of\n"
append t "every clock each latch's Q/Q_N is compared with the register's model\n"
append t "wherever the model knows the bit (scripts/block_slice_sim.tcl). The\n"
append t "extracted netlist: the macro extracted hierarchically with capacitance\n"
append t "(its wiring to the substrate, to itself and to the slices' shapes) and\n"
append t "each slice's subcircuit its own R-C extraction\n"
append t "(scripts/block_slice_simnet.tcl; a coupling capacitor to a node inside\n"
append t "a slice goes to ground there). A flat R-C extraction of the whole macro\n"
append t "(every wire and via split into resistors of a few ohms) took ngspice over\n"
append t "20 minutes per corner; this one about 5 on a quiet machine (the run\n"
append t "times below are as measured, on a shared machine).\n\n"
set rows {}
foreach c [dict get $opt -corners] {
    foreach {kind file} [list "extracted (slices R-C, wiring C)" $top.sim_$c "slices only (pre-layout)" $top.presim_$c] {
        set r [read_result [file join $out $file]]
        if {[lindex $r 0] eq "MISSING"} continue
        lappend rows [list $c $kind $r]
    }
}
if {[llength $rows]} {
    append t "| corner | netlist | result | checks | period ns | narrowest pulse ps | pulses P0..Pk ps | least gap ps | stage rise ps | CLK->SO ps | run s |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        lassign $row c kind r
        set ps {}
        for {set p 0} {$p <= $occam::register::k} {incr p} { lappend ps [kv $r pulse_P${p}_ps] }
        append t "| $c | $kind | [lindex $r 0] | [kv $r checks] | [kv $r period_ns] | [kv $r pulse_min_ps] |\
            [join $ps { / }] | [kv $r gap_min_ps] | [kv $r stage_rise_ps] | [kv $r clk_to_so_ps] | [kv $r run_s] |\n"
    }
} else {
    append t "No simulation results.\n"
}
append t "\n"
set acc [dict get $opt -access]
if {$acc ne "" && [file readable $acc]} {
    append t "## Pin access\n\nEach pin's via stack, found by trial in the slice cell\n"
    append t "(occam::route::access; x y in Magic units of 0.005 um, pad directions):\n\n```\n"
    set f [open $acc]
    append t [string trimright [read $f]] "\n```\n"
    close $f
}
set f [open [dict get $opt -report] w]
puts -nonewline $f $t
close $f
puts "report: [dict get $opt -report]"
