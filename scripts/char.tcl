# char.tcl -- characterize the row cells for Liberty at one corner: the
# Magic-extracted netlists with parasitic R and C, in one ngspice session
# (models loaded once), every cell of the corner in one circuit.
#
# Usage:
#   tclsh scripts/char.tcl -corner tt_025C_1v80 -build build -out build/views/char
#         -cells "c1 c2 ..." [-keep 0|1] [-timeout s] [-netlists <dir>]
#         [-results <dir>] [-tmax ns] [-spiceopt "ngspice options"]
#
# Inputs per cell c:
#   netlist      <netlists>/c/c_rc.spice (default <build>/cells), .subckt c
#                with the CDL's pins in the CDL's order
#   CDL          cells/c/c.cdl (pins, *.PININFO directions)
#   layout       <build>/cells/c/c.mag (FIXED_BBOX: the area)
#   description  cells/c/c.char, else tests/cases/char/c.char (below)
# Output: <out>/<corner>/c.chr, a Tcl dict of every measured number (SI
# units, full precision), read by scripts/liberty.tcl; <out>/<corner>/char.log
# (timings); with -results, <dir>/c.char_<corner>: PASS, FAIL (the cell's
# measurements failed a condition below) or ERROR, for the summary. A cell
# whose inputs are bad gets c.chr holding `error <why>`; an ngspice failure
# does that for every cell.
#
# Description (line oriented, '#' starts a comment):
#   kind comb | latch | tie
#   pair <pin> <pin_N>        <pin_N> is always driven as !<pin> (both pins
#                             switch together); repeatable
#   function <out> <expr>     comb and tie: the output's function in Liberty
#                             syntax over the non-complement inputs (! & | ^
#                             and parentheses, 1, 0); every output needs one
#   latch <enable> <data>     latch: transparent while <enable> is high;
#                             <data>'s complement, if the cell has one, from
#                             `pair`
#   state <out> IQ|IQN        latch: the output that is the state or its
#                             complement; every output needs one
#   loads <5 values, pF>      optional: this cell's output loads, instead of
#                             the library's L(loads) (a cell made to drive
#                             only its neighbour)
#
# Conditions (library-wide, the L(...) values below):
#   input transitions L(slews) ns (20-80 %; linear ramps of transition/0.6
#   from rail to rail); output loads L(loads) pF (or the description's) on
#   the outputs; delays 50 % in to 50 % out; transitions 20-80 %.
#
# One circuit holds every bench of every cell: one ngspice process, the
# models loaded once. ngspice evaluates every device at every time point,
# idle or not, so the work is (devices) x (time points), and the time
# points are the union of every instance's events. Benches side by side
# multiply the devices, and benches whose events do not line up (bisection
# trials) multiply the time points too; so the benches run one after the
# other on a few instances per cell (18 instances, 145 devices for the 15
# row cells), in two serial timelines that share the transient:
#   delay timeline: per cell one instance; one block per condition (below),
#     a block being a preparation window (the other inputs take their
#     levels, every load capacitor connected; a latch first stores 0), then
#     one period per output load, the load's capacitor switched in (ideal
#     switches, 1 ohm on); a period holds 5 slots, slot k carrying input
#     transition k (rising at tA, falling at half the slot plus tA), lasting
#     2 (2 ramp_k + L(settle_ns)). Every cell's slots fall on one time grid.
#   trial timeline: per latch one instance; rounds, a round holding one slot
#     of L(trial_ns) per bisection trial (setup, hold, minimum pulse width:
#     14 per latch) one after the other. The transient stops at the end of
#     each round (a `stop when time > t`, t a time point forced by a
#     breakpoint source), Tcl judges the round's trials, writes the next
#     round's stimulus (alter of the PWL sources), and resumes.
#   Both start after L(lead) ns, the leakage runs' window.
# Accuracy: ngspice's default charge tolerance (chgtol 1e-14 C) is above a
# cell node's whole charge, which leaves the time step to tmax alone (a 20 ps
# tmax put fast transitions 25 % off a 2 ps run); L(options) sets chgtol
# 1e-17 and trtol 3, so the truncation error governs: within about 2 % of a
# run with a 2 ps step, delays and constraints (powers and near-zero
# delays a little more).
# The simulated copy of each netlist is canonical (canon_netlist): Magic
# names parasitic nodes and orders elements differently from run to run,
# and the simulator's last digits follow that order.
#
#   comb: per input (a pair counts once), one condition: the first
#     assignment of the other inputs (counting in CDL order) under which
#     every output that depends on the input follows it; per (input,
#     output) the sense over all assignments (positive_unate,
#     negative_unate, non_unate), the tables measured under that condition.
#     Slots toggle: every measured edge follows the opposite one.
#   latch: CKP->Q: D set while CKP is low, CKP pulses writing 1 then 0 (a
#     pulse in the preparation window stores 0 first); D->Q: CKP held high,
#     D (with D_N) rising then falling.
#     setup (D against falling CKP): D is !V while a CKP pulse (flat top
#     L(H)) writes !V, then goes to V with its 50 % point s before CKP's
#     falling 50 % point; passes when Q, Q_N end within L(glitch) of V, !V
#     and the D->Q delay (D 50 % to the last Q 50 % crossing) is at most
#     (1 + L(degrade)) times the delay at the largest s (round 0). hold: D
#     is V through the pulse and goes to !V h after CKP's falling 50 %
#     point; passes when Q and Q_N never come L(holdflip)*VDD from V, !V
#     (the charge D's change shares onto them while CKP is low is a glitch,
#     not a loss) from D's change to the end of the round, and end within
#     L(glitch)*VDD of them. Both are bisected to L(res) (the smallest
#     passing s or h) for CKP transitions L(cslews), D transition L(cdslew)
#     (one-dimensional tables), V = 1 (rise_constraint) and 0.
#     min pulse width: a 1 ns pulse writes !V, D goes to V, a CKP pulse of
#     width w (50 % to 50 %) must leave Q, Q_N at V, !V; bisected over
#     [ramp, ramp + 1 ns] with CKP transition L(mpwslew); the larger of
#     the two directions.
#     Round 0 tries the upper end of each range (must pass), round 1 the
#     lower end (must fail; a pulse width may pass: it is then the ramp).
#     Before each trial the latch must hold the old value, on the old side
#     of VDD/2 (else ERROR): a trial cannot pass on a state left before.
#   Energy: from each bench's own VDD source (VPWR and VPB), over the event
#     window, less the bench's settled current over the window, less
#     1/2 C VDD^2 per switching output; shared by the outputs that switch.
#   Input capacitance: the charge its source delivers over the event window
#     / VDD, at slew index L(cidx) and load index L(cidx) (rise and fall).
#   Leakage: DC, before the transient; one `dc` sweep per run, each run
#     setting one input state on every instance that has one left (a comb
#     cell: its input assignments; a latch: enable, data and stored state,
#     the stored 0 on the delay instance, 1 on the trial instance). A
#     latch's state is tracked by continuation, not guessed: CKP high with
#     D at the state, then CKP to its level, then D to its level; the
#     outputs are checked at the end. VDD * the instance's supply current.
#   Every output must be settled (within L(settle) of its rail) at the end of
#   its event window; otherwise the cell's results are an ERROR.
#   Waveforms are read back with wrdata and measured in Tcl (tmeas).

namespace path {::tcl::mathop ::tcl::mathfunc}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts lib spice.tcl]

# ---- library conditions ----------------------------------------------------
set L(slews)   {0.01 0.05 0.15 0.5 1.5}          ;# ns, 20-80 %
set L(loads)   {0.0005 0.0025 0.008 0.02 0.05}   ;# pF (a description may set its own)
set L(cslews)  {0 2 3}   ;# slew indices: CKP transitions of the setup/hold tables
set L(cdslew)  2         ;# slew index: D's transition in setup and hold
set L(mpwslew) 0         ;# slew index: CKP's edges in the minimum pulse width
set L(settle_ns) {tt 4 ss 8 ff 3 sf 6 fs 6}       ;# ns after an edge, by model corner
set L(trial_ns)  {tt 6.5 ss 9 ff 5.5 sf 8 fs 8}   ;# ns: a bisection slot
set L(tA)      0.2       ;# ns: events start this far into a half slot
set L(H)       2.0       ;# ns: flat top of the setup/hold trial pulse
set L(range)   2.6       ;# ns: widest bisection range (sets the slot count)
set L(res)     0.002     ;# ns: bisection resolution
set L(degrade) 0.10      ;# setup: allowed D->Q delay push-out
set L(glitch)  0.10      ;# of VDD: a trial's final level
set L(holdflip) 0.5      ;# of VDD: held outputs must not cross this (hold; old state)
set L(settle)  0.02      ;# of VDD: an output at the end of its event window
set L(cidx)    2         ;# slew and load index for the input capacitance
set L(dslew)   1         ;# slew index of D edges that are not a table index
set L(tload)   1         ;# load index on the latch trial benches
set L(leak_gmin) 1e-18   ;# S: gmin in the leakage runs
set L(leak_abstol) 1e-17 ;# A: current tolerance in the leakage runs
set L(leak_ns) 4         ;# ns: the leakage runs' transient (a latch written, then quiet)
set L(lead)    4.5       ;# ns: both timelines start after it
set L(prep)    1         ;# settling times: a delay block's preparation window
set L(tmax)    0.1       ;# ns: largest time step
set L(hsa)     1
# simulator accuracy: the default charge tolerance (1e-14 C) is above the
# charge of a whole cell node (fF x V), which leaves the time step to tmax
# alone; with chgtol below it the local truncation error governs (trtol
# 3: about 2 % of a 1 ps fixed step's delays, see the Makefile's views
# rules)
set L(options) "chgtol=1e-17 trtol=3"

proc usage {{msg ""}} {
    if {$msg ne ""} { puts stderr "char.tcl: $msg" }
    puts stderr "usage: tclsh scripts/char.tcl -corner <tt_025C_1v80|...> -build <dir> -out <dir>\
        -cells \"c1 c2 ...\" \[-keep 0|1\] \[-timeout s\] \[-netlists dir\]"
    exit 1
}

proc slurp {file} { set f [open $file]; set t [read $f]; close $f; return $t }

# desc_file -- where a cell's description lives
proc desc_file {cell} {
    global root
    foreach f [list [file join $root cells $cell $cell.char] [file join $root tests cases char $cell.char]] {
        if {[file readable $f]} { return $f }
    }
    error "no characterization description (cells/$cell/$cell.char or tests/cases/char/$cell.char)"
}

