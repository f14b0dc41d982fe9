# pulse.tcl -- the pulse generator's margin on the real pulse path, on the
# Magic-extracted netlists with parasitic R and C, one corner per run.
#
# Usage:
#   tclsh scripts/pulse.tcl -corner tt_025C_1v80 -build build -out build/results
#         [-latches "occam_row__ssaspl_1 ..."] [-stages N] [-keep 0|1] [-timeout s]
#   tclsh scripts/pulse.tcl -report reports/pulse.md -out build/results
#         [-corners "tt_025C_1v80 ss_100C_1v60"]
#
# The stated conditions (the margin is the project's statement):
#   MARGIN   0.25: every pulse, 50 % to 50 % at the latch clock pins, must
#            be at least (1 + MARGIN) times the largest minimum writing pulse
#            of the latches it clocks (min_pw_ps in
#            <out>/<latch>.margins_<corner>, from scripts/margins.tcl).
#   N        1 delay stage (occam_row__dly_1) per pulse: pulse i is
#            occam_row__pgen_1 with A = tap i and B = tap i+1 of the chain,
#            taps N stages apart (-stages overrides).
#   K+1      5 pulses (k = 4 bits and the temporary latch): CLK_pulse1..k
#            and CLK_pulseT, one group of the register.
#   LOAD     each pulse drives the CKP pins of 5 latches (extracted
#            netlists, D/D_N from ideal sources, 5 fF on each Q and Q_N, as
#            in margins.tcl) plus WIRE = 5 fF of wire capacitance to ground
#            (about 25 um of li1/met1 along a row of latches).
#   CLOCK    an ideal clock with 50 ps edges (0-100 %) into the chain's
#            first stage; tap 0 is that stage's output, so every tap has a
#            delay stage's edge. Each tap's load is what the register puts
#            there: the next stage's input and the pgen inputs it feeds
#            (A of pulse i, B of pulse i-1); after the last tap one more
#            stage stands for the chain that goes on.
#   CYCLES   three clock cycles; D/D_N of all latches are 1/0, then 0/1,
#            then 1/0 (changed while the clock is low), so every latch is
#            written both ways at least once.
#
# Measured, per latch group (one bench per latch in -latches, all in one
# ngspice session with the models loaded once):
#   pulse_ps       the narrowest pulse, 50 % to 50 %, over the 5 pulses and
#                  3 cycles, at the latch pins
#   dly_rise_ps / dly_fall_ps   one delay stage in the chain (tap 1 to the
#                  next stage's output), 50 % to 50 %, under its real load
#   gap_ps         the smallest time from pulse i falling through 50 % to
#                  pulse i+1 rising through 50 % (positive: no overlap)
#   overlap_V      the highest voltage both neighbouring pulses reach at
#                  the same time
#   edge rise/fall 10-90 % at the latch pins (worst), peak of the pulses
#   written        every latch holds the written value at the end of every
#                  cycle (Q and Q_N past 90 % / 10 % of VDD)
# PASS needs, for every group: pulse_ps >= (1 + MARGIN) * min_pw_ps (the
# largest of the latches listed), gap_ps > 0, every pulse peak above 90 %
# of VDD, every latch written. A missing netlist or margins result is an
# ERROR (the check could not run); a latch whose min_pw is not finite is a
# FAIL.
#
# Result: <out>/occam_row__pgen_1.pulse_<corner>: first line PASS/FAIL/ERROR
# <summary>, then `key value unit` lines (pulse_ps, min_pw_ps, margin,
# n_stages, dly_rise_ps, dly_fall_ps, ...). Report mode writes the Markdown
# table from the result files of the corners given.
# Corner names as in sim.tcl: <model>_<temp>C_<V>v<mV> (tt_025C_1v80 is tt,
# 25 C, 1.80 V; ss_100C_1v60 is ss, 100 C, 1.60 V; a leading 'n' on the
# temperature is minus).
# Work files: <build>/pulse/<corner>_<pid>/ (removed unless -keep 1 or
# ngspice failed).

namespace path {::tcl::mathop ::tcl::mathfunc}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib spice.tcl]

set PGEN occam_row__pgen_1
set DLY  occam_row__dly_1
set C(margin)  0.25
set C(stages)  1
set C(pulses)  5
set C(fanout)  5
set C(wire)    5e-15
set C(qload)   5e-15
set C(edge)    50e-12
set C(cycles)  3
set C(tmax)    20e-12

