# margins.tcl -- the pulsed latches' own margin tests on their extracted
# (parasitic R and C) netlists, one corner per invocation.
#
# Usage:
#   tclsh scripts/margins.tcl -corner tt_025C_1v80 -build build -out build/results
#         -cells "c1 c2 ..." [-as "x=y ..."] [-keep 0|1] [-timeout s]
#         [-netlists <dir>]   (default <build>/cells)
#
# Contract:
#   - Corner names as in sim.tcl: <model>_<temp>C_<V>v<mV> (tt_025C_1v80 is
#     tt, 25 C, 1.80 V; ss_100C_1v60 is ss, 100 C, 1.60 V; 'n' = minus).
#   - Per latch c (base cell b = c unless -as maps c=b): netlist
#     <build>/cells/c/c_rc.spice holding `.subckt c` with the pins of
#     cells/b/b.cdl (in any order; a slice may lack VPB and VNB); the latch pins are CKP D (D_N) Q Q_N plus
#     VPWR/VPB (supply) and VGND/VNB (ground).
#   - One ngspice process (pipe mode, models loaded once) holds a bench set
#     for every latch in one circuit; Tcl drives it (alter/tran/op) and
#     bisects all latches together.
#   - Conditions (all benches): 5 fF to ground on Q and on Q_N; every input
#     edge is a linear ramp of 50 ps, 0-100 %.  A pulse "of width W" is W
#     between the 50 % points (flat top W - 50 ps; the shortest is the
#     50 ps triangle).
#   1. Minimum write pulse width.  One transient holds two 6 ns slots:
#        slot 0: full write of 0 (D=0, D_N=1, CKP 1 ns pulse at 0.2 ns),
#                D rises / D_N falls at 2.0 ns, trial CKP pulse Wr at 2.5 ns;
#        slot 1: full write of 1 (CKP 1 ns at 6.2 ns), D falls / D_N rises
#                at 8.0 ns, trial CKP pulse Wf at 8.5 ns.
#      The full write must have landed (Q, Q_N past 10 %/90 % of VDD just
#      before the trial, else the latch FAILs).  "Written": from 1 ns after
#      the trial pulse's falling edge ends until the end of the slot
#      (0.1 ns before the next slot), Q and Q_N stay past 90 % / 10 % of
#      VDD (the new state).  Wr and Wf are bisected separately between
#      50 ps and 1000 ps down to 1 ps (assumes monotone: longer writes).
#      min_pw = max(Wr, Wf), the smallest width seen to write.
#   2. Pull-down / pull-up ratio (DC): Q forced to 0 V and Q_N to VDD/2 by
#      sources, D=VDD, D_N=0; I_pu = current P2 sources into Q_N (CKP=0),
#      I_pd = extra current sunk at Q_N with CKP=VDD (I(CKP=1) - I(CKP=0));
#      ratio = I_pd / I_pu.  Side 2 mirrors it (Q_N at 0, Q at VDD/2,
#      D=0, D_N=VDD, M1-M3 stack against P1).  Where the latch names its
#      core's inner nets QI and QNI (drive 2: output inverters behind the
#      pins), the sources hold those nets instead of Q and Q_N. No pull-up
#      current on a side is a FAIL (the ratio was not measured).
#   3. Noise immunity: CKP held at 0; after a full write of 0 (D=0, D_N=1)
#      D rises and D_N falls together, full swing, for 200 ps (at 2 ns) and
#      then for 1 ns (at 3 ns); after a full write of 1 the mirror pulses.
#      The worst excursion of the held Q/Q_N from their rails is reported;
#      the state must still be past 10 %/90 % at the end of each slot.
#   - PASS needs: both presets landed, min_pw finite and <= 500 ps, ratio > 1
#     on both sides, no flip.
#   - Result: <out>/c.margins_<corner>: first line `PASS <summary>` or
#     `FAIL <summary>`, then `key value unit` lines.
#   - Exit 0 when results were written; 1 on usage errors.
#   - Work files under <build>/margins/<corner>_<pid>/ (removed unless
#     -keep 1 or ngspice failed).

namespace path {::tcl::mathop ::tcl::mathfunc}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib spice.tcl]

# test conditions (seconds, farads)
set C(load)   5e-15
set C(edge)   50e-12
set C(slot)   6e-9
set C(pw_lo)  50e-12
set C(pw_hi)  1000e-12
set C(ceil)   500e-12
set C(res)    1e-12
set C(nw1)    200e-12
set C(nw2)    1e-9
set C(tmax)   5e-12

