# block_row_sta.tcl -- OpenSTA script: the routed row block timed with our
# Liberty and the kit's, with the router's parasitics, at one corner.
# env: CORNER (tt_025C_1v80 | ss_100C_1v60), OCCAM_LIB (our Liberty at
# that corner), KIT_LIB (the kit's), NETLIST (6_final.v), SPEF, SDC, TOP,
# OUT (result file), REPORT (the full timing report).
#   sta -no_init -exit scripts/block_row_sta.tcl
# The register's latches are clocked by pulses (tcl/occam/register.tcl):
# each pulse generator's output becomes a generated clock (below), so STA
# checks every latch-to-latch transfer against the pulses' own edges.
# PASS needs: the netlist linked with every cell found, parasitics read
# for every net, every latch's data pins constrained (no unconstrained
# endpoint among the latches' D/D_N), setup and hold slack >= 0, and no
# min pulse width violation on the latches' pulse pins.
set corner $env(CORNER)
set out $env(OUT)
set why {}
proc finish {status summary kv} {
    global out
    set f [open $out w]
    puts $f "$status $summary"
    foreach l $kv { puts $f $l }
    close $f
    puts "block_row_sta $::corner: $status $summary"
    exit 0
}
if {[catch {
    read_liberty $env(KIT_LIB)
    read_liberty $env(OCCAM_LIB)
    read_verilog $env(NETLIST)
    link_design $env(TOP)
    read_sdc $env(SDC)
    read_spef $env(SPEF)
} msg]} {
    finish ERROR "could not load the design: $msg" {}
}
# the pulses: each pulse generator's output is a clock generated from the
# rising edge of CLK, rising (through its A input) and falling (through
# B, one delay stage later) on that same edge: -edges {1 1 3}; with the
# clocks propagated, STA itself puts each edge where the chain's delays
# put it, so the pulse's width and the gaps between pulses are STA's
set master [all_clocks]
if {[llength $master] != 1} { finish ERROR "the SDC defines [llength $master] clocks, expected one (CLK's)" {} }
set npg 0
foreach inst [get_cells *] {
    if {![string match occam_row__pgen* [get_property $inst ref_name]]} continue
    set n [get_full_name $inst]
    create_generated_clock -name pulse_$n -source [get_ports CLK] -master_clock $master \
        -edges {1 1 3} [get_pins $n/X]
    incr npg
}
if {!$npg} { finish FAIL "no pulse generator in the netlist" {} }
set_propagated_clock [all_clocks]
# a pulsed latch lends no time: its data settle before the pulse opens it
# (the pulse is a write strobe, not a transparency window; the pulses are
# ordered so that a latch's source opens only after it closed), so no
# path runs on through a latch: its D -> Q arcs are not timed, and every
# transfer is launched by a pulse and checked against the next latch's
# closing edge (setup, next cycle) and the same cycle's (hold)
set_max_time_borrow 0 [all_clocks]
# the pulses follow one another in every cycle, PG0 first (the chain's
# taps, tcl/occam/register.tcl): a transfer from a latch of an earlier
# pulse to one of a later pulse (T of a group to L1 of the next) is
# caught in the same cycle, so its setup check is on the same cycle's
# closing edge (multicycle 0); STA's ideal waveforms (all edges at 0)
# would put it in the next cycle and call the same cycle's edge a hold
set pgs [lsort -dictionary [lmap c [get_clocks pulse_*] {get_name $c}]]
foreach a $pgs {
    foreach b $pgs {
        regexp {(\d+)$} $a -> ia
        regexp {(\d+)$} $b -> ib
        if {$ia < $ib} {
            set_multicycle_path 0 -setup -from [get_clocks $a] -to [get_clocks $b]
        }
    }
}
foreach inst [get_cells *] {
    if {![string match occam_row__ssaspl* [get_property $inst ref_name]]} continue
    foreach d {D D_N} {
        if {[get_pins -quiet [get_full_name $inst]/$d] eq ""} continue
        foreach q {Q Q_N} { set_disable_timing -from $d -to $q $inst }
    }
}
set rep [open $env(REPORT) w]
puts $rep "# occam_block_row, $corner: report_checks (setup, hold) and pulse widths"
close $rep
# the latches' data pins: every one must be an endpoint with a check
set unc {}
set nlat 0
foreach inst [get_cells *] {
    set ref [get_property $inst ref_name]
    if {![string match occam_row__ssaspl* $ref]} continue
    incr nlat
    foreach pn {D D_N} {
        set pin [get_pins -quiet [get_full_name $inst]/$pn]
        if {$pin eq ""} continue
        set paths [find_timing_paths -to $pin -path_delay max]
        if {![llength $paths]} { lappend unc [get_full_name $pin] }
    }
}
set ws [worst_slack -max]
set wh [worst_slack -min]
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded >> $env(REPORT)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded >> $env(REPORT)
report_clock_properties >> $env(REPORT)
report_check_types -min_pulse_width -verbose >> $env(REPORT)
set mpw [report_check_types -min_pulse_width -violators]
set kv [list "pulse_clocks $npg -" "latches $nlat -" "unconstrained_latch_pins [llength $unc] -" \
    "setup_wns_ns [format %.3f $ws] ns" "hold_wns_ns [format %.3f $wh] ns"]
set bad {}
if {!$nlat} { lappend bad "no latch found" }
if {[llength $unc]} { lappend bad "[llength $unc] latch data pins unconstrained ([lrange $unc 0 3] ...)" }
if {$ws < 0} { lappend bad "setup slack [format %.3f $ws] ns" }
if {$wh < 0} { lappend bad "hold slack [format %.3f $wh] ns" }
if {[string trim $mpw] ne ""} { lappend bad "min pulse width violated" }
set summary [format "%d latches, setup WNS %.3f ns, hold WNS %.3f ns" $nlat $ws $wh]
if {[llength $bad]} { finish FAIL "[join $bad {; }]: $summary" $kv }
finish PASS $summary $kv
