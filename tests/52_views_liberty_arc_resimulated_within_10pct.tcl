# 52_views_liberty_arc_resimulated_within_10pct.tcl -- one arc of every
# cell, read from a Liberty file, re-simulated at one table point with a
# bench of its own; the simulated delay must lie within 10 % of the table's
# value (tclsh, ngspice).
#
#   tclsh tests/52_views_liberty_arc_resimulated_within_10pct.tcl -lib <file.lib>
#         -corner tt_025C_1v80 -build build -cells "c1 c2 ..." -out <result.test>
#         [-netlists <dir>] [-point "i j"]
#
# Independent of scripts/char.tcl: its own Liberty reader
# (scripts/libread.tcl), its own deck on the extracted netlists as Magic
# wrote them (<build>/cells/<c>/<c>_rc.spice, not char.tcl's canonical
# copies), a fixed 1 ps time step, its own crossing arithmetic on wrdata.
# It shares only the facts of the cells: CDL pins, and which input is the
# complement of which (the `pair` lines of the characterization
# description).
#
# The arc: the first timing group with a cell_rise table of the cell's
# first output (Liberty order); the point: index (2, 2) (-point), i.e. the
# middle input transition and load. The bench drives the related pin with a
# linear ramp of transition/0.6 (20-80 % = the index), loads every output
# with the index's capacitance, and measures 50 % to 50 % to the output's
# rise:
#   combinational: the other inputs at the group's `when`, else at the
#     first assignment under which the output rises with the pin's edge
#     (an input's complement driven as its inverse); the measured edge
#     comes 4 ns after the opposite one, as in the characterization, whose
#     benches toggle (a DCVS cell's floating inner nodes make the first
#     edge after rest faster: XOR3 by about 10 %);
#   rising_edge (a latch's enable): a 1.5 ns pulse writes the opposite
#     state (also the transient's initial condition), data (and
#     complement) then change so that the output rises; the enable rises.
# A cell without timing (a tie cell): each output's constant function ("1"
# or "0") against its operating-point voltage, within 10 % of VDD (its
# leakage, femtowatts with no device off between the rails, is at the
# simulator's noise and cannot be compared).
# Result: PASS / FAIL (a cell off by more than 10 %) / ERROR (could not
# run: a cell with nothing to check, ngspice failed); one line per cell.
namespace path {::tcl::mathop ::tcl::mathfunc}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts libread.tcl]
source [file join $root scripts lib spice.tcl]
source [file join $root tests lib check.tcl]

set opt [check_begin "views resim" [dict create -lib "" -corner "" -build "" -cells "" -out "" -netlists "" -point "2 2"]]
proc slurp {f} { set h [open $f]; set t [read $h]; close $h; return $t }

if {[catch {corner_dict [dict get $opt -corner]} cfg]} {
    result ERROR "bad corner [dict get $opt -corner]"
}
set vdd [dict get $cfg vdd]
set build [file normalize [dict get $opt -build]]
set netlists [dict get $opt -netlists]
if {$netlists eq ""} { set netlists [file join $build cells] }
set netlists [file normalize $netlists]
lassign [dict get $opt -point] pi pj
set tol 0.10

if {[catch {lib::read [dict get $opt -lib]} lib]} { result ERROR "cannot read [dict get $opt -lib]: $lib" }
set libcells [dict create]
foreach c [lib::groups $lib cell] { dict set libcells [lindex [dict get $c args] 0] $c }

proc pairs_of {cell} {
    global root
    foreach f [list [file join $root cells $cell $cell.char] [file join $root tests cases char $cell.char]] {
        if {[file readable $f]} {
            set p [dict create]
            foreach l [split [slurp $f] \n] {
                if {[regexp {^\s*pair\s+(\S+)\s+(\S+)} $l -> a b]} { dict set p $a $b }
            }
            return $p
        }
    }
    return {}
}
# fval -- a Liberty function under an assignment (pin -> 0/1)
proc fval {f asg} {
    set e [string map {"*" "&" "+" "|"} $f]
    set e [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $e {[dict get $asg &]}]
    return [expr "([subst $e]) ? 1 : 0"]
}