proc usage {{msg ""}} {
    if {$msg ne ""} { puts stderr "margins.tcl: $msg" }
    puts stderr "usage: tclsh scripts/margins.tcl -corner <tt_025C_1v80|...> -build <dir>\
        -out <dir> -cells \"c1 c2 ...\" \[-as \"x=y ...\"\] \[-keep 0|1\] \[-timeout s\]"
    exit 1
}

# pulse -- PWL points of a pulse 0 -> v -> 0 starting at t0, width w
#          between the 50 % points, edges tr
proc pulse {t0 w tr v} {
    set pts [list $t0 0 [+ $t0 $tr] $v]
    if {$w > $tr} { lappend pts [+ $t0 $w] $v }
    lappend pts [+ $t0 $w $tr] 0
    return $pts
}

# step_pts -- PWL points of a level change a -> b at t
proc step_pts {t tr a b} { return [list $t $a [+ $t $tr] $b] }

# stimulus of the write bench for trial widths wr, wf
proc ckp_write {wr wf vdd} {
    global C
    set T $C(slot); set tr $C(edge)
    set pts [list 0 0]
    lappend pts {*}[pulse 0.2e-9 1e-9 $tr $vdd] {*}[pulse 2.5e-9 $wr $tr $vdd]
    lappend pts {*}[pulse [+ $T 0.2e-9] 1e-9 $tr $vdd] {*}[pulse [+ $T 2.5e-9] $wf $tr $vdd]
    return $pts
}

# D of the write bench: 0, rises at 2.0 ns, falls at T+2.0 ns (D_N = ~D)
proc d_write {vdd inv} {
    global C
    set lo [expr {$inv ? $vdd : 0}]; set hi [expr {$inv ? 0 : $vdd}]
    return [list 0 $lo {*}[step_pts 2e-9 $C(edge) $lo $hi] \
        {*}[step_pts [+ $C(slot) 2e-9] $C(edge) $hi $lo]]
}

# noise bench: CKP writes 0 then 1; D/D_N rest at the written value and
# pulse the other way (200 ps at 2 ns, 1 ns at 3 ns; mirrored in slot 1)
proc ckp_noise {vdd} {
    global C
    return [list 0 0 {*}[pulse 0.2e-9 1e-9 $C(edge) $vdd] \
        {*}[pulse [+ $C(slot) 0.2e-9] 1e-9 $C(edge) $vdd]]
}
proc d_noise {vdd inv} {
    global C
    set T $C(slot); set tr $C(edge)
    # slot 0 rests at 0 (D) and pulses up; slot 1 rests at 1 and pulses down
    set pts [list 0 0]
    foreach {t w} [list 2e-9 $C(nw1) 3e-9 $C(nw2)] { lappend pts {*}[pulse $t $w $tr $vdd] }
    lappend pts {*}[step_pts [- $T 0.1e-9] $tr 0 $vdd]
    foreach {t w} [list [+ $T 2e-9] $C(nw1) [+ $T 3e-9] $C(nw2)] {
        foreach {tt v} [pulse $t $w $tr $vdd] { lappend pts $tt [- $vdd $v] }
    }
    if {$inv} {
        set q {}
        foreach {t v} $pts { lappend q $t [- $vdd $v] }
        set pts $q
    }
    return $pts
}

