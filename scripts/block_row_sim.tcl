# block_row_sim.tcl -- the routed row block (occam_block_row) in ngspice:
# a pattern shifted through its 32-bit register, one corner per run (one
# ngspice session: the models are loaded once).
#
# Usage:
#   tclsh scripts/block_row_sim.tcl -corner tt_025C_1v80 -netlist <file>
#         -cell <subckt> -out <result-file> -work <dir>
#         [-cycles N] [-period s] [-keep 0|1] [-timeout s]
#
# The netlist is Magic's extraction of the routed GDS (with capacitance),
# `.subckt <cell>` with the block's pins (tcl/occam/block_row.tcl) and its
# power nets VDD, VSS (the flow's names). The layout names no inner net,
# so the test watches the pins, which see the register's bits through the
# gates around it (occam::blockrow):
#   SO, SO_N, SO_S   bit 32 (SO_S through the diff-to-single buffer)
#   AND_X            B4 & 1 (the tie cell's HI/LO on the other input)
#   OR_X             B8 | B12
#   XOR_X            B16 ^ B20
#   XOR3_X           B21 ^ B22 ^ B23
#   MUX_X            SEL ? B26 : B25 (S/S_N from the splitter on SEL)
#   SEL_N            !SEL
# and every _N output its complement. The register's model is
# occam::register::step (L1 of group 1 takes SI single-ended).
#
# Stimulus: CLK a square wave of period P (default 2 * (1 ns + (k+3) *
# 1 ns): the clock buffer and the chain's k+2 stages), rising first at
# 1 ns, 50 ps edges; SI from the 7-bit LFSR of scripts/block_slice_sim.tcl
# and SEL from the same LFSR three bits on, each changing 3/4 of a period
# after a rising edge. 5 fF on every output. N cycles (default bits + 4).
# Checked at the end of every cycle (0.1 ns before the next rising edge)
# wherever the model knows the value: a 1 above 90 % of VDD, a 0 below
# 10 %. PASS needs every known value right and every output seen at 0 and
# at 1. Figures: checks, CLK to SO (worst), run time.
#
# Result: first line PASS/FAIL/ERROR <summary>, then `key value unit`
# lines, then one line per mismatch (at most 40).
namespace path {::tcl::mathop ::tcl::mathfunc}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts block_slice_sim.tcl]
source [file join $root tcl occam block_row.tcl]

# outputs -- the pins' expected values from the register's state and SEL
proc outputs {state sel} {
    set b [dict create]
    dict for {n v} $state { dict set b $n $v }
    set out [dict create]
    foreach {pin expr} {
        SO     {$SO}
        SO_S   {$SO}
        AND_X  {$B4 & 1}
        OR_X   {$B8 | $B12}
        XOR_X  {$B16 ^ $B20}
        XOR3_X {$B21 ^ $B22 ^ $B23}
        MUX_X  {$sel ? $B26 : $B25}
    } {
        set vars [regexp -all -inline {\$([A-Za-z0-9_]+)} $expr]
        set x 0
        foreach {- v} $vars {
            if {$v eq "sel"} continue
            if {[dict get $b $v] eq "x"} { set x 1 }
        }
        if {$x} {
            dict set out $pin x
        } else {
            set e $expr
            foreach {- v} $vars {
                if {$v ne "sel"} { set e [string map [list \$$v [dict get $b $v]] $e] }
            }
            dict set out $pin [expr [string map [list \$sel $sel] $e]]
        }
        if {$pin ne "SO_S"} {
            set v [dict get $out $pin]
            dict set out ${pin}_N [expr {$v eq "x" ? "x" : 1 - $v}]
        }
    }
    dict set out SEL_N [expr {1 - $sel}]
    return $out
}

proc rowmain {argv} {
    global env root
    occam::blockrow::instances   ;# configures occam::register for the block
    set ins {CLK SI SEL}
    set outs {}
    foreach {p d} [occam::blockrow::ports] { if {$d eq "output"} { lappend outs $p } }
    set s [block_start $argv {-corner "" -netlist "" -cell "" -out "" -work "" -cycles "" \
        -period "" -keep 0 -timeout 3600} block_row_sim 4 3 [concat $ins $outs VDD VSS]]
    if {$s eq ""} return
    dict with s {}

    # stimulus
    set seq [lfsr [+ $ncyc 3]]
    set si [lrange $seq 0 end-3]
    set sel [lrange $seq 3 end]
    set cols [concat clk [lmap p $outs {string tolower $p}]]

    set f [deck_open $s block_row_sim]
    puts $f "Vsi si 0 PWL([pwl_text [bit_wave $si $t1 $P $edge $vdd]])"
    puts $f "Vsel sel 0 PWL([pwl_text [bit_wave $sel $t1 $P $edge $vdd]])"
    set conn {}
    foreach p $pins {
        switch -- $p {
            VDD { lappend conn vdd }
            VSS { lappend conn 0 }
            default { lappend conn [string tolower $p] }
        }
    }
    puts $f "Xdut [join $conn { }] $cell"
    foreach p $outs { puts $f "C[string tolower $p] [string tolower $p] 0 5f" }
    set r [deck_run $s block_row_sim $f $cols]
    if {$r eq ""} return
    lassign $r t w
    set secs [format %.1f [/ [- [clock milliseconds] $t0] 1000.0]]

    # judge the outputs at the end of every cycle against the model
    set state [dict create]
    foreach l [occam::register::latchnets] { dict set state [lindex $l 3] x }
    set bad {} ; set nchk 0
    set seen [dict create]
    set lo [* 0.1 $vdd] ; set hi [* 0.9 $vdd]
    for {set c 0} {$c < $ncyc} {incr c} {
        set state [occam::register::step $state [lindex $si $c]]
        # (SEL took its next value 3/4 of this cycle in: the outputs see it)
        set want [outputs $state [lindex $sel [min [+ $c 1] [- $ncyc 1]]]]
        set ts [- [+ $t1 [* [+ $c 1] $P]] 0.1e-9]
        set i 0
        foreach p $outs {
            incr i
            set x [dict get $want $p]
            if {$x eq "x"} continue
            set v [sample_at $t [lindex $w $i] $ts]
            incr nchk
            dict set seen $p,$x 1
            if {!($x ? $v > $hi : $v < $lo)} {
                lappend bad [format "mismatch cycle %d pin %s expected %d got %.3f V" [+ $c 1] $p $x $v]
            }
        }
    }
    set unseen {}
    foreach p $outs {
        foreach b {0 1} { if {![dict exists $seen $p,$b]} { lappend unseen "$p=$b" } }
    }
    if {[llength $unseen]} { lappend bad "outputs never checked at a value: [join $unseen { }]" }
    # CLK -> SO, worst
    set h [* 0.5 $vdd]
    set cso [clk_to_out $t [lindex $w 0] [lindex $w [+ 1 [lsearch -exact $outs SO]]] $h $P]
    set kv [list "clk_to_so_ps [ps $cso Inf] ps" "period_ns [format %.2f [* 1e9 $P]] ns" \
        "cycles $ncyc -" "checks $nchk -" "mismatches [llength $bad] -" "run_s $secs s" \
        "corner $corner -" "vdd [format %.2f $vdd] V" "temp [dict get $cfg temp] C"]
    set summary [format "%d checks of %d outputs over %d cycles, CLK->SO %s ps, %s s" \
        $nchk [llength $outs] $ncyc [ps $cso Inf] $secs]
    verdict $res block_row_sim $corner $summary $kv $bad $work [dict get $opt -keep]
}

rowmain $argv
exit 0