proc usage {{msg ""}} {
    if {$msg ne ""} { puts stderr "pulse.tcl: $msg" }
    puts stderr "usage: tclsh scripts/pulse.tcl -corner <tt_025C_1v80|...> -build <dir> -out <dir>\
        \[-latches \"l1 ...\"\] \[-stages N\] \[-keep 0|1\] \[-timeout s\]\n\
        or:    tclsh scripts/pulse.tcl -report <file.md> -out <dir> \[-corners \"c1 c2\"\]"
    exit 1
}

# read_kv -- {status summary kv-dict} of a result file
proc read_kv {file} {
    if {![file readable $file]} { error "$file missing" }
    set f [open $file]; set lines [split [read $f] \n]; close $f
    regexp {^(\S+)\s*(.*)$} [string trim [lindex $lines 0]] -> status summary
    set kv [dict create]
    foreach l [lrange $lines 1 end] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] >= 2} { dict set kv [lindex $w 0] [lindex $w 1] }
    }
    return [list $status $summary $kv]
}

# timing -- the clock plan: {t_first period} from the chain length
proc timing {} {
    global C
    # half a period holds the whole chain's rising and falling waves
    # (a stage is under 1.2 ns on either edge at the slow corner)
    set nst [+ [* $C(pulses) $C(stages)] 2]
    set half [+ 1e-9 [* $nst 1.2e-9]]
    return [list 1e-9 [* 2 $half]]
}

proc clock_pts {vdd} {
    global C
    lassign [timing] t1 P
    return [square_wave $t1 $P $C(edge) $C(cycles) $vdd]
}

# the data written in cycle c (D value)
proc dval {c} { return [expr {$c % 2 == 0 ? 1 : 0}] }

proc d_pts {vdd inv} {
    global C
    lassign [timing] t1 P
    set v [expr {[dval 0] ^ $inv}]
    set pts [list 0 [* $v $vdd]]
    for {set c 1} {$c < $C(cycles)} {incr c} {
        set t [- [+ $t1 [* $c $P]] [/ $P 4]]
        set w [expr {[dval $c] ^ $inv}]
        lappend pts $t [* $v $vdd] [+ $t $C(edge)] [* $w $vdd]
        set v $w
    }
    return $pts
}

#-----------------------------------------------------------------------
# write_deck -- one bench per latch: chain, pulse generators, latches;
# returns the list of saved columns (names) in order
#-----------------------------------------------------------------------
proc write_deck {deck corner cfg benches data} {
    global env C PGEN DLY
    set vdd [dict get $cfg vdd]
    set S $C(stages) ; set K1 $C(pulses)
    set f [open $deck w]
    puts $f "* pulse.tcl deck, corner $corner"
    deck_head $f $cfg
    puts $f "Vvdd vdd 0 $vdd"
    puts $f "Vclk clk 0 PWL([pwl_text [clock_pts $vdd]])"
    puts $f "Vd d 0 PWL([pwl_text [d_pts $vdd 0]])"
    puts $f "Vdn dn 0 PWL([pwl_text [d_pts $vdd 1]])"
    set incs {}
    foreach b $benches {
        foreach n [list [dict get $b dly] [dict get $b pgen] [dict get $b latch]] {
            if {[dict get $n file] ni $incs} { lappend incs [dict get $n file] }
        }
    }
    foreach i $incs { puts $f ".include [file normalize $i]" }
    set cols {}
    set gi 0
    foreach b $benches {
        incr gi
        set g "g$gi"
        set dly [dict get $b dly] ; set pg [dict get $b pgen] ; set lat [dict get $b latch]
        puts $f "\n* group $gi: pulses into [dict get $lat name]"
        # the chain: stage 1 from the clock; tap i = output of stage 1 + i*S;
        # one extra stage after the last tap
        set nst [+ 1 [* $K1 $S] 1]
        set prev clk
        for {set s 1} {$s <= $nst} {incr s} {
            set o ${g}_s$s
            puts $f "X${g}d$s [pin_conn [dict get $dly pins] [dict create A $prev X $o]] [dict get $dly name]"
            set prev $o
        }
        set tap {x {return "${::g}_s[expr {1 + $x * $::C(stages)}]"}}
        set ::g $g
        for {set i 0} {$i < $K1} {incr i} {
            set a [apply $tap $i] ; set bb [apply $tap [+ $i 1]]
            set x ${g}_p$i
            puts $f "X${g}pg$i [pin_conn [dict get $pg pins] [dict create A $a B $bb X $x]] [dict get $pg name]"
            puts $f "C${g}w$i $x 0 $C(wire)"
            for {set j 0} {$j < $C(fanout)} {incr j} {
                set q ${g}_q${i}_$j ; set qn ${g}_qn${i}_$j
                puts $f "X${g}l${i}_$j [pin_conn [dict get $lat pins] [dict create CKP $x D d D_N dn Q $q Q_N $qn]] [dict get $lat name]"
                puts $f "C${g}q${i}_$j $q 0 $C(qload)"
                puts $f "C${g}qn${i}_$j $qn 0 $C(qload)"
            }
        }
        # saved: taps 0..K1 and the stage after tap 1, pulses, latch outputs
        for {set i 0} {$i <= $K1} {incr i} { lappend cols [apply $tap $i] }
        lappend cols ${g}_s[expr {2 + $S}]
        for {set i 0} {$i < $K1} {incr i} { lappend cols ${g}_p$i }
        for {set i 0} {$i < $K1} {incr i} {
            for {set j 0} {$j < $C(fanout)} {incr j} { lappend cols ${g}_q${i}_$j ${g}_qn${i}_$j }
        }
    }
    lassign [timing] t1 P
    set stop [+ $t1 [* $C(cycles) $P]]
    set vcols {}
    foreach c $cols { lappend vcols "v($c)" }
    puts $f ""
    tran_control $f $C(tmax) $stop [file normalize $data] $vcols
    close $f
    return $cols
}

