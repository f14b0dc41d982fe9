# sim.tcl -- simulate extracted netlists (with parasitic R and C) against
# the cells' Verilog models, one corner per invocation.
#
# Usage:
#   tclsh scripts/sim.tcl -corner tt_025C_1v80 -build build -out build/results
#         -cells "c1 c2 ..." [-as "x=y ..."] [-keep 1] [-timeout 1800]
#         [-netlists <dir>]   (default <build>/cells)
#
# Contract:
#   - Corner names are <model>_<temp>C_<V>v<mV>, e.g. tt_025C_1v80 (tt, 25 C,
#     1.80 V) or ss_100C_1v60; a leading 'n' on the temperature is minus.
#   - Per cell c (base cell b = c unless -as maps c=b):
#       netlist  <netlists>/c/c_rc.spice, holding `.subckt c <pins>` with
#                the pins of b's CDL .subckt line, in any order (the bench
#                connects them by name; VPB and VNB may be absent);
#       CDL      cells/b/b.cdl  (pin order; *.PININFO directions);
#       model    cells/b/b.v    (compiled without USE_POWER_PINS);
#       vectors  tests/cases/vectors/b.vec (format below).
#     VPWR and VPB go to the supply, VGND and VNB to ground (node 0).
#   - Icarus runs the model on the vectors (one run per cell) for the
#     expected outputs; an output that the model leaves x or z at a vector
#     is not compared there. One ngspice process runs one deck with a bench
#     for every cell, all in one transient; Tcl samples the waveforms.
#   - Result: <out>/c.sim_<corner>; first line `PASS <summary>` or
#     `FAIL <summary>`, then one line per mismatch:
#       mismatch vector <k> output <pin> expected <0|1> got <volts> V
#     A cell with zero comparisons is an ERROR (a test must assert
#     something). A missing or malformed netlist, CDL, model or vector file
#     is an ERROR for that cell only; an ngspice failure is an ERROR for
#     every cell that was in the deck (ERROR: the check could not run).
#   - Exit status 0 whenever the results were written (cells may FAIL);
#     1 on usage errors.
#   - Work files (deck, .spiceinit, testbenches, ngspice log, waveform data)
#     go to <build>/sim/<corner>_<pid>/, removed at the end unless -keep 1 or
#     ngspice failed.
#
# Vector file format (line oriented, '#' starts a comment, blank lines
# ignored; numbers take SPICE suffixes f p n u m k meg g, trailing unit
# letters are ignored: 2n, 2ns, 5fF, 10k):
#   period 2n            time per vector
#   slew 100p            input ramp time, 0-100 % (linear PWL ramp; its
#                        10-90 % time is 0.8 of this); must be < period/2
#   sample 0.95          optional: sampling point as a fraction of the
#                        period (default 0.95: sampled at (k+0.95)*period)
#   load 5f              capacitance to ground on every output
#   load Y 10f           per-output override
#   rload HI 10k VGND    optional resistor from an output to a rail
#                        (VGND/VNB = ground, VPWR/VPB = supply)
#   swing Q 0.1 0.9      optional: output Q's thresholds as fractions of VDD
#                        ('0' must be < 0.1*VDD, '1' must be > 0.9*VDD;
#                        these are also the defaults for every output)
#   inputs A B           every non-power input pin of the CDL, in the order
#                        the vector lines give their values
#   outputs Y            every output pin of the CDL
#   then one line per vector: the input values 0/1, either separated by
#   blanks ("0 1") or run together ("01"). A cell with no inputs writes '-'
#   for each vector; with no vector lines at all it gets one vector.
#
# Timing: vector k is applied at t = k*period (inputs ramp from k*period to
# k*period+slew; the model sees the change at k*period) and every output is
# sampled at t = (k+sample)*period in both simulators. Vector 0 holds from
# t = 0 (the operating point is computed with it). The transient stops at
# n*period of the longest vector set; the waveform is linearly interpolated
# between ngspice's time points at the sampling instants (the time step is
# capped at period/50 so the plateau before each sample is resolved).

namespace path {::tcl::mathop ::tcl::mathfunc}

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib spice.tcl]

#-----------------------------------------------------------------------
# usage -- print the usage line and exit 1
#-----------------------------------------------------------------------
proc usage {{msg ""}} {
    if {$msg ne ""} { puts stderr "sim.tcl: $msg" }
    puts stderr "usage: tclsh scripts/sim.tcl -corner <tt_025C_1v80|...> -build <dir>\
        -out <dir> -cells \"c1 c2 ...\" \[-as \"x=y ...\"\] \[-keep 0|1\] \[-timeout s\]"
    exit 1
}

