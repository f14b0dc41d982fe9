# block_slice_sim.tcl -- the tiled slice macro in ngspice: a pattern shifted
# through every bit, one corner per run (one ngspice session: the models
# are loaded once).
#
# Usage:
#   tclsh scripts/block_slice_sim.tcl -corner tt_025C_1v80 -netlist <file>
#         -cell <subckt> -out <result-file> -work <dir>
#         [-cycles N] [-period s] [-keep 0|1] [-timeout s] [-label text]
#
# The netlist holds `.subckt <cell>` with the macro's pins (CLK SI SI_N SO
# SO_N VGND VPWR, in any order) and its internal nets named as
# tcl/occam/register.tcl names them (B<n>, T<g>, P<p>, TAP<t>): the
# extracted layout (its nets labelled) or the generated schematic.
#
# Stimulus: CLK a square wave of period P (default 2 * (1 ns + (k+2) *
# 1 ns): half a period holds the rising wave through the chain's k+2
# stages, about 1 ns each at the slow corner; the falling wave is faster),
# rising first at 1 ns, 50 ps edges (0-100 %); SI / SI_N complementary,
# from a fixed 7-bit LFSR sequence (x^7 + x^6 + 1, seed 0x33: with
# bits + 2 clocks every latch is seen at 0 and at 1),
# changing 3/4 of a period after each rising edge (the clock is low, no
# pulse runs). Loads: 5 fF on SO and on SO_N. N cycles (default bits + 2).
# A period too short for the chain shows as overlapping pulses or wrong
# bits, never as a pass.
#
# Checked: at the end of every cycle (0.1 ns before the next rising edge)
# every latch output (B1..SO, and T of every group but the last, whose
# output drives nothing and has no named net) is compared with the model
# (occam::register::step) wherever the model knows the bit (bit n is known
# after n clocks); a '1' must be above 90 % of VDD and its complement
# below 10 %, a '0' the reverse. PASS needs every known bit right, every
# bit checked at both values at least once.
# Figures (the result's key value unit lines): per pulse P0..Pk its
# narrowest width (50 % to 50 %), the least gap between pulse p falling
# and pulse p+1 rising, the chain's stage delay (rising, worst), CLK to SO
# (rising clock edge to SO crossing 50 %, worst), the number of checks,
# the run time.
#
# Result: first line PASS/FAIL/ERROR <summary>, then `key value unit`
# lines, then one line per mismatch (at most 40). Exit 0 when the result
# was written, 1 on usage errors. Work files in <work>/<corner>_<pid>
# (removed unless -keep 1 or ngspice failed).
namespace path {::tcl::mathop ::tcl::mathfunc}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib spice.tcl]
source [file join $root tcl occam register.tcl]

proc usage {{msg ""}} {
    if {$msg ne ""} { puts stderr "block_slice_sim.tcl: $msg" }
    puts stderr "usage: tclsh scripts/block_slice_sim.tcl -corner <tt_025C_1v80|...> -netlist <file>\
        -cell <subckt> -out <result> -work <dir> \[-cycles N\] \[-period s\] \[-keep 0|1\] \[-timeout s\]"
    exit 1
}

# lfsr -- n bits of the 7-bit maximal LFSR x^7 + x^6 + 1 from seed 0x33
proc lfsr {n} {
    set r 0x33
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set b [expr {(($r >> 6) ^ ($r >> 5)) & 1}]
        set r [expr {(($r << 1) | $b) & 0x7f}]
        lappend out $b
    }
    return $out
}

# bit_wave -- PWL points of a pin taking bits[c] (0/1 of vdd) in cycle c:
#             each change 3/4 of a period after the rising clock edge of
#             the cycle before (t1 + (c-1) P), over edge
proc bit_wave {bits t1 P edge vdd} {
    set v [lindex $bits 0]
    set pts [list 0 [* $v $vdd]]
    for {set c 1} {$c < [llength $bits]} {incr c} {
        set t [+ $t1 [* [- $c 1] $P] [* 0.75 $P]]
        set w [lindex $bits $c]
        lappend pts $t [* $v $vdd] [+ $t $edge] [* $w $vdd]
        set v $w
    }
    return $pts
}