# read_desc -- the description, checked against the CDL
proc read_desc {file pins dir} {
    global power_sup power_gnd
    set d [dict create kind "" pairs {} functions {} latch {} state {} loads {}]
    set ln 0
    foreach line [split [slurp $file] \n] {
        incr ln
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        set w [regexp -all -inline {\S+} $line]
        set k [lindex $w 0]
        if {[catch {
            switch -- $k {
                kind {
                    if {[lindex $w 1] ni {comb latch tie} || [llength $w] != 2} { error "kind comb|latch|tie" }
                    dict set d kind [lindex $w 1]
                }
                pair {
                    if {[llength $w] != 3} { error "pair <pin> <pin_N>" }
                    dict set d pairs [lindex $w 1] [lindex $w 2]
                }
                function {
                    if {[llength $w] < 3} { error "function <out> <expr>" }
                    dict set d functions [lindex $w 1] [string trim [join [lrange $w 2 end] " "]]
                }
                latch {
                    if {[llength $w] != 3} { error "latch <enable> <data>" }
                    dict set d latch [lrange $w 1 2]
                }
                state {
                    if {[llength $w] != 3 || [lindex $w 2] ni {IQ IQN}} { error "state <out> IQ|IQN" }
                    dict set d state [lindex $w 1] [lindex $w 2]
                }
                loads {
                    set v [lrange $w 1 end]
                    if {[llength $v] != 5} { error "loads takes 5 values (pF)" }
                    foreach x $v { if {![string is double -strict $x] || $x <= 0} { error "loads: bad value '$x'" } }
                    if {[lsort -real $v] ne $v} { error "loads must increase" }
                    dict set d loads $v
                }
                default { error "unknown keyword '$k'" }
            }
        } msg]} { error "$file:$ln: $msg" }
    }
    set sig [lsearch -all -inline -not -regexp $pins "^([join [concat $power_sup $power_gnd] |])\$"]
    set ins {}; set outs {}
    foreach p $sig { if {[dict get $dir $p] eq "O"} { lappend outs $p } else { lappend ins $p } }
    set comps [dict values [dict get $d pairs]]
    dict for {p n} [dict get $d pairs] {
        if {$p ni $ins || $n ni $ins} { error "$file: pair $p $n: both must be input pins" }
    }
    set vars {}
    foreach p $ins { if {$p ni $comps} { lappend vars $p } }
    dict set d ins $ins; dict set d outs $outs; dict set d vars $vars
    switch -- [dict get $d kind] {
        "" { error "$file: no kind" }
        comb - tie {
            foreach o $outs {
                if {![dict exists $d functions $o]} { error "$file: output $o has no function" }
            }
            dict for {o f} [dict get $d functions] {
                if {$o ni $outs} { error "$file: function of $o, not an output" }
                # the expression may name only variables
                foreach id [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $f] {
                    if {$id ni $vars} { error "$file: function of $o names '$id', not a (non-complement) input" }
                }
                if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $f]} { error "$file: function of $o: only ! & | ^ ( ) allowed" }
            }
            if {[dict get $d kind] eq "tie" && [llength $ins]} { error "$file: a tie cell has no inputs" }
            if {[dict get $d kind] eq "comb" && ![llength $vars]} { error "$file: comb cell without inputs" }
        }
        latch {
            lassign [dict get $d latch] en data
            if {$en ni $vars || $data ni $vars} { error "$file: latch pins $en $data must be inputs" }
            if {[llength $vars] != 2} { error "$file: a latch has exactly enable and data (and perhaps its complement)" }
            foreach o $outs { if {![dict exists $d state $o]} { error "$file: output $o has no state line" } }
        }
    }
    return $d
}

# evalf -- evaluate a function for an assignment (dict var -> 0/1)
proc evalf {f asg} {
    set e [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $f {[dict get $asg &]}]
    return [expr "([subst $e]) ? 1 : 0"]
}

# netlist check: `.subckt name` with the CDL's pins in order
proc check_netlist {file name pins} {
    set got [read_pins $file $name -what netlist -none {netlist %1$s: no .subckt %2$s}]
    if {$got ne $pins} { error "netlist $file: .subckt $name pins '$got', CDL order is '$pins'" }
}

# area -- um^2 from the .mag's FIXED_BBOX (internal units of 0.005 um under
#         magscale 1 2)
proc mag_area {file} {
    if {![file readable $file]} { error "layout $file missing" }
    set text [slurp $file]
    if {![regexp {magscale\s+(\d+)\s+(\d+)} $text -> m1 m2]} { set m1 1; set m2 1 }
    if {![regexp {string FIXED_BBOX\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)} $text -> x1 y1 x2 y2]} {
        error "$file has no FIXED_BBOX"
    }
    # tech lambda of sky130A is 0.01 um; a magscale 1 2 unit is half of it
    set u [expr {0.01 * $m1 / double($m2)}]
    return [list [expr {($x2 - $x1) * $u}] [expr {($y2 - $y1) * $u}]]
}

# ---- canonical netlist -------------------------------------------------------
# Magic's extraction names the parasitic nodes (<net>.t<i>, <net>.n<i>) and
# orders the elements differently from run to run (the same circuit). The
# simulator's results depend, in the last digits, on that order. The copy
# that is simulated is put in a canonical form: nodes are coloured by their
# neighbourhoods (iterated), renamed in colour order, and the elements sorted.
proc canon_netlist {in out cell pins} {
    set text [slurp $in]
    regsub -all {\n\+} $text " " text
    set elems {}
    set insub 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> n]} { set insub [expr {$n eq $cell}]; continue }
        if {[regexp -nocase {^\.ends} $line]} { set insub 0; continue }
        if {!$insub} continue
        set w [regexp -all -inline {\S+} $line]
        set t [string toupper [string index [lindex $w 0] 0]]
        switch -- $t {
            X {
                # X<name> d g s b model params...
                set nodes {}; set rest {}
                set i 1
                while {$i < [llength $w] && ![string match *=* [lindex $w $i]]} { incr i }
                # the last non-parameter word is the model
                set model [lindex $w $i-1]
                set nodes [lrange $w 1 $i-2]
                set params [lrange $w $i end]
                lappend elems [list X $nodes "$model [join $params { }]"]
            }
            R - C {
                lappend elems [list $t [lrange $w 1 2] [lindex $w 3]]
            }
            default { error "canon_netlist: element '$line' not understood" }
        }
    }
    # colours: pins keep their names; other nodes start from their stem
    set color [dict create]
    foreach e $elems {
        foreach n [lindex $e 1] {
            if {[dict exists $color $n]} continue
            if {$n in $pins || $n eq "0"} { dict set color $n "P:$n" } else {
                dict set color $n "S:[regsub {[0-9]+$} $n {}]"
            }
        }
    }
    set nclass [llength [lsort -unique [dict values $color]]]
    for {set it 0} {$it < 50} {incr it} {
        set sig [dict create]
        dict for {n c} $color { dict set sig $n [list $c] }
        foreach e $elems {
            lassign $e t nodes val
            set k 0
            foreach n $nodes {
                if {$t eq "X"} { set role $k } else { set role r }
                set others {}
                set j 0
                foreach m $nodes { if {$j != $k} { lappend others [dict get $color $m] }; incr j }
                if {$t ne "X"} { set others [lsort $others] }
                dict lappend sig $n [list $t $role $val $others]
                incr k
            }
        }
        set new [dict create]
        dict for {n s} $sig {
            set c0 [lindex $s 0]
            if {[string match P:* $c0]} { dict set new $n $c0; continue }
            dict set new $n [list $c0 [lsort [lrange $s 1 end]]]
        }
        # compress colours to short, order-preserving names
        set uniq [lsort -unique [dict values $new]]
        set map [dict create]
        set i 0
        foreach u $uniq {
            if {[string match P:* $u]} { dict set map $u $u } else {
                dict set map $u [format "S:%s:%05d" [regsub {^S:} [lindex $u 0] {}] $i]
            }
            incr i
        }
        set color2 [dict create]
        dict for {n c} $new { dict set color2 $n [dict get $map $c] }
        set n2 [llength [lsort -unique [dict values $color2]]]
        set color $color2
        if {$n2 == $nclass} break
        set nclass $n2
    }
    # names: in colour order; ties (symmetric nodes) by their original name
    set order [lsort -command {apply {{a b} {
        set c [string compare [lindex $a 1] [lindex $b 1]]
        if {$c} { return $c }
        return [string compare [lindex $a 0] [lindex $b 0]]
    }}} [lmap {n c} $color {list $n $c}]]
    set name [dict create]
    set i 0
    foreach nc $order {
        lassign $nc n c
        if {[string match P:* $c]} { dict set name $n $n } else { dict set name $n "n[incr i]" }
    }
    set lines {}
    foreach e $elems {
        lassign $e t nodes val
        set nn [lmap n $nodes {dict get $name $n}]
        if {$t ne "X"} { set nn [lsort $nn] }
        lappend lines [list $t $nn $val]
    }
    set lines [lsort $lines]
    set f [open $out w]
    puts $f "* canonical copy of $in (scripts/char.tcl)"
    puts $f ".subckt $cell [join $pins { }]"
    set i 0
    foreach l $lines {
        lassign $l t nn val
        incr i
        puts $f "$t$i [join $nn { }] $val"
    }
    puts $f ".ends"
    close $f
}

# ---- PWL sources --------------------------------------------------------------
# A source is a dict: name node value pts (list of t v); ramp appends a
# linear change to level v starting at t, lasting dur.
proc src_new {name node v} { return [dict create name $name node $node value $v pts [list 0 $v]] }
proc ramp {srcVar t dur v} {
    upvar $srcVar s
    set cur [dict get $s value]
    if {$cur == $v} return
    set pts [dict get $s pts]
    set tl [lindex $pts end-1]
    if {$t < $tl || ($t == $tl && [lindex $pts end] != $cur)} {
        error "PWL [dict get $s name]: ramp at $t not after $tl"
    }
    if {$t > $tl} { lappend pts $t $cur }
    lappend pts [expr {$t + $dur}] $v
    dict set s pts $pts
    dict set s value $v
}
# (PWL text: pwl_text of scripts/lib/spice.tcl with $::PWLFMT, times to 12
# digits, levels to 9)
set ::PWLFMT {%.12g %.9g}