# ---- benches --------------------------------------------------------------
set benches {}
set lines {}
set bad 0
# times: a preceding edge (or the latch's writing pulse) at tpre, data
# changes at tdat, the measured edge at tev
set tpre 0.5e-9
set tdat 3.5e-9
set tev 4.5e-9
foreach c [dict get $opt -cells] {
    if {![dict exists $libcells $c]} { lappend lines "$c: not in the Liberty file"; incr bad; continue }
    set cg [dict get $libcells $c]
    if {[catch {
        set pins [read_pins [file join $root cells $c $c.cdl] $c -indent 0 -missing "" -none {no .subckt %2$s in %1$s}]
        set pairs [pairs_of $c]
        set comp [dict create]
        dict for {a b} $pairs { dict set comp $b $a }
        set ins {}; set outs {}; set fn [dict create]
        foreach p [lib::groups $cg pin] {
            set name [lindex [dict get $p args] 0]
            if {[lib::attr $p direction] eq "input"} { lappend ins $name } else {
                lappend outs $name
                dict set fn $name [lib::attr $p function]
            }
        }
        # the arc
        set arc ""
        foreach p [lib::groups $cg pin] {
            if {[lib::attr $p direction] ne "output"} continue
            foreach t [lib::groups $p timing] {
                set cr [lib::groups $t cell_rise]
                if {[llength $cr]} { set arc [list [lindex [dict get $p args] 0] $t [lindex $cr 0]]; break }
            }
            break
        }
        set b [dict create cell $c pins $pins outs $outs]
        dict set fn_of $c $fn
        if {$arc eq ""} {
            # no arc (a tie cell): what its Liberty states is each output's
            # constant function
            dict set b kind static
            dict set b drive [dict create]
            foreach p $ins { dict set b drive $p [list 0 0] }
            foreach o $outs {
                if {[dict get $fn $o] ni {0 1}} { error "no timing, and output $o is not a constant (function '[dict get $fn $o]')" }
            }
        } else {
            lassign $arc o t tab
            lassign [lib::table $tab] i1 i2 rows
            set slew [expr {[lindex $i1 $pi] * 1e-9}]
            set load [expr {[lindex $i2 $pj] * 1e-12}]
            set value [expr {[lindex $rows $pi $pj] * 1e-9}]
            set rel [lib::attr $t related_pin]
            set ttype [lib::attr $t timing_type combinational]
            set drive [dict create]
            set nodeset {}
            if {$ttype eq "rising_edge"} {
                set latch [lindex [lib::groups $cg latch] 0]
                set en [lib::attr $latch enable]
                set data [lib::attr $latch data_in]
                if {$rel ne $en} { error "rising_edge arc from $rel, not the enable $en" }
                set q [expr {[dict get $fn $o] eq "IQ"}]
                # a pulse writes !q first, then data goes to q, then the edge
                dict set drive $en pulse
                dict set drive $data [list [expr {!$q}] $q]
                if {[dict exists $pairs $data]} { dict set drive [dict get $pairs $data] [list $q [expr {!$q}]] }
                foreach x $outs {
                    set xq [expr {[dict get $fn $x] eq "IQ"}]
                    # the state before the edge: the opposite of the new one
                    lappend nodeset $x [expr {($xq == $q) ? 0 : $vdd}]
                }
            } elseif {$ttype eq "combinational"} {
                set flip [dict exists $comp $rel]
                set bv [expr {$flip ? [dict get $comp $rel] : $rel}]
                set vars [lsearch -all -inline -not -regexp $ins "^([join [concat [dict keys $comp] [list $bv]] |])\$"]
                set when [lib::attr $t when]
                set found ""
                set n [llength $vars]
                for {set a 0} {$a < (1 << $n) && $found eq ""} {incr a} {
                    set asg [dict create]
                    set k 0
                    foreach v $vars { dict set asg $v [expr {($a >> ($n - 1 - $k)) & 1}]; incr k }
                    if {$when ne ""} {
                        set full [dict merge $asg [dict create $bv 0]]
                        foreach {x y} $pairs { dict set full $y [expr {![dict get $full $x]}] }
                        if {![fval $when $full]} continue
                    }
                    foreach x0 {0 1} {
                        set y0 [fval [dict get $fn $o] [dict merge $asg [dict create $bv $x0]]]
                        set y1 [fval [dict get $fn $o] [dict merge $asg [dict create $bv [expr {!$x0}]]]]
                        if {!$y0 && $y1} { set found [list $asg $x0]; break }
                    }
                }
                if {$found eq ""} { error "no input state makes $o rise with $rel" }
                lassign $found asg x0
                dict for {v x} $asg {
                    dict set drive $v [list $x $x]
                    if {[dict exists $pairs $v]} { dict set drive [dict get $pairs $v] [list [expr {!$x}] [expr {!$x}]] }
                }
                # the edge x0 -> !x0 comes after the opposite one (the
                # characterization's benches toggle)
                dict set drive $bv [list [expr {!$x0}] $x0 [expr {!$x0}]]
                if {[dict exists $pairs $bv]} { dict set drive [dict get $pairs $bv] [list $x0 [expr {!$x0}] $x0] }
            } else {
                error "timing_type $ttype is not re-simulated here"
            }
            dict set b kind delay
            dict set b out $o; dict set b rel $rel; dict set b slew $slew; dict set b load $load
            dict set b value $value; dict set b drive $drive; dict set b nodeset $nodeset
            dict set b tin [expr {$tev + $slew / 0.6 / 2}]
            dict set b what "$rel -> $o ($ttype) cell_rise at transition [lindex $i1 $pi] ns, load [lindex $i2 $pj] pF"
        }
        set net [file join $netlists $c ${c}_rc.spice]
        if {![file readable $net]} { error "no netlist $net" }
        dict set b netlist $net
        lappend benches $b
    } msg]} {
        lappend lines "$c: ERROR $msg"; incr bad
    }
}
if {![llength $benches]} { result ERROR "no cell to simulate" $lines }