#-----------------------------------------------------------------------
# judge -- the figures of one group from the waveforms
#-----------------------------------------------------------------------
proc judge {t cols base vdd} {
    global C
    set K1 $C(pulses)
    lassign [timing] t1 P
    set h [* 0.5 $vdd] ; set lo [* 0.1 $vdd] ; set hi [* 0.9 $vdd]
    set r [dict create problems {}]
    # delay stage: tap 1 -> the next stage's output
    set a [lindex $cols [+ $base 1]] ; set x [lindex $cols [+ $base $K1 1]]
    set dr {} ; set df {}
    foreach dir {rise fall} {
        foreach ta [crossings $t $a $h $dir] {
            set tx [first_after [crossings $t $x $h $dir] $ta]
            if {$tx ne ""} { lappend [expr {$dir eq "rise" ? "dr" : "df"}] [- $tx $ta] }
        }
    }
    if {![llength $dr] || ![llength $df]} {
        dict lappend r problems "the delay chain did not switch"
        dict set r dr inf ; dict set r df inf
    } else {
        dict set r dr [max {*}$dr] ; dict set r df [max {*}$df]
    }
    # pulses
    set pb [+ $base $K1 2]
    set widths {} ; set peaks {} ; set trs {} ; set tfs {}
    set rises {} ; set falls {}
    for {set i 0} {$i < $K1} {incr i} {
        set w [lindex $cols [+ $pb $i]]
        set ri [crossings $t $w $h rise] ; set fi [crossings $t $w $h fall]
        lappend rises $ri ; lappend falls $fi
        if {[llength $ri] != $C(cycles) || [llength $fi] != $C(cycles)} {
            dict lappend r problems "pulse [+ $i 1] crossed 50 % [llength $ri] times up and [llength $fi] down in $C(cycles) cycles"
            continue
        }
        foreach tr $ri tf $fi {
            lappend widths [- $tf $tr]
            # peak within the pulse, 10-90 % edges
            set pk 0.0
            set k 0
            foreach tt $t {
                if {$tt > $tr && $tt < $tf} { set pk [max $pk [lindex $w $k]] }
                incr k
            }
            lappend peaks $pk
            set r10 [lindex [crossings $t $w $lo rise] [lsearch -exact $ri $tr]]
            set r90 [lindex [crossings $t $w $hi rise] [lsearch -exact $ri $tr]]
            set f90 [lindex [crossings $t $w $hi fall] [lsearch -exact $fi $tf]]
            set f10 [lindex [crossings $t $w $lo fall] [lsearch -exact $fi $tf]]
            if {$r10 ne "" && $r90 ne ""} { lappend trs [- $r90 $r10] }
            if {$f10 ne "" && $f90 ne ""} { lappend tfs [- $f10 $f90] }
        }
    }
    if {![llength $widths]} {
        dict set r pulse inf ; dict set r pulse_max inf
    } else {
        dict set r pulse [min {*}$widths] ; dict set r pulse_max [max {*}$widths]
    }
    dict set r peak [expr {[llength $peaks] ? [min {*}$peaks] : 0.0}]
    dict set r tr [expr {[llength $trs] ? [max {*}$trs] : "inf"}]
    dict set r tf [expr {[llength $tfs] ? [max {*}$tfs] : "inf"}]
    if {[llength $peaks] && [dict get $r peak] < $hi} {
        dict lappend r problems [format "a pulse peaks at %.3f V, under 90 %% of VDD" [dict get $r peak]]
    }
    # neighbours: gap at 50 %, highest common level
    set gaps {} ; set ov 0.0
    for {set i 0} {$i + 1 < $K1} {incr i} {
        foreach tf [lindex $falls $i] {
            set tr [first_after [lindex $rises $i+1] [- $tf [/ $P 4]]]
            if {$tr ne ""} { lappend gaps [- $tr $tf] }
        }
        set w1 [lindex $cols [+ $pb $i]] ; set w2 [lindex $cols [+ $pb $i 1]]
        foreach v1 $w1 v2 $w2 { set ov [max $ov [min $v1 $v2]] }
    }
    dict set r gap [expr {[llength $gaps] ? [min {*}$gaps] : "-inf"}]
    dict set r overlap $ov
    if {![llength $gaps] || [dict get $r gap] <= 0} {
        dict lappend r problems "neighbouring pulses overlap at 50 %"
    }
    # written: every latch at the end of every cycle
    set qb [+ $pb $K1]
    set bad 0
    for {set c 0} {$c < $C(cycles)} {incr c} {
        set ts [- [+ $t1 [* [+ $c 1] $P]] [/ $P 4] 0.1e-9]
        set want [dval $c]
        for {set k 0} {$k < $K1 * $C(fanout)} {incr k} {
            set q [sample_at $t [lindex $cols [+ $qb [* 2 $k]]] $ts]
            set qn [sample_at $t [lindex $cols [+ $qb [* 2 $k] 1]] $ts]
            if {$want ? !($q > $hi && $qn < $lo) : !($q < $lo && $qn > $hi)} { incr bad }
        }
    }
    dict set r unwritten $bad
    if {$bad} { dict lappend r problems "$bad latch states not written (of [* $C(cycles) $K1 $C(fanout)])" }
    return $r
}

