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
