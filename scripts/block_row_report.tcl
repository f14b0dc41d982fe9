# block_row_report.tcl -- reports/block_row.md: the row block's size,
# utilisation, timing and sign-off counts, from the result files in <out>
# (make block-row-check) and the figures OpenROAD's database gave
# (scripts/block_row_odb.tcl).
#   tclsh scripts/block_row_report.tcl -out build/results -figures build/block_row/figures.txt
#         -report reports/block_row.md [-corners "tt_025C_1v80 ss_100C_1v60"]
namespace path {::tcl::mathop ::tcl::mathfunc}
set opt [dict create -out "" -figures "" -report "" -top occam_block_row \
    -corners "tt_025C_1v80 ss_100C_1v60"]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "block_row_report: unknown option $k" ; exit 1 }
    dict set opt $k $v
}
foreach k {-out -figures -report} {
    if {[dict get $opt $k] eq ""} { puts stderr "block_row_report: $k is required" ; exit 1 }
}
set out [dict get $opt -out]
set top [dict get $opt -top]
set corners [dict get $opt -corners]

source [file join [file dirname [file normalize [info script]]] lib result.tcl]
set fig [dict create]
if {[file readable [dict get $opt -figures]]} {
    set f [open [dict get $opt -figures]]
    foreach l [split [read $f] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] >= 2} { dict set fig [lindex $w 0] [lindex $w 1] }
    }
    close $f
}
proc fg {k} {
    global fig
    if {[dict exists $fig $k]} { return [dict get $fig $k] }
    return -
}

set t "# The row block\n\n"
append t "Written by scripts/block_row_report.tcl (`make block-row-report`) from the\n"
append t "results of `make block-row-check`. The block ($top) is a 32-bit shift\n"
append t "register of SSASPL pulsed latches in groups of k = 4 (one temporary latch\n"
append t "per group, tcl/occam/register.tcl) with its pulse generators and delay\n"
append t "chain, and one instance of every other row cell around it\n"
append t "(tcl/occam/block_row.tcl): 62 instances of our cells, instantiated directly\n"
append t "and kept from the resizer. OpenROAD-flow-scripts (platform sky130hd) places\n"
append t "and routes it with our LEF, our Liberty (tt_025C_1v80) and our GDS\n"
append t "(blocks/row/config.mk); nothing routed is committed (`build/block_row/`).\n\n"

append t "## Size\n\n"
append t "| die um | die um2 | core um2 | our cells | their area um2 | kit cells (taps) | their area um2 | utilisation |\n"
append t "|---|---|---|---|---|---|---|---|\n"
append t "| [fg die_w_um] x [fg die_h_um] | [fg die_um2] | [fg core_um2] | [fg our_cells] | [fg our_cell_um2] | [fg kit_cells_no_fill] | [fg kit_cell_um2] | [fg utilization_pct] % |\n\n"
append t "The cells abut with no free site between them (no placement padding);\n"
append t "the core is sized for 50 % utilisation (CORE_UTILIZATION) and the\n"
append t "block's pins sit on its left and right sides (blocks/row/config.mk).\n\n"

append t "## Sign-off\n\n"
append t "| check | result |\n|---|---|\n"
foreach {what f} [list \
    "OpenROAD flow, detailed router violations" $top.route \
    "Magic full DRC (flattened)" $top.drc_magic \
    "KLayout deck (sky130A_mr.drc, feol beol offgrid)" $top.drc_klayout \
    "netgen LVS against the powered netlist, our CDLs, the kit's SPICE" $top.lvs] {
    lassign [read_result [file join $out $f]] st sum
    append t "| $what | $st $sum |\n"
}
foreach k $corners {
    set sta($k) [read_result [file join $out $top.sta_$k]]
    set sim($k) [read_result [file join $out $top.sim_$k]]
}
foreach k $corners {
    lassign $sta($k) st sum
    append t "| OpenSTA, $k | $st $sum |\n"
}
foreach k $corners {
    lassign $sim($k) st sum
    append t "| ngspice shift test on the extraction (C), $k | $st $sum |\n"
}
append t "\n## Timing\n\n"
append t "OpenSTA reads both Liberty files (ours and the kit's at the same corner)\n"
append t "and the router's parasitics. Each pulse generator's output is a clock\n"
append t "generated from CLK's rising edge, rising and falling on that edge\n"
append t "(`-edges {1 1 3}`), its edges placed by the propagated delays of the chain;\n"
append t "a pulsed latch lends no time (its D -> Q arcs are not timed); T of a group\n"
append t "hands over to L1 of the next in the same cycle (multicycle 0)\n"
append t "(scripts/block_row_sta.tcl). CLK period and I/O delays: blocks/row/constraint.sdc.\n\n"
append t "| corner | pulse clocks | latches | unconstrained latch inputs | setup WNS ns | hold WNS ns | shift test CLK->SO ps |\n"
append t "|---|---|---|---|---|---|---|\n"
foreach k $corners {
    set s $sta($k) ; set m $sim($k)
    append t "| $k | [kv $s pulse_clocks] | [kv $s latches] | [kv $s unconstrained_latch_pins] | [kv $s setup_wns_ns] | [kv $s hold_wns_ns] | [kv $m clk_to_so_ps] |\n"
}
set f [open [dict get $opt -report] w]
puts -nonewline $f $t
close $f
puts "block_row_report: [dict get $opt -report]"