#-----------------------------------------------------------------------
# spice_num -- parse a number with an optional SPICE scale suffix
#-----------------------------------------------------------------------
proc spice_num {s} {
    set s [string tolower [string trim $s]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?[a-z]*$} \
            $s -> mant suf]} {
        error "bad number '$s'"
    }
    set mul [dict get {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12} $suf]
    return [* [double $mant] $mul]
}

#-----------------------------------------------------------------------
# read_vec -- parse a vector file into a dict (format in the header)
#-----------------------------------------------------------------------
proc read_vec {file} {
    if {![file readable $file]} { error "vector file $file missing" }
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set v [dict create period {} slew {} sample 0.95 load 0.0 loads {} \
        rloads {} swing {} inputs {} outputs {} vectors {}]
    set seen_in 0; set seen_out 0; set ln 0
    foreach line $lines {
        incr ln
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        set key [lindex $w 0]
        if {[catch {
            switch -- $key {
                period - slew - sample {
                    if {[llength $w] != 2} { error "$key takes one value" }
                    dict set v $key [spice_num [lindex $w 1]]
                }
                load {
                    switch [llength $w] {
                        2 { dict set v load [spice_num [lindex $w 1]] }
                        3 { dict set v loads [lindex $w 1] [spice_num [lindex $w 2]] }
                        default { error "load takes <value> or <pin> <value>" }
                    }
                }
                rload {
                    if {[llength $w] != 4} { error "rload takes <pin> <ohms> <rail>" }
                    set rail [lindex $w 3]
                    if {$rail ni {VPWR VPB VGND VNB}} { error "rload rail '$rail' unknown" }
                    dict lappend v rloads [list [lindex $w 1] [spice_num [lindex $w 2]] $rail]
                }
                swing {
                    if {[llength $w] != 4} { error "swing takes <pin> <lo> <hi>" }
                    set lo [double [lindex $w 2]]; set hi [double [lindex $w 3]]
                    if {!($lo > 0 && $lo < $hi && $hi < 1)} { error "swing needs 0 < lo < hi < 1" }
                    dict set v swing [lindex $w 1] [list $lo $hi]
                }
                inputs  { dict set v inputs [lrange $w 1 end]; set seen_in 1 }
                outputs { dict set v outputs [lrange $w 1 end]; set seen_out 1 }
                default {
                    if {!$seen_in} { error "vector line before 'inputs'" }
                    set n [llength [dict get $v inputs]]
                    if {$line eq "-"} {
                        set bits {}
                    } elseif {[llength $w] == 1 && $n > 1} {
                        set bits [split $key ""]
                    } else {
                        set bits $w
                    }
                    if {[llength $bits] != $n} { error "vector has [llength $bits] values, expected $n" }
                    foreach b $bits { if {$b ni {0 1}} { error "vector value '$b' is not 0 or 1" } }
                    dict lappend v vectors $bits
                }
            }
        } msg]} {
            error "$file:$ln: $msg"
        }
    }
    foreach k {period slew} {
        if {[dict get $v $k] eq ""} { error "$file: no '$k'" }
    }
    if {!$seen_out || ![llength [dict get $v outputs]]} { error "$file: no outputs" }
    if {[dict get $v slew] <= 0 || [dict get $v slew] >= [dict get $v period]/2.0} {
        error "$file: slew must be > 0 and < period/2"
    }
    set s [dict get $v sample]
    if {!($s > 0.5 && $s < 1.0)} { error "$file: sample must lie in (0.5, 1)" }
    if {![llength [dict get $v vectors]]} {
        if {[llength [dict get $v inputs]]} { error "$file: no vectors" }
        dict set v vectors [list {}]
    }
    foreach p [concat [dict keys [dict get $v loads]] [dict keys [dict get $v swing]]] {
        if {$p ni [dict get $v outputs]} { error "$file: '$p' is not an output" }
    }
    foreach r [dict get $v rloads] {
        if {[lindex $r 0] ni [dict get $v outputs]} { error "$file: rload on '[lindex $r 0]', not an output" }
    }
    return $v
}

