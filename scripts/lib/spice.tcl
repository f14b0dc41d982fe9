# spice.tcl -- helpers shared by the ngspice tools (scripts/sim.tcl,
# margins.tcl, pulse.tcl, char.tcl, measure_io.tcl, block_slice_sim.tcl,
# block_row_sim.tcl) and the views test that re-simulates an arc: corner
# names, pin lists of SPICE/CDL files, the deck's preamble, .spiceinit,
# running ngspice (batch or pipe), wrdata files, waveform arithmetic, and
# (scripts/lib/result.tcl) result files. Plain Tcl, sourced:
#   source [file join $root scripts lib spice.tcl]
# A tool that sources it defines `usage {msg}` (print, exit 1): the
# option and corner helpers call it on bad input. Numbers are computed as
# the tools computed them (the same operations in the same order).

namespace path {::tcl::mathop ::tcl::mathfunc}

# result files (write_result)
source [file join [file dirname [file normalize [info script]]] result.tcl]

# the pins tied to the supply and to ground (node 0) in every bench
set power_sup {VPWR VPB}
set power_gnd {VGND VNB}

#-----------------------------------------------------------------------
# options
#-----------------------------------------------------------------------
# read_opts -- argv (-key value pairs) over the defaults; usage on an odd
#              count or an unknown key
proc read_opts {defaults argv} {
    set opt $defaults
    if {[llength $argv] % 2} { usage "odd number of arguments" }
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { usage "unknown option $k" }
        dict set opt $k $v
    }
    return $opt
}

# require_opts -- usage unless every key is given and PDK_ROOT is set
proc require_opts {opt keys} {
    foreach k $keys { if {[dict get $opt $k] eq ""} { usage "$k is required" } }
    if {![info exists ::env(PDK_ROOT)]} { usage "PDK_ROOT is not set" }
}

# netlist_dir -- -netlists, else <build>/cells; normalized
proc netlist_dir {opt build} {
    set netlists [dict get $opt -netlists]
    return [file normalize [expr {$netlists eq "" ? [file join $build cells] : $netlists}]]
}

# cells_as -- {cells as}: -as "x=y ..." as a dict x -> y, and the cells of
#             -cells then those -as names, each once; usage if none
proc cells_as {opt} {
    set as [dict create]
    foreach m [dict get $opt -as] {
        if {![regexp {^([^=]+)=([^=]+)$} $m -> x y]} { usage "bad -as entry '$m'" }
        dict set as $x $y
    }
    set cells {}
    foreach c [concat [dict get $opt -cells] [dict keys $as]] {
        if {$c ni $cells} { lappend cells $c }
    }
    if {![llength $cells]} { usage "no cells" }
    return [list $cells $as]
}

#-----------------------------------------------------------------------
# corners: <model>_<temp>C_<V>v<mV>, e.g. tt_025C_1v80 (tt, 25 C, 1.80 V),
# ss_100C_1v60; a leading 'n' on the temperature is minus (tt_n40C_1v80)
#-----------------------------------------------------------------------
# corner_dict -- dict {lib temp vdd}; an error on a bad name
proc corner_dict {name} {
    if {![regexp {^([a-z]+)_(n?)([0-9]+)C_([0-9]+)v([0-9]+)$} $name -> lib neg t vi vf]} {
        error "bad corner name '$name' (expected e.g. tt_025C_1v80)"
    }
    set temp [scan $t %d]
    if {$neg eq "n"} { set temp [- $temp] }
    return [dict create lib $lib temp $temp vdd [double "[scan $vi %d].$vf"]]
}

# parse_corner -- corner_dict, usage on a bad name
proc parse_corner {name} {
    if {[catch {corner_dict $name} cfg]} { usage $cfg }
    return $cfg
}

