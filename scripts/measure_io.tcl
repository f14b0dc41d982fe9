# measure_io.tcl -- the interface cells' figures on their extracted
# netlists (parasitic R and C): the delay of the differential-to-single-
# ended buffer and the skew of the single-to-dual splitter, at each corner.
#
# Usage:
#   tclsh scripts/measure_io.tcl -build build -out build/results
#         [-report reports/io.md] [-corners "tt_025C_1v80 ss_100C_1v60"]
#         [-netlists <dir>] [-keep 0|1]
#
# Benches (one ngspice session per corner, all corners in parallel; the
# models are loaded once per session; one transient holds every bench):
#   occam_row__d2s_1    Q and Q_N driven as a complementary pair by ideal
#                       linear ramps, X loaded with LOAD. Figures: the
#                       delay from Q's 50 % crossing to X's, for X rising
#                       and falling, at a fast pair (ramp FAST, 0-100 %)
#                       and a slow, weak pair (ramp SLOW); and X's 10-90 %
#                       transition time at the slow pair (restoring: X's
#                       edge is sharper than its input's).
#   occam_row__split_1  A driven by an ideal ramp FAST; X and X_N loaded
#                       with the same LOAD. Figures: the delays A->X and
#                       A->X_N (50 % to 50 %) and the skew
#                       |t50(X) - t50(X_N)| for A rising and for A falling.
# Bound (the splitter's edges count as matched below it, at every corner):
#   SKEW_MAX = 15 ps, about 12 % of a one-stage delay into LOAD at ss.
# Result: <out>/<cell>.io_<corner>; first line PASS or FAIL (ERROR if the
# check could not run), then "key value unit" lines. PASS when every
# figure was measured (and, for the splitter, both skews are below
# SKEW_MAX). The report (-report) is a short Markdown table of the
# figures at every corner, written when every corner has run.
#
# Conventions as scripts/sim.tcl: corner names <model>_<temp>C_<V>v<mV>
# (a leading n on the temperature is minus); netlists
# <netlists>/<cell>/<cell>_rc.spice with the pins in the CDL's order;
# VPWR, VPB to the supply, VGND, VNB to ground; work files in
# <build>/io/<corner>_<pid>/ with a .spiceinit holding num_threads=1,
# removed unless -keep 1 or ngspice failed.

namespace path {::tcl::mathop ::tcl::mathfunc}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib spice.tcl]
set LOAD 5e-15
set FAST 100e-12
set SLOW 1e-9
set SKEW_MAX 15e-12
set D2S occam_row__d2s_1
set SPLIT occam_row__split_1

proc usage {{msg ""}} {
    if {$msg ne ""} { puts stderr "measure_io.tcl: $msg" }
    puts stderr "usage: tclsh scripts/measure_io.tcl -build <dir> -out <dir>\
        \[-report <md>\] \[-corners \"c1 c2\"\] \[-netlists <dir>\] \[-keep 0|1\]"
    exit 1
}

# inst -- an instance line: pins mapped (power to the supply or 0)
proc inst {name cell pins map vdd} {
    set conn {}
    foreach p $pins {
        if {$p in {VPWR VPB}} { lappend conn $vdd
        } elseif {$p in {VGND VNB}} { lappend conn 0
        } else { lappend conn [dict get $map $p] }
    }
    return "X$name [join $conn { }] $cell"
}

# ramp -- PWL: low, up at t1 over tr, down at t2 over tr (inv: the reverse)
proc ramp {t1 t2 tr vdd {inv 0}} {
    set lo [expr {$inv ? $vdd : 0}] ; set hi [expr {$inv ? 0 : $vdd}]
    return [format "PWL(0 %g %g %g %g %g %g %g %g %g)" $lo $t1 $lo [+ $t1 $tr] $hi \
        $t2 $hi [+ $t2 $tr] $lo]
}

