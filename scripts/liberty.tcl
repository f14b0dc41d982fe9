# liberty.tcl -- write the row library's Liberty file for one corner from
# scripts/char.tcl's results (tclsh).
#
#   tclsh scripts/liberty.tcl -corner tt_025C_1v80 -char build/views/char
#         -cells "c1 c2 ..." -out build/views/lib/occam_row__tt_025C_1v80.lib
#
# Reads <char>/<corner>/<cell>.chr for every cell (a cell whose file is
# missing or holds `error ...` stops the run: no partial library is
# written, exit 1). Units: ns, pF, V, mA, nW; internal power in pJ
# (pF V^2) per transition.
#
# Numbers: every value is printed with L(sig) significant digits in plain
# decimal (no exponent). The simulator's last digits are not reproducible
# from machine to machine, so the numbers are rounded
# well above that noise; the text then depends only on the netlists and
# the conditions. Nothing else that varies (dates, paths, hosts, run
# times) is written.
#
# Per cell: area (the boundary's width x height), cell_leakage_power (mean
# of the states) and leakage_power per state (`when`), pg_pins VPWR/VGND
# (primary) and VPB/VNB (nwell/pwell).
#   comb: pins with function; a timing group per (input, output, sense)
#     from the description's arcs: combinational, positive/negative_unate;
#     `when` (the other inputs) when an input reaches an output with both
#     senses; an input's complement (pair) gets the same tables with the
#     other sense. internal_power per the same groups.
#   tie: function "1"/"0", no timing.
#   latch: latch (IQ, IQN) { enable, data_in }; outputs: function IQ/IQN;
#     enable -> output rising_edge, non_unate; data (and its complement)
#     -> output combinational (transparent); setup_falling and hold_falling
#     of data and complement against the enable (rise_constraint: the pin
#     rising), one-dimensional over the enable's transition;
#     min_pulse_width_high on the enable.
namespace path {::tcl::mathop ::tcl::mathfunc}

set L(sig) 4        ;# significant digits of every number

proc usage {{msg ""}} {
    if {$msg ne ""} { puts stderr "liberty.tcl: $msg" }
    puts stderr "usage: tclsh scripts/liberty.tcl -corner <corner> -char <dir> -cells \"...\" -out <file.lib>"
    exit 1
}

# num -- x with L(sig) significant digits, plain decimal, scale applied
proc num {x {scale 1.0}} {
    global L
    set x [expr {double($x) * $scale}]
    if {$x == 0} { return "0.0" }
    set e [expr {int(floor(log10(abs($x))))}]
    set d [expr {max(1, $L(sig) - 1 - $e)}]
    set s [format "%.${d}f" $x]
    # a value that rounds to zero at this precision
    if {[expr {double($s)}] == 0} { return "0.0" }
    return $s
}
proc nums {list {scale 1.0}} { return [join [lmap x $list {num $x $scale}] ", "] }

# table -- lines of a 2-D table (index_1 transitions, index_2 loads); tab
# is a dict "i,j" -> value
proc table {name template slews loads tab scale ind} {
    set n1 [llength $slews]; set n2 [llength $loads]
    set out {}
    lappend out "$ind$name (\"$template\") \{"
    lappend out "$ind    index_1 (\"[nums $slews 1e9]\");"
    lappend out "$ind    index_2 (\"[nums $loads 1e12]\");"
    set rows {}
    for {set i 0} {$i < $n1} {incr i} {
        set row {}
        for {set j 0} {$j < $n2} {incr j} {
            if {![dict exists $tab $i,$j]} { error "table $name: no value at $i,$j" }
            lappend row [dict get $tab $i,$j]
        }
        lappend rows "\"[nums $row $scale]\""
    }
    lappend out "$ind    values ([join $rows ", \\\n$ind            "]);"
    lappend out "$ind\}"
    return $out
}

# expr_of -- Liberty expression of an assignment dict (var -> 0/1)
proc expr_of {asg} {
    set t {}
    dict for {v x} $asg { lappend t [expr {$x ? $v : "!$v"}] }
    return [join $t "&"]
}

proc read_chr {file} {
    if {![file readable $file]} { error "$file missing" }
    set f [open $file]; set d [read $f]; close $f
    if {[lindex $d 0] eq "error"} { error "$file: [lindex $d 1]" }
    return $d
}