# block_start -- the start every block simulation shares: the options
#   over defaults (usage on bad ones), the corner, the register's size (k,
#   nbits), the result file's folder, -cycles (default nbits + xcyc) and
#   -period (default 2 (1 ns + (k + xst) 1 ns)), the timing (t1, edge,
#   stop, tmax, t0), the netlist's pins (each of need among them, else an
#   ERROR result) and a fresh work folder; returns a dict of them (""
#   after an ERROR result)
proc block_start {argv defaults tag xcyc xst need} {
    set opt [read_opts $defaults $argv]
    require_opts $opt {-corner -netlist -cell -out -work}
    set corner [dict get $opt -corner]
    set cfg [parse_corner $corner]
    set vdd [dict get $cfg vdd]
    set k $occam::register::k
    set nbits $occam::register::bits
    set res [file normalize [dict get $opt -out]]
    file mkdir [file dirname $res]
    set cell [dict get $opt -cell]
    set netlist [file normalize [dict get $opt -netlist]]
    set ncyc [dict get $opt -cycles]
    if {$ncyc eq ""} { set ncyc [expr {$nbits + $xcyc}] }
    set P [dict get $opt -period]
    if {$P eq ""} { set P [expr {2 * (1e-9 + ($k + $xst) * 1.0e-9)}] }
    set t1 1e-9
    set edge 50e-12
    set stop [expr {$t1 + $ncyc * $P}]
    set tmax 50e-12
    set t0 [clock milliseconds]
    set pins [dut_pins $netlist $cell $need $res $tag $corner]
    if {$pins eq ""} { return "" }
    set work [file join [file normalize [dict get $opt -work]] ${corner}_[pid]]
    file delete -force $work
    file mkdir $work
    set s [dict create]
    foreach v {opt corner cfg vdd k nbits res cell netlist ncyc P t1 edge stop tmax t0 pins work} {
        dict set s $v [set $v]
    }
    return $s
}

# dut_pins -- the pins of the netlist's .subckt cell, each pin of need
#             among them; else an ERROR result and "" (tag: the tool's
#             name in the printed line)
proc dut_pins {netlist cell need res tag corner} {
    if {[catch {read_pins $netlist $cell -missing "no netlist %1\$s"} pins]} {
        write_result $res "ERROR $pins"
        puts "$tag $corner: ERROR $pins"
        return ""
    }
    foreach p $need {
        if {$p ni $pins} {
            write_result $res "ERROR $netlist: .subckt $cell has no pin $p"
            puts "$tag $corner: ERROR no pin $p"
            return ""
        }
    }
    return $pins
}

# deck_open -- begin the deck <work>/block_<corner>.spice (s from
#              block_start): title, models, the netlist, the supply and
#              the clock; returns its channel
proc deck_open {s tag} {
    dict with s {}
    set f [open [file join $work block_$corner.spice] w]
    puts $f "* $tag.tcl: $cell at $corner, $ncyc cycles of [format %.4g $P] s"
    # gear integration: the trapezoidal method stopped with "timestep too
    # small" at a falling clock edge on the generated schematic
    deck_head $f $cfg method=gear
    puts $f ".include $netlist"
    puts $f "Vvdd vdd 0 $vdd"
    puts $f "Vclk clk 0 PWL([pwl_text [square_wave $t1 $P $edge $ncyc $vdd]])"
    return $f
}

# deck_run -- end the deck (one transient, only the nodes cols saved: all
#             of an R-C netlist's nodes would cost memory and time) and run
#             ngspice on it in work; returns the waveforms {t cols}, or ""
#             after an ERROR result
proc deck_run {s tag f cols} {
    dict with s {}
    set deck [file join $work block_$corner.spice]
    set data [file join $work block_$corner.data]
    set log [file join $work block_$corner.log]
    set vcols [lmap c $cols {string cat "v(" $c ")"}]
    puts $f ".save [join $vcols { }]"
    tran_control $f $tmax $stop $data $vcols
    close $f
    puts "$tag $corner: $cell, $ncyc cycles of [format %.2f [* 1e9 $P]] ns; work $work"
    write_spiceinit $work $tag.tcl
    set err [ngspice_batch $work $deck $log [dict get $opt -timeout] 300]
    if {[catch {read_data $data [llength $cols]} r]} {
        set why "ngspice failed: $r[expr {$err ne "" ? "; $err" : ""}]; see $log"
        write_result $res "ERROR $why"
        puts "$tag $corner: ERROR $why"
        return ""
    }
    return $r
}