#-----------------------------------------------------------------------
# report -- reports/pulse.md from the result files
#-----------------------------------------------------------------------
proc report {opt} {
    global C PGEN
    set out [dict get $opt -out]
    set rows {}
    set n "-"
    foreach corner [dict get $opt -corners] {
        set file [file join $out $PGEN.pulse_$corner]
        if {[catch {read_kv $file} res]} {
            lappend rows "| $corner | ERROR (no result) | | | | | | | | |"
            continue
        }
        lassign $res status summary kv
        set g {k {upvar kv kv; if {[dict exists $kv $k]} { return [dict get $kv $k] }; return -}}
        set n [apply $g n_stages]
        set m [apply $g margin]
        if {$m ne "-" && [string is double $m]} { set m [format "%.0f %%" [* 100 $m]] }
        lappend rows [format "| %s | %s | %s / %s | %s | %s / %s | %s | %s | %s | %s | %s |" \
            $corner $status [apply $g dly_rise_ps] [apply $g dly_fall_ps] [apply $g pulse_ps] \
            [apply $g edge_rise_ps] [apply $g edge_fall_ps] [apply $g gap_ps] [apply $g overlap_V] \
            [apply $g min_pw_ps] [apply $g required_ps] $m]
    }
    set f [open [dict get $opt -report] w]
    puts $f "# Pulse generator margin"
    puts $f ""
    puts $f "Written by scripts/pulse.tcl from its results (extracted netlists with"
    puts $f "parasitic R and C; tt_025C_1v80 = tt, 25 C, 1.80 V; ss_100C_1v60 = ss,"
    puts $f "100 C, 1.60 V)."
    puts $f ""
    puts $f "- Path: an ideal clock edge (50 ps) into a chain of occam_row__dly_1; pulse i is"
    puts $f "  occam_row__pgen_1 with A = tap i and B = tap i+1, taps $n stage(s) apart;"
    puts $f "  $C(pulses) pulses (k = [- $C(pulses) 1] and the temporary latch), each loading its taps as in the register."
    puts $f "- Load on each pulse: the CKP pins of $C(fanout) extracted latches (5 fF on each Q and Q_N)"
    puts $f "  and [format %.0f [* 1e15 $C(wire)]] fF of wire. Widths are 50 % to 50 % at the latch pins; the narrowest"
    puts $f "  of 5 pulses x $C(cycles) clock cycles counts. Edges are 10-90 %, the slowest."
    puts $f "- Margin stated by the project: the pulse must be at least [format %.0f [* 100 $C(margin)]] % longer than the"
    puts $f "  largest minimum writing pulse (reports/margins.md) of the latches it clocks."
    puts $f "  Also checked: neighbouring pulses do not overlap at 50 % (gap > 0), every pulse"
    puts $f "  passes 90 % of VDD, and every latch is written both ways. Both high: the highest"
    puts $f "  level two neighbouring pulses reach at the same instant (where one falls as the next rises)."
    puts $f ""
    puts $f "| Corner | Result | Delay stage rise / fall (ps) | Pulse (ps) | Pulse edge rise / fall (ps) | Gap to next pulse (ps) | Both high (V) | Latch min PW (ps) | Required (ps) | Margin |"
    puts $f "|---|---|---|---|---|---|---|---|---|---|"
    foreach r $rows { puts $f $r }
    close $f
    puts "pulse: report [dict get $opt -report]"
}

