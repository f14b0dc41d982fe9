# register.tcl -- occam::register: the structure of the 32-bit shift
# register of pulsed latches, in plain Tcl (no Magic), the one source of
# its instances and nets for the tiled slice macro's layout
# (scripts/block_slice.tcl, inside Magic), its schematic
# (scripts/block_slice_sch.tcl) and its simulation
# (scripts/block_slice_sim.tcl).
#
# The register: N bits in N/k groups of k latches L1..Lk and one temporary
# latch T. Data run SI -> L1 -> L2 ... -> Lk -> T of group 1 -> L1 of
# group 2 ... -> Lk of the last group = SO (D/D_N of a latch are Q/Q_N of
# the one before). Per clock rising edge k+1 pulses follow one another:
# pulse 0 clocks every T, pulse p (1..k) every L(k+1-p): T copies Lk
# first, then Lk copies Lk-1, ..., L1 copies T of the group before (which
# holds that group's old Lk) or SI.
# Pulse p = pgen (X = A & !B) with A = tap p and B = tap p+1 of a chain of
# delay stages driven by CLK: tap t is the output of stage t (stage 0's
# input is CLK), so k+2 stages give taps 0..k+1; one more stage loads the
# last tap as every other tap is loaded (its output TAIL drives nothing).
#
# Floorplan (the macro's rows): k+1 rows; row r holds the latches of one
# pulse (row 0 = L1 of every group ... row k-1 = Lk, row k = T), one
# column per group, with the delay stage and the pgen of that pulse at the
# left (pgen outermost); the chain's first stage is in row k, stage s in
# row k-s, the last stage (k+1) left of row 0's pgen and the load stage
# two rows above it. Rows are mirrored in y
# alternately (row 0 upright).
#
# Net names: bit n (1..N, n = k*(g-1)+i for L_i of group g) is B<n> and
# B<n>_N, except the last, which is the pin SO / SO_N; T of group g is
# T<g> / T<g>_N; pulses P<p>, taps TAP<t>; pins CLK SI SI_N SO SO_N VPWR
# VGND.

namespace eval occam::register {
    variable bits 32
    variable k 4
    variable latch occam_slice__ssaspl_1
    variable pgen  occam_slice__pgen_1
    variable dly   occam_slice__dly_1
    variable top   occam_block_slice
}

#----------------------------------------------------------------------
# occam::register::configure -- set bits, k and the cell names
# (options -bits -k -latch -pgen -dly -top); k must divide bits
#----------------------------------------------------------------------
proc occam::register::configure {args} {
    foreach {o v} $args {
        set n [string range $o 1 end]
        if {$n ni {bits k latch pgen dly top}} { error "occam: register: unknown option $o" }
        variable $n
        set $n $v
    }
    variable bits
    variable k
    if {$k < 1 || $bits % $k != 0} { error "occam: register: k = $k does not divide $bits bits" }
}

#----------------------------------------------------------------------
# occam::register::groups / rows -- N/k groups (columns), k+1 rows
#----------------------------------------------------------------------
proc occam::register::groups {} {
    variable bits
    variable k
    return [expr {$bits / $k}]
}
proc occam::register::rows {} {
    variable k
    return [expr {$k + 1}]
}

#----------------------------------------------------------------------
# occam::register::qnet -- {Q Q_N} nets of latch `role` (L1..Lk or T) of
# group g
#----------------------------------------------------------------------
proc occam::register::qnet {g role} {
    variable k
    variable bits
    if {$role eq "T"} { return [list T$g T${g}_N] }
    set i [string range $role 1 end]
    set n [expr {$k * ($g - 1) + $i}]
    if {$n == $bits} { return {SO SO_N} }
    return [list B$n B${n}_N]
}