# ---- ngspice pipe (scripts/lib/spice.tcl) -------------------------------------
# ng_cmd -- send commands, wait for them to finish; returns the output lines.
# Commands go in chunks of a few kB, each read back to its marker before the
# next is sent: ngspice echoes its input, and a pipe that nobody drains
# blocks both sides.
proc ng_cmd {cmds} {
    set out {}
    set chunk {}; set size 0
    foreach c $cmds {
        lappend chunk $c
        incr size [string length $c]
        if {$size > 4000 || [llength $chunk] >= 20} {
            lappend out {*}[ng_chunk $chunk]
            set chunk {}; set size 0
        }
    }
    if {[llength $chunk] || ![llength $cmds]} { lappend out {*}[ng_chunk $chunk] }
    return $out
}
proc ng_chunk {cmds} {
    set out [ng_exchange $cmds 120]
    # at a `stop when`, ngspice may report the interrupted analysis as not
    # converged; the caller checks where the transient stopped
    set stopped [expr {[lsearch -glob $out "*condition met: stop*"] >= 0}]
    foreach l $out {
        if {[string match "*pause requested*" $l]} continue
        if {$stopped && [string match "*doAnalyses: Too many iterations*" $l]} continue
        if {[regexp {doAnalyses: |simulation\(s\) aborted|Timestep too small|singular matrix|no such vector|Error: no circuit} $l] \
                || [regexp -nocase {^\s*fatal} $l]} {
            error "ngspice: [string trim $l]"
        }
    }
    return $out
}
# meas -- run a list of {name spec} measurements; returns dict name -> value
# (a failed measurement is left out)
proc meas {list} {
    set res [dict create]
    set chunk {}
    set n 0
    foreach m $list {
        lassign $m name spec
        lappend chunk "meas tran $name $spec"
        if {[incr n] % 400 == 0} {
            foreach l [ng_cmd $chunk] { meas_line $l res }
            set chunk {}
        }
    }
    if {[llength $chunk]} { foreach l [ng_cmd $chunk] { meas_line $l res } }
    return $res
}
proc meas_line {l var} {
    upvar $var res
    if {[regexp {^\s*(m[0-9]+)\s+=\s+([-+0-9.eE]+)} $l -> k v]} { dict set res $k $v }
}
set ::mcount 0
proc mname {} { return "m[incr ::mcount]" }
# ngspice keeps vector names in lower case and compares them case-sensitively
proc lc {s} { return [string tolower $s] }
set ::charlog ""
proc say {msg} {
    puts $msg
    if {$::charlog ne ""} { puts $::charlog $msg; flush $::charlog }
}