# deck -- the corner's deck; returns the list of measure names
proc deck {file corner cfg nets} {
    global env LOAD FAST SLOW D2S SPLIT
    set vdd [dict get $cfg vdd] ; set vh [/ $vdd 2.0]
    set f [open $file w]
    puts $f "* measure_io.tcl deck, corner $corner"
    deck_head $f $cfg
    puts $f "Vdd vdd 0 $vdd"
    foreach c [list $D2S $SPLIT] { puts $f ".include [file normalize [dict get $nets $c file]]" }
    # d2s, fast pair (edges at 1 ns and 4 ns) and slow pair
    set d2spins [dict get $nets $D2S pins]
    foreach b {f s} tr [list $FAST $SLOW] {
        puts $f "Vq$b q$b 0 [ramp 1e-9 4e-9 $tr $vdd]"
        puts $f "Vqn$b qn$b 0 [ramp 1e-9 4e-9 $tr $vdd 1]"
        puts $f [inst d$b $D2S $d2spins [dict create Q q$b Q_N qn$b X x$b] vdd]
        puts $f "Cx$b x$b 0 $LOAD"
    }
    # splitter
    puts $f "Va a 0 [ramp 1e-9 4e-9 $FAST $vdd]"
    puts $f [inst s $SPLIT [dict get $nets $SPLIT pins] [dict create A a X sx X_N sxn] vdd]
    puts $f "Csx sx 0 $LOAD"
    puts $f "Csxn sxn 0 $LOAD"
    set lo [* 0.1 $vdd] ; set hi [* 0.9 $vdd]
    set m [list \
        d2s_rise_fast "trig v(qf) val=$vh rise=1 targ v(xf) val=$vh rise=1" \
        d2s_fall_fast "trig v(qf) val=$vh fall=1 targ v(xf) val=$vh fall=1" \
        d2s_rise_slow "trig v(qs) val=$vh rise=1 targ v(xs) val=$vh rise=1" \
        d2s_fall_slow "trig v(qs) val=$vh fall=1 targ v(xs) val=$vh fall=1" \
        d2s_tr_slow   "trig v(xs) val=$lo rise=1 targ v(xs) val=$hi rise=1" \
        d2s_tf_slow   "trig v(xs) val=$hi fall=1 targ v(xs) val=$lo fall=1" \
        sp_x_rise     "trig v(a) val=$vh rise=1 targ v(sx) val=$vh rise=1" \
        sp_xn_fall    "trig v(a) val=$vh rise=1 targ v(sxn) val=$vh fall=1" \
        sp_x_fall     "trig v(a) val=$vh fall=1 targ v(sx) val=$vh fall=1" \
        sp_xn_rise    "trig v(a) val=$vh fall=1 targ v(sxn) val=$vh rise=1" ]
    puts $f ".control"
    puts $f "tran 1p 7n 0 5p"
    foreach {k spec} $m {
        puts $f "meas tran $k $spec"
        puts $f "echo MEAS $k \$&$k"
    }
    puts $f "quit"
    puts $f ".endc"
    puts $f ".end"
    close $f
    return [dict keys $m]
}

# run_corner -- start ngspice for a corner; returns {chan work deck log}
proc run_corner {corner build nets} {
    set cfg [parse_corner $corner]
    set work [file join $build io ${corner}_[pid]]
    file delete -force $work
    file mkdir $work
    write_spiceinit $work measure_io.tcl
    set d [file join $work io_$corner.spice]
    set keys [deck $d $corner $cfg $nets]
    set log [file join $work io_$corner.log]
    set here [pwd]
    cd $work
    set chan [open "|ngspice -b [file tail $d] 2>@1" r]
    cd $here
    return [dict create chan $chan work $work log $log keys $keys cfg $cfg]
}

# collect -- read a finished ngspice run: dict key -> seconds (or "")
proc collect {run} {
    set chan [dict get $run chan]
    set out ""
    fconfigure $chan -blocking 1
    set out [read $chan]
    set err [catch {close $chan} msg]
    set f [open [dict get $run log] w] ; puts -nonewline $f $out ; close $f
    set vals [dict create]
    foreach k [dict get $run keys] { dict set vals $k "" }
    foreach line [split $out \n] {
        if {[regexp {^MEAS (\S+) (\S+)} $line -> k v] && [string is double -strict $v]} {
            dict set vals $k $v
        }
    }
    return [list $err $vals]
}

# write_cell -- <out>/<cell>.io_<corner>
proc write_cell {out cell corner status lines} {
    write_result [file join $out $cell.io_$corner] $status $lines
}