# ---- deck ------------------------------------------------------------------
set work [file join $build views work resim_[dict get $opt -corner]_[pid]]
file delete -force $work
file mkdir $work
set deck [file join $work resim.spice]
set f [open $deck w]
puts $f "* resim deck ([dict get $opt -corner])"
deck_head $f $cfg
set inc {}
foreach b $benches { if {[dict get $b netlist] ni $inc} { lappend inc [dict get $b netlist] } }
foreach n $inc { puts $f ".include $n" }
set i 0
set cols {}
set ns {}
foreach b $benches {
    incr i
    set id r$i
    puts $f "V${id}_vdd ${id}_vdd 0 $vdd"
    set conn {}
    foreach p [dict get $b pins] {
        switch -- $p {
            VPWR - VPB { lappend conn ${id}_vdd }
            VGND - VNB { lappend conn 0 }
            default { lappend conn ${id}_$p }
        }
    }
    puts $f "X$id [join $conn { }] [dict get $b cell]"
    set r [expr {[dict exists $b slew] ? [dict get $b slew] / 0.6 : 0}]
    dict for {p lv} [dict get $b drive] {
        if {$lv eq "pulse"} {
            # enable: a pulse at tpre (writes the old state), the edge at tev
            set pts [list 0 0 $tpre 0 [expr {$tpre + $r}] $vdd [expr {$tpre + $r + 1.5e-9}] $vdd \
                [expr {$tpre + 2 * $r + 1.5e-9}] 0 $tev 0 [expr {$tev + $r}] $vdd]
        } elseif {[llength $lv] == 3} {
            # an edge at tpre, the opposite one at tev
            lassign $lv a m z
            set pts [list 0 [expr {$a * $vdd}] $tpre [expr {$a * $vdd}] [expr {$tpre + $r}] [expr {$m * $vdd}] \
                $tev [expr {$m * $vdd}] [expr {$tev + $r}] [expr {$z * $vdd}]]
        } else {
            lassign $lv a z
            if {$a == $z} {
                puts $f "V${id}_$p ${id}_$p 0 [expr {$a * $vdd}]"
                continue
            }
            # data: changes between the pulse and the edge
            set pts [list 0 [expr {$a * $vdd}] $tdat [expr {$a * $vdd}] [expr {$tdat + $r}] [expr {$z * $vdd}]]
        }
        puts $f "V${id}_$p ${id}_$p 0 PWL([join [lmap x $pts {format %.12g $x}] { }])"
    }
    foreach o [dict get $b outs] {
        if {[dict get $b kind] eq "delay"} {
            puts $f "C${id}_$o ${id}_$o 0 [dict get $b load]"
        }
    }
    if {[dict get $b kind] eq "delay"} {
        lappend cols "v([string tolower ${id}_[dict get $b out]])"
        foreach {x v} [dict get $b nodeset] { lappend ns "v(${id}_$x)=$v" }
    }
}
# the latch's state before the edge: an initial condition of the
# transient (a .nodeset is only a guess, and a latch has two answers)
if {[llength $ns]} { puts $f ".ic [join $ns { }]" }
set data [file join $work resim.data]
puts $f ".control"
puts $f "set wr_singlescale"
puts $f "set wr_vecnames"
puts $f "option numdgt=10"
puts $f "op"
set lk {}
set i 0
foreach b $benches {
    incr i
    if {[dict get $b kind] eq "static"} { foreach o [dict get $b outs] { lappend lk "v(r${i}_[string tolower $o])" } }
}
if {[llength $lk]} { puts $f "print [join $lk { }]" }
puts $f "tran 0.1p [format %.12g [expr {$tev + 6e-9}]] 0 1p"
puts $f "wrdata $data [join $cols { }]"
puts $f "quit"
puts $f ".endc"
puts $f ".end"
close $f
write_spiceinit $work
set here [pwd]
cd $work
set rc [catch {exec timeout 900 ngspice -b $deck 2>@1} log]
cd $here
set lkv [dict create]
foreach l [split $log \n] {
    if {[regexp {^\s*(v\(\S+\))\s*=\s*(\S+)} $l -> k v]} { dict set lkv [string tolower $k] $v }
}
if {[llength $cols] && ![file exists $data]} {
    result ERROR "ngspice wrote no waveforms (see $work)" [lrange [split $log \n] end-10 end]
}

