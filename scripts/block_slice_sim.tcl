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
source [file join $root tcl occam register.tcl]

proc usage {{msg ""}} {
    if {$msg ne ""} { puts stderr "block_slice_sim.tcl: $msg" }
    puts stderr "usage: tclsh scripts/block_slice_sim.tcl -corner <tt_025C_1v80|...> -netlist <file>\
        -cell <subckt> -out <result> -work <dir> \[-cycles N\] \[-period s\] \[-keep 0|1\] \[-timeout s\]"
    exit 1
}

proc parse_corner {name} {
    if {![regexp {^([a-z]+)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$} $name -> lib neg t vi vf]} {
        usage "bad corner name '$name' (expected e.g. tt_025C_1v80)"
    }
    set temp [scan $t %d]
    if {$neg eq "n"} { set temp [- $temp] }
    return [dict create lib $lib temp $temp vdd [double "[scan $vi %d].$vf"]]
}

proc read_pins {file name} {
    if {![file readable $file]} { error "no netlist $file" }
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> n rest] && $n eq $name} {
            return [lsearch -all -inline -not -regexp $rest {=}]
        }
    }
    error "$file has no .subckt $name"
}

proc write_result {file status summary {kv {}} {extra {}}} {
    set f [open $file w]
    puts $f "$status $summary"
    foreach l $kv { puts $f $l }
    foreach l $extra { puts $f $l }
    close $f
}

proc pwl {pts} {
    set s {}
    foreach {t v} $pts { lappend s [format %.6g $t] [format %.6g $v] }
    return [join $s " "]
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

proc read_data {file ncols} {
    if {![file exists $file]} { error "ngspice wrote no data ($file)" }
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set t {}; set cols [lrepeat $ncols {}]
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w] || ![string is double [lindex $w 0]]} continue
        if {[llength $w] != $ncols + 1} { error "data line has [llength $w] fields, expected [+ $ncols 1]" }
        lappend t [lindex $w 0]
        for {set c 0} {$c < $ncols} {incr c} { lset cols $c end+1 [lindex $w $c+1] }
    }
    if {[llength $t] < 2} { error "ngspice data has [llength $t] time points" }
    return [list $t $cols]
}

proc crossings {t wave level dir} {
    set out {}
    set n [llength $t]
    set v0 [lindex $wave 0]
    for {set k 1} {$k < $n} {incr k} {
        set v1 [lindex $wave $k]
        if {($dir eq "rise" && $v0 < $level && $v1 >= $level) ||
            ($dir eq "fall" && $v0 > $level && $v1 <= $level)} {
            set ta [lindex $t $k-1] ; set tb [lindex $t $k]
            lappend out [+ $ta [* [- $tb $ta] [/ [- $level $v0] [double [- $v1 $v0]]]]]
        }
        set v0 $v1
    }
    return $out
}

proc sample_at {t wave ts} {
    set lo 0; set hi [- [llength $t] 1]
    if {$ts >= [lindex $t $hi]} { return [lindex $wave $hi] }
    while {$hi - $lo > 1} {
        set mid [/ [+ $lo $hi] 2]
        if {[lindex $t $mid] <= $ts} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $t $lo]; set t1 [lindex $t $hi]
    set v0 [lindex $wave $lo]; set v1 [lindex $wave $hi]
    if {$t1 == $t0} { return $v1 }
    return [+ $v0 [* [- $v1 $v0] [/ [- $ts $t0] [- $t1 $t0]]]]
}

proc first_after {list t0} {
    foreach x $list { if {$x >= $t0} { return $x } }
    return ""
}

proc ps {s} { return [expr {$s eq "inf" || $s eq "-inf" ? $s : [format %.1f [* 1e12 $s]]}] }