#-----------------------------------------------------------------------
# check_pins -- vector inputs/outputs must match the CDL's signal pins
#-----------------------------------------------------------------------
proc check_pins {cdl vec} {
    global power_sup power_gnd
    set pins [dict get $cdl pins]
    set dir [dict get $cdl dir]
    set sig [lsearch -all -inline -not -regexp $pins "^([join [concat $power_sup $power_gnd] |])\$"]
    set ins {}; set outs {}
    foreach p $sig {
        if {![dict exists $dir $p]} { error "CDL: pin $p has no PININFO direction" }
        if {[dict get $dir $p] eq "O"} { lappend outs $p } else { lappend ins $p }
    }
    foreach p [dict get $vec inputs] {
        if {$p ni $ins} { error "vectors: '$p' is not an input pin of the CDL" }
    }
    foreach p $ins {
        if {$p ni [dict get $vec inputs]} { error "vectors: input pin $p is not driven" }
    }
    foreach p [dict get $vec outputs] {
        if {$p ni $outs} { error "vectors: '$p' is not an output pin of the CDL" }
    }
    foreach p $outs {
        if {$p ni [dict get $vec outputs]} { error "vectors: output pin $p is not checked" }
    }
}

#-----------------------------------------------------------------------
# check_netlist -- the extracted netlist must define subckt name with
#                  the CDL's pins (a slice, whose wells are tied to its
#                  rails inside, may lack the body pins VPB and VNB);
#                  returns the netlist's pin order, which the bench uses
#-----------------------------------------------------------------------
proc check_netlist {file name pins} {
    set got [read_pins $file $name -what netlist -none {netlist %1$s: no .subckt %2$s}]
    set want [lsearch -all -inline -not -regexp $pins {^(VPB|VNB)$}]
    foreach p $got {
        if {$p ni $pins} { error "netlist $file: .subckt $name has pin $p, not in the CDL ('$pins')" }
    }
    foreach p $want {
        if {$p ni $got} { error "netlist $file: .subckt $name lacks the CDL's pin $p (has '$got')" }
    }
    return $got
}

#-----------------------------------------------------------------------
# run_model -- Icarus testbench from the vectors; returns a list, one
#              element per vector, of output values (0/1/x/z) in the
#              order of the vector file's outputs
#-----------------------------------------------------------------------
proc run_model {cell vfile vec work} {
    set P [dict get $vec period]
    set ins [dict get $vec inputs]
    set outs [dict get $vec outputs]
    set tb [file join $work tb_$cell.v]
    set f [open $tb w]
    puts $f "`timescale 1ps / 1ps"
    puts $f "module tb;"
    foreach p $ins { puts $f "  reg $p;" }
    foreach p $outs { puts $f "  wire $p;" }
    set conn {}
    foreach p [concat $ins $outs] { lappend conn ".$p\($p\)" }
    puts $f "  $cell dut ([join $conn {, }]);"
    puts $f "  initial begin"
    set now 0
    set k 0
    set fmt [join [lrepeat [llength $outs] %b] " "]
    set args [join $outs ", "]
    foreach bits [dict get $vec vectors] {
        set tin [round [* $k $P 1e12]]
        set ts [round [* [+ $k [dict get $vec sample]] $P 1e12]]
        if {$tin > $now} { puts $f "    #[- $tin $now];"; set now $tin }
        foreach p $ins b $bits { puts $f "    $p = 1'b$b;" }
        puts $f "    #[- $ts $now] \$display(\"V $k $fmt\", $args);"
        set now $ts
        incr k
    }
    puts $f "    \$finish;"
    puts $f "  end"
    puts $f "endmodule"
    close $f
    set exe [file join $work tb_$cell.vvp]
    if {[catch {exec iverilog -g2012 -s tb -o $exe $tb $vfile 2>@1} msg]} {
        error "iverilog: [string trim $msg]"
    }
    if {[catch {exec vvp -n $exe 2>@1} out]} {
        error "vvp: [string trim $out]"
    }
    set exp {}
    foreach line [split $out \n] {
        if {[regexp {^V (\d+) (.*)$} $line -> k vals]} {
            if {$k != [llength $exp]} { error "vvp: vectors out of order" }
            lappend exp [string tolower $vals]
        }
    }
    if {[llength $exp] != [llength [dict get $vec vectors]]} {
        error "vvp printed [llength $exp] of [llength [dict get $vec vectors]] vectors"
    }
    return $exp
}

#-----------------------------------------------------------------------
# pwl -- PWL source text for one input: levels from a list of 0/1 bits
#-----------------------------------------------------------------------
proc pwl {bits P slew vdd} {
    set pts [list 0 [* [lindex $bits 0] $vdd]]
    for {set k 1} {$k < [llength $bits]} {incr k} {
        set a [lindex $bits $k-1]; set b [lindex $bits $k]
        if {$a != $b} {
            set t [* $k $P]
            lappend pts [format %.6g $t] [* $a $vdd] [format %.6g [+ $t $slew]] [* $b $vdd]
        }
    }
    return "PWL([join $pts { }])"
}