#----------------------------------------------------------------------
# occam::register::dnet -- {D D_N} nets of latch `role` of group g
#----------------------------------------------------------------------
proc occam::register::dnet {g role} {
    variable k
    if {$role eq "T"} { return [qnet $g L$k] }
    set i [string range $role 1 end]
    if {$i > 1} { return [qnet $g L[expr {$i - 1}]] }
    if {$g == 1} { return {SI SI_N} }
    return [qnet [expr {$g - 1}] T]
}

#----------------------------------------------------------------------
# occam::register::role -- the latch role of row r (L1..Lk, T) and the
# pulse of row r
#----------------------------------------------------------------------
proc occam::register::role {r} {
    variable k
    return [expr {$r == $k ? "T" : "L[expr {$r + 1}]"}]
}
proc occam::register::pulse {r} {
    variable k
    return [expr {$k - $r}]
}

#----------------------------------------------------------------------
# occam::register::instances -- every instance: a list of dicts with
#   name  instance name
#   cell  slice cell
#   kind  latch | pgen | dly
#   row   row (0 = bottom)
#   col   column: latches 1..N/k; dly 0; pgen -1; the extra stages -2
#   pins  dict pin -> net (power pins VPWR VGND included)
#----------------------------------------------------------------------
proc occam::register::instances {} {
    variable k
    variable latch
    variable pgen
    variable dly
    set out {}
    for {set r 0} {$r <= $k} {incr r} {
        set p [pulse $r]
        set role [role $r]
        # the delay stage of this row: stage s = k - r
        set s [expr {$k - $r}]
        set a [expr {$s == 0 ? "CLK" : "TAP[expr {$s - 1}]"}]
        lappend out [dict create name DL$s cell $dly kind dly row $r col 0 \
            pins [dict create A $a X TAP$s VPWR VPWR VGND VGND]]
        lappend out [dict create name PG$p cell $pgen kind pgen row $r col -1 \
            pins [dict create A TAP$p B TAP[expr {$p + 1}] X P$p VPWR VPWR VGND VGND]]
        for {set g 1} {$g <= [groups]} {incr g} {
            lassign [dnet $g $role] d dn
            lassign [qnet $g $role] q qn
            lappend out [dict create name ${role}_$g cell $latch kind latch row $r col $g \
                pins [dict create CKP P$p D $d D_N $dn Q $q Q_N $qn VPWR VPWR VGND VGND]]
        }
    }
    # the last stage, beside row 0's, and two rows above it one more stage
    # as the last tap's load (the chain's other taps each drive a stage:
    # without it the last stage is faster and the last pulse, L1's, the
    # narrowest; scripts/pulse.tcl states its margin with this load). Its
    # output drives nothing. (Row 1 of that column stays free: no rail
    # there is shared by two cells of the column, so the power straps'
    # vias, wider than a rail, can stand on every rail there.)
    lappend out [dict create name DL[expr {$k + 1}] cell $dly kind dly row 0 col -2 \
        pins [dict create A TAP$k X TAP[expr {$k + 1}] VPWR VPWR VGND VGND]]
    lappend out [dict create name DL[expr {$k + 2}] cell $dly kind dly row [expr {$k >= 2 ? 2 : 1}] col -2 \
        pins [dict create A TAP[expr {$k + 1}] X TAIL VPWR VPWR VGND VGND]]
    return $out
}

#----------------------------------------------------------------------
# occam::register::pins -- the macro's pins, in order, with directions
#----------------------------------------------------------------------
proc occam::register::pins {} {
    return {CLK I SI I SI_N I SO O SO_N O VGND B VPWR B}
}

#----------------------------------------------------------------------
# occam::register::latchnets -- per latch in shift order (bit order, with
# T after Lk of its group): {instance role group Q Q_N}
#----------------------------------------------------------------------
proc occam::register::latchnets {} {
    variable k
    set out {}
    for {set g 1} {$g <= [groups]} {incr g} {
        for {set i 1} {$i <= $k} {incr i} {
            lappend out [list L${i}_$g L$i $g {*}[qnet $g L$i]]
        }
        lappend out [list T_$g T $g {*}[qnet $g T]]
    }
    return $out
}