proc main {argv} {
    global root env D2S SPLIT SKEW_MAX LOAD FAST SLOW
    set opt [read_opts {-build "" -out "" -report "" -corners "tt_025C_1v80 ss_100C_1v60" \
        -netlists "" -keep 0} $argv]
    require_opts $opt {-build -out}
    set build [file normalize [dict get $opt -build]]
    set out [file normalize [dict get $opt -out]]
    set netdir [netlist_dir $opt $build]
    file mkdir $out
    set corners [dict get $opt -corners]
    foreach k $corners { parse_corner $k }

    # netlists and pin orders
    set nets [dict create]
    if {[catch {
        foreach c [list $D2S $SPLIT] {
            set file [file join $netdir $c ${c}_rc.spice]
            set pins [read_pins [file join $root cells $c $c.cdl] $c -what CDL -indent 0]
            set got [read_pins $file $c -what netlist]
            if {$got ne $pins} { error "netlist $file: pins '$got', CDL order is '$pins'" }
            dict set nets $c [dict create file $file pins $pins]
        }
    } msg]} {
        foreach k $corners { foreach c [list $D2S $SPLIT] { write_cell $out $c $k "ERROR $msg" {} } }
        puts "measure_io: ERROR $msg"
        return
    }

    # one ngspice session per corner, all at once
    set runs [dict create]
    foreach k $corners { dict set runs $k [run_corner $k $build $nets] }
    set rows {}
    foreach k $corners {
        set run [dict get $runs $k]
        lassign [collect $run] err v
        set missing [lmap {key val} $v { if {$val eq ""} { set key } else continue }]
        set vdd [dict get $run cfg vdd]
        # d2s
        set dk [list d2s_rise_fast d2s_fall_fast d2s_rise_slow d2s_fall_slow d2s_tr_slow d2s_tf_slow]
        set dmiss [lmap x $dk { if {$x in $missing} { set x } else continue }]
        if {$err && [llength $dmiss] == [llength $dk]} {
            write_cell $out $D2S $k "ERROR ngspice failed (log [dict get $run log])" {}
        } else {
            set lines {}
            foreach x $dk {
                lappend lines [format "%s %s ps" $x [expr {[dict get $v $x] eq "" ? "-" : [ps [dict get $v $x]]}]]
            }
            lappend lines "load [format %g [* $LOAD 1e15]] fF" "ramp_fast [ps $FAST] ps" "ramp_slow [ps $SLOW] ps"
            set st [expr {[llength $dmiss] ? "FAIL not measured: $dmiss" : "PASS delay measured"}]
            write_cell $out $D2S $k $st $lines
        }
        # splitter
        set sk [list sp_x_rise sp_xn_fall sp_x_fall sp_xn_rise]
        set smiss [lmap x $sk { if {$x in $missing} { set x } else continue }]
        if {$err && [llength $smiss] == [llength $sk]} {
            write_cell $out $SPLIT $k "ERROR ngspice failed (log [dict get $run log])" {}
            set skr "" ; set skf ""
        } else {
            set skr "" ; set skf ""
            if {![llength $smiss]} {
                set skr [abs [- [dict get $v sp_x_rise] [dict get $v sp_xn_fall]]]
                set skf [abs [- [dict get $v sp_x_fall] [dict get $v sp_xn_rise]]]
            }
            set lines {}
            foreach x $sk {
                lappend lines [format "%s %s ps" $x [expr {[dict get $v $x] eq "" ? "-" : [ps [dict get $v $x]]}]]
            }
            lappend lines "skew_a_rise [expr {$skr eq "" ? "-" : [ps $skr]}] ps" \
                "skew_a_fall [expr {$skf eq "" ? "-" : [ps $skf]}] ps" \
                "skew_max [ps $SKEW_MAX] ps" "load [format %g [* $LOAD 1e15]] fF (on X and X_N)" \
                "ramp [ps $FAST] ps"
            if {[llength $smiss]} {
                set st "FAIL not measured: $smiss"
            } elseif {$skr >= $SKEW_MAX || $skf >= $SKEW_MAX} {
                set st "FAIL skew [ps [max $skr $skf]] ps not below [ps $SKEW_MAX] ps"
            } else {
                set st "PASS skew [ps [max $skr $skf]] ps below [ps $SKEW_MAX] ps"
            }
            write_cell $out $SPLIT $k $st $lines
        }
        lappend rows [list $k $v $skr $skf]
        puts "measure_io $k: d2s [lindex [split [read_first $out $D2S $k]] 0],\
            split [lindex [split [read_first $out $SPLIT $k]] 0]"
        if {!$err && ![dict get $opt -keep]} { file delete -force [dict get $run work] }
    }

    # report
    if {[dict get $opt -report] ne ""} {
        set f [open [dict get $opt -report] w]
        puts $f "# Interface cells: delay and skew (extracted, with parasitic R and C)"
        puts $f ""
        puts $f "Regenerated by `scripts/measure_io.tcl`. Ideal linear input ramps\
            (0-100 %: [ps $FAST] ps fast, [ps $SLOW] ps slow), [format %g [* $LOAD 1e15]] fF on\
            every output; times from the input's 50 % crossing to the output's."
        puts $f ""
        puts $f "| corner | d2s Q->X rise / fall, ps | d2s slow pair: rise / fall, ps | d2s slow pair: X 10-90 % rise / fall, ps | split A->X / A->X_N, A rising, ps | A falling, ps | skew A rising / falling, ps |"
        puts $f "|---|---|---|---|---|---|---|"
        foreach r $rows {
            lassign $r k v skr skf
            set g {{v key} { set x [dict get $v $key]; expr {$x eq "" ? "-" : [ps $x]} }}
            puts $f "| $k | [apply $g $v d2s_rise_fast] / [apply $g $v d2s_fall_fast]\
                | [apply $g $v d2s_rise_slow] / [apply $g $v d2s_fall_slow]\
                | [apply $g $v d2s_tr_slow] / [apply $g $v d2s_tf_slow]\
                | [apply $g $v sp_x_rise] / [apply $g $v sp_xn_fall]\
                | [apply $g $v sp_x_fall] / [apply $g $v sp_xn_rise]\
                | [expr {$skr eq "" ? "-" : [ps $skr]}] / [expr {$skf eq "" ? "-" : [ps $skf]}] |"
        }
        puts $f ""
        puts $f "Splitter skew bound: below [ps $SKEW_MAX] ps at every corner (X and X_N equally loaded)."
        close $f
        puts "measure_io: report [dict get $opt -report]"
    }
}

proc read_first {out cell corner} {
    set f [open [file join $out $cell.io_$corner]] ; gets $f l ; close $f
    return $l
}

main $argv