#-----------------------------------------------------------------------
# SPICE and CDL files
#-----------------------------------------------------------------------
# read_pins -- the pins of `.subckt name` in a SPICE or CDL file
#   (continuation lines joined, parameters name=value left out); options:
#   -what W       names the file in messages ("W <file> missing", "W
#                 <file> has no .subckt <name>"); default none
#   -missing M    the message for an unreadable file (format: %1$s the
#                 file); "" leaves it to open's own error
#   -none M       the message when the file has no such .subckt (format:
#                 %1$s the file, %2$s the name); "" returns {} instead
#   -indent 0|1   1: the .subckt line may start with blanks (default 1)
#   -dirs 0|1     1: return {pins dirs}, dirs a dict pin -> I|O|B from the
#                 *.PININFO lines; the last .subckt name in the file counts
proc read_pins {file name args} {
    set o [dict create -what "" -indent 1 -dirs 0]
    set w [expr {[dict exists $args -what] ? "[dict get $args -what] " : ""}]
    dict set o -missing "$w%1\$s missing"
    dict set o -none "$w%1\$s has no .subckt %2\$s"
    set o [dict merge $o $args]
    set re [expr {[dict get $o -indent] ? {^\s*\.subckt\s+(\S+)\s*(.*)$} : {^\.subckt\s+(\S+)\s*(.*)$}}]
    if {[dict get $o -missing] ne "" && ![file readable $file]} {
        error [format [dict get $o -missing] $file]
    }
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    set pins {}; set found 0; set dir [dict create]
    foreach line [split $text \n] {
        if {[dict get $o -dirs] && [regexp -nocase {^\*\.PININFO\s+(.*)$} $line -> rest]} {
            foreach tok $rest {
                if {[regexp {^(.+):([IOB])$} $tok -> p d]} { dict set dir $p $d }
            }
        } elseif {[regexp -nocase $re $line -> n rest] && $n eq $name} {
            set pins [lsearch -all -inline -not -regexp $rest {=}]
            set found 1
            if {![dict get $o -dirs]} break
        }
    }
    if {[dict get $o -dirs]} { set found [llength $pins] }
    if {!$found} {
        if {[dict get $o -none] eq ""} { return {} }
        error [format [dict get $o -none] $file $name]
    }
    return [expr {[dict get $o -dirs] ? [list $pins $dir] : $pins}]
}

# read_cdl -- {pins dirs} of .subckt cell in a CDL file ("CDL <file>
#             missing", "CDL <file> has no .subckt <cell>"); more options
#             as read_pins
proc read_cdl {file cell args} {
    return [read_pins $file $cell -what CDL -indent 0 -dirs 1 {*}$args]
}

# pin_conn -- an instance's connections: supply pins to sup, ground pins
#             to 0, the others by map (an unmapped pin: "pin <p> <what>")
proc pin_conn {pins map {what "has no connection"} {sup vdd}} {
    global power_sup power_gnd
    set c {}
    foreach p $pins {
        if {$p in $power_sup} { lappend c $sup
        } elseif {$p in $power_gnd} { lappend c 0
        } elseif {[dict exists $map $p]} { lappend c [dict get $map $p]
        } else { error "pin $p $what" }
    }
    return $c
}

#-----------------------------------------------------------------------
# decks and ngspice
#-----------------------------------------------------------------------
# deck_head -- the kit's models at the corner, temperature; extra options
#              go on the .option line
proc deck_head {f cfg {options ""}} {
    puts $f ".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice [dict get $cfg lib]"
    puts $f ".param mc_mm_switch=0"
    puts $f ".temp [dict get $cfg temp]"
    puts $f ".option temp=[dict get $cfg temp] tnom=25[expr {$options ne "" ? " $options" : ""}]"
}

# pwl_text -- PWL points (t v ...) as text
proc pwl_text {pts {tfmt %.6g} {vfmt %.6g}} {
    set s {}
    foreach {t v} $pts { lappend s [format $tfmt $t] [format $vfmt $v] }
    return [join $s " "]
}

# square_wave -- PWL points of n clock cycles of period P rising first at
#                t1, edges (0-100 %) of edge, from 0 to vdd
proc square_wave {t1 P edge n vdd} {
    set pts [list 0 0]
    for {set c 0} {$c < $n} {incr c} {
        set t [+ $t1 [* $c $P]]
        lappend pts $t 0 [+ $t $edge] $vdd [+ $t [/ $P 2]] $vdd [+ $t [/ $P 2] $edge] 0
    }
    return $pts
}

# tran_control -- the .control block of a batch deck: one transient (step
#                 tmax/5, largest step tmax), wrdata of the vectors
#                 (single scale, with names, 7 digits), quit; and .end
proc tran_control {f tmax stop data vecs} {
    puts $f ".control"
    puts $f "set wr_singlescale"
    puts $f "set wr_vecnames"
    puts $f "option numdgt=7"
    puts $f "tran [format %.4g [/ $tmax 5]] [format %.6g $stop] 0 [format %.4g $tmax]"
    puts $f "wrdata $data [join $vecs { }]"
    puts $f "quit"
    puts $f ".endc"
    puts $f ".end"
}

