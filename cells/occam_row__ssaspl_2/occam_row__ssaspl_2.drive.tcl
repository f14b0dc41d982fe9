# occam_row__ssaspl_2.drive.tcl -- what drive 2 buys: occam_row__ssaspl_2
# against occam_row__ssaspl_1 on their extracted netlists (parasitic R and
# C), at tt_025C_1v80 and ss_100C_1v60.
#
# Usage (after `make extract CELL=...` of both cells):
#   tclsh cells/occam_row__ssaspl_2/occam_row__ssaspl_2.drive.tcl \
#         [-build build] [-work /tmp/drive] [-corners "tt_025C_1v80 ss_100C_1v60"]
# Prints one table row per cell, corner and load.
#
# Benches (one ngspice run per corner, both cells, loads 5 fF and 20 fF on
# Q and on Q_N; input edges 50 ps 0-100 %):
#   delay    D=0 and a 1 ns CKP pulse (preset 0); D rises at 2 ns; a 1 ns
#            CKP pulse at 3 ns writes 1; D falls at 6 ns; a 1 ns pulse at
#            7 ns writes 0. Figures: CKP 50 % -> Q 50 % for Q rising and
#            falling; Q's 10-90 % transition; the peak current into Q's
#            load during each edge.
#   min pulse with 20 fF loads: as scripts/margins.tcl (a full write of
#            the opposite state, then a trial pulse; written = Q, Q_N past
#            90 %/10 % of VDD from 1 ns after the pulse to the slot's end),
#            widths swept 20 ps apart from 60 ps to 1000 ps.
#   core ratio (ssaspl_2 only): the write ratio of the 7T core on the
#            internal nodes (the test of scripts/margins.tcl forces the
#            pins, which on ssaspl_2 are the inverters' outputs): QI at
#            0 V, QNI at VDD/2, D=1, D_N=0; I_pu = P2's current into QNI
#            with CKP=0, I_pd = the extra current with CKP=1. The nodes are
#            found in the extracted netlist by their devices: QNI is the
#            gate of the pfet at Q, QI that of the one at Q_N.
namespace path {::tcl::mathop ::tcl::mathfunc}
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
array set opt [list -build [file join $root build] -work /tmp/occam_drive \
    -corners {tt_025C_1v80 ss_100C_1v60}]
array set opt $argv
set cells {occam_row__ssaspl_1 occam_row__ssaspl_2}
set loads {5e-15 20e-15}
set tr 50e-12

proc corner {name} {
    regexp {^([a-z]+)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$} $name -> lib neg t vi vf
    set temp [scan $t %d]; if {$neg eq "n"} { set temp [- $temp] }
    return [list $lib $temp [double "[scan $vi %d].$vf"]]
}
proc pulse {t0 w v} { global tr; return [list $t0 0 [+ $t0 $tr] $v [+ $t0 $w] $v [+ $t0 $w $tr] 0] }
proc pwl {pts} { set s {}; foreach {t v} $pts { lappend s [format %.6g $t] [format %.6g $v] }; return "PWL([join $s])" }

# rc netlist of cell with the internal nodes QI and QNI (ssaspl_2) made
# ports: returns {file subckt-name}
proc netlist {cell work} {
    global opt
    set src [file join $opt(-build) cells $cell ${cell}_rc.spice]
    set f [open $src]; set text [read $f]; close $f
    if {$cell ne "occam_row__ssaspl_2"} { return [list $src $cell] }
    regsub -all {\n\+} $text " " text
    # QNI: gate of the pfet with a terminal on Q; QI: on Q_N
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__(?:special_)?pfet_01v8_hvt } $line -> d g s]} {
            foreach {t out} [list $d $s $s $d] {
                if {[regexp {^Q\.} $t]} { set gq [lindex [split $g .] 0] }
                if {[regexp {^Q_N\.} $t]} { set gqn [lindex [split $g .] 0] }
            }
        }
    }
    # the weak pfets' drain sub-nodes: P2 (gate QI) drains QNI, P1 drains QI
    foreach line [split $text \n] {
        if {[regexp {^X\S+ (\S+) (\S+) (\S+) \S+ sky130_fd_pr__special_pfet_01v8_hvt} $line -> d g s]} {
            set gb [lindex [split $g .] 0]
            foreach t [list $d $s] {
                set tb [lindex [split $t .] 0]
                if {$gb eq $gqn && $tb eq $gq} { set qni $t }
                if {$gb eq $gq && $tb eq $gqn} { set qi $t }
            }
        }
    }
    if {![info exists qi] || ![info exists qni]} { error "$cell: internal nodes not found" }
    regsub {(\.subckt occam_row__ssaspl_2 [^\n]*)} $text "\\1 $qi $qni" text
    set text [string map {".subckt occam_row__ssaspl_2 " ".subckt ssaspl_2_int "} $text]
    set out [file join $work ssaspl_2_int.spice]
    set f [open $out w]; puts $f "* ssaspl_2 with QI ($qi) and QNI ($qni) as ports"; puts -nonewline $f $text; close $f
    return [list $out ssaspl_2_int]
}

