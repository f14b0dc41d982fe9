# occam.tcl -- core of the occam package: units, errors, set-up of a Magic session.
#
# The occam package draws occam-pack's cells inside Magic 8.3 with the sky130A
# technology. Geometry is integer Magic internal units throughout (one unit is
# [cif scale out] microns, 0.005 um with sky130A's magicrc); microns appear only
# where a value is read in or written out (occam::u and occam::um).

namespace eval occam {
    variable version 0.1
    # Repository root: tcl/occam/occam.tcl -> ../..
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable dbu ""
    # Project-wide constants that are choices, not DRC rules.
    # Layers the project states for the slice form are in docs/slice.md.
    namespace export *
}

#----------------------------------------------------------------------
# occam::fail -- stop with an error naming the cell and the rule
#----------------------------------------------------------------------
proc occam::fail {cell rule msg} {
    return -code error -errorcode [list OCCAM $cell $rule] "occam: cell $cell: $rule: $msg"
}

#----------------------------------------------------------------------
# occam::dbu -- microns per Magic internal unit, asked of Magic once
#----------------------------------------------------------------------
proc occam::dbu {} {
    variable dbu
    if {$dbu eq ""} {
        set dbu [expr {double([format %.6g [cif scale out]])}]
    }
    return $dbu
}

#----------------------------------------------------------------------
# occam::u -- microns to internal units (must lie on the grid)
#----------------------------------------------------------------------
proc occam::u {um} {
    set v [expr {$um / [dbu]}]
    set r [expr {round($v)}]
    if {abs($v - $r) > 1e-6} {
        error "occam: $um um is off the [dbu] um grid"
    }
    return $r
}

#----------------------------------------------------------------------
# occam::um -- internal units to microns, as a short decimal string
#----------------------------------------------------------------------
proc occam::um {n} {
    return [format %.3f [expr {$n * [dbu]}]]
}

#----------------------------------------------------------------------
# occam::session -- put a Magic session in the state every occam script
# expects: internal units, DRC style drc(full) (Manhattan distance, the stricter measure), the standard-cell device
# types unlocked for painting, no crash backups.
#----------------------------------------------------------------------
proc occam::session {} {
    crashbackups stop
    units internal
    snap internal
    drc style drc(full)
    foreach t {scnfet scpfethvt} {
        tech unlock $t
    }
    # Cell scripts reach occam's helpers through `namespace path`, which a
    # global command of the same name would shadow (Magic has `wire`).
    foreach ns {::occam ::occam::row} {
        foreach cmd [info commands ${ns}::*] {
            set name [namespace tail $cmd]
            if {[llength [info commands ::$name]]} {
                error "occam: helper ${ns}::$name is shadowed by Magic's global command $name"
            }
        }
    }
}