proc lib_header {corner d} {
    set vdd [dict get $d vdd]
    set temp [dict get $d temp]
    set o {}
    lappend o "/* occam_row__$corner.lib -- the occam-pack row cells at $corner."
    lappend o "   Written by scripts/liberty.tcl from scripts/char.tcl: ngspice on the"
    lappend o "   Magic-extracted netlists with parasitic R and C, sky130A models"
    lappend o "   [dict get $d lib], $temp C, $vdd V. Regenerate with the Makefile's views"
    lappend o "   rules; do not edit. */"
    lappend o "library (\"occam_row__$corner\") \{"
    lappend o "    technology (\"cmos\");"
    lappend o "    delay_model : \"table_lookup\";"
    lappend o "    time_unit : \"1ns\";"
    lappend o "    voltage_unit : \"1V\";"
    lappend o "    current_unit : \"1mA\";"
    lappend o "    pulling_resistance_unit : \"1kohm\";"
    lappend o "    leakage_power_unit : \"1nW\";"
    lappend o "    capacitive_load_unit (1, \"pf\");"
    lappend o "    nom_process : 1.0;"
    lappend o "    nom_temperature : [num $temp];"
    lappend o "    nom_voltage : [num $vdd];"
    lappend o "    operating_conditions (\"$corner\") \{"
    lappend o "        process : 1.0;"
    lappend o "        temperature : [num $temp];"
    lappend o "        voltage : [num $vdd];"
    lappend o "        tree_type : \"balanced_tree\";"
    lappend o "    \}"
    lappend o "    default_operating_conditions : \"$corner\";"
    lappend o "    voltage_map (\"VPWR\", [num $vdd]);"
    lappend o "    voltage_map (\"VPB\", [num $vdd]);"
    lappend o "    voltage_map (\"VGND\", 0.0);"
    lappend o "    voltage_map (\"VNB\", 0.0);"
    foreach k {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
        lappend o "    $k : 50.0;"
    }
    foreach k {slew_lower_threshold_pct_rise slew_lower_threshold_pct_fall} { lappend o "    $k : 20.0;" }
    foreach k {slew_upper_threshold_pct_rise slew_upper_threshold_pct_fall} { lappend o "    $k : 80.0;" }
    lappend o "    slew_derate_from_library : 1.0;"
    lappend o "    default_cell_leakage_power : 0.0;"
    lappend o "    default_fanout_load : 1.0;"
    lappend o "    default_inout_pin_cap : 0.0;"
    lappend o "    default_input_pin_cap : 0.0;"
    lappend o "    default_output_pin_cap : 0.0;"
    lappend o "    default_max_transition : [num [lindex [dict get $d slews] end] 1e9];"
    lappend o "    default_leakage_power_density : 0.0;"
    lappend o "    lu_table_template (\"delay_5x5\") \{"
    lappend o "        variable_1 : input_net_transition;"
    lappend o "        variable_2 : total_output_net_capacitance;"
    lappend o "        index_1 (\"1, 2, 3, 4, 5\");"
    lappend o "        index_2 (\"1, 2, 3, 4, 5\");"
    lappend o "    \}"
    lappend o "    power_lut_template (\"power_5x5\") \{"
    lappend o "        variable_1 : input_transition_time;"
    lappend o "        variable_2 : total_output_net_capacitance;"
    lappend o "        index_1 (\"1, 2, 3, 4, 5\");"
    lappend o "        index_2 (\"1, 2, 3, 4, 5\");"
    lappend o "    \}"
    lappend o "    lu_table_template (\"constraint_3\") \{"
    lappend o "        variable_1 : related_pin_transition;"
    lappend o "        index_1 (\"1, 2, 3\");"
    lappend o "    \}"
    return $o
}

# timing_group -- a timing group and the matching internal_power (lists of lines)
proc timing_group {rel out sense ttype when tabs slews loads} {
    set t {}
    set p {}
    lappend t "        timing () \{"
    lappend t "            related_pin : \"$rel\";"
    lappend t "            timing_sense : $sense;"
    lappend t "            timing_type : $ttype;"
    if {$when ne ""} { lappend t "            when : \"$when\";"; lappend t "            sdf_cond : \"$when\";" }
    foreach name {cell_rise rise_transition cell_fall fall_transition} {
        if {![dict exists $tabs $name]} { error "no $name table for $rel -> $out" }
        lappend t {*}[table $name delay_5x5 $slews $loads [dict get $tabs $name] 1e9 "            "]
    }
    lappend t "        \}"
    lappend p "        internal_power () \{"
    lappend p "            related_pin : \"$rel\";"
    if {$when ne ""} { lappend p "            when : \"$when\";" }
    foreach name {rise_power fall_power} {
        if {![dict exists $tabs $name]} { error "no $name table for $rel -> $out" }
        lappend p {*}[table $name power_5x5 $slews $loads [dict get $tabs $name] 1e12 "            "]
    }
    lappend p "        \}"
    return [list $t $p]
}