# clk_to_out -- the worst delay from a rising 50 % crossing of clk to the
#               next crossing (either way) of out within half a period
proc clk_to_out {t clk out h P} {
    set outs [lsort -real [concat [crossings $t $out $h rise] [crossings $t $out $h fall]]]
    set worst 0
    foreach tc [crossings $t $clk $h rise] {
        set tx [first_after $outs $tc]
        if {$tx ne "" && $tx - $tc < $P / 2} { set worst [max $worst [- $tx $tc]] }
    }
    return $worst
}

# verdict -- the result (PASS, or FAIL with the problems, at most 40
#            listed) written and printed; the work files removed on a
#            PASS unless keep
proc verdict {res tag corner summary kv bad work keep} {
    if {[llength $bad]} {
        write_result $res "FAIL [llength $bad] problems: $summary" $kv [lrange $bad 0 39]
        puts "$tag $corner: FAIL [llength $bad] problems: $summary"
        set keep 1
    } else {
        write_result $res "PASS $summary" $kv
        puts "$tag $corner: PASS $summary"
    }
    if {!$keep} { file delete -force $work }
}

proc main {argv} {
    global env root
    set s [block_start $argv {-corner "" -netlist "" -cell "" -out "" -work "" -cycles "" \
        -period "" -keep 0 -timeout 3600 -label ""} block_slice_sim 2 2 {CLK SI SI_N SO SO_N VGND VPWR}]
    if {$s eq ""} return
    dict with s {}

    # stimulus
    set si [lfsr $ncyc]
    set sip [bit_wave $si $t1 $P $edge $vdd]
    set sinp [bit_wave [lmap b $si {- 1 $b}] $t1 $P $edge $vdd]
    # saved nodes: CLK, SI, the Q/Q_N of every latch in shift order,
    # pulses, taps
    # (a latch whose output drives nothing, T of the last group, has no
    # named net in the layout: it is not compared)
    set lat {}
    foreach l [occam::register::latchnets] {
        if {[occam::register::named [lindex $l 3]]} { lappend lat $l }
    }
    set cols {clk si}
    foreach l $lat { lappend cols "xdut.[string tolower [lindex $l 3]]" "xdut.[string tolower [lindex $l 4]]" }
    # SO/SO_N are pins: saved under their own names
    set cols [string map {xdut.so_n so_n xdut.so so} $cols]
    for {set p 0} {$p <= $k} {incr p} { lappend cols xdut.p$p }
    for {set t 0} {$t <= $k + 1} {incr t} { lappend cols xdut.tap$t }

    set f [deck_open $s block_slice_sim]
    puts $f "Vsi si 0 PWL([pwl_text $sip])"
    puts $f "Vsin si_n 0 PWL([pwl_text $sinp])"
    set conn {}
    foreach p $pins {
        switch -- $p {
            VPWR { lappend conn vdd }
            VGND { lappend conn 0 }
            CLK - SI - SI_N - SO - SO_N { lappend conn [string tolower $p] }
            default { error "unexpected pin $p" }
        }
    }
    puts $f "Xdut [join $conn { }] $cell"
    puts $f "Cso so 0 5f"
    puts $f "Cson so_n 0 5f"
    set r [deck_run $s block_slice_sim $f $cols]
    if {$r eq ""} return
    lassign $r t w
    set secs [format %.1f [/ [- [clock milliseconds] $t0] 1000.0]]

    # judge: every latch at the end of every cycle against the model
    set state [dict create]
    foreach l $lat { dict set state [lindex $l 3] x }
    set bad {} ; set nchk 0
    set seen [dict create]
    set lo [* 0.1 $vdd] ; set hi [* 0.9 $vdd]
    for {set c 0} {$c < $ncyc} {incr c} {
        set state [occam::register::step $state [lindex $si $c]]
        set ts [- [+ $t1 [* [+ $c 1] $P]] 0.1e-9]
        set i 0
        foreach l $lat {
            set q [lindex $l 3]
            set want [dict get $state $q]
            set vq [sample_at $t [lindex $w [+ 2 [* 2 $i]]] $ts]
            set vn [sample_at $t [lindex $w [+ 3 [* 2 $i]]] $ts]
            incr i
            if {$want eq "x"} continue
            incr nchk
            dict set seen $q,$want 1
            set ok [expr {$want ? ($vq > $hi && $vn < $lo) : ($vq < $lo && $vn > $hi)}]
            if {!$ok} {
                lappend bad [format "mismatch cycle %d latch %s (%s) expected %d got Q %.3f V Q_N %.3f V" \
                    [+ $c 1] [lindex $l 0] $q $want $vq $vn]
            }
        }
    }
    set unseen {}
    foreach l $lat {
        foreach b {0 1} {
            if {![dict exists $seen [lindex $l 3],$b]} { lappend unseen "[lindex $l 3]=$b" }
        }
    }
    # figures: pulses, gaps, stage delay, CLK -> SO
    set h [* 0.5 $vdd]
    set pb [+ 2 [* 2 [llength $lat]]]
    set kv {}
    set rises {} ; set falls {}
    set pmin inf
    for {set p 0} {$p <= $k} {incr p} {
        set wv [lindex $w [+ $pb $p]]
        set ri [crossings $t $wv $h rise] ; set fi [crossings $t $wv $h fall]
        lappend rises $ri ; lappend falls $fi
        set wmin inf
        foreach tr $ri {
            set tf [first_after $fi $tr]
            if {$tf ne ""} { set wmin [min $wmin [- $tf $tr]] }
        }
        if {[llength $ri] != $ncyc} { lappend bad "pulse P$p rose [llength $ri] times in $ncyc cycles" }
        lappend kv "pulse_P${p}_ps [ps $wmin Inf] ps"
        set pmin [min $pmin $wmin]
    }
    set gmin inf
    for {set p 0} {$p < $k} {incr p} {
        foreach tf [lindex $falls $p] {
            set tr [first_after [lindex $rises $p+1] [- $tf [/ $P 4]]]
            if {$tr ne ""} { set gmin [min $gmin [- $tr $tf]] }
        }
    }
    if {$gmin ne "inf" && $gmin <= 0} { lappend bad "neighbouring pulses overlap at 50 % (gap [ps $gmin Inf] ps)" }
    set tb [+ $pb $k 1]
    set dmax 0
    for {set i 0} {$i <= $k} {incr i} {
        set a [lindex $w [+ $tb $i]] ; set b [lindex $w [+ $tb $i 1]]
        foreach ta [crossings $t $a $h rise] {
            set tx [first_after [crossings $t $b $h rise] $ta]
            if {$tx ne ""} { set dmax [max $dmax [- $tx $ta]] }
        }
    }
    set cso [clk_to_out $t [lindex $w 0] [lindex $w [lsearch -exact $cols so]] $h $P]
    set kv [linsert $kv 0 "pulse_min_ps [ps $pmin Inf] ps" "gap_min_ps [ps $gmin Inf] ps" \
        "stage_rise_ps [ps $dmax Inf] ps" "clk_to_so_ps [ps $cso Inf] ps" "period_ns [format %.2f [* 1e9 $P]] ns" \
        "cycles $ncyc -" "checks $nchk -" "mismatches [llength $bad] -" "run_s $secs s" \
        "corner $corner -" "vdd [format %.2f $vdd] V" "temp [dict get $cfg temp] C"]
    if {[llength $unseen]} { lappend bad "bits never checked at a value: [join $unseen { }]" }
    set summary [format "%d checks of %d latches over %d cycles, pulse >= %s ps, gap %s ps, CLK->SO %s ps, %s s%s" \
        $nchk [llength $lat] $ncyc [ps $pmin Inf] [ps $gmin Inf] [ps $cso Inf] $secs \
        [expr {[dict get $opt -label] ne "" ? " ([dict get $opt -label])" : ""}]]
    verdict $res block_slice_sim $corner $summary $kv $bad $work [dict get $opt -keep]
}

# (scripts/block_row_sim.tcl sources this file for its helpers)
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    main $argv
    exit 0
}
