# check.tcl -- occam's checks inside Magic: wrappers (cell between kit taps,
# abutment arrays), DRC counts, extraction for LVS and for simulation.

namespace eval occam {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    variable tap sky130_fd_sc_hd__tapvpwrvgnd_1
}

#----------------------------------------------------------------------
# occam::place -- place an instance of cell with its lower-left corner of
# the abutment box at (x, y); orient is a Magic orientation (N, MX, ...)
#----------------------------------------------------------------------
proc occam::place {cell x y {orient N}} {
    box values $x $y $x $y
    set orientarg [dict get {N {} FN h S 180 FS v} $orient]
    # (Magic places the abutment box's lower-left corner at the box for
    # every orientation)
    # getcell puts the corner of the abutment box (FIXED_BBOX) at the box
    return [getcell $cell {*}$orientarg]
}

#----------------------------------------------------------------------
# occam::tapped -- a new cell <cell>__tap: the cell between two kit taps
#----------------------------------------------------------------------
proc occam::tapped {cell} {
    variable tap
    lassign [abutbox $tap] - - tw -
    lassign [abutbox $cell] - - cw ch
    set top ${cell}__tap
    load $top -silent
    place $tap 0 0
    place $cell $tw 0
    place $tap [+ $tw $cw] 0
    property FIXED_BBOX [list 0 0 [+ $tw $cw $tw] $ch]
    return $top
}

#----------------------------------------------------------------------
# occam::abutbox -- the abutment box (FIXED_BBOX) of a cell, in units
#----------------------------------------------------------------------
proc occam::abutbox {cell} {
    set prev [cellname list window]
    load $cell -silent
    set bb [property FIXED_BBOX]
    if {$prev ne ""} { load $prev -silent }
    if {$bb eq ""} { error "occam: cell $cell has no FIXED_BBOX" }
    return $bb
}

#----------------------------------------------------------------------
# occam::drccount -- flatten the edit cell into a scratch copy, run full
# DRC on it and return {count why-list}
#----------------------------------------------------------------------
proc occam::drccount {} {
    set top [cellname list window]
    select top cell
    expand
    flatten ${top}__flat
    load ${top}__flat -silent
    select top cell
    drc check
    drc catchup
    set n [drc list count total]
    if {$n eq ""} { set n 0 }
    set why [drc listall why]
    load $top -silent
    return [list $n $why]
}

#----------------------------------------------------------------------
# occam::extract_lvs -- <cell>.spice in the current folder, for netgen
#----------------------------------------------------------------------
proc occam::extract_lvs {cell} {
    load $cell -silent
    select top cell
    extract no all
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o $cell.spice
}

#----------------------------------------------------------------------
# occam::extract_rc -- <cell>_rc.spice in the current folder: devices with
# parasitic resistance and capacitance (run from the output folder: with
# `extract path` extresist fails)
#----------------------------------------------------------------------
proc occam::extract_rc {cell} {
    load $cell -silent
    select top cell
    extract do all
    extract do resistance
    extract all
    ext2sim labels on
    ext2sim
    extresist tolerance 10
    extresist all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist on
    ext2spice -o ${cell}_rc.spice
    ext2spice extresist off
}

#----------------------------------------------------------------------
# occam::abutseq -- a sequence of the cells in which every ordered pair
# (including a cell with itself) stands side by side once: an Euler
# circuit of the complete directed graph with loops (Hierholzer)
#----------------------------------------------------------------------
proc occam::abutseq {cells} {
    set n [llength $cells]
    for {set v 0} {$v < $n} {incr v} { set next($v) 0 }
    set stack {0}
    set circuit {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {$next($v) < $n} {
            lappend stack $next($v)
            incr next($v)
        } else {
            lappend circuit $v
            set stack [lrange $stack 0 end-1]
        }
    }
    set seq {}
    foreach v [lreverse $circuit] { lappend seq [lindex $cells $v] }
    return $seq
}

#----------------------------------------------------------------------
# occam::abutarray -- the abutment array <top>: the sequence cut into rows of
# at most `maxw` units between two kit taps (consecutive rows share their
# boundary cell, so every pair abuts somewhere), rows alternately mirrored
# in y so that they share rails; the whole set twice, the second time with
# every cell mirrored in x. taps 0: no kit taps (slices carry their own;
# the row height is then the cells' own), each row beside its mirror image. Returns the top cell's name.
#----------------------------------------------------------------------
proc occam::abutarray {top cells maxw {taps 1}} {
    variable tap
    if {$taps} {
        lassign [abutbox $tap] - - tw th
        set ends [list $tap]
    } else {
        set th [lindex [abutbox [lindex $cells 0]] 3]
        set ends {}
    }
    foreach c $cells { set cw($c) [lindex [abutbox $c] 2] }
    set seq [abutseq $cells]
    # rows
    set rows {}
    set row [list [lindex $seq 0]]
    set w $cw([lindex $seq 0])
    foreach c [lrange $seq 1 end] {
        if {$w + $cw($c) > $maxw && [llength $row] > 1} {
            lappend rows $row
            set row [list [lindex $row end]]
            set w $cw([lindex $row 0])
        }
        lappend row $c
        incr w $cw($c)
    }
    lappend rows $row
    load $top -silent
    box values -100000 -100000 100000 100000
    erase *
    set r 0
    set xmax 0
    foreach xflip {0 1} {
        foreach row $rows {
            # rows: alternately mirrored (taps), or each slice row beside
            # its own mirror image and then a free row (slices stack in y
            # only in bit-slice columns, every row the same sequence)
            foreach yflip [expr {$taps ? [list [expr {$r % 2}]] : {0 1 -}}] {
                if {$yflip eq "-"} { incr r ; continue }
                set o [dict get {00 N 01 FS 10 FN 11 S} $xflip$yflip]
                set x 0
                foreach c [concat $ends $row $ends] {
                    set wc [expr {$c eq $tap ? $tw : $cw($c)}]
                    place $c $x [* $r $th] $o
                    incr x $wc
                }
                set xmax [max $xmax $x]
                incr r
            }
        }
    }
    property FIXED_BBOX [list 0 0 $xmax [* $r $th]]
    return [list $top [llength $rows] $r]
}