# ---- waveforms and the comparison -------------------------------------------
set t {}; set w {}
if {[llength $cols]} {
    set fh [open $data]; set all [split [read $fh] \n]; close $fh
    foreach l [lrange $all 1 end] {
        set x [regexp -all -inline {\S+} $l]
        if {[llength $x] != [llength $cols] + 1} continue
        lappend t [lindex $x 0]; lappend w [lrange $x 1 end]
    }
}
# the first rising crossing of level after t0, linear between points
proc rise_at {t w j level t0} {
    set tp ""; set vp ""
    foreach tk $t row $w {
        set vk [lindex $row $j]
        if {$tk >= $t0 && $tp ne "" && $vp < $level && $vk >= $level} {
            return [expr {$tp + ($tk - $tp) * ($level - $vp) / ($vk - $vp)}]
        }
        set tp $tk; set vp $vk
    }
    return ""
}
set i 0; set j 0
set fails 0
foreach b $benches {
    incr i
    set c [dict get $b cell]
    if {[dict get $b kind] eq "static"} {
        set fl {}
        foreach o [dict get $b outs] {
            set k "v(r${i}_[string tolower $o])"
            if {![dict exists $lkv $k]} { lappend lines "$c: ERROR no operating-point voltage of $o"; incr bad; continue }
            set want [expr {[dict get $fn_of $c $o] * $vdd}]
            set d [expr {abs([dict get $lkv $k] - $want) / $vdd}]
            set ok [expr {$d <= $tol}]
            if {!$ok} { incr fails }
            lappend fl [format "%s = %s: %.4f V (%.1f %% of VDD off) -- %s" $o [dict get $fn_of $c $o] \
                [dict get $lkv $k] [* 100 $d] [expr {$ok ? "ok" : "MORE THAN [expr {round($tol * 100)}] %"}]]
        }
        lappend lines "$c: no arc; its constant outputs at the operating point: [join $fl {; }]"
        continue
    }
    set tc [rise_at $t $w $j [expr {$vdd / 2}] [expr {$tev - 0.2e-9}]]
    incr j
    if {$tc eq ""} { lappend lines "$c: ERROR [dict get $b out] did not rise"; incr bad; continue }
    set sim [expr {$tc - [dict get $b tin]}]
    set tab [dict get $b value]
    set d [expr {abs($sim - $tab) / abs($tab)}]
    set ok [expr {$d <= $tol}]
    if {!$ok} { incr fails }
    lappend lines [format "%s: %s: table %.4f ns, simulated %.4f ns, off by %.1f %% -- %s" $c [dict get $b what] \
        [* $tab 1e9] [* $sim 1e9] [* 100 $d] [expr {$ok ? "ok" : "MORE THAN [expr {round($tol * 100)}] %"}]]
}
set n [llength [dict get $opt -cells]]
if {$fails} {
    result FAIL "$fails of $n cells' arcs are more than [expr {round($tol * 100)}] % off their table" $lines
}
if {$bad} { result ERROR "$bad of $n cells could not be checked" $lines }
file delete -force $work
result PASS "$n cells: one arc each within [expr {round($tol * 100)}] % of its table, a cell without arcs its constant outputs ([dict get $opt -corner])" $lines