# write_spiceinit -- <work>/.spiceinit: the kit's recommended settings
#   (ngbehavior=hsa unless hsa is 0), one thread (make runs the parallel
#   jobs; ngspice otherwise starts an OpenMP thread per core and parallel
#   runs starve each other), no model check; headed "* written by <tool>"
#   when a tool is named
proc write_spiceinit {work {tool ""} {hsa 1}} {
    set f [open [file join $work .spiceinit] w]
    if {$tool ne ""} { puts $f "* written by $tool: the kit's recommended ngspice settings" }
    if {$hsa} { puts $f "set ngbehavior=hsa" }
    puts $f "set num_threads=1"
    puts $f "set ng_nomodcheck"
    close $f
}

# ngspice_batch -- run a deck in batch mode in work (log to log) under a
#                  time limit; returns "" or "ngspice: <message>" (its
#                  first characters up to index clip). Extra exec words
#                  (redirections) follow. ngspice may exit non-zero on
#                  warnings: the data it wrote decides.
proc ngspice_batch {work deck log timeout {clip end} args} {
    set here [pwd]
    cd $work
    set err ""
    if {[catch {exec timeout $timeout ngspice -b -o $log $deck {*}$args} msg]} {
        set err "ngspice: [string trim [string range $msg 0 $clip]]"
    }
    cd $here
    return $err
}

# ngspice pipe: one session (models loaded once) driven by commands;
# its output goes to a log
set ::ng ""
set ::nglog ""
set ::mark 0
# ng_open -- start `ngspice -p` in work (its .spiceinit) under a time
#            limit, its log <work>/ngspice.log
proc ng_open {work timeout} {
    set ::nglog [open [file join $work ngspice.log] w]
    set here [pwd]
    cd $work
    set ::ng [open "|timeout $timeout ngspice -p 2>@1" r+]
    cd $here
    fconfigure $::ng -buffering line
}
# ng_exchange -- send commands and an echo of a marker, read (and log)
#                the output up to the marker; returns its lines
#                (the last command up to index clip names a session
#                that ended)
proc ng_exchange {cmds {clip end}} {
    set m "@@M[incr ::mark]@@"
    foreach c $cmds { puts $::ng $c }
    puts $::ng "echo $m"
    flush $::ng
    set out {}
    while {1} {
        if {[gets $::ng l] < 0} {
            error "ngspice ended unexpectedly (after: [string range [lindex $cmds end] 0 $clip])"
        }
        puts $::nglog $l
        if {$l eq $m} break
        lappend out $l
    }
    return $out
}
# ng_close -- quit the session, log what it still says
proc ng_close {} {
    catch { puts $::ng quit; flush $::ng }
    catch { while {[gets $::ng l] >= 0} { puts $::nglog $l } }
    catch { close $::ng }
    close $::nglog
}

#-----------------------------------------------------------------------
# waveforms
#-----------------------------------------------------------------------
# read_data -- a wrdata file (one time column, then ncols vectors) as
#              {times cols}. header: "any" skips every line that does not
#              start with a number; "first" skips the first line only if
#              so (a later line must have the fields)
proc read_data {file ncols {header any}} {
    if {![file exists $file]} { error "ngspice wrote no data ($file)" }
    set f [open $file]; set lines [split [read $f] \n]; close $f
    set t {}; set cols [lrepeat $ncols {}]
    set first 1
    foreach line $lines {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        if {$header eq "first"} {
            if {$first} { set first 0; if {![string is double [lindex $w 0]]} continue }
        } elseif {![string is double [lindex $w 0]]} continue
        if {[llength $w] != $ncols + 1} { error "data line has [llength $w] fields, expected [+ $ncols 1]" }
        lappend t [lindex $w 0]
        for {set c 0} {$c < $ncols} {incr c} { lset cols $c end+1 [lindex $w $c+1] }
    }
    if {[llength $t] < 2} { error "ngspice data has [llength $t] time points" }
    return [list $t $cols]
}

# sample_at -- linear interpolation of wave (times t) at time ts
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

# crossings -- times where wave crosses level going dir (rise|fall),
#              linearly interpolated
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

# first_after -- the first element of list at or after t0 (or "")
proc first_after {list t0} {
    foreach x $list { if {$x >= $t0} { return $x } }
    return ""
}

# ps -- seconds as picoseconds, one decimal; inf and -inf as they are, or
#       spelled inf (the block simulations have always written Inf, -Inf)
proc ps {x {inf inf}} {
    if {$x eq "inf" || $x eq "-inf"} { return [string map [list inf $inf] $x] }
    format %.1f [* 1e12 $x]
}