#-----------------------------------------------------------------------
# write_deck -- one ngspice deck: a bench per cell, one transient,
#               wrdata of every output; returns {stop column-list}
#-----------------------------------------------------------------------
proc write_deck {deck corner cfg benches datafile} {
    global env power_sup power_gnd
    set vdd [dict get $cfg vdd]
    set f [open $deck w]
    puts $f "* sim.tcl deck, corner $corner ([llength $benches] benches)"
    deck_head $f $cfg
    set stop 0.0; set tmax 1.0
    set cols {}
    set i 0
    foreach b $benches {
        incr i
        dict with b {}
        set P [dict get $vec period]; set slew [dict get $vec slew]
        set stop [max $stop [* [llength [dict get $vec vectors]] $P]]
        set tmax [min $tmax [/ $P 50.0]]
        set n "b$i"
        puts $f ""
        puts $f "* bench $i: $name (vectors of $base)"
        puts $f ".include [file normalize $netlist]"
        puts $f "V${n}_vdd ${n}_vdd 0 $vdd"
        set conn {}
        foreach p $pins {
            if {$p in $power_sup} { lappend conn ${n}_vdd
            } elseif {$p in $power_gnd} { lappend conn 0
            } else { lappend conn ${n}_$p }
        }
        puts $f "X$n [join $conn { }] $name"
        set k 0
        foreach p [dict get $vec inputs] {
            set bits {}
            foreach v [dict get $vec vectors] { lappend bits [lindex $v $k] }
            puts $f "V${n}_$p ${n}_$p 0 [pwl $bits $P $slew $vdd]"
            incr k
        }
        foreach p [dict get $vec outputs] {
            set c [dict get $vec load]
            if {[dict exists $vec loads $p]} { set c [dict get $vec loads $p] }
            if {$c > 0} { puts $f "C${n}_$p ${n}_$p 0 [format %.6g $c]" }
            lappend cols "v(${n}_$p)"
        }
        set r 0
        foreach rl [dict get $vec rloads] {
            lassign $rl p ohms rail
            set node [expr {$rail in $power_sup ? "${n}_vdd" : "0"}]
            puts $f "R${n}_load[incr r] ${n}_$p $node [format %.6g $ohms]"
        }
    }
    puts $f ""
    tran_control $f $tmax $stop [file normalize $datafile] $cols
    close $f
    return [list $stop $cols]
}

#-----------------------------------------------------------------------
# log_error -- first error line of the ngspice log, shortened, with the
#              bench it names (xb<i>) translated to the cell
#-----------------------------------------------------------------------
proc log_error {log benches} {
    if {[catch {open $log} f]} { return "" }
    set line ""
    while {[gets $f l] >= 0} {
        if {[regexp -nocase {error} $l]} { set line [string trim $l]; break }
    }
    close $f
    if {[string length $line] > 160} { set line "[string range $line 0 159]..." }
    if {[regexp -nocase {\mx?b([0-9]+)[._]} $line -> i] && $i >= 1 && $i <= [llength $benches]} {
        append line " (bench b$i = [dict get [lindex $benches $i-1] name])"
    }
    return $line
}

#-----------------------------------------------------------------------
# compare -- compare one bench's sampled outputs with the model;
#            returns {status summary details}
#-----------------------------------------------------------------------
proc compare {b t cols colbase vdd} {
    set vec [dict get $b vec]
    set exp [dict get $b expected]
    set P [dict get $vec period]
    set n 0; set bad 0; set skipped 0
    set low1 ""; set high0 ""
    set details {}
    set j 0
    foreach p [dict get $vec outputs] {
        set wave [lindex $cols [+ $colbase $j]]
        lassign {0.1 0.9} lo hi
        if {[dict exists $vec swing $p]} { lassign [dict get $vec swing $p] lo hi }
        set k 0
        foreach e $exp {
            set want [lindex $e $j]
            if {$want ni {0 1}} { incr skipped; incr k; continue }
            set ts [* [+ $k [dict get $vec sample]] $P]
            set v [sample_at $t $wave $ts]
            incr n
            if {$want == 1} {
                set low1 [expr {$low1 eq "" ? $v : min($low1, $v)}]
                set ok [> $v [* $hi $vdd]]
            } else {
                set high0 [expr {$high0 eq "" ? $v : max($high0, $v)}]
                set ok [< $v [* $lo $vdd]]
            }
            if {!$ok} {
                incr bad
                lappend details [format "mismatch vector %d output %s expected %s got %.4f V" $k $p $want $v]
            }
            incr k
        }
        incr j
    }
    set fv {x {if {$x eq ""} { return - }; format %.4f $x}}
    set summary [format "%d samples compared, %d mismatches, %d not compared (model x/z), lowest '1' %s V, highest '0' %s V (VDD %.2f V)" \
        $n $bad $skipped [apply $fv $low1] [apply $fv $high0] $vdd]
    if {$n == 0} {
        return [list ERROR "no samples compared: $summary" $details]
    }
    return [list [expr {$bad ? "FAIL" : "PASS"}] $summary $details]
}