#----------------------------------------------------------------------
# occam::register::step -- the register's state after one clock: state is
# a dict net -> 0/1/x over the Q nets (B<n>, SO, T<g>); si the input
#----------------------------------------------------------------------
proc occam::register::step {state si} {
    variable k
    set new $state
    for {set g 1} {$g <= [groups]} {incr g} {
        # T copies Lk (old), Li copies L(i-1) (old), L1 copies old T of
        # the group before (which captures that group's old Lk first)
        dict set new [lindex [qnet $g T] 0] [dict get $state [lindex [qnet $g L$k] 0]]
        for {set i $k} {$i > 1} {incr i -1} {
            dict set new [lindex [qnet $g L$i] 0] [dict get $state [lindex [qnet $g L[expr {$i - 1}]] 0]]
        }
        if {$g == 1} {
            dict set new [lindex [qnet 1 L1] 0] $si
        } else {
            dict set new [lindex [qnet $g L1] 0] [dict get $state [lindex [qnet [expr {$g - 1}] L$k] 0]]
        }
    }
    return $new
}

#----------------------------------------------------------------------
# occam::register::netcheck -- the instance pins of an extracted netlist
# of the macro (`.subckt top` instantiating the slice cells by the
# register's instance names, the slices' .subckt lines in the same file)
# against the register: a list of "instance pin: on net N, wants M" for
# every pin whose net is not the one the register names. Nets the layout
# cannot name (an output that drives nothing: T of the last group, the
# load stage) are skipped.
#----------------------------------------------------------------------
proc occam::register::netcheck {file top} {
    set f [open $file]
    set text [read $f]
    close $f
    regsub -all {\n\+} $text " " text
    set pins [dict create]
    set in ""
    set got [dict create]
    foreach line [split $text \n] {
        set w [regexp -all -inline {\S+} $line]
        if {![llength $w]} continue
        if {[string tolower [lindex $w 0]] eq ".subckt"} {
            dict set pins [lindex $w 1] [lrange $w 2 end]
            set in [lindex $w 1]
            continue
        }
        if {$in ne $top || ![string match X* [lindex $w 0]]} continue
        set cell [lindex $w end]
        if {![dict exists $pins $cell]} continue
        set name [string range [lindex $w 0] 1 end]
        dict set got $name [dict create]
        foreach p [dict get $pins $cell] n [lrange $w 1 end-1] {
            dict set got $name $p $n
        }
    }
    # nets on one pin only, not a port (an output that drives nothing):
    # the layout has no wire to name them
    set uses [dict create]
    foreach i [instances] {
        dict for {p n} [dict get $i pins] { dict incr uses $n }
    }
    foreach {p d} [pins] { dict incr uses $p 2 }
    set bad {}
    foreach i [instances] {
        set name [dict get $i name]
        if {![dict exists $got $name]} { lappend bad "$name: not in the netlist" ; continue }
        dict for {p want} [dict get $i pins] {
            if {[dict get $uses $want] < 2} continue
            if {![dict exists $got $name $p]} { lappend bad "$name $p: no such pin" ; continue }
            set n [dict get $got $name $p]
            if {$n ne $want} { lappend bad "$name $p: on net $n, wants $want" }
        }
    }
    return $bad
}

#----------------------------------------------------------------------
# occam::register::named -- does the layout carry a name for this net: a
# port, or a net on two pins or more (a net on one pin only, the output
# of T in the last group or of the load stage, has no wire to label)
#----------------------------------------------------------------------
proc occam::register::named {net} {
    foreach {p d} [pins] { if {$p eq $net} { return 1 } }
    set n 0
    foreach i [instances] {
        dict for {p x} [dict get $i pins] { if {$x eq $net} { incr n } }
    }
    return [expr {$n >= 2}]
}