proc pg_pins {} {
    set o {}
    foreach {p type} {VPWR primary_power VGND primary_ground VPB nwell VNB pwell} {
        lappend o "        pg_pin (\"$p\") \{"
        lappend o "            voltage_name : \"$p\";"
        lappend o "            pg_type : $type;"
        if {$type eq "nwell" || $type eq "pwell"} { lappend o "            physical_connection : device_layer;" }
        lappend o "        \}"
    }
    return $o
}

proc input_pin {p d extra} {
    set caps [dict get $d caps]
    set o {}
    lappend o "        pin (\"$p\") \{"
    lappend o "            direction : input;"
    lappend o "            related_power_pin : \"VPWR\";"
    lappend o "            related_ground_pin : \"VGND\";"
    if {![dict exists $caps $p rise] || ![dict exists $caps $p fall]} { error "no capacitance of $p" }
    set cr [dict get $caps $p rise]; set cf [dict get $caps $p fall]
    lappend o "            capacitance : [num [expr {($cr + $cf) / 2}] 1e12];"
    lappend o "            rise_capacitance : [num $cr 1e12];"
    lappend o "            fall_capacitance : [num $cf 1e12];"
    lappend o "            max_transition : [num [lindex [dict get $d slews] end] 1e9];"
    lappend o {*}$extra
    lappend o "        \}"
    return $o
}

proc cell_lines {d} {
    set c [dict get $d cell]
    set desc [dict get $d desc]
    set kind [dict get $d kind]
    set slews [dict get $d slews]
    set loads [dict get $d loads]
    set pairs [dict get $desc pairs]
    set outs [dict get $desc outs]
    set o {}
    lappend o "    cell (\"$c\") \{"
    lappend o "        area : [num [expr {[dict get $d width] * [dict get $d height]}]];"
    set lk [dict get $d leakage]
    set sum 0.0
    foreach s $lk { set sum [expr {$sum + [lindex $s 1]}] }
    lappend o "        cell_leakage_power : [num [expr {$sum / [llength $lk]}] 1e9];"
    foreach s $lk {
        lassign $s st v
        set w {}
        dict for {k x} $st {
            if {$k eq "IQ"} {
                # the stored state, through the output that carries it
                foreach out $outs { if {[dict get $desc state $out] eq "IQ"} { set k $out } }
            }
            lappend w [expr {$x ? $k : "!$k"}]
        }
        lappend o "        leakage_power () \{"
        if {[llength $w]} { lappend o "            when : \"[join $w &]\";" }
        lappend o "            value : [num $v 1e9];"
        lappend o "        \}"
    }
    lappend o {*}[pg_pins]
    switch -- $kind {
        tie {
            foreach out $outs {
                lappend o "        pin (\"$out\") \{"
                lappend o "            direction : output;"
                lappend o "            related_power_pin : \"VPWR\";"
                lappend o "            related_ground_pin : \"VGND\";"
                lappend o "            function : \"[dict get $desc functions $out]\";"
                lappend o "        \}"
            }
        }
        comb {
            foreach p [dict get $desc ins] { lappend o {*}[input_pin $p $d {}] }
            set arcs [dict get $d arcs]
            foreach out $outs {
                set tlines {}; set plines {}
                foreach v [dict get $desc vars] {
                    set mine [lsearch -all -inline -index 2 -exact [lsearch -all -inline -index 0 -exact $arcs $v] $out]
                    if {![llength $mine]} continue
                    foreach a $mine {
                        lassign $a - asg - sense
                        set when [expr {[llength $mine] > 1 ? [expr_of $asg] : ""}]
                        set tabs [dict get $d tables [list comb $v $asg] $out]
                        lassign [timing_group $v $out $sense combinational $when $tabs $slews $loads] t p
                        lappend tlines {*}$t; lappend plines {*}$p
                        if {[dict exists $pairs $v]} {
                            set other [dict get {positive_unate negative_unate negative_unate positive_unate non_unate non_unate} $sense]
                            lassign [timing_group [dict get $pairs $v] $out $other combinational $when $tabs $slews $loads] t p
                            lappend tlines {*}$t; lappend plines {*}$p
                        }
                    }
                }
                lappend o "        pin (\"$out\") \{"
                lappend o "            direction : output;"
                lappend o "            related_power_pin : \"VPWR\";"
                lappend o "            related_ground_pin : \"VGND\";"
                lappend o "            function : \"[dict get $desc functions $out]\";"
                lappend o "            max_capacitance : [num [lindex $loads end] 1e12];"
                lappend o "            max_transition : [num [lindex $slews end] 1e9];"
                lappend o {*}[lmap l [concat $tlines $plines] {string cat "    " $l}]
                lappend o "        \}"
            }
        }
        latch {
            lassign [dict get $desc latch] en data
            set dn [expr {[dict exists $pairs $data] ? [dict get $pairs $data] : ""}]
            lappend o "        latch (\"IQ\", \"IQN\") \{"
            lappend o "            enable : \"$en\";"
            lappend o "            data_in : \"$data\";"
            lappend o "        \}"
            set cons [dict get $d constraints]
            set cidx [dict get $d cslews]
            set cs [lmap i $cidx {lindex $slews $i}]
            # constraint values by kind, V, ik
            proc cval {cons kind V ik} {
                foreach c $cons {
                    if {[dict get $c kind] eq $kind && [dict get $c V] == $V && [dict get $c ik] == $ik} {
                        return [dict get $c value]
                    }
                }
                error "no $kind constraint V=$V slew $ik"
            }
            set mpw [expr {max([cval $cons mpw 1 [dict get $d conditions mpwslew]], [cval $cons mpw 0 [dict get $d conditions mpwslew]])}]
            lappend o {*}[input_pin $en $d [list "            clock : true;" \
                "            min_pulse_width_high : [num $mpw 1e9];"]]
            foreach p [concat $data $dn] {
                set ex {}
                foreach {kind ttype} {setup setup_falling hold hold_falling} {
                    lappend ex "            timing () \{"
                    lappend ex "                related_pin : \"$en\";"
                    lappend ex "                timing_type : $ttype;"
                    # the pin rising: V = 1 for the data pin, V = 0 for its complement
                    foreach {rf V} [expr {$p eq $data ? {rise 1 fall 0} : {rise 0 fall 1}}] {
                        lappend ex "                ${rf}_constraint (\"constraint_3\") \{"
                        lappend ex "                    index_1 (\"[nums $cs 1e9]\");"
                        lappend ex "                    values (\"[nums [lmap i $cidx {cval $cons $kind $V $i}] 1e9]\");"
                        lappend ex "                \}"
                    }
                    lappend ex "            \}"
                }
                lappend o {*}[input_pin $p $d $ex]
            }
            foreach out $outs {
                set iq [dict get $desc state $out]
                set tlines {}; set plines {}
                set tabs [dict get $d tables [list ckq $en {}] $out]
                lassign [timing_group $en $out non_unate rising_edge "" $tabs $slews $loads] t p
                lappend tlines {*}$t; lappend plines {*}$p
                set tabs [dict get $d tables [list dq $data {}] $out]
                set s1 [expr {$iq eq "IQ" ? "positive_unate" : "negative_unate"}]
                set s2 [expr {$iq eq "IQ" ? "negative_unate" : "positive_unate"}]
                lassign [timing_group $data $out $s1 combinational "" $tabs $slews $loads] t p
                lappend tlines {*}$t; lappend plines {*}$p
                if {$dn ne ""} {
                    lassign [timing_group $dn $out $s2 combinational "" $tabs $slews $loads] t p
                    lappend tlines {*}$t; lappend plines {*}$p
                }
                lappend o "        pin (\"$out\") \{"
                lappend o "            direction : output;"
                lappend o "            related_power_pin : \"VPWR\";"
                lappend o "            related_ground_pin : \"VGND\";"
                lappend o "            function : \"$iq\";"
                lappend o "            max_capacitance : [num [lindex $loads end] 1e12];"
                lappend o "            max_transition : [num [lindex $slews end] 1e9];"
                lappend o {*}[lmap l [concat $tlines $plines] {string cat "    " $l}]
                lappend o "        \}"
            }
        }
    }
    lappend o "    \}"
    return $o
}