#-----------------------------------------------------------------------
# main -- parse options, build benches, run ngspice, write results
#-----------------------------------------------------------------------
proc main {argv} {
    global root env
    set opt [read_opts {-corner "" -build "" -out "" -cells "" -as "" -keep 0 -timeout 1800 -netlists ""} $argv]
    require_opts $opt {-corner -build -out}
    set corner [dict get $opt -corner]
    set cfg [parse_corner $corner]
    set build [file normalize [dict get $opt -build]]
    set netlists [netlist_dir $opt $build]
    set out [file normalize [dict get $opt -out]]
    lassign [cells_as $opt] cells as
    file mkdir $out
    set work [file join $build sim ${corner}_[pid]]
    file delete -force $work
    file mkdir $work
    set vdd [dict get $cfg vdd]
    set t0 [clock milliseconds]
    puts "sim $corner: [dict get $cfg lib] models, [dict get $cfg temp] C, $vdd V;\
        [llength $cells] cells; work $work"

    # 1. per cell: inputs, model run
    set benches {}
    set ncell [llength $cells]
    set i 0
    foreach c $cells {
        incr i
        set base [expr {[dict exists $as $c] ? [dict get $as $c] : $c}]
        set tag "cell $i of $ncell $c[expr {$base ne $c ? " (as $base)" : ""}]"
        if {[catch {
            lassign [read_cdl [file join $root cells $base $base.cdl] $base] pins dir
            set cdl [dict create pins $pins dir $dir]
            set vec [read_vec [file join $root tests cases vectors $base.vec]]
            check_pins $cdl $vec
            set netlist [file join $netlists $c ${c}_rc.spice]
            set npins [check_netlist $netlist $c [dict get $cdl pins]]
            set vfile [file join $root cells $base $base.v]
            if {![file readable $vfile]} { error "model $vfile missing" }
            set exp [run_model $base $vfile $vec $work]
        } msg]} {
            puts "$tag: ERROR ($msg)"
            write_result [file join $out $c.sim_$corner] "ERROR $msg"
            continue
        }
        puts "$tag: model ok, [llength $exp] vectors"
        lappend benches [dict create name $c base $base pins $npins \
            vec $vec netlist $netlist expected $exp]
    }
    if {![llength $benches]} {
        puts "sim $corner: no cell left to simulate"
        if {![dict get $opt -keep]} { file delete -force $work }
        return
    }

    # 2. one deck, one ngspice process
    set deck [file join $work sim_$corner.spice]
    set data [file join $work sim_$corner.data]
    set log [file join $work sim_$corner.log]
    lassign [write_deck $deck $corner $cfg $benches $data] stop cols
    write_spiceinit $work sim.tcl
    puts "sim $corner: ngspice, [llength $benches] benches, [llength $cols] outputs,\
        tran to [format %.3g $stop] s ..."
    set ts [clock milliseconds]
    set err [ngspice_batch $work $deck $log [dict get $opt -timeout] end >@stdout 2>@1]
    puts "sim $corner: ngspice took [format %.1f [/ [- [clock milliseconds] $ts] 1000.0]] s"
    if {[catch {read_data $data [llength $cols] first} res]} {
        set reason "ngspice failed: $res[expr {$err ne "" ? "; $err" : ""}]"
        set first [log_error $log $benches]
        if {$first ne ""} { append reason "; first error: $first" }
        append reason "; see $log"
        puts "sim $corner: $reason"
        foreach b $benches {
            write_result [file join $out [dict get $b name].sim_$corner] "ERROR $reason"
        }
        puts "sim $corner: work files kept in $work"
        return
    }
    lassign $res t waves

    # 3. compare
    set colbase 0
    set i 0
    foreach b $benches {
        incr i
        lassign [compare $b $t $waves $colbase $vdd] status summary details
        write_result [file join $out [dict get $b name].sim_$corner] "$status $summary" $details
        puts "result $i of [llength $benches] [dict get $b name]: $status $summary"
        incr colbase [llength [dict get $b vec outputs]]
    }
    if {![dict get $opt -keep]} { file delete -force $work }
    puts "sim $corner: done in [format %.1f [/ [- [clock milliseconds] $t0] 1000.0]] s"
}

main $argv
exit 0