proc write_deck {deck corner cfg lat} {
    global env C
    set vdd [dict get $cfg vdd]
    set f [open $deck w]
    puts $f "* margins.tcl deck, corner $corner ([llength $lat] latches)"
    deck_head $f $cfg
    puts $f "Vvdd vdd 0 $vdd"
    puts $f "Vckr ckr 0 0"
    set i 0
    foreach l $lat {
        incr i
        set n L$i
        set name [dict get $l name]; set pins [dict get $l pins]
        puts $f "\n* latch $i: $name"
        puts $f ".include [file normalize [dict get $l netlist]]"
        # write bench
        puts $f "X${n}w [pin_conn $pins [dict create CKP ${n}w_ck D ${n}w_d D_N ${n}w_dn Q ${n}w_q Q_N ${n}w_qn] {is not a latch pin}] $name"
        puts $f "V${n}w_ck ${n}w_ck 0 PWL([pwl_text [ckp_write $C(pw_hi) $C(pw_hi) $vdd]])"
        puts $f "V${n}w_d ${n}w_d 0 PWL([pwl_text [d_write $vdd 0]])"
        puts $f "V${n}w_dn ${n}w_dn 0 PWL([pwl_text [d_write $vdd 1]])"
        puts $f "C${n}w_q ${n}w_q 0 $C(load)"
        puts $f "C${n}w_qn ${n}w_qn 0 $C(load)"
        # noise bench
        puts $f "X${n}n [pin_conn $pins [dict create CKP ${n}n_ck D ${n}n_d D_N ${n}n_dn Q ${n}n_q Q_N ${n}n_qn] {is not a latch pin}] $name"
        puts $f "V${n}n_ck ${n}n_ck 0 PWL([pwl_text [ckp_noise $vdd]])"
        puts $f "V${n}n_d ${n}n_d 0 PWL([pwl_text [d_noise $vdd 0]])"
        puts $f "V${n}n_dn ${n}n_dn 0 PWL([pwl_text [d_noise $vdd 1]])"
        puts $f "C${n}n_q ${n}n_q 0 $C(load)"
        puts $f "C${n}n_qn ${n}n_qn 0 $C(load)"
        # ratio benches: side 1 (D=1: M1-M2 vs P2 at Q_N), side 2 (D_N=1: M1-M3 vs P1 at Q)
        #   the sources hold the core's nodes: the pins Q, Q_N, or, where
        #   the cell names its inner core nets QI, QNI (output inverters
        #   behind the pins), those nets inside the instance
        puts $f "X${n}r1 [pin_conn $pins [dict create CKP ckr D vdd D_N 0 Q ${n}r1_q Q_N ${n}r1_qn] {is not a latch pin}] $name"
        puts $f "X${n}r2 [pin_conn $pins [dict create CKP ckr D 0 D_N vdd Q ${n}r2_q Q_N ${n}r2_qn] {is not a latch pin}] $name"
        foreach s {r1 r2} {
            if {[dict get $l core] eq "inner"} {
                set nq x${n}$s.QI ; set nqn x${n}$s.QNI
                puts $f "C${n}${s}_q ${n}${s}_q 0 $C(load)"
                puts $f "C${n}${s}_qn ${n}${s}_qn 0 $C(load)"
            } else {
                set nq ${n}${s}_q ; set nqn ${n}${s}_qn
            }
            set hi [expr {$vdd / 2.0}]
            puts $f "V${n}${s}_q $nq 0 [expr {$s eq "r1" ? 0 : $hi}]"
            puts $f "V${n}${s}_qn $nqn 0 [expr {$s eq "r1" ? $hi : 0}]"
        }
    }
    puts $f ".end"
    close $f
}

#-----------------------------------------------------------------------
# ngspice pipe (scripts/lib/spice.tcl)
#-----------------------------------------------------------------------
# ng_cmd -- send commands, wait for them to finish; returns the output lines
proc ng_cmd {cmds} {
    set out [ng_exchange $cmds]
    foreach l $out {
        if {[regexp -nocase {^\s*(error|.*fatal)} $l] || [regexp {doAnalyses: |simulation\(s\) aborted|Timestep too small} $l]} {
            error "ngspice: [string trim $l]"
        }
    }
    return $out
}

# win -- {min max} of wave over [a, b] (end points interpolated)
proc win {t wave a b} {
    set lo [sample_at $t $wave $a]; set hi $lo
    set v [sample_at $t $wave $b]
    set lo [min $lo $v]; set hi [max $hi $v]
    set k 0
    foreach x $t {
        if {$x > $a && $x < $b} {
            set y [lindex $wave $k]
            if {$y < $lo} { set lo $y }
            if {$y > $hi} { set hi $y }
        }
        incr k
    }
    return [list $lo $hi]
}