proc main {argv} {
    global env root
    set opt [dict create -corner "" -netlist "" -cell "" -out "" -work "" -cycles "" \
        -period "" -keep 0 -timeout 3600 -label ""]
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
    set k $occam::register::k
    set nbits $occam::register::bits
    set res [file normalize [dict get $opt -out]]
    file mkdir [file dirname $res]
    set cell [dict get $opt -cell]
    set netlist [file normalize [dict get $opt -netlist]]
    set ncyc [dict get $opt -cycles]
    if {$ncyc eq ""} { set ncyc [expr {$nbits + 2}] }
    set P [dict get $opt -period]
    if {$P eq ""} { set P [expr {2 * (1e-9 + ($k + 2) * 1.0e-9)}] }
    set t1 1e-9
    set edge 50e-12
    set stop [expr {$t1 + $ncyc * $P}]
    set tmax 50e-12
    set t0 [clock milliseconds]

    if {[catch {read_pins $netlist $cell} pins]} {
        write_result $res ERROR $pins
        puts "block_slice_sim $corner: ERROR $pins"
        return
    }
    foreach p {CLK SI SI_N SO SO_N VGND VPWR} {
        if {$p ni $pins} {
            write_result $res ERROR "$netlist: .subckt $cell has no pin $p"
            puts "block_slice_sim $corner: ERROR no pin $p"
            return
        }
    }
    set work [file join [file normalize [dict get $opt -work]] ${corner}_[pid]]
    file delete -force $work
    file mkdir $work

    # stimulus
    set si [lfsr $ncyc]
    set clk [list 0 0]
    for {set c 0} {$c < $ncyc} {incr c} {
        set t [+ $t1 [* $c $P]]
        lappend clk $t 0 [+ $t $edge] $vdd [+ $t [/ $P 2]] $vdd [+ $t [/ $P 2] $edge] 0
    }
    set v [lindex $si 0]
    set sip [list 0 [* $v $vdd]] ; set sinp [list 0 [* [- 1 $v] $vdd]]
    for {set c 1} {$c < $ncyc} {incr c} {
        set t [+ $t1 [* [- $c 1] $P] [* 0.75 $P]]
        set w [lindex $si $c]
        lappend sip $t [* $v $vdd] [+ $t $edge] [* $w $vdd]
        lappend sinp $t [* [- 1 $v] $vdd] [+ $t $edge] [* [- 1 $w] $vdd]
        set v $w
    }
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

    set deck [file join $work block_$corner.spice]
    set data [file join $work block_$corner.data]
    set log [file join $work block_$corner.log]
    set f [open $deck w]
    puts $f "* block_slice_sim.tcl: $cell at $corner, $ncyc cycles of [format %.4g $P] s"
    puts $f ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $cfg lib]"
    puts $f ".param mc_mm_switch=0"
    puts $f ".temp [dict get $cfg temp]"
    # gear integration: the trapezoidal method stopped with "timestep too
    # small" at a falling clock edge on the generated schematic
    puts $f ".option temp=[dict get $cfg temp] tnom=25 method=gear"
    puts $f ".include $netlist"
    puts $f "Vvdd vdd 0 $vdd"
    puts $f "Vclk clk 0 PWL([pwl $clk])"
    puts $f "Vsi si 0 PWL([pwl $sip])"
    puts $f "Vsin si_n 0 PWL([pwl $sinp])"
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
    set vcols {}
    foreach c $cols { lappend vcols "v($c)" }
    # only the compared nodes are kept (all of an R-C netlist's nodes would
    # cost memory and time)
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
    puts $f "* written by block_slice_sim.tcl: the kit's recommended ngspice settings"
    puts $f "set ngbehavior=hsa"
    puts $f "set num_threads=1"
    puts $f "set ng_nomodcheck"
    close $f
    puts "block_slice_sim $corner: $cell, $ncyc cycles of [format %.2f [* 1e9 $P]] ns; work $work"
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
        puts "block_slice_sim $corner: ERROR $why"
        return
    }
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
        lappend kv "pulse_P${p}_ps [ps $wmin] ps"
        set pmin [min $pmin $wmin]
    }
    set gmin inf
    for {set p 0} {$p < $k} {incr p} {
        foreach tf [lindex $falls $p] {
            set tr [first_after [lindex $rises $p+1] [- $tf [/ $P 4]]]
            if {$tr ne ""} { set gmin [min $gmin [- $tr $tf]] }
        }
    }
    if {$gmin ne "inf" && $gmin <= 0} { lappend bad "neighbouring pulses overlap at 50 % (gap [ps $gmin] ps)" }
    set tb [+ $pb $k 1]
    set dmax 0
    for {set i 0} {$i <= $k} {incr i} {
        set a [lindex $w [+ $tb $i]] ; set b [lindex $w [+ $tb $i 1]]
        foreach ta [crossings $t $a $h rise] {
            set tx [first_after [crossings $t $b $h rise] $ta]
            if {$tx ne ""} { set dmax [max $dmax [- $tx $ta]] }
        }
    }
    set soi [expr {[lsearch -exact $cols so]}]
    set cso 0
    set sos [concat [crossings $t [lindex $w $soi] $h rise] [crossings $t [lindex $w $soi] $h fall]]
    foreach tc [crossings $t [lindex $w 0] $h rise] {
        set tx [first_after [lsort -real $sos] $tc]
        if {$tx ne "" && $tx - $tc < $P / 2} { set cso [max $cso [- $tx $tc]] }
    }
    set kv [linsert $kv 0 "pulse_min_ps [ps $pmin] ps" "gap_min_ps [ps $gmin] ps" \
        "stage_rise_ps [ps $dmax] ps" "clk_to_so_ps [ps $cso] ps" "period_ns [format %.2f [* 1e9 $P]] ns" \
        "cycles $ncyc -" "checks $nchk -" "mismatches [llength $bad] -" "run_s $secs s" \
        "corner $corner -" "vdd [format %.2f $vdd] V" "temp [dict get $cfg temp] C"]
    if {[llength $unseen]} { lappend bad "bits never checked at a value: [join $unseen { }]" }
    set summary [format "%d checks of %d latches over %d cycles, pulse >= %s ps, gap %s ps, CLK->SO %s ps, %s s%s" \
        $nchk [llength $lat] $ncyc [ps $pmin] [ps $gmin] [ps $cso] $secs \
        [expr {[dict get $opt -label] ne "" ? " ([dict get $opt -label])" : ""}]]
    if {[llength $bad]} {
        write_result $res FAIL "[llength $bad] problems: $summary" $kv [lrange $bad 0 39]
        puts "block_slice_sim $corner: FAIL [llength $bad] problems: $summary"
        set keep 1
    } else {
        write_result $res PASS $summary $kv
        puts "block_slice_sim $corner: PASS $summary"
        set keep [dict get $opt -keep]
    }
    if {!$keep} { file delete -force $work }
}

# (scripts/block_row_sim.tcl sources this file for its helpers)
if {[file normalize [info script]] eq [file normalize $::argv0]} {
    main $argv
    exit 0
}
