# bench_compact.tcl -- the compactor's figures: every row cell compacted at
# each candidate slice pitch (whole numbers of 0.34 um tracks), timed; the
# table goes to reports/compaction.md. env: CELLS (row cells), BUILD (their
# built folders), WORK (scratch folder), REPORT (the Markdown file),
# TRACKS (candidate pitches in tracks, default "5 6 7 8").
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
occam::session
namespace path {::tcl::mathop ::tcl::mathfunc}

set cells $env(CELLS)
set tracks [expr {[info exists env(TRACKS)] ? $env(TRACKS) : "5 6 7 8"}]
set track $occam::compact::track_um
set project $occam::compact::pitch_tracks
if {$project ni $tracks} { lappend tracks $project }
set tracks [lsort -integer $tracks]
set n [* [llength $cells] [llength $tracks]]
set i 0
set t0 [exec date +%s%3N]
foreach t $tracks {
    set pitch [occam::u [* $t $track]]
    foreach cell $cells {
        incr i
        set mag [file join $env(BUILD) $cell $cell.mag]
        set slice [string map {occam_row__ occam_slice__} $cell]
        set s [exec date +%s%3N]
        if {[catch {occam::compact::run $cell $mag $slice [file join $env(WORK) $t $slice] $pitch} fig]} {
            set r($t,$cell) [list fail [lindex [split $fig :] end]]
            puts "bench $i of $n: $t tracks, $cell: cannot ([string trim [lindex [split $fig :] end]])"
        } else {
            set r($t,$cell) [list ok $fig [- [exec date +%s%3N] $s]]
            puts "bench $i of $n: $t tracks, $cell: [dict get $fig slice_w] x [dict get $fig slice_h] um, [- [exec date +%s%3N] $s] ms"
        }
    }
}
set total [- [exec date +%s%3N] $t0]
file delete -force $env(WORK)

set md "# Compaction\n\nWritten by `make bench-compact` (scripts/bench_compact.tcl). Each row cell\n"
append md "is compacted in x then y with its own tap column and re-emitted at the\n"
append md "slice pitch, [* $project $track] um ($project tracks of $track um); areas in um2.\n\n"
append md "| cell | row (um) | row area | slice (um) | slice area | cut | least height (um) | time (ms) |\n"
append md "|---|---|---|---|---|---|---|---|\n"
set rsum 0 ; set ssum 0
foreach cell $cells {
    lassign $r($project,$cell) st fig ms
    if {$st ne "ok"} {
        append md "| $cell | | | cannot: $fig | | | | |\n"
        continue
    }
    dict with fig {}
    set ra [* $row_w $row_h] ; set sa [* $slice_w $slice_h]
    set rsum [+ $rsum $ra] ; set ssum [+ $ssum $sa]
    append md [format "| %s | %.3f x %.2f | %.2f | %.3f x %.2f | %.2f | %.0f %% | %.3f | %d |\n" \
        $cell $row_w $row_h $ra $slice_w $slice_h $sa [* 100.0 [/ [- $ra $sa] $ra]] $hmin $ms]
}
if {$rsum > 0} {
    append md [format "| all | | %.2f | | %.2f | %.0f %% | | |\n" $rsum $ssum [* 100.0 [/ [- $rsum $ssum] $rsum]]]
}
append md "\n## Pitch sweep\n\nOne of each cell at each candidate pitch: the cells that fit, and their\n"
append md "total area (a cell that does not fit counts at its row area).\n\n"
# the tiled macro's cells, counted from the register's structure
source [file join $root tcl occam register.tcl]
set macro [dict create]
foreach inst [occam::register::instances] {
    dict incr macro [string map {occam_slice__ occam_row__} [dict get $inst cell]]
}
set kinds {}
dict for {mc cnt} $macro { lappend kinds "$cnt x [string map {occam_row__ {}} $mc]" }
append md "The 32-bit macro column: the cells the tiled slice macro holds\n"
append md "(tcl/occam/register.tcl, k = $occam::register::k: [join $kinds {, }]) at that\n"
append md "pitch, without wiring overhead.\n\n"
append md "| pitch (um) | tracks | cells that fit | total area (um2) | 32-bit macro cells (um2) |\n|---|---|---|---|---|\n"
foreach t $tracks {
    set fit 0 ; set area 0
    foreach cell $cells {
        lassign $r($t,$cell) st fig
        if {$st eq "ok"} {
            incr fit
            set area [+ $area [* [dict get $fig slice_w] [dict get $fig slice_h]]]
        } elseif {[info exists r($project,$cell)] && [lindex $r($project,$cell) 0] eq "ok"} {
            set f [lindex $r($project,$cell) 1]
            set area [+ $area [* [dict get $f row_w] [dict get $f row_h]]]
        }
    }
    set ma 0
    foreach {mc cnt} $macro {
        if {![info exists r($t,$mc)]} { set ma "" ; break }
        lassign $r($t,$mc) st fig
        if {$st ne "ok"} { set ma "" ; break }
        set ma [+ $ma [* $cnt [dict get $fig slice_w] [dict get $fig slice_h]]]
    }
    set ma [expr {$ma eq "" ? "does not fit" : [format %.1f $ma]}]
    append md [format "| %.2f | %d | %d of %d | %.2f | %s |\n" [* $t $track] $t $fit [llength $cells] $area $ma]
}
append md "\nWhole run: $n compactions in [format %.1f [/ $total 1000.0]] s.\n"
set f [open $env(REPORT) w]
puts -nonewline $f $md
close $f
puts "bench-compact: $n compactions in [format %.1f [/ $total 1000.0]] s; $env(REPORT)"
quit -noprompt