proc run {corner work} {
    global env cells loads tr
    lassign [corner $corner] lib temp vdd
    file mkdir $work
    set f [open [file join $work .spiceinit] w]; puts $f "set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck"; close $f
    set deck [file join $work drive_$corner.spice]
    set f [open $deck w]
    puts $f "* drive benches $corner"
    puts $f ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $lib"
    puts $f ".param mc_mm_switch=0\n.temp $temp\n.option temp=$temp tnom=25"
    puts $f "Vdd vdd 0 $vdd"
    set ck [concat {0 0} [pulse 0.2e-9 1e-9 $vdd] [pulse 3e-9 1e-9 $vdd] [pulse 7e-9 1e-9 $vdd]]
    set d [list 0 0 2e-9 0 [+ 2e-9 $tr] $vdd 6e-9 $vdd [+ 6e-9 $tr] 0]
    set dn {}; foreach {t v} $d { lappend dn $t [- $vdd $v] }
    puts $f "Vck ck 0 [pwl $ck]\nVd d 0 [pwl $d]\nVdn dn 0 [pwl $dn]"
    set meas {}
    set i 0
    foreach c $cells {
        lassign [netlist $c $work] file sub
        puts $f ".include $file"
        set ext [expr {$sub eq $c ? "" : " 0 0"}]
        foreach cl $loads {
            incr i
            # delay bench: the load through a 0 V source to see its current
            if {$sub eq $c} {
                puts $f "X$i ck d dn 0 0 vdd vdd q$i qn$i $c"
            } else {
                puts $f "X$i ck d dn 0 0 vdd vdd q$i qn$i qi$i qni$i $sub"
            }
            puts $f "Vs$i q$i ql$i 0\nCq$i ql$i 0 $cl\nCqn$i qn$i 0 $cl"
            set h [/ $vdd 2]
            # Q's edges are counted from each write pulse on (td): the
            # preset may move Q first, whichever state the DC solution
            # of the bistable core started in
            lappend meas "meas tran tr$i trig v(ck) val=$h rise=2 targ v(q$i) val=$h td=3e-9 rise=1" \
                "meas tran tf$i trig v(ck) val=$h rise=3 targ v(q$i) val=$h td=7e-9 fall=1" \
                "meas tran sr$i trig v(q$i) val=[* 0.1 $vdd] td=3e-9 rise=1 targ v(q$i) val=[* 0.9 $vdd] td=3e-9 rise=1" \
                "meas tran sf$i trig v(q$i) val=[* 0.9 $vdd] td=7e-9 fall=1 targ v(q$i) val=[* 0.1 $vdd] td=7e-9 fall=1" \
                "meas tran ir$i max i(Vs$i) from=3e-9 to=5e-9" \
                "meas tran if$i min i(Vs$i) from=7e-9 to=9e-9"
        }
    }
    # core ratio of ssaspl_2 on its internal nodes
    incr i
    lassign [netlist occam_row__ssaspl_2 $work] file sub
    puts $f "Vckr ckr 0 0"
    puts $f "Xr ckr vdd 0 0 0 vdd vdd qr qnr qir qnir $sub"
    puts $f "Vqi qir 0 0\nVqni qnir 0 [/ $vdd 2.0]"
    puts $f "Xr2 ckr 0 vdd 0 0 vdd vdd qr2 qnr2 qir2 qnir2 $sub"
    puts $f "Vqni2 qnir2 0 0\nVqi2 qir2 0 [/ $vdd 2.0]"
    puts $f ".control"
    puts $f "set wr_singlescale"
    puts $f "op"
    puts $f {let a = i(Vqni)}
    puts $f {set a1 = "$&a"}
    puts $f {let b = i(Vqi2)}
    puts $f {set b1 = "$&b"}
    puts $f "alter Vckr dc = $vdd"
    puts $f "op"
    puts $f {let a = i(Vqni)}
    puts $f {let b = i(Vqi2)}
    puts $f {echo RATIO $a1 $&a $b1 $&b}
    puts $f "tran 2p 10n 0 5p"
    foreach m $meas { puts $f $m }
    puts $f "echo DONE"
    puts $f ".endc\n.end"
    close $f
    set here [pwd]; cd $work
    set log [exec ngspice -b $deck 2>@1]
    cd $here
    set fl [open [file join $work drive_$corner.log] w]; puts $fl $log; close $fl
    set r {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s*=\s*(\S+)} $line -> k v]} { dict set r $k $v }
        if {[regexp {^RATIO (\S+) (\S+) (\S+) (\S+)} $line -> a b cc dd]} {
            # i(V) is the current into the source's + terminal: the
            # pull-up's current; the pull-down takes the difference
            set ipu1 $a; set ipd1 [- $a $b]
            set ipu2 $cc; set ipd2 [- $cc $dd]
            dict set r ratio [format "%.1f uA / %.1f uA = %.3f; mirror %.1f / %.1f = %.3f" \
                [* 1e6 $ipd1] [* 1e6 $ipu1] [/ $ipd1 $ipu1] [* 1e6 $ipd2] [* 1e6 $ipu2] [/ $ipd2 $ipu2]]
        }
    }
    set i 0
    foreach c $cells {
        foreach cl $loads {
            incr i
            set v {}
            foreach k {tr tf sr sf} { lappend v [format %.1f [* 1e12 [dict get $r $k$i]]] }
            foreach k {ir if} { lappend v [format %.0f [* 1e6 [abs [dict get $r $k$i]]]] }
            puts [format "| %s | %s | %.0f fF | %s / %s ps | %s / %s ps | %s / %s uA |" $c $corner \
                [* 1e15 $cl] {*}$v]
        }
    }
    puts "core ratio ssaspl_2 $corner: [dict get $r ratio]"
}