# run_tran -- one transient with trial widths per latch; returns {t cols}
proc run_tran {lat widths vdd work} {
    global C
    set cmds {}
    set i 0
    foreach l $lat w $widths {
        incr i
        lassign $w wr wf
        lappend cmds "alter @VL${i}w_ck\[pwl\] = \[ [pwl_text [ckp_write $wr $wf $vdd]] \]"
    }
    set data [file join $work tran.data]
    file delete $data
    set cols {}
    for {set i 1} {$i <= [llength $lat]} {incr i} {
        lappend cols v(L${i}w_q) v(L${i}w_qn) v(L${i}n_q) v(L${i}n_qn)
    }
    lappend cmds "tran [format %.4g [/ $C(tmax) 5]] [format %.6g [* 2 $C(slot)]] 0 [format %.4g $C(tmax)]"
    lappend cmds "wrdata [file normalize $data] [join $cols { }]"
    lappend cmds "destroy all"
    ng_cmd $cmds
    return [read_data $data [llength $cols]]
}

# judge_write -- {preset0_ok written_r preset1_ok written_f} for latch i
proc judge_write {t cols i wr wf vdd} {
    global C
    set T $C(slot); set tr $C(edge)
    set q [lindex $cols [* 4 $i]]; set qn [lindex $cols [+ [* 4 $i] 1]]
    set hi [* 0.9 $vdd]; set lo [* 0.1 $vdd]
    # preset 0 landed: just before the trial (2.45 ns)
    set p0 [expr {[sample_at $t $q 2.45e-9] < $lo && [sample_at $t $qn 2.45e-9] > $hi}]
    set a [+ 2.5e-9 $wr $tr 1e-9]
    lassign [win $t $q $a [- $T 0.1e-9]] qmin -
    lassign [win $t $qn $a [- $T 0.1e-9]] - qnmax
    set wok [expr {$qmin > $hi && $qnmax < $lo}]
    set p1 [expr {[sample_at $t $q [+ $T 2.45e-9]] > $hi && [sample_at $t $qn [+ $T 2.45e-9]] < $lo}]
    set a [+ $T 2.5e-9 $wf $tr 1e-9]
    lassign [win $t $q $a [- [* 2 $T] 0.1e-9]] - qmax
    lassign [win $t $qn $a [- [* 2 $T] 0.1e-9]] qnmin -
    set fok [expr {$qmax < $lo && $qnmin > $hi}]
    return [list $p0 $wok $p1 $fok]
}

# judge_noise -- dict of noise figures for latch i
proc judge_noise {t cols i vdd} {
    global C
    set T $C(slot)
    set q [lindex $cols [+ [* 4 $i] 2]]; set qn [lindex $cols [+ [* 4 $i] 3]]
    set hi [* 0.9 $vdd]; set lo [* 0.1 $vdd]
    set r [dict create]
    # presets landed (before the first noise pulse)
    dict set r preset [expr {[sample_at $t $q 1.9e-9] < $lo && [sample_at $t $qn 1.9e-9] > $hi \
        && [sample_at $t $q [+ $T 1.9e-9]] > $hi && [sample_at $t $qn [+ $T 1.9e-9]] < $lo}]
    # windows: 200 ps pulse [1.9, 2.9] ns, 1 ns pulse [2.9, T-0.1]
    foreach {key a b} [list w1 1.9e-9 2.9e-9 w2 2.9e-9 [- $T 0.1e-9]] {
        # slot 0 holds Q=0, Q_N=1
        lassign [win $t $q $a $b] - qmax
        lassign [win $t $qn $a $b] qnmin -
        set d0 [max $qmax [- $vdd $qnmin]]
        # slot 1 holds Q=1, Q_N=0
        lassign [win $t $q [+ $T $a] [+ $T $b]] qmin -
        lassign [win $t $qn [+ $T $a] [+ $T $b]] - qnmax
        set d1 [max [- $vdd $qmin] $qnmax]
        dict set r $key [max $d0 $d1]
    }
    set e0 [- $T 0.1e-9]; set e1 [- [* 2 $T] 0.1e-9]
    dict set r held [expr {[sample_at $t $q $e0] < $lo && [sample_at $t $qn $e0] > $hi \
        && [sample_at $t $q $e1] > $hi && [sample_at $t $qn $e1] < $lo}]
    return $r
}