#-----------------------------------------------------------------------
# main
#-----------------------------------------------------------------------
proc main {argv} {
    global root env C PGEN DLY
    set opt [read_opts [dict create -corner "" -build "" -out "" -latches occam_row__ssaspl_1 \
        -stages $C(stages) -keep 0 -timeout 1800 -report "" -corners "tt_025C_1v80 ss_100C_1v60"] $argv]
    if {[dict get $opt -report] ne ""} {
        if {[dict get $opt -out] eq ""} { usage "-out is required" }
        report $opt
        return
    }
    require_opts $opt {-corner -build -out}
    set C(stages) [dict get $opt -stages]
    if {![string is integer -strict $C(stages)] || $C(stages) < 1} { usage "-stages must be a whole number >= 1" }
    set corner [dict get $opt -corner]
    set cfg [parse_corner $corner]
    set vdd [dict get $cfg vdd]
    set build [file normalize [dict get $opt -build]]
    set out [file normalize [dict get $opt -out]]
    file mkdir $out
    set result [file join $out $PGEN.pulse_$corner]
    set work [file join $build pulse ${corner}_[pid]]
    file delete -force $work
    file mkdir $work
    set t0 [clock milliseconds]
    puts "pulse $corner: [dict get $cfg lib] models, [dict get $cfg temp] C, $vdd V; work $work"

    # 1. netlists and the latches' minimum writing pulses
    set benches {}
    if {[catch {
        set cell {x {
            set f [file join $::build2 cells $x ${x}_rc.spice]
            set pins [read_pins [file join $::root cells $x $x.cdl] $x]
            set got [read_pins $f $x]
            if {$got ne $pins} { error "netlist $f: pins '$got', CDL order is '$pins'" }
            return [dict create name $x file $f pins $pins]
        }}
        set ::build2 $build
        set dly [apply $cell $DLY] ; set pg [apply $cell $PGEN]
        set mpw 0.0 ; set mpw_of ""
        foreach l [dict get $opt -latches] {
            set lat [apply $cell $l]
            # (D_N is optional: the 9T latch makes it inside)
            foreach p {CKP D Q Q_N} {
                if {$p ni [dict get $lat pins]} { error "latch $l has no pin $p" }
            }
            lassign [read_kv [file join $out $l.margins_$corner]] st sum kv
            if {$st eq "ERROR" || ![dict exists $kv min_pw_ps]} {
                error "no minimum writing pulse for $l at $corner ($st $sum)"
            }
            set v [dict get $kv min_pw_ps]
            if {![string is double -strict $v] || $v eq "inf"} { set v inf }
            if {$mpw ne "inf" && ($v eq "inf" || $v > $mpw)} { set mpw $v ; set mpw_of $l }
            lappend benches [dict create dly $dly pgen $pg latch $lat min_pw $v]
        }
        if {![llength $benches]} { error "no latches given" }
    } msg]} {
        puts "pulse $corner: ERROR $msg"
        write_result $result "ERROR $msg"
        file delete -force $work
        return
    }

    # 2. one deck, one ngspice session
    set deck [file join $work pulse_$corner.spice]
    set data [file join $work pulse_$corner.data]
    set log [file join $work pulse_$corner.log]
    set cols [write_deck $deck $corner $cfg $benches $data]
    write_spiceinit $work pulse.tcl
    set err [ngspice_batch $work $deck $log [dict get $opt -timeout]]
    if {[catch {read_data $data [llength $cols]} res]} {
        set reason "ngspice failed: $res[expr {$err ne "" ? "; $err" : ""}]; see $log"
        puts "pulse $corner: ERROR $reason"
        write_result $result "ERROR $reason"
        return
    }
    lassign $res t waves

    # 3. judge every group
    set per [expr {[llength $cols] / [llength $benches]}]
    set why {}
    set kv {}
    set pmin inf ; set drmax 0 ; set dfmax 0 ; set gmin inf ; set trmax 0 ; set tfmax 0
    set ovmax 0 ; set pkmin $vdd ; set pmax 0
    set gi 0
    foreach b $benches {
        set r [judge $t $waves [* $gi $per] $vdd]
        incr gi
        set l [dict get $b latch name]
        foreach p [dict get $r problems] { lappend why "$l: $p" }
        set pmin [min $pmin [dict get $r pulse]]
        set pmax [max $pmax [dict get $r pulse_max]]
        set drmax [max $drmax [dict get $r dr]] ; set dfmax [max $dfmax [dict get $r df]]
        set gmin [min $gmin [dict get $r gap]]
        set trmax [max $trmax [dict get $r tr]] ; set tfmax [max $tfmax [dict get $r tf]]
        set ovmax [max $ovmax [dict get $r overlap]] ; set pkmin [min $pkmin [dict get $r peak]]
        lappend kv "pulse_ps_$l [ps [dict get $r pulse]] ps"
        puts [format "pulse %s: group %d (%s): pulse %s ps, stage %s / %s ps, gap %s ps, unwritten %d" \
            $corner $gi $l [ps [dict get $r pulse]] [ps [dict get $r dr]] [ps [dict get $r df]] \
            [ps [dict get $r gap]] [dict get $r unwritten]]
    }
    if {$mpw eq "inf"} {
        lappend why "a latch has no finite minimum writing pulse"
        set req inf ; set margin -
    } else {
        set req [* [+ 1 $C(margin)] $mpw]
        set margin [format %.3f [- [/ [* 1e12 $pmin] $mpw] 1]]
        if {[* 1e12 $pmin] < $req} {
            lappend why [format "pulse %s ps < %s ps (min_pw %s ps of %s + %.0f %%)" \
                [ps $pmin] [format %.1f $req] $mpw $mpw_of [* 100 $C(margin)]]
        }
    }
    set kv [linsert $kv 0 "pulse_ps [ps $pmin] ps" "min_pw_ps $mpw ps" "margin $margin -" \
        "n_stages $C(stages) -" "dly_rise_ps [ps $drmax] ps" "dly_fall_ps [ps $dfmax] ps" \
        "required_margin $C(margin) -" \
        "required_ps [expr {$req eq "inf" ? "inf" : [format %.1f $req]}] ps" \
        "min_pw_latch $mpw_of -" "pulse_max_ps [ps $pmax] ps" \
        "edge_rise_ps [ps $trmax] ps" "edge_fall_ps [ps $tfmax] ps" \
        "peak_V [format %.3f $pkmin] V" "gap_ps [ps $gmin] ps" "overlap_V [format %.3f $ovmax] V" \
        "pulses $C(pulses) -" "latches_per_pulse $C(fanout) -" \
        "wire_fF [format %.1f [* 1e15 $C(wire)]] fF" "q_load_fF [format %.1f [* 1e15 $C(qload)]] fF" \
        "corner $corner -" "vdd [format %.2f $vdd] V" "temp [dict get $cfg temp] C"]
    set summary [format "pulse %s ps vs min_pw %s ps (margin %s, needs %.2f), %d stage(s) of %s / %s ps, gap %s ps" \
        [ps $pmin] $mpw $margin $C(margin) $C(stages) [ps $drmax] [ps $dfmax] [ps $gmin]]
    if {[llength $why]} {
        set status FAIL ; set summary "[join $why {; }]: $summary"
    } else { set status PASS }
    write_result $result "$status $summary" $kv
    puts "pulse $corner: $status $summary"
    if {![dict get $opt -keep]} { file delete -force $work }
    puts "pulse $corner: done in [format %.1f [/ [- [clock milliseconds] $t0] 1000.0]] s"
}

main $argv
exit 0