# min write pulse with 20 fF: one ngspice run per cell and corner, the
# widths swept in a control loop
proc minpw {corner work} {
    global env cells tr
    lassign [corner $corner] lib temp vdd
    set T 6e-9
    set res {}
    foreach c $cells {
        lassign [netlist $c $work] file sub
        set deck [file join $work pw_${c}_$corner.spice]
        set f [open $deck w]
        puts $f "* min pulse $c $corner, 20 fF"
        puts $f ".lib $env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice $lib"
        puts $f ".param mc_mm_switch=0\n.temp $temp\n.option temp=$temp tnom=25"
        puts $f ".include $file\nVdd vdd 0 $vdd"
        set d [list 0 0 2e-9 0 [+ 2e-9 $tr] $vdd [+ $T 2e-9] $vdd [+ $T 2e-9 $tr] 0]
        set dn {}; foreach {t v} $d { lappend dn $t [- $vdd $v] }
        puts $f "Vd d 0 [pwl $d]\nVdn dn 0 [pwl $dn]"
        puts $f "Vck ck 0 [pwl [concat {0 0} [pulse 0.2e-9 1e-9 $vdd] [pulse 2.5e-9 1e-9 $vdd] [pulse [+ $T 0.2e-9] 1e-9 $vdd] [pulse [+ $T 2.5e-9] 1e-9 $vdd]]]"
        if {$sub eq $c} { puts $f "X1 ck d dn 0 0 vdd vdd q qn $c" } else { puts $f "X1 ck d dn 0 0 vdd vdd q qn qi qni $sub" }
        puts $f "Cq q 0 20f\nCqn qn 0 20f"
        puts $f ".control"
        for {set w 60} {$w <= 1000} {incr w 20} {
            set ws [* $w 1e-12]
            set pts [concat {0 0} [pulse 0.2e-9 1e-9 $vdd] [pulse 2.5e-9 $ws $vdd] [pulse [+ $T 0.2e-9] 1e-9 $vdd] [pulse [+ $T 2.5e-9] $ws $vdd]]
            set s {}; foreach {t v} $pts { lappend s [format %.6g $t] [format %.6g $v] }
            puts $f "alter @Vck\[pwl\] = \[ [join $s] \]"
            puts $f "tran 2p 12n 0 5p"
            set a [+ 2.5e-9 $ws $tr 1e-9]; set b [+ $T 2.5e-9 $ws $tr 1e-9]
            puts $f "meas tran q1min min v(q) from=$a to=[- $T 0.1e-9]"
            puts $f "meas tran qn1max max v(qn) from=$a to=[- $T 0.1e-9]"
            puts $f "meas tran q0max max v(q) from=$b to=[- [* 2 $T] 0.1e-9]"
            puts $f "meas tran qn0min min v(qn) from=$b to=[- [* 2 $T] 0.1e-9]"
            puts $f "echo PW $w \$&q1min \$&qn1max \$&q0max \$&qn0min"
            puts $f "destroy all"
        }
        puts $f ".endc\n.end"
        close $f
        set here [pwd]; cd $work
        set log [exec ngspice -b $deck 2>@1]
        cd $here
        set wr inf; set wf inf
        foreach line [split $log \n] {
            if {[regexp {^PW (\d+) (\S+) (\S+) (\S+) (\S+)} $line -> w a b cc dd]} {
                if {$wr eq "inf" && $a > 0.9 * $vdd && $b < 0.1 * $vdd} { set wr $w }
                if {$wf eq "inf" && $cc < 0.1 * $vdd && $dd > 0.9 * $vdd} { set wf $w }
            }
        }
        puts "min write pulse, 20 fF loads, $c $corner: 0->1 $wr ps, 1->0 $wf ps (20 ps steps)"
    }
}

foreach c $opt(-corners) {
    set w [file join $opt(-work) $c]
    puts "| cell | corner | load | CKP->Q rise / fall | Q 10-90 % rise / fall | peak load current rise / fall |"
    run $c $w
    minpw $c $w
}
