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
    set opt [dict create -corner "" -netlist "" -cell "" -out "" -work "" -cycles "" \
        -period "" -keep 0 -timeout 3600]
    if {[llength $argv] % 2} { usage "odd number of arguments" }
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { usage "unknown option $k" }
        dict set opt $k $v
    }
    foreach k {-corner -netlist -cell -out -work} {
        if {[dict get $opt $k] eq ""} { usage "$k is required" }
    }
    if {![info exists env(PDK_ROOT)]} { usage "PDK_ROOT is not set" }
    set corner [dict get $opt -corner]
    set cfg [parse_corner $corner]
    set vdd [dict get $cfg vdd]
    occam::blockrow::instances   ;# configures occam::register for the block
    set k $occam::register::k
    set nbits $occam::register::bits
    set res [file normalize [dict get $opt -out]]
    file mkdir [file dirname $res]
    set cell [dict get $opt -cell]
    set netlist [file normalize [dict get $opt -netlist]]
    set ncyc [dict get $opt -cycles]
    if {$ncyc eq ""} { set ncyc [expr {$nbits + 4}] }
    set P [dict get $opt -period]
    if {$P eq ""} { set P [expr {2 * (1e-9 + ($k + 3) * 1.0e-9)}] }
    set t1 1e-9
    set edge 50e-12
    set stop [expr {$t1 + $ncyc * $P}]
    set tmax 50e-12
    set t0 [clock milliseconds]

    set ins {CLK SI SEL}
    set outs {}
    foreach {p d} [occam::blockrow::ports] { if {$d eq "output"} { lappend outs $p } }
    if {[catch {read_pins $netlist $cell} pins]} {
        write_result $res ERROR $pins
        puts "block_row_sim $corner: ERROR $pins"
        return
    }
    foreach p [concat $ins $outs VDD VSS] {
        if {$p ni $pins} {
            write_result $res ERROR "$netlist: .subckt $cell has no pin $p"
            puts "block_row_sim $corner: ERROR no pin $p"
            return
        }
    }
    set work [file join [file normalize [dict get $opt -work]] ${corner}_[pid]]
    file delete -force $work
    file mkdir $work

    # stimulus
    set seq [lfsr [+ $ncyc 3]]
    set si [lrange $seq 0 end-3]
    set sel [lrange $seq 3 end]
    set clk [list 0 0]
    for {set c 0} {$c < $ncyc} {incr c} {
        set t [+ $t1 [* $c $P]]
        lappend clk $t 0 [+ $t $edge] $vdd [+ $t [/ $P 2]] $vdd [+ $t [/ $P 2] $edge] 0
    }
    set wave {}
    foreach bits [list $si $sel] {
        set v [lindex $bits 0]
        set pts [list 0 [* $v $vdd]]
        for {set c 1} {$c < $ncyc} {incr c} {
            set t [+ $t1 [* [- $c 1] $P] [* 0.75 $P]]
            set w [lindex $bits $c]
            lappend pts $t [* $v $vdd] [+ $t $edge] [* $w $vdd]
            set v $w
        }
        lappend wave $pts
    }
    set cols [concat clk [lmap p $outs {string tolower $p}]]

    set deck [file join $work block_$corner.spice]
    set data [file join $work block_$corner.data]
    set log [file join $work block_$corner.log]
    set f [open $deck w]
    puts $f "* block_row_sim.tcl: $cell at $corner, $ncyc cycles of [format %.4g $P] s"
    puts $f ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $cfg lib]"
    puts $f ".param mc_mm_switch=0"
    puts $f ".temp [dict get $cfg temp]"
    puts $f ".option temp=[dict get $cfg temp] tnom=25 method=gear"
    puts $f ".include $netlist"
    puts $f "Vvdd vdd 0 $vdd"
    puts $f "Vclk clk 0 PWL([pwl $clk])"
    puts $f "Vsi si 0 PWL([pwl [lindex $wave 0]])"
    puts $f "Vsel sel 0 PWL([pwl [lindex $wave 1]])"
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
    set vcols [lmap c $cols {string cat "v(" $c ")"}]
    puts $f ".save [join $vcols { }]"
    puts $f ".control"
    puts $f "set wr_singlescale"
    puts $f "set wr_vecnames"
    puts $f "option numdgt=7"
    puts $f "tran [format %.4g [/ $tmax 5]] [format %.6g $stop] 0 [format %.4g $tmax]"
    puts $f "wrdata $data [join $vcols { }]"
    puts $f "quit"
    puts $f ".endc"
    puts $f ".end"
    close $f
    set f [open [file join $work .spiceinit] w]
    puts $f "* written by block_row_sim.tcl: the kit's recommended ngspice settings"
    puts $f "set ngbehavior=hsa"
    puts $f "set num_threads=1"
    puts $f "set ng_nomodcheck"
    close $f
    puts "block_row_sim $corner: $cell, $ncyc cycles of [format %.2f [* 1e9 $P]] ns; work $work"
    set here [pwd]
    cd $work
    set err ""
    if {[catch {exec timeout [dict get $opt -timeout] ngspice -b -o $log $deck} msg]} {
        set err "ngspice: [string trim [string range $msg 0 300]]"
    }
    cd $here
    if {[catch {read_data $data [llength $cols]} r]} {
        set why "ngspice failed: $r[expr {$err ne "" ? "; $err" : ""}]; see $log"
        write_result $res ERROR $why
        puts "block_row_sim $corner: ERROR $why"
        return
    }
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
    set soi [+ 1 [lsearch -exact $outs SO]]
    set sos [lsort -real [concat [crossings $t [lindex $w $soi] $h rise] [crossings $t [lindex $w $soi] $h fall]]]
    set cso 0
    foreach tc [crossings $t [lindex $w 0] $h rise] {
        set tx [first_after $sos $tc]
        if {$tx ne "" && $tx - $tc < $P / 2} { set cso [max $cso [- $tx $tc]] }
    }
    set kv [list "clk_to_so_ps [ps $cso] ps" "period_ns [format %.2f [* 1e9 $P]] ns" \
        "cycles $ncyc -" "checks $nchk -" "mismatches [llength $bad] -" "run_s $secs s" \
        "corner $corner -" "vdd [format %.2f $vdd] V" "temp [dict get $cfg temp] C"]
    set summary [format "%d checks of %d outputs over %d cycles, CLK->SO %s ps, %s s" \
        $nchk [llength $outs] $ncyc [ps $cso] $secs]
    if {[llength $bad]} {
        write_result $res FAIL "[llength $bad] problems: $summary" $kv [lrange $bad 0 39]
        puts "block_row_sim $corner: FAIL [llength $bad] problems: $summary"
        set keep 1
    } else {
        write_result $res PASS $summary $kv
        puts "block_row_sim $corner: PASS $summary"
        set keep [dict get $opt -keep]
    }
    if {!$keep} { file delete -force $work }
}

rowmain $argv
exit 0