# ---- measurements in Tcl -----------------------------------------------------------
# tmeas -- the same measurements as `meas` (a list of {name spec}, specs
# "when <vec>=<level> rise|fall=1 from=<t>", "find <vec> at=<t>",
# "integ <vec> from=<t1> to=<t2>"), made in Tcl on the waveforms that
# ngspice writes with wrdata (one ngspice `meas` per number grows the plot
# by a vector each and takes milliseconds apiece). Linear interpolation
# between time points, trapezoidal integration, as ngspice's meas.
proc tmeas {ms work} {
    set vecs {}
    foreach m $ms {
        if {![regexp {^\S+\s+(\S+?)(=|\s)} [lindex $m 1] -> v]} { error "tmeas: bad spec [lindex $m 1]" }
        dict set vecs $v 1
    }
    set vecs [dict keys $vecs]
    set ::tm_t {}
    set col [dict create]
    set rows {}
    set n 0
    for {set i 0} {$i < [llength $vecs]} {incr i 150} {
        set chunk [lrange $vecs $i $i+149]
        set file [file join $work wr_[incr n].txt]
        file delete $file
        ng_cmd [list "wrdata $file [join $chunk { }]"]
        set f [open $file]; set lines [split [read $f] \n]; close $f
        set head [regexp -all -inline {\S+} [lindex $lines 0]]
        if {[lrange $head 1 end] ne $chunk} { error "wrdata $file: columns '[lrange $head 1 5]...' are not the requested vectors" }
        set r 0
        foreach l [lrange $lines 1 end] {
            set w [regexp -all -inline {\S+} $l]
            if {![llength $w]} continue
            if {$i == 0} { lappend ::tm_t [lindex $w 0]; lappend rows [lrange $w 1 end] } else {
                if {[lindex $w 0] != [lindex $::tm_t $r]} { error "wrdata $file: time points differ" }
                lset rows $r [concat [lindex $rows $r] [lrange $w 1 end]]
            }
            incr r
        }
        file delete $file
    }
    set j 0
    foreach v $vecs { dict set col $v $j; incr j }
    set ::tm_rows $rows
    set res [dict create]
    foreach m $ms {
        lassign $m name spec
        set w [regexp -all -inline {\S+} $spec]
        set kind [lindex $w 0]
        set kv [dict create]
        foreach x [lrange $w 1 end] { if {[regexp {^([^=]+)=(.*)$} $x -> k v]} { dict set kv $k $v } }
        switch -- $kind {
            when {
                regexp {^(\S+)=} [lindex $w 1] -> vec
                set level [dict get $kv $vec]
                set dir [expr {[dict exists $kv rise] ? 1 : -1}]
                set v [tm_when [dict get $col $vec] $level $dir [dict get $kv from]]
            }
            find { set v [tm_at [dict get $col [lindex $w 1]] [dict get $kv at]] }
            integ { set v [tm_integ [dict get $col [lindex $w 1]] [dict get $kv from] [dict get $kv to]] }
            default { error "tmeas: '$kind' not supported" }
        }
        if {$v ne ""} { dict set res $name $v }
    }
    unset ::tm_rows ::tm_t
    return $res
}
# tm_index -- the last time index at or before t
proc tm_index {t} {
    set lo 0; set hi [expr {[llength $::tm_t] - 1}]
    if {$t <= [lindex $::tm_t 0]} { return 0 }
    if {$t >= [lindex $::tm_t $hi]} { return $hi }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $::tm_t $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    return $lo
}
proc tm_v {j i} { return [lindex $::tm_rows $i $j] }
proc tm_at {j t} {
    set i [tm_index $t]
    set n [llength $::tm_t]
    if {$i >= $n - 1} { return [tm_v $j $i] }
    set t0 [lindex $::tm_t $i]; set t1 [lindex $::tm_t $i+1]
    set v0 [tm_v $j $i]; set v1 [tm_v $j [expr {$i + 1}]]
    if {$t1 == $t0} { return $v1 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}
# tm_when -- the first crossing of level in direction dir (1 rising, -1
# falling) at or after time from; "" if none
proc tm_when {j level dir from} {
    set n [llength $::tm_t]
    set i [tm_index $from]
    set vp [tm_at $j $from]; set tp $from
    for {set k [expr {$i + 1}]} {$k < $n} {incr k} {
        set tk [lindex $::tm_t $k]
        if {$tk <= $from} continue
        set vk [tm_v $j $k]
        if {($dir > 0 && $vp < $level && $vk >= $level) || ($dir < 0 && $vp > $level && $vk <= $level)} {
            return [expr {$tp + ($tk - $tp) * ($level - $vp) / ($vk - $vp)}]
        }
        set vp $vk; set tp $tk
    }
    return ""
}
proc tm_integ {j a b} {
    set n [llength $::tm_t]
    set sum 0.0
    set tp $a; set vp [tm_at $j $a]
    for {set k [expr {[tm_index $a] + 1}]} {$k < $n} {incr k} {
        set tk [lindex $::tm_t $k]
        if {$tk <= $a} continue
        if {$tk >= $b} break
        set vk [tm_v $j $k]
        set sum [expr {$sum + 0.5 * ($vp + $vk) * ($tk - $tp)}]
        set tp $tk; set vp $vk
    }
    set vb [tm_at $j $b]
    return [expr {$sum + 0.5 * ($vp + $vb) * ($b - $tp)}]
}

# ---- timelines ------------------------------------------------------------------
# Both timelines are serial: each cell is instantiated a few times only, and
# an instance runs its benches one after the other. ngspice evaluates every
# device at every time point, and the time points are the union of all the
# instances' events, so the work is (devices) x (time points): benches side
# by side multiply the devices, and benches whose events do not line up
# (bisection trials) multiply the time points as well.
#   Delay timeline: blocks, one per condition (a comb cell's input with the
#     other inputs at a sensitizing assignment; a latch's CKP->Q, then
#     D->Q). Block c: a preparation window of L(prep) settling times (the
#     other inputs take their levels at its start; every load connected, so
#     that all of them rest at the condition's level), then one load period
#     per output load (its load capacitor switched in), each period 5
#     slots, slot k carrying input transition k (rising at tA, falling at
#     half the slot plus tA) and lasting 2 (2 ramp_k + settle). The events of
#     every cell fall on the same slot grid. A cell with fewer conditions
#     rests after its last block.
#   Trial timeline: rounds; a round holds one slot of L(trial_ns) for each
#     bisection trial of a latch (setup, hold, minimum pulse width), run one
#     after the other on the latch's trial instance. The transient stops at
#     the end of each round, Tcl judges the round's trials and writes the
#     next round's stimulus (alter of the PWL sources), and resumes.
# timing -- dict of the delay timeline: lens (the 5 slot lengths), offs
# (their offsets in a period), dlen (a period), P (preparation), blen (a
# block), nld (load periods per block)
proc timing {ramps S nld} {
    global L
    set lens {}; set offs {}; set t 0.0
    foreach r $ramps {
        set len [expr {round(2 * (2 * $r + $S) * 1e12) * 1e-12}]
        lappend lens $len; lappend offs $t
        set t [expr {$t + $len}]
    }
    set P [expr {round($L(prep) * $S * 1e12) * 1e-12}]
    return [dict create lens $lens offs $offs dlen $t P $P nld $nld blen [expr {$P + $nld * $t}] \
        lead [expr {$L(lead) * 1e-9}]]
}
# dslot -- {base len} of block c, load period j, slot k
proc dslot {T c j k} {
    set base [expr {[dict get $T lead] + $c * [dict get $T blen] + [dict get $T P] + $j * [dict get $T dlen] + [lindex [dict get $T offs] $k]}]
    return [list $base [lindex [dict get $T lens] $k]]
}

# ---- benches ----------------------------------------------------------------------
# A bench is an instance of a cell: dict with id, cell, kind (delay, trial,
# static), conn (pin -> node), srcs (input pin -> PWL source dict), and
#   delay: conds, the list of its conditions (dicts: kind comb|ckq|dq;
#          comb: var, comp, asg, follow);
#   trial: its trials (indices into the trial list), in slot order.
# Every input has its own PWL source V<id>_<pin> on node <id>_<pin>_w and,
# in series, a behavioural source BL<id>_<pin> whose offset, set by the DC
# sources Vlk[oabc]_<id>_<pin> and the sweep source Vlks, is 0 V but in the
# leakage runs.
set ::nb 0
proc bench_new {cell kind pins dir} {
    global power_sup power_gnd
    set id "b[incr ::nb]"
    set conn [dict create]
    foreach p $pins {
        if {$p in $power_sup} { dict set conn $p ${id}_vdd
        } elseif {$p in $power_gnd} { dict set conn $p 0
        } else { dict set conn $p ${id}_$p }
    }
    return [dict create id $id cell $cell kind $kind conn $conn srcs {}]
}
# bench_src -- give input pin its own source at level v (volts)
proc bench_src {bVar pin v} {
    upvar $bVar b
    if {$pin eq ""} return
    set id [dict get $b id]
    dict set b srcs $pin [src_new V${id}_$pin ${id}_${pin}_w $v]
}
proc bench_ramp {bVar pin t dur v} {
    upvar $bVar b
    if {$pin eq ""} return
    set s [dict get $b srcs $pin]
    ramp s $t $dur $v
    dict set b srcs $pin $s
}
# bench_restart -- every source of b keeps its present level from time 0
# on (the stimulus of the rounds to come is written after it)
proc bench_restart {bVar} {
    upvar $bVar b
    dict for {p s} [dict get $b srcs] {
        dict set s pts [list 0 [dict get $s value]]
        dict set b srcs $p $s
    }
}

# trial_slot -- write trial t's stimulus, in slot {base len}, for trial value
# x (s), on the sources of its instance (bVar); returns t with x, td (the
# trial edge's 50 % time), tend (judging time), tcheck (old state checked,
# just before the trial's first edge)
proc trial_slot {bVar t slot x ramps vdd desc} {
    global L
    upvar $bVar b
    lassign $slot base len
    lassign [dict get $desc latch] en data
    set dn [expr {[dict exists $desc pairs $data] ? [dict get $desc pairs $data] : ""}]
    set r [lindex $ramps [dict get $t ik]]
    set V [dict get $t V]
    set H [expr {$L(H) * 1e-9}]
    set kind [dict get $t kind]
    switch -- $kind {
        setup - hold {
            set rd [lindex $ramps $L(cdslew)]
            set old [expr {$kind eq "setup" ? !$V : $V}]
            set new [expr {!$old}]
            bench_ramp b $data [expr {$base + 0.05e-9}] $rd [expr {$old * $vdd}]
            bench_ramp b $dn [expr {$base + 0.05e-9}] $rd [expr {!$old * $vdd}]
            set tp [expr {$base + 0.4e-9}]
            bench_ramp b $en $tp $r $vdd
            bench_ramp b $en [expr {$tp + $r + $H}] $r 0
            set tf [expr {$tp + $r + $H + $r / 2}]
            set td [expr {$kind eq "setup" ? $tf - $x : $tf + $x}]
            bench_ramp b $data [expr {$td - $rd / 2}] $rd [expr {$new * $vdd}]
            bench_ramp b $dn [expr {$td - $rd / 2}] $rd [expr {!$new * $vdd}]
            set tcheck [expr {$td - $rd / 2 - 0.05e-9}]
        }
        mpw {
            set rd [lindex $ramps $L(dslew)]
            bench_ramp b $data [expr {$base + 0.05e-9}] $rd [expr {!$V * $vdd}]
            bench_ramp b $dn [expr {$base + 0.05e-9}] $rd [expr {$V * $vdd}]
            bench_ramp b $en [expr {$base + 0.3e-9}] $r $vdd
            bench_ramp b $en [expr {$base + 1.3e-9 + $r}] $r 0
            set t1 [expr {$base + 1.5e-9 + 2 * $r}]
            bench_ramp b $data $t1 $rd [expr {$V * $vdd}]
            bench_ramp b $dn $t1 $rd [expr {!$V * $vdd}]
            set t2 [expr {$t1 + $rd + 0.3e-9}]
            bench_ramp b $en $t2 $r $vdd
            # x: the width between the 50 % points; flat top x - r
            bench_ramp b $en [expr {$t2 + $x}] $r 0
            set td [expr {$t2 + $r / 2}]
            set tcheck [expr {$t1 - 0.05e-9}]
        }
    }
    dict set t x $x
    dict set t td $td
    dict set t tend [expr {$base + $len - 0.1e-9}]
    dict set t tcheck $tcheck
    return $t
}
# trial_range -- {lo hi} (s): lo must fail, hi must pass
proc trial_range {t ramps} {
    global L
    set r [lindex $ramps [dict get $t ik]]
    set H [expr {$L(H) * 1e-9}]
    switch -- [dict get $t kind] {
        setup {
            set rd [lindex $ramps $L(cdslew)]
            return [list [expr {-($r / 2 + 0.8e-9)}] [expr {$H + $r / 2 - 1.0e-9 - $rd / 2}]]
        }
        hold {
            set rd [lindex $ramps $L(cdslew)]
            return [list [expr {-($H + $r / 2 - 1.0e-9 - $rd / 2)}] [expr {$r / 2 + 1.0e-9}]]
        }
        mpw { return [list $r [expr {$r + 1.0e-9}]] }
    }
}

# alters -- ngspice commands that set every source of bench b to its PWL
proc alters {b} {
    set out {}
    dict for {p s} [dict get $b srcs] {
        lappend out "alter @[lc [dict get $s name]]\[pwl\] = \[ [pwl_text [dict get $s pts] {*}$::PWLFMT] \]"
    }
    return $out
}

# comb_arcs -- the conditions and arcs of a comb cell. Per input (a pair
# counts once): the first assignment of the other inputs (counting in CDL
# order) under which every output that depends on the input follows it
# (else, per output, the first under which it does) is a condition. Per
# (input, output): the sense over all assignments (positive_unate,
# negative_unate, or non_unate), measured under that condition.
# Returns {conds arcs}: conds = list of {var asg}, arcs = list of
# {var asg out sense}.
proc comb_arcs {desc} {
    set vars [dict get $desc vars]
    set outs [dict get $desc outs]
    set conds {}; set arcs {}
    foreach v $vars {
        set others [lsearch -all -inline -not -exact $vars $v]
        set n [llength $others]
        set asgs {}
        for {set a 0} {$a < (1 << $n)} {incr a} {
            set asg [dict create]
            set i 0
            foreach o $others { dict set asg $o [expr {($a >> ($n - 1 - $i)) & 1}]; incr i }
            lappend asgs $asg
        }
        # per output: the assignments that sensitize it, and the senses
        set sens [dict create]; set senses [dict create]
        foreach out $outs {
            set f [dict get $desc functions $out]
            foreach asg $asgs {
                set y0 [evalf $f [dict merge $asg [dict create $v 0]]]
                set y1 [evalf $f [dict merge $asg [dict create $v 1]]]
                if {$y0 == $y1} continue
                dict lappend sens $out $asg
                dict set senses $out [expr {$y1 ? "positive_unate" : "negative_unate"}] 1
            }
        }
        set dep [dict keys $sens]
        if {![llength $dep]} continue
        set common ""
        foreach asg $asgs {
            set all 1
            foreach out $dep { if {[lsearch -exact [dict get $sens $out] $asg] < 0} { set all 0; break } }
            if {$all} { set common $asg; break }
        }
        foreach out $dep {
            set asg [expr {$common ne "" ? $common : [lindex [dict get $sens $out] 0]}]
            set s [dict keys [dict get $senses $out]]
            set sense [expr {[llength $s] > 1 ? "non_unate" : [lindex $s 0]}]
            lappend arcs [list $v $asg $out $sense]
            if {[lsearch -exact $conds [list $v $asg]] < 0} { lappend conds [list $v $asg] }
        }
    }
    return [list $conds $arcs]
}

# cond_levels -- {pin volts ...}: the input levels at rest under a delay
# condition (comb: the assignment, the switching input low; ckq: all low;
# dq: CKP high, D low); complements inverse
proc cond_levels {cond desc vdd} {
    set pairs [dict get $desc pairs]
    set lv [dict create]
    switch -- [dict get $cond kind] {
        comb {
            dict for {o x} [dict get $cond asg] { dict set lv $o $x }
            dict set lv [dict get $cond var] 0
        }
        ckq - dq {
            lassign [dict get $desc latch] en data
            dict set lv $en [expr {[dict get $cond kind] eq "dq"}]
            dict set lv $data 0
        }
    }
    set out {}
    dict for {p x} $lv {
        lappend out $p [expr {$x * $vdd}]
        if {[dict exists $pairs $p]} { lappend out [dict get $pairs $p] [expr {!$x * $vdd}] }
    }
    return $out
}

# cell_result -- the per-cell check result <results>/<cell>.char_<corner>
# (first line PASS or FAIL), if -results was given
proc cell_result {cell status text} {
    global RES CORNER
    if {$RES eq ""} return
    write_result [file join $RES $cell.char_$CORNER] "$status $text"
}

# ---- main ------------------------------------------------------------------------
proc main {argv} {
    global root env L power_sup power_gnd
    set opt [read_opts {-corner "" -build "" -out "" -cells "" -keep 0 -timeout 3600 -netlists "" \
        -tmax "" -spiceopt "" -results ""} $argv]
    require_opts $opt {-corner -build -out}
    if {[dict get $opt -tmax] ne ""} { set L(tmax) [dict get $opt -tmax] }
    if {[dict get $opt -spiceopt] ne ""} { set L(options) [dict get $opt -spiceopt] }
    set corner [dict get $opt -corner]
    set cfg [parse_corner $corner]
    set ::CORNER $corner
    set ::RES [dict get $opt -results]
    if {$::RES ne ""} { set ::RES [file normalize $::RES]; file mkdir $::RES }
    set vdd [dict get $cfg vdd]
    set build [file normalize [dict get $opt -build]]
    set netlists [netlist_dir $opt $build]
    set outdir [file join [file normalize [dict get $opt -out]] $corner]
    file mkdir $outdir
    set cells [dict get $opt -cells]
    if {![llength $cells]} { usage "no cells" }
    set mlib [dict get $cfg lib]
    if {![dict exists $L(settle_ns) $mlib]} { usage "no settling time for model corner $mlib" }
    set S [expr {[dict get $L(settle_ns) $mlib] * 1e-9}]
    set Tt [expr {[dict get $L(trial_ns) $mlib] * 1e-9}]
    set tA [expr {$L(tA) * 1e-9}]
    set work [file join $build views work char_${corner}_[pid]]
    file delete -force $work
    file mkdir $work
    set t0 [clock milliseconds]
    set ::charlog [open [file join $outdir char.log] w]
    say "char $corner: $mlib models, [dict get $cfg temp] C, $vdd V; [llength $cells] cells"

    set slews [lmap s $L(slews) {expr {$s * 1e-9}}]
    set ramps [lmap s $slews {expr {$s / 0.6}}]
    set libloads [lmap c $L(loads) {expr {$c * 1e-12}}]
    set nsl [llength $slews]
    set nld [llength $libloads]
    set rd [lindex $ramps $L(dslew)]

    # 1. cells: CDL, description, netlist
    set cellinfo [dict create]
    foreach c $cells {
        if {[catch {
            lassign [read_cdl [file join $root cells $c $c.cdl] $c] pins dir
            foreach p $pins { if {![dict exists $dir $p]} { error "CDL: pin $p has no PININFO direction" } }
            set dfile [desc_file $c]
            set d [read_desc $dfile $pins $dir]
            set net [file join $netlists $c ${c}_rc.spice]
            check_netlist $net $c $pins
            set cnet [file join $work ${c}_rc.canon.spice]
            canon_netlist $net $cnet $c $pins
            lassign [mag_area [file join $build cells $c $c.mag]] w h
        } msg]} {
            say "cell $c: ERROR ($msg)"
            set f [open [file join $outdir $c.chr] w]; puts $f [list error $msg]; close $f
            cell_result $c ERROR "cannot characterize $c: $msg"
            continue
        }
        set loads $libloads
        if {[llength [dict get $d loads]]} { set loads [lmap x [dict get $d loads] {expr {$x * 1e-12}}] }
        dict set cellinfo $c [dict create pins $pins dir $dir desc $d netlist $cnet \
            width $w height $h descfile [file tail $dfile] loads $loads ndev [count_devices $cnet]]
    }

    # 2. benches (instances), trials and leakage runs
    set benches {}
    set trials {}
    set leakruns [dict create]   ;# run -> list of {bench index, state dict, stored state or ""}
    set nconds 0
    set nsub 0
    dict for {c ci} $cellinfo {
        set desc [dict get $ci desc]
        set pins [dict get $ci pins]
        set dir [dict get $ci dir]
        set kind [dict get $desc kind]
        set pairs [dict get $desc pairs]
        set vars [dict get $desc vars]
        set outs [dict get $desc outs]
        switch -- $kind {
            comb {
                lassign [comb_arcs $desc] conds arcs
                dict set cellinfo $c arcs $arcs
                set b [bench_new $c delay $pins $dir]
                set cl {}
                foreach cd $conds {
                    lassign $cd v asg
                    set comp [expr {[dict exists $pairs $v] ? [dict get $pairs $v] : ""}]
                    set follow {}
                    foreach out $outs {
                        set f [dict get $desc functions $out]
                        set y1 [evalf $f [dict merge $asg [dict create $v 1]]]
                        set y0 [evalf $f [dict merge $asg [dict create $v 0]]]
                        if {$y0 != $y1} { dict set follow $out $y1 }
                    }
                    lappend cl [dict create kind comb var $v comp $comp asg $asg follow $follow]
                }
                dict set b conds $cl
                foreach p [dict get $desc ins] { bench_src b $p 0 }
                foreach {p v} [cond_levels [lindex $cl 0] $desc $vdd] { bench_src b $p $v }
                set nconds [expr {max($nconds, [llength $cl])}]
                lappend benches $b
                # leakage: one state per run on the delay instance
                set bi [expr {[llength $benches] - 1}]
                set n [llength $vars]
                for {set a 0} {$a < (1 << $n)} {incr a} {
                    set asg [dict create]
                    set i 0
                    foreach v $vars { dict set asg $v [expr {($a >> ($n - 1 - $i)) & 1}]; incr i }
                    dict lappend leakruns $a [list $bi $asg ""]
                }
            }
            latch {
                lassign [dict get $desc latch] en data
                set dn [expr {[dict exists $pairs $data] ? [dict get $pairs $data] : ""}]
                # delay instance: CKP->Q, then D->Q; starts storing 0
                set b [bench_new $c delay $pins $dir]
                dict set b conds [list [dict create kind ckq] [dict create kind dq]]
                bench_src b $en 0; bench_src b $data 0; bench_src b $dn $vdd
                set nconds [expr {max($nconds, 2)}]
                lappend benches $b
                set bd [expr {[llength $benches] - 1}]
                # trial instance: every trial of the latch, one per slot of a
                # round; starts storing 1
                set b [bench_new $c trial $pins $dir]
                bench_src b $en 0; bench_src b $data 0; bench_src b $dn $vdd
                set bt [llength $benches]
                set mine {}
                set sub 0
                foreach type {setup hold} {
                    foreach ik $L(cslews) {
                        foreach V {1 0} {
                            lappend mine [llength $trials]
                            lappend trials [dict create inst $bt cell $c kind $type ik $ik V $V sub $sub]
                            incr sub
                        }
                    }
                }
                foreach V {1 0} {
                    lappend mine [llength $trials]
                    lappend trials [dict create inst $bt cell $c kind mpw ik $L(mpwslew) V $V sub $sub]
                    incr sub
                }
                dict set b trials $mine
                set nsub [expr {max($nsub, $sub)}]
                lappend benches $b
                # leakage: the stored state 0 on the delay instance, 1 on
                # the trial instance (their initial conditions)
                foreach {run e dv q inst} [list 0 0 0 0 $bd 0 0 0 1 $bt 1 0 1 0 $bd 1 0 1 1 $bt 2 1 0 0 $bd 2 1 1 1 $bt] {
                    dict lappend leakruns $run [list $inst [dict create $en $e $data $dv] $q]
                }
            }
            tie {
                set b [bench_new $c static $pins $dir]
                lappend benches $b
                dict lappend leakruns 0 [list [expr {[llength $benches] - 1}] [dict create] ""]
            }
        }
    }

    # 3. timelines
    set T [timing $ramps $S $nld]
    set nbis [expr {int(ceil(log($L(range) / $L(res)) / log(2)))}]
    set nrounds [expr {[llength $trials] ? 2 + $nbis : 0}]
    set Rlen [expr {$nsub * $Tt}]
    # the trial timeline starts after the leakage runs' quiet window
    set Toff [expr {$L(lead) * 1e-9}]
    if {$Toff < $L(leak_ns) * 1e-9 || [dict get $T P] < 1.5e-9} {
        error "char.tcl: the timelines must start after the leakage window ($L(leak_ns) ns); a preparation window holds a 1 ns write"
    }
    set tdelay [expr {$L(lead) * 1e-9 + $nconds * [dict get $T blen]}]
    set tstop [expr {max($tdelay, $Toff + $nrounds * $Rlen)}]
    set tstop [expr {round($tstop * 1e12) * 1e-12}]
    # delay stimulus
    set i 0
    foreach b $benches {
        if {[dict get $b kind] eq "delay"} {
            set c [dict get $b cell]
            set desc [dict get $cellinfo $c desc]
            set pairs [dict get $desc pairs]
            lassign [dict get $desc latch] en data
            set dn [expr {[dict exists $pairs $data] ? [dict get $pairs $data] : ""}]
            set ci 0
            foreach cond [dict get $b conds] {
                set B [expr {$Toff + $ci * [dict get $T blen]}]
                foreach {p v} [cond_levels $cond $desc $vdd] { bench_ramp b $p $B $rd $v }
                set ck [dict get $cond kind]
                if {$ck eq "ckq"} {
                    # the latch stores 0 before the first edge (it writes 1)
                    bench_ramp b $en [expr {$B + 0.2e-9}] $rd $vdd
                    bench_ramp b $en [expr {$B + 1.0e-9}] $rd 0
                }
                if {$ck ne "ckq"} {
                    if {$ck eq "comb"} { set v [dict get $cond var]; set comp [dict get $cond comp] } else {
                        set v $data; set comp $dn
                    }
                }
                for {set j 0} {$j < $nld} {incr j} {
                    for {set k 0} {$k < $nsl} {incr k} {
                        lassign [dslot $T $ci $j $k] base len
                        set half [expr {$len / 2}]
                        set r [lindex $ramps $k]
                        if {$ck eq "ckq"} {
                            bench_ramp b $data [expr {$base + 0.05e-9}] $rd $vdd
                            bench_ramp b $dn [expr {$base + 0.05e-9}] $rd 0
                            bench_ramp b $en [expr {$base + $tA}] $r $vdd
                            bench_ramp b $en [expr {$base + $half - 0.4e-9 - $r}] $r 0
                            bench_ramp b $data [expr {$base + $half - 0.3e-9}] $rd 0
                            bench_ramp b $dn [expr {$base + $half - 0.3e-9}] $rd $vdd
                            bench_ramp b $en [expr {$base + $half + $tA}] $r $vdd
                            bench_ramp b $en [expr {$base + $len - 0.4e-9 - $r}] $r 0
                        } else {
                            bench_ramp b $v [expr {$base + $tA}] $r $vdd
                            bench_ramp b $v [expr {$base + $half + $tA}] $r 0
                            bench_ramp b $comp [expr {$base + $tA}] $r 0
                            bench_ramp b $comp [expr {$base + $half + $tA}] $r $vdd
                        }
                    }
                }
                incr ci
            }
            lset benches $i $b
        }
        incr i
    }
    # trials: round 0 at the upper end of each range
    set k 0
    foreach t $trials {
        lassign [trial_range $t $ramps] lo hi
        set desc [dict get $cellinfo [dict get $t cell] desc]
        set b [lindex $benches [dict get $t inst]]
        set t [trial_slot b $t [list [expr {$Toff + [dict get $t sub] * $Tt}] $Tt] $hi $ramps $vdd $desc]
        lset benches [dict get $t inst] $b
        dict set t lo $lo; dict set t hi $hi; dict set t lo_end $lo; dict set t hi_end $hi
        dict set t status ok; dict set t ref ""; dict set t why ""
        lset trials $k $t
        incr k
    }
    set ndev 0
    foreach b $benches { incr ndev [dict get $cellinfo [dict get $b cell] ndev] }
    say [format "char %s: %d instances, %d devices; delay timeline %d blocks of %.4g ns; %d trials in %d rounds of %.4g ns; tran to %.4g ns" \
        $corner [llength $benches] $ndev $nconds [* [dict get $T blen] 1e9] [llength $trials] $nrounds [* $Rlen 1e9] [* $tstop 1e9]]

    # 4. the deck
    set deck [file join $work char_$corner.spice]
    set f [open $deck w]
    puts $f "* char.tcl deck, corner $corner"
    deck_head $f $cfg
    puts $f ".option noinit klu $L(options)"
    dict for {c ci} $cellinfo { puts $f ".include [dict get $ci netlist]" }
    # load selection: a switch per load index, on during its load period of
    # every block and during every block's preparation; the switch's on
    # resistance is far below the cell's
    puts $f ".model occam_loadsw sw vt=[expr {$vdd / 2}] vh=0 ron=1 roff=1e15"
    set blen [dict get $T blen]; set dlen [dict get $T dlen]; set P [dict get $T P]
    for {set j 0} {$j < $nld} {incr j} {
        set iv {}
        for {set c 0} {$c < $nconds} {incr c} {
            set a [expr {$Toff + $c * $blen}]
            lappend iv [list [expr {$c ? $a : 0}] [expr {$a + $P}]]
            lappend iv [list [expr {$a + $P + $j * $dlen}] [expr {$a + $P + ($j + 1) * $dlen}]]
        }
        # merge touching intervals
        set m {}
        foreach x $iv {
            if {[llength $m] && abs([lindex $m end 1] - [lindex $x 0]) < 1e-15} {
                lset m end 1 [lindex $x 1]
            } else { lappend m $x }
        }
        set pts {}
        set on 0
        foreach x $m {
            lassign $x a z
            if {$a <= 0} { lappend pts 0 $vdd } else {
                if {![llength $pts]} { lappend pts 0 0 }
                lappend pts [expr {$a - 2e-12}] 0 $a $vdd
            }
            lappend pts [expr {$z - 2e-12}] $vdd $z 0
        }
        puts $f "Vsel$j sel$j 0 PWL([pwl_text $pts {*}$::PWLFMT])"
    }
    # breakpoints: a source that drives nothing; its corners are time points:
    # the trial rounds' stops (80 ps before each round's end)
    set gpts [list 0 0]
    set gv 0
    for {set k 1} {$k < $nrounds} {incr k} {
        set gv [expr {1 - $gv}]
        lappend gpts [expr {$Toff + $k * $Rlen - 0.08e-9}] $gv
    }
    puts $f "Vgrid vgrid 0 PWL([pwl_text $gpts {*}$::PWLFMT])"
    # the leakage runs' control (0 V in the transient)
    puts $f "Vlks lks 0 DC 0"
    puts $f "Rgrid vgrid 0 1e6"
    foreach b $benches {
        set id [dict get $b id]
        set c [dict get $b cell]
        set pins [dict get $cellinfo $c pins]
        set loads [dict get $cellinfo $c loads]
        puts $f "* [dict get $b kind] $c"
        puts $f "V${id}_vdd ${id}_vdd 0 $vdd"
        puts $f "X$id [join [lmap p $pins {dict get $b conn $p}] { }] $c"
        dict for {p s} [dict get $b srcs] {
            puts $f "[dict get $s name] [dict get $s node] 0 PWL([pwl_text [dict get $s pts] {*}$::PWLFMT])"
            set n ${id}_$p
            puts $f "BL$n $n [dict get $s node] V = V(lko_$n) + V(lka_$n) * min(max(V(lks), 0), 1) + V(lkb_$n) * min(max(V(lks) - 1, 0), 1) + V(lkc_$n) * min(max(V(lks) - 2, 0), 1)"
            foreach x {lko lka lkb lkc} { puts $f "V${x}_$n ${x}_$n 0 DC 0" }
        }
        foreach o [dict get $cellinfo $c desc outs] {
            switch -- [dict get $b kind] {
                static {
                    # no load: a resistor to ground would carry more than
                    # the cell leaks (1 TOhm: 3.2 pW at 1.8 V)
                }
                trial { puts $f "C${id}_$o ${id}_$o 0 [format %.6g [lindex $loads $L(tload)]]" }
                delay {
                    for {set j 0} {$j < $nld} {incr j} {
                        puts $f "S${id}_${o}_$j ${id}_$o ${id}_${o}_c$j sel$j 0 occam_loadsw"
                        puts $f "C${id}_${o}_$j ${id}_${o}_c$j 0 [format %.6g [lindex $loads $j]]"
                    }
                }
            }
        }
    }
    puts $f ".end"
    close $f
    write_spiceinit $work char.tcl $L(hsa)

    # 5. ngspice
    ng_open $work [dict get $opt -timeout]
    set failed ""
    set mv {}
    if {[catch {
        set ts [clock milliseconds]
        ng_cmd [list "cd [file normalize $work]" "source [file normalize $deck]" "option numdgt=10" \
            "set wr_singlescale" "set wr_vecnames"]
        say [format "char %s: models and deck loaded in %.1f s" $corner [/ [- [clock milliseconds] $ts] 1000.0]]

        # leakage: DC, one `dc` sweep per run of the control source Vlks from
        # 0 to 3 (continuation: each point starts from the last). The series
        # source of every input adds lko + lka clamp(s, 0, 1) + lkb clamp(s
        # - 1, 0, 1) + lkc clamp(s - 2, 0, 1) to its main stimulus (flat at
        # its first level before the timelines start); per run, the
        # instances that carry a state get offsets that bring their inputs
        # to it. A latch's stored state is tracked, not guessed: at s = 0 CKP
        # is high with D (and D_N) at the state (one solution); from 0 to 1
        # CKP goes to its level; from 1 to 2 the data pin that falls falls,
        # from 2 to 3 the one that rises rises (D and D_N half way together
        # would join Q and Q_N through X, which no real edge holds long);
        # the last point gives the currents. (An operating point alone can
        # land a latch on its metastable point, and a short transient leaves
        # its floating nodes far from DC.)
        set ts [clock milliseconds]
        set leak [dict create]   ;# bench index -> list of {state q watts}
        # ngspice's HSPICE compatibility (ngbehavior=hsa, the kit's setting,
        # needed to read its models) solves every point of a `dc` sweep from
        # scratch, which loses the tracked state; the flags are read again
        # when a file is sourced, so it is off for the leakage runs only
        set compat [file join $work compat.sp]
        set cf [open $compat w]; puts $cf "*ng_script"; puts $cf "echo compatibility flags read again"; close $cf
        if {$L(hsa)} { ng_cmd [list "unset ngbehavior" "source $compat"] }
        # the simulator's gmin (1e-12 S across every junction) would carry
        # more current than the devices leak (1.6 pA beside a 0.42 um nfet's
        # 10 fA off current, ss at 25 C), and its current tolerance (abstol
        # 1e-12 A) is above the currents measured: L(leak_gmin) and
        # L(leak_abstol) for these runs only
        ng_cmd [list "option gmin=$L(leak_gmin) abstol=$L(leak_abstol)"]
        foreach run [lsort -integer [dict keys $leakruns]] {
            set cmds {}; set undo {}; set lk {}
            foreach e [dict get $leakruns $run] {
                lassign $e bi asg q
                set b [lindex $benches $bi]
                set id [lc [dict get $b id]]
                set desc [dict get $cellinfo [dict get $b cell] desc]
                set pairs [dict get $desc pairs]
                # levels (0/1): pin -> {at s=0, change over 0..1, 1..2, 2..3}
                set lvl [dict create]
                if {$q eq ""} {
                    dict for {v x} $asg {
                        dict set lvl $v [list $x 0 0 0]
                        if {[dict exists $pairs $v]} { dict set lvl [dict get $pairs $v] [list [expr {!$x}] 0 0 0] }
                    }
                } else {
                    lassign [dict get $desc latch] en data
                    set x [dict get $asg $en]
                    set dv [dict get $asg $data]
                    dict set lvl $en [list 1 [expr {$x - 1}] 0 0]
                    set ch [list $data [expr {$dv - $q}]]
                    if {[dict exists $pairs $data]} { lappend ch [dict get $pairs $data] [expr {$q - $dv}] }
                    foreach {p d} $ch {
                        set l0 [expr {$p eq $data ? $q : !$q}]
                        dict set lvl $p [list $l0 0 [expr {$d < 0 ? $d : 0}] [expr {$d > 0 ? $d : 0}]]
                    }
                }
                dict for {p l} $lvl {
                    lassign $l l0 la lb lc
                    set v0 [lindex [dict get $b srcs $p pts] 1]
                    set n [lc ${id}_$p]
                    lappend cmds "alter @vlko_$n\[dc\] = [format %.6g [expr {$l0 * $vdd - $v0}]]"
                    foreach x {la lb lc} {
                        lappend cmds "alter @vlk[string index $x 1]_$n\[dc\] = [format %.6g [expr {[set $x] * $vdd}]]"
                    }
                    foreach x {o a b c} { lappend undo "alter @vlk${x}_$n\[dc\] = 0" }
                }
                lappend lk "i(v${id}_vdd)"
                if {$q ne ""} { foreach o [dict get $desc outs] { lappend lk "v(${id}_[lc $o])" } }
            }
            lappend cmds "dc vlks 0 3 0.05"
            foreach x $lk { lappend cmds "print $x\[length($x)-1\]" }
            set lkv [dict create]
            foreach l [ng_cmd $cmds] {
                if {[regexp {^\s*([iv]\([^)]+\))\[length.*=\s*(\S+)\s*$} $l -> k v]} { dict set lkv [string tolower $k] $v }
            }
            foreach e [dict get $leakruns $run] {
                lassign $e bi asg q
                set b [lindex $benches $bi]
                set id [lc [dict get $b id]]
                set desc [dict get $cellinfo [dict get $b cell] desc]
                if {$q ne ""} {
                    foreach o [dict get $desc outs] {
                        set want [expr {(([dict get $desc state $o] eq "IQ") == $q) * $vdd}]
                        set k "v(${id}_[lc $o])"
                        if {![dict exists $lkv $k] || abs([dict get $lkv $k] - $want) > 0.1 * $vdd} {
                            error "leakage state of [dict get $b cell] ($asg, state $q) not held ($k)"
                        }
                    }
                }
                set k "i(v${id}_vdd)"
                if {![dict exists $lkv $k]} { error "the leakage run printed no $k" }
                dict lappend leak $bi [list $asg $q [expr {-$vdd * [dict get $lkv $k]}]]
            }
            lappend undo "destroy all"
            ng_cmd $undo
        }
        if {$L(hsa)} { ng_cmd [list "set ngbehavior=hsa" "source $compat"] }
        ng_cmd [list "option gmin=1e-12 abstol=1e-12"]
        say [format "char %s: leakage (%d runs) %.1f s" $corner [dict size $leakruns] [/ [- [clock milliseconds] $ts] 1000.0]]

        # transient, round by round
        set ts [clock milliseconds]
        set save {}
        foreach b $benches {
            set id [lc [dict get $b id]]
            if {[dict get $b kind] eq "static"} continue
            set c [dict get $b cell]
            foreach o [dict get $cellinfo $c desc outs] { lappend save "v(${id}_[lc $o])" }
            if {[dict get $b kind] eq "delay"} {
                lappend save "i(v${id}_vdd)"
                dict for {p s} [dict get $b srcs] { lappend save "i([lc [dict get $s name]])" }
            }
        }
        # one stop at a time: `stop when time > t` at the end of the current
        # round (80 ps before it, a time point of the breakpoint source; the
        # first step after it stops the run), deleted when it has fired
        # (`stop when time = t` proved unreliable: it can let a run pass)
        set cmds [list "save [join $save { }]"]
        if {$nrounds > 1} {
            lappend cmds "stop when time > [format %.12g [expr {$Toff + $Rlen - 0.08e-9}]]"
        }
        lappend cmds "tran 1p [format %.12g $tstop] 0 [format %.4g [expr {$L(tmax) * 1e-9}]]"
        set out [ng_cmd $cmds]
        for {set k 0} {$k < $nrounds} {incr k} {
            set tk [clock milliseconds]
            # judge the trials of round k
            set ms {}
            set i 0
            foreach t $trials {
                if {[dict get $t status] ne "ok"} { incr i; continue }
                set b [lindex $benches [dict get $t inst]]
                set id [lc [dict get $b id]]
                set desc [dict get $cellinfo [dict get $t cell] desc]
                set tc [format %.12g [dict get $t tcheck]]
                set te [format %.12g [dict get $t tend]]
                foreach o [dict get $desc outs] {
                    set vo "v(${id}_[lc $o])"
                    set nm [mname]; dict set t m_end_$o $nm; lappend ms [list $nm "find $vo at=$te"]
                    set nm [mname]; dict set t m_pre_$o $nm; lappend ms [list $nm "find $vo at=$tc"]
                    if {[dict get $t kind] eq "hold"} {
                        set nm [mname]; dict set t m_max_$o $nm; lappend ms [list $nm "max $vo from=$tc to=$te"]
                        set nm [mname]; dict set t m_min_$o $nm; lappend ms [list $nm "min $vo from=$tc to=$te"]
                    }
                    if {[dict get $t kind] eq "setup"} {
                        set nm [mname]; dict set t m_x_$o $nm
                        lappend ms [list $nm "when $vo=[expr {$vdd / 2}] cross=last from=$tc to=$te"]
                    }
                }
                lset trials $i $t
                incr i
            }
            set res [meas $ms]
            set i 0
            foreach t $trials {
                if {[dict get $t status] ne "ok"} { incr i; continue }
                set desc [dict get $cellinfo [dict get $t cell] desc]
                set kind [dict get $t kind]
                set V [dict get $t V]
                set old [expr {$kind eq "hold" ? $V : !$V}]
                set new [expr {!$old}]
                set pass 1; set valid 1
                set g [expr {$L(glitch) * $vdd}]
                set hf [expr {$L(holdflip) * $vdd}]
                set dly ""
                foreach o [dict get $desc outs] {
                    set inv [expr {[dict get $desc state $o] eq "IQN"}]
                    set want_old [expr {($old ^ $inv) * $vdd}]
                    set want_new [expr {($new ^ $inv) * $vdd}]
                    foreach mk {end pre} {
                        if {![dict exists $res [dict get $t m_${mk}_$o]]} { error "trial measurement failed ([dict get $t cell] $kind $o $mk)" }
                    }
                    set pre [dict get $res [dict get $t m_pre_$o]]
                    set end [dict get $res [dict get $t m_end_$o]]
                    if {abs($pre - $want_old) >= $hf} { set valid 0 }
                    switch -- $kind {
                        setup {
                            if {abs($end - $want_new) > $g} { set pass 0 } elseif {!$inv} {
                                if {![dict exists $res [dict get $t m_x_$o]]} { set pass 0 } else {
                                    set dly [expr {[dict get $res [dict get $t m_x_$o]] - [dict get $t td]}]
                                }
                            }
                        }
                        hold {
                            set mx [dict get $res [dict get $t m_max_$o]]
                            set mn [dict get $res [dict get $t m_min_$o]]
                            if {abs($mx - $want_old) >= $hf || abs($mn - $want_old) >= $hf \
                                    || abs($end - $want_old) > $g} { set pass 0 }
                        }
                        mpw { if {abs($end - $want_new) > $g} { set pass 0 } }
                    }
                }
                if {$kind eq "setup" && $pass} {
                    if {[dict get $t ref] eq ""} {
                        dict set t ref $dly
                    } elseif {$dly > (1 + $L(degrade)) * [dict get $t ref]} {
                        set pass 0
                    }
                }
                set x [dict get $t x]
                if {!$valid} {
                    dict set t status error
                    dict set t why "round $k: the old state was not held before the trial (x = [format %.4g [* $x 1e9]] ns)"
                } elseif {$k == 0} {
                    if {!$pass} {
                        dict set t status error
                        dict set t why "fails at the upper end of its range ([format %.4g [* $x 1e9]] ns)"
                    }
                } elseif {$k == 1} {
                    if {$pass} {
                        if {$kind eq "mpw"} { dict set t hi $x; dict set t atlow 1 } else {
                            dict set t status error
                            dict set t why "passes at the lower end of its range ([format %.4g [* $x 1e9]] ns)"
                        }
                    }
                } elseif {$pass} {
                    dict set t hi $x
                } else {
                    dict set t lo $x
                }
                lset trials $i $t
                incr i
            }
            # (the last round has no stop: the transient has run to its end)
            if {$k == $nrounds - 1} break
            # the next round's trials: each trial instance's sources start
            # again from their present levels
            set cmds {}
            set kn [expr {$k + 1}]
            set i 0
            foreach b $benches {
                if {[dict get $b kind] eq "trial"} {
                    bench_restart b
                    foreach ti [dict get $b trials] {
                        set t [lindex $trials $ti]
                        if {[dict get $t status] ne "ok"} {
                            set x [dict get $t hi]
                        } elseif {$kn == 1} {
                            set x [dict get $t lo_end]
                        } elseif {[dict exists $t atlow]} {
                            set x [dict get $t hi]
                        } else {
                            set x [expr {([dict get $t lo] + [dict get $t hi]) / 2.0}]
                        }
                        set desc [dict get $cellinfo [dict get $t cell] desc]
                        set slot [list [expr {$Toff + $kn * $Rlen + [dict get $t sub] * $Tt}] $Tt]
                        lset trials $ti [trial_slot b $t $slot $x $ramps $vdd $desc]
                    }
                    lappend cmds {*}[alters $b]
                    lset benches $i $b
                }
                incr i
            }
            # the transient must have stopped at the end of round k
            set now ""
            set npk ?
            foreach l [ng_cmd [list "print time\[length(time)-1\] length(time)"]] {
                regexp {^time.*=\s*(\S+)} $l -> now
                regexp {length\(time\)\s*=\s*(\S+)} $l -> npk
            }
            set nbase [expr {$Toff + $kn * $Rlen}]
            set tstopk [expr {$nbase - 0.08e-9}]
            if {![string is double -strict $now] || $now >= $nbase || $now < $tstopk - 1e-12} {
                error "the transient did not stop at the end of round $k (at $now s, not [format %.6g $tstopk] s)"
            }
            set dbn ""
            foreach l $out { regexp {(\d+)\s*:\s*condition met} $l -> dbn }
            if {$dbn eq ""} { error "round $k: no stop fired" }
            set cmds [linsert $cmds 0 "delete $dbn"]
            if {$kn < $nrounds - 1} {
                lappend cmds "stop when time > [format %.12g [expr {$Toff + ($kn + 1) * $Rlen - 0.08e-9}]]"
            }
            lappend cmds resume
            set out [ng_cmd $cmds]
            if {[string is double -strict $npk]} { set npk [expr {int($npk)}] }
            say [format "char %s: round %d of %d, %.1f s (%s time points so far)" $corner [+ $k 1] $nrounds \
                [/ [- [clock milliseconds] $tk] 1000.0] $npk]
        }
        set npts ?
        foreach l [ng_cmd [list "print time\[length(time)-1\] length(time)"]] {
            regexp {length\(time\)\s*=\s*(\S+)} $l -> npts
            regexp {^time.*=\s*(\S+)} $l -> tlast
        }
        if {![info exists tlast] || abs($tlast - $tstop) > 1e-12} { error "the transient ended at [expr {[info exists tlast] ? $tlast : "?"}] s, not $tstop s" }
        if {[string is double -strict $npts]} { set npts [expr {int($npts)}] }
        say [format "char %s: transient %.1f s, %s time points" $corner [/ [- [clock milliseconds] $ts] 1000.0] $npts]

        # 6. delay instances: measurements
        set ts [clock milliseconds]
        set ms {}
        set i 0
        foreach b $benches {
            if {[dict get $b kind] ne "delay"} { incr i; continue }
            set id [lc [dict get $b id]]
            set c [dict get $b cell]
            set desc [dict get $cellinfo $c desc]
            set ev {}
            set ci 0
            foreach cond [dict get $b conds] {
                set ck [dict get $cond kind]
                for {set j 0} {$j < $nld} {incr j} {
                    for {set k 0} {$k < $nsl} {incr k} {
                        lassign [dslot $T $ci $j $k] base len
                        set half [expr {$len / 2}]
                        set r [lindex $ramps $k]
                        foreach e {r f} {
                            set tstart [expr {$base + ($e eq "f" ? $half : 0) + $tA}]
                            if {$ck eq "ckq"} {
                                set wend [expr {$tstart - $tA + $half - 0.41e-9 - $r}]
                            } else {
                                set wend [expr {$tstart - $tA + $half - 0.05e-9}]
                            }
                            set tin [expr {$tstart + $r / 2}]
                            set sw [dict create]
                            if {$ck eq "comb"} {
                                dict for {o y1} [dict get $cond follow] { dict set sw $o [expr {$e eq "r" ? $y1 : !$y1}] }
                            } else {
                                foreach o [dict get $desc outs] {
                                    set inv [expr {[dict get $desc state $o] eq "IQN"}]
                                    dict set sw $o [expr {($e eq "r") ^ $inv}]
                                }
                            }
                            set mm [dict create tstart $tstart wend $wend tin $tin sw $sw]
                            set f1 [format %.12g $tstart]; set f2 [format %.12g $wend]
                            dict for {o y} $sw {
                                set dir [expr {$y ? "rise" : "fall"}]
                                foreach pct {50 20 80} {
                                    set nm [mname]; dict set mm t${pct}_$o $nm
                                    lappend ms [list $nm "when v(${id}_[lc $o])=[format %.6g [expr {$vdd * $pct / 100.0}]] $dir=1 from=$f1"]
                                }
                            }
                            foreach o [dict get $desc outs] {
                                set nm [mname]; dict set mm end_$o $nm
                                lappend ms [list $nm "find v(${id}_[lc $o]) at=$f2"]
                            }
                            set nm [mname]; dict set mm e $nm
                            lappend ms [list $nm "integ i(v${id}_vdd) from=$f1 to=$f2"]
                            set nm [mname]; dict set mm iend $nm
                            lappend ms [list $nm "find i(v${id}_vdd) at=$f2"]
                            dict for {p s} [dict get $b srcs] {
                                set nm [mname]; dict set mm q_$p $nm
                                lappend ms [list $nm "integ i([lc [dict get $s name]]) from=$f1 to=$f2"]
                            }
                            if {$ck eq "ckq" && $e eq "r"} {
                                # the falling CKP edge after it (fall capacitance)
                                set en [lindex [dict get $desc latch] 0]
                                set fs [expr {$wend + 0.01e-9}]
                                set nm [mname]; dict set mm qckfall $nm
                                lappend ms [list $nm "integ i([lc [dict get $b srcs $en name]]) from=[format %.12g $fs] to=[format %.12g [expr {$fs + $r + 0.05e-9}]]"]
                            }
                            dict set ev $ci,$j,$k$e $mm
                        }
                    }
                }
                incr ci
            }
            dict set b ev $ev
            lset benches $i $b
            incr i
        }
        set mv [tmeas $ms $work]
        say [format "char %s: %d measurements %.1f s" $corner [llength $ms] [/ [- [clock milliseconds] $ts] 1000.0]]
    } msg]} {
        set failed $msg
    }
    ng_close
    if {$failed ne ""} {
        say "char $corner: ERROR ngspice: $failed; work files kept in $work"
        dict for {c ci} $cellinfo {
            set f [open [file join $outdir $c.chr] w]; puts $f [list error "ngspice failed: $failed"]; close $f
            cell_result $c ERROR "ngspice failed: $failed"
        }
        close $::charlog
        return
    }

    # 7. per cell: the numbers
    dict for {c ci} $cellinfo {
        set desc [dict get $ci desc]
        set errs {}
        set loads [dict get $ci loads]
        set data [dict create cell $c corner $corner vdd $vdd temp [dict get $cfg temp] \
            lib $mlib kind [dict get $desc kind] width [dict get $ci width] height [dict get $ci height] \
            slews $slews loads $loads pins [dict get $ci pins] dirs [dict get $ci dir] \
            desc $desc descfile [dict get $ci descfile]]
        set lk {}
        set i 0
        foreach b $benches {
            if {[dict get $b cell] eq $c && [dict exists $leak $i]} {
                foreach e [dict get $leak $i] {
                    lassign $e st q w
                    if {$q ne ""} { dict set st IQ $q }
                    lappend lk [list $st $w]
                }
            }
            incr i
        }
        # states in a fixed order: by the state's values
        set lk [lsort -command {apply {{a b} {string compare [dict values [lindex $a 0]] [dict values [lindex $b 0]]}}} $lk]
        dict set data leakage $lk
        set tabs [dict create]
        set caps [dict create]
        foreach b $benches {
            if {[dict get $b cell] ne $c || [dict get $b kind] ne "delay"} continue
            set cn 0
            foreach cond [dict get $b conds] {
                set kind [dict get $cond kind]
                switch -- $kind {
                    comb { set key [list comb [dict get $cond var] [dict get $cond asg]] }
                    ckq { set key [list ckq [lindex [dict get $desc latch] 0] {}] }
                    dq { set key [list dq [lindex [dict get $desc latch] 1] {}] }
                }
                for {set li 0} {$li < $nld} {incr li} {
                    set cl [lindex $loads $li]
                    for {set k 0} {$k < $nsl} {incr k} {
                        foreach e {r f} {
                            set mm [dict get $b ev $cn,$li,$k$e]
                            set sw [dict get $mm sw]
                            foreach o [dict get $desc outs] {
                                set nm [dict get $mm end_$o]
                                if {![dict exists $mv $nm]} { lappend errs "$kind $o: no value at window end"; continue }
                                set vend [dict get $mv $nm]
                                if {[dict exists $sw $o]} {
                                    set want [expr {[dict get $sw $o] * $vdd}]
                                    if {abs($vend - $want) > $L(settle) * $vdd} {
                                        lappend errs [format "%s %s load %d slew %d: not settled at %.3f ns (%.3f V, want %.2f V): window too short" \
                                            $kind $o $li $k [* [dict get $mm wend] 1e9] $vend $want]
                                    }
                                }
                            }
                            set n [dict size $sw]
                            set eint ""
                            if {[dict exists $mv [dict get $mm e]] && [dict exists $mv [dict get $mm iend]]} {
                                set dur [expr {[dict get $mm wend] - [dict get $mm tstart]}]
                                set edyn [expr {-$vdd * ([dict get $mv [dict get $mm e]] - [dict get $mv [dict get $mm iend]] * $dur)}]
                                set eint [expr {$edyn - $n * 0.5 * $cl * $vdd * $vdd}]
                            } else {
                                lappend errs "$kind: energy not measured"
                            }
                            dict for {o y} $sw {
                                set miss 0
                                foreach pct {50 20 80} {
                                    if {![dict exists $mv [dict get $mm t${pct}_$o]]} { set miss 1 } else {
                                        set t$pct [dict get $mv [dict get $mm t${pct}_$o]]
                                    }
                                }
                                if {$miss} { lappend errs "$kind $o: output edge not found (load $li slew $k $e)"; continue }
                                set rf [expr {$y ? "rise" : "fall"}]
                                dict set tabs $key $o cell_$rf $k,$li [expr {$t50 - [dict get $mm tin]}]
                                dict set tabs $key $o ${rf}_transition $k,$li [expr {abs($t80 - $t20)}]
                                if {$eint ne ""} { dict set tabs $key $o ${rf}_power $k,$li [expr {$eint / $n}] }
                            }
                            # input capacitance at slew and load index L(cidx)
                            if {$k == $L(cidx) && $li == $L(cidx)} {
                                set moving {}
                                switch -- $kind {
                                    comb {
                                        lappend moving [dict get $cond var] [expr {$e eq "r"}]
                                        if {[dict get $cond comp] ne ""} { lappend moving [dict get $cond comp] [expr {$e ne "r"}] }
                                    }
                                    dq {
                                        set dpin [lindex [dict get $desc latch] 1]
                                        lappend moving $dpin [expr {$e eq "r"}]
                                        if {[dict exists $desc pairs $dpin]} {
                                            lappend moving [dict get $desc pairs $dpin] [expr {$e ne "r"}]
                                        }
                                    }
                                    ckq {
                                        if {$e eq "r"} { lappend moving [lindex [dict get $desc latch] 0] 1 }
                                    }
                                }
                                foreach {p rises} $moving {
                                    set nm [dict get $mm q_$p]
                                    if {![dict exists $mv $nm]} continue
                                    set rf [expr {$rises ? "rise" : "fall"}]
                                    if {![dict exists $caps $p $rf]} {
                                        dict set caps $p $rf [expr {abs([dict get $mv $nm]) / $vdd}]
                                    }
                                }
                                if {$kind eq "ckq" && $e eq "r" && [dict exists $mv [dict get $mm qckfall]]} {
                                    set p [lindex [dict get $desc latch] 0]
                                    if {![dict exists $caps $p fall]} {
                                        dict set caps $p fall [expr {abs([dict get $mv [dict get $mm qckfall]]) / $vdd}]
                                    }
                                }
                            }
                        }
                    }
                }
                incr cn
            }
        }
        dict set data tables $tabs
        dict set data caps $caps
        if {[dict get $desc kind] eq "comb"} { dict set data arcs [dict get $ci arcs] }
        set cons {}
        foreach t $trials {
            if {[dict get $t cell] ne $c} continue
            if {[dict get $t status] ne "ok"} {
                lappend errs "[dict get $t kind] ckp slew [dict get $t ik] V=[dict get $t V]: [dict get $t why]"
                continue
            }
            set lo [dict get $t lo]; set hi [dict get $t hi]
            if {![dict exists $t atlow] && $hi - $lo > 2 * $L(res) * 1e-9} {
                lappend errs "[dict get $t kind] ckp slew [dict get $t ik] V=[dict get $t V]: bisection did not converge"
                continue
            }
            set rec [dict create kind [dict get $t kind] ik [dict get $t ik] V [dict get $t V] \
                value $hi lo $lo ref [dict get $t ref]]
            if {[dict exists $t atlow]} { dict set rec atlow 1 }
            lappend cons $rec
        }
        dict set data constraints $cons
        dict set data cslews $L(cslews)
        dict set data cdslew $L(cdslew)
        dict set data conditions [dict create glitch $L(glitch) holdflip $L(holdflip) \
            degrade $L(degrade) res_ns $L(res) tload [lindex $loads $L(tload)] \
            mpwslew $L(mpwslew)]
        if {[llength $errs]} {
            say "cell $c: ERROR [llength $errs] problems: [lindex $errs 0]"
            set f [open [file join $outdir $c.chr] w]; puts $f [list error [join $errs "; "]]; close $f
            cell_result $c FAIL "$c at $corner: [llength $errs] problems: [join [lrange $errs 0 2] {; }]"
            continue
        }
        set f [open [file join $outdir $c.chr] w]
        puts $f $data
        close $f
        say "cell $c: ok"
        set ntab 0
        dict for {k v} [dict get $data tables] { dict for {o t} $v { incr ntab [dict size $t] } }
        cell_result $c PASS [format "%s at %s: %d tables, %d constraints, %d leakage states (%s)" $c $corner \
            $ntab [llength [dict get $data constraints]] [llength [dict get $data leakage]] [dict get $ci descfile]]
    }
    if {![dict get $opt -keep]} { file delete -force $work }
    say [format "char %s: done in %.1f s" $corner [/ [- [clock milliseconds] $t0] 1000.0]]
    close $::charlog
}

# count_devices -- the X lines of a (canonical) netlist
proc count_devices {file} {
    set n 0
    foreach l [split [slurp $file] \n] { if {[string match -nocase X* $l]} { incr n } }
    return $n
}

main $argv
exit 0