proc main {argv} {
    set opt [dict create -corner "" -char "" -cells "" -out ""]
    if {[llength $argv] % 2} { usage "odd number of arguments" }
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { usage "unknown option $k" }
        dict set opt $k $v
    }
    foreach k {-corner -char -out} { if {[dict get $opt $k] eq ""} { usage "$k is required" } }
    set corner [dict get $opt -corner]
    set lines {}
    set first 1
    set bad {}
    foreach c [dict get $opt -cells] {
        if {[catch {
            set d [read_chr [file join [dict get $opt -char] $corner $c.chr]]
            if {[dict get $d corner] ne $corner} { error "$c.chr is for [dict get $d corner]" }
            if {$first} { set lines [lib_header $corner $d]; set first 0 }
            lappend lines {*}[cell_lines $d]
        } msg]} {
            lappend bad "$c: $msg"
        }
    }
    if {[llength $bad]} {
        foreach b $bad { puts stderr "liberty $corner: $b" }
        puts "liberty $corner: ERROR [llength $bad] cells not characterized; no library written"
        exit 1
    }
    lappend lines "\}"
    set out [dict get $opt -out]
    file mkdir [file dirname $out]
    set f [open $out.tmp w]
    fconfigure $f -translation lf
    puts $f [join $lines \n]
    close $f
    file rename -force $out.tmp $out
    puts "liberty $corner: wrote $out ([llength [dict get $opt -cells]] cells)"
}

main $argv