# ratios -- DC pull-down/pull-up currents per latch: list of {ipd1 ipu1 ipd2 ipu2}
proc ratios {lat vdd} {
    set n [llength $lat]
    set vecs {}
    for {set i 1} {$i <= $n} {incr i} { lappend vecs "i(VL${i}r1_qn)" "i(VL${i}r2_q)" }
    set res {}
    foreach ck [list 0 $vdd] {
        set out [ng_cmd [list "alter Vckr = $ck" op "print [join $vecs { }]" "destroy all"]]
        set vals [dict create]
        foreach l $out {
            foreach {- k v} [regexp -all -inline {(i\([^)]+\))\s*=\s*(\S+)} $l] {
                dict set vals [string tolower $k] $v
            }
        }
        lappend res $vals
    }
    ng_cmd [list "alter Vckr = 0"]
    lassign $res v0 v1
    set out {}
    for {set i 1} {$i <= $n} {incr i} {
        set row {}
        foreach s {r1_qn r2_q} {
            set k [string tolower "i(vl${i}$s)"]
            if {![dict exists $v0 $k] || ![dict exists $v1 $k]} { error "op printed no $k" }
            # current into the source's + node = current the latch pushes into it
            set i0 [dict get $v0 $k]; set i1 [dict get $v1 $k]
            lappend row [- $i0 $i1] $i0
        }
        lappend out $row
    }
    return $out
}

proc main {argv} {
    global root env C
    set opt [read_opts {-corner "" -build "" -out "" -cells "" -as "" -keep 0 -timeout 1800 -netlists ""} $argv]
    require_opts $opt {-corner -build -out}
    set corner [dict get $opt -corner]
    set cfg [parse_corner $corner]
    set vdd [dict get $cfg vdd]
    set build [file normalize [dict get $opt -build]]
    set out [file normalize [dict get $opt -out]]
    lassign [cells_as $opt] cells as
    file mkdir $out
    set netlists [netlist_dir $opt $build]
    set work [file join $build margins ${corner}_[pid]]
    file delete -force $work
    file mkdir $work
    set t0 [clock milliseconds]
    set ncell [llength $cells]
    puts "margins $corner: [dict get $cfg lib] models, [dict get $cfg temp] C, $vdd V;\
        $ncell latches; work $work"

    # 1. netlists
    set lat {}
    set i 0
    foreach c $cells {
        incr i
        set base [expr {[dict exists $as $c] ? [dict get $as $c] : $c}]
        if {[catch {
            set pins [read_pins [file join $root cells $base $base.cdl] $base]
            set netlist [file join $netlists $c ${c}_rc.spice]
            set got [read_pins $netlist $c]
            # the netlist's own order; a slice lacks the body pins VPB, VNB
            set want [lsearch -all -inline -not -regexp $pins {^(VPB|VNB)$}]
            if {[lsort $got] ne [lsort $want] && [lsort $got] ne [lsort $pins]} {
                error "netlist $netlist: pins '$got', the CDL's are '$pins'"
            }
            set pins $got
            # D_N is optional: the 9T latch makes it from D inside
            foreach p {CKP D Q Q_N} {
                if {$p ni $pins} { error "pin $p missing: not a pulsed latch" }
            }
        } msg]} {
            puts "latch $i of $ncell $c: ERROR ($msg)"
            write_result [file join $out $c.margins_$corner] "ERROR $msg"
            continue
        }
        # the core: inner nets QI and QNI where the netlist names both
        set fh [open $netlist]; set text [read $fh]; close $fh
        set core pins
        if {[regexp {(^|\s)QI(\s|$)} $text] && [regexp {(^|\s)QNI(\s|$)} $text]} { set core inner }
        lappend lat [dict create name $c pins $pins netlist $netlist core $core]
    }
    set n [llength $lat]
    if {!$n} { puts "margins $corner: no latch left"; file delete -force $work; return }

    # 2. ngspice session
    set deck [file join $work margins_$corner.spice]
    write_deck $deck $corner $cfg $lat
    write_spiceinit $work margins.tcl
    ng_open $work [dict get $opt -timeout]
    set failed ""
    set res [dict create]
    if {[catch {
        set ts [clock milliseconds]
        ng_cmd [list "cd [file normalize $work]" "set wr_singlescale" "set wr_vecnames" \
            "source [file normalize $deck]" "option numdgt=7"]
        puts "margins $corner: models and deck loaded in\
            [format %.1f [/ [- [clock milliseconds] $ts] 1000.0]] s"

        # ratio (DC)
        puts "margins $corner: latches 1-$n of $n: step 2, pull-down/pull-up ratio (op)"
        set rat [ratios $lat $vdd]

        # write: endpoints, then bisection
        set lo_r [lrepeat $n $C(pw_lo)]; set hi_r [lrepeat $n $C(pw_hi)]
        set lo_f $lo_r; set hi_f $hi_r
        # state per latch and direction: known-fail lo, known-pass hi;
        # ok_hi / ok_lo flags from the end-point runs
        set presets [lrepeat $n 1]
        set noise {}
        set iter 0
        foreach phase {hi lo bisect} {
            while {1} {
                incr iter
                set widths {}
                set active 0
                for {set k 0} {$k < $n} {incr k} {
                    set pair {}
                    foreach d {r f} {
                        set lo [lindex [set lo_$d] $k]; set hi [lindex [set hi_$d] $k]
                        switch $phase {
                            hi { lappend pair $hi }
                            lo { lappend pair $lo }
                            bisect {
                                if {$lo ne "" && $hi ne "" && $hi - $lo > $C(res)} {
                                    lappend pair [/ [+ $lo $hi] 2.0]; incr active
                                } else {
                                    lappend pair $C(pw_hi)
                                }
                            }
                        }
                    }
                    lappend widths $pair
                }
                if {$phase eq "bisect" && !$active} break
                set ts [clock milliseconds]
                lassign [run_tran $lat $widths $vdd $work] t cols
                if {$phase eq "hi"} {
                    for {set k 0} {$k < $n} {incr k} {
                        lappend noise [judge_noise $t $cols $k $vdd]
                    }
                }
                set msg {}
                for {set k 0} {$k < $n} {incr k} {
                    lassign [lindex $widths $k] wr wf
                    lassign [judge_write $t $cols $k $wr $wf $vdd] p0 okr p1 okf
                    if {!($p0 && $p1)} { lset presets $k 0 }
                    # a trial counts only if its preset (the opposite state) landed
                    set okr [expr {$p0 && $okr}]; set okf [expr {$p1 && $okf}]
                    foreach d {r f} w [list $wr $wf] ok [list $okr $okf] {
                        set lo [lindex [set lo_$d] $k]; set hi [lindex [set hi_$d] $k]
                        switch $phase {
                            hi { if {!$ok} { lset hi_$d $k "" } }
                            lo { if {$ok && $hi ne ""} { lset hi_$d $k $lo; lset lo_$d $k "" } }
                            bisect {
                                if {$lo ne "" && $hi ne "" && $hi - $lo > $C(res)} {
                                    if {$ok} { lset hi_$d $k $w } else { lset lo_$d $k $w }
                                }
                            }
                        }
                    }
                    lappend msg [format "%s %s/%s" [dict get [lindex $lat $k] name] \
                        [expr {$okr ? "ok" : "no"}] [expr {$okf ? "ok" : "no"}]]
                }
                puts [format "margins %s: latches 1-%d of %d: step 1%s, tran %d (%s; latch 1 Wr %.1f ps, Wf %.1f ps): %s, %.2f s" \
                    $corner $n $n [expr {$iter == 1 ? " + step 3 noise" : ""}] $iter $phase \
                    [* 1e12 [lindex $widths 0 0]] [* 1e12 [lindex $widths 0 1]] \
                    [join $msg ", "] [/ [- [clock milliseconds] $ts] 1000.0]]
                if {$phase ne "bisect"} break
            }
        }

        # results
        for {set k 0} {$k < $n} {incr k} {
            set name [dict get [lindex $lat $k] name]
            set kv {}
            set why {}
            lappend kv "corner $corner -" "vdd [format %.2f $vdd] V" "temp [dict get $cfg temp] C" \
                "lib [dict get $cfg lib] -" "load_fF [format %.1f [* 1e15 $C(load)]] fF" \
                "edge_ps [format %.0f [* 1e12 $C(edge)]] ps" \
                "pw_ceiling_ps [format %.0f [* 1e12 $C(ceil)]] ps" \
                "pw_resolution_ps [format %.0f [* 1e12 $C(res)]] ps"
            set pw {}; set pws {}
            foreach d {r f} key {min_pw_rise_ps min_pw_fall_ps} {
                set hi [lindex [set hi_$d] $k]
                if {$hi eq ""} {
                    lappend kv "$key inf ps"; lappend pw inf; lappend pws inf
                    lappend why "[expr {$d eq "r" ? "0->1" : "1->0"}] not written at [format %.0f [* 1e12 $C(pw_hi)]] ps"
                } else {
                    lappend kv "$key [format %.1f [* 1e12 $hi]] ps"; lappend pw [* 1e12 $hi]
                    lappend pws [format %.1f [* 1e12 $hi]]
                    if {[lindex [set lo_$d] $k] eq ""} {
                        lappend kv "${key}_at_lower_bound 1 -"
                    }
                }
            }
            if {"inf" in $pw} { set mpw inf; set mpws inf } else {
                set mpw [max {*}$pw]; set mpws [format %.1f $mpw]
            }
            set kv [linsert $kv 8 "min_pw_ps $mpws ps"]
            if {$mpw ne "inf" && $mpw > [* 1e12 $C(ceil)]} {
                lappend why "min pulse width [format %.1f $mpw] ps > ceiling [format %.0f [* 1e12 $C(ceil)]] ps"
            }
            if {![lindex $presets $k]} { lappend why "preset full write (1 ns) did not land" }
            lassign [lindex $rat $k] ipd1 ipu1 ipd2 ipu2
            # no pull-up current means the bench holds no pull-up: the
            # ratio is not measured, and the latch fails
            set r1 inf; if {$ipu1 > 0} { set r1 [/ $ipd1 $ipu1] }
            set r2 inf; if {$ipu2 > 0} { set r2 [/ $ipd2 $ipu2] }
            foreach r [list $r1 $r2] s {"D side" "D_N side"} {
                if {$r eq "inf"} { lappend why "no pull-up current on the $s: ratio not measured" }
            }
            set fr {x {if {$x eq "inf"} { return inf }; format %.3f $x}}
            lappend kv "i_pd_uA [format %.2f [* 1e6 $ipd1]] uA" "i_pu_uA [format %.2f [* 1e6 $ipu1]] uA" \
                "ratio [apply $fr $r1] -" \
                "i_pd_n_uA [format %.2f [* 1e6 $ipd2]] uA" "i_pu_n_uA [format %.2f [* 1e6 $ipu2]] uA" \
                "ratio_n [apply $fr $r2] -"
            set rmin $r2
            if {$r2 eq "inf" || ($r1 ne "inf" && $r1 < $r2)} { set rmin $r1 }
            lappend kv "ratio_min [apply $fr $rmin] -"
            foreach r [list $r1 $r2] s {"D side (M1-M2 vs P2)" "D_N side (M1-M3 vs P1)"} {
                if {$r ne "inf" && $r <= 1.0} { lappend why "ratio [format %.3f $r] <= 1 on $s" }
            }
            set nz [lindex $noise $k]
            set worst [max [dict get $nz w1] [dict get $nz w2]]
            lappend kv "noise_width_ps [format %.0f [* 1e12 $C(nw1)]] ps" \
                "noise_height_V [format %.2f $vdd] V" \
                "noise_worst_V [format %.4f [dict get $nz w1]] V" \
                "noise_width2_ps [format %.0f [* 1e12 $C(nw2)]] ps" \
                "noise_worst2_V [format %.4f [dict get $nz w2]] V" \
                "noise_worst_all_V [format %.4f $worst] V" \
                "noise_flip [expr {[dict get $nz held] ? 0 : 1}] -" \
                "preset_ok [expr {[lindex $presets $k] && [dict get $nz preset]}] -"
            if {![dict get $nz preset]} {
                lappend why "noise bench preset write did not land"
            } elseif {![dict get $nz held]} { lappend why "state flipped by the D/D_N noise pulse" }
            set summary [format "min_pw %s ps (0->1 %s, 1->0 %s), ratio %s / %s, noise worst %.3f V of %.2f V" \
                $mpws \
                {*}$pws \
                [apply $fr $r1] [apply $fr $r2] $worst $vdd]
            if {[llength $why]} {
                set status FAIL; set summary "[join $why {; }]: $summary"
            } else { set status PASS }
            write_result [file join $out $name.margins_$corner] "$status $summary" $kv
            puts "latch [+ $k 1] of $n $name $corner: $status $summary"
        }
    } msg]} {
        set failed $msg
    }
    ng_close
    if {$failed ne ""} {
        puts "margins $corner: $failed; work files kept in $work"
        foreach l $lat {
            write_result [file join $out [dict get $l name].margins_$corner] "ERROR ngspice failed: $failed; see $work/ngspice.log"
        }
        return
    }
    if {![dict get $opt -keep]} { file delete -force $work }
    puts "margins $corner: done in [format %.1f [/ [- [clock milliseconds] $t0] 1000.0]] s"
}

main $argv
exit 0
