# lef.tcl -- Magic batch script: one LEF for the row library, written by
# Magic's `lef write` from the built cells.
#
#   CELLS="c1 c2 ..." BUILD=build/cells OUT=build/views/lef/occam_row.lef \
#     magic -dnull -noconsole -rcfile <kit magicrc> scripts/lef.tcl
#
# Per cell, build/cells/<cell>/<cell>.mag is loaded and written by
# `lef write` with Magic's defaults (no -hide, -pinonly or -toplayer):
#   - CLASS, SITE and SYMMETRY come from the cell properties that the row
#     frame sets (LEFclass CORE, LEFsite unithd, LEFsymmetry "X Y"); SIZE
#     from FIXED_BBOX;
#   - every port becomes a PIN, in port order, which occam::build makes the
#     CDL's order; USE and DIRECTION from the port's use and class;
#   - a PIN's PORT holds all the geometry of the pin's net on each routing
#     layer (the whole drawn li1 shape, contacts included, and the met1 that
#     the cell's own wiring adds to that net); it is not cut down to the
#     label's rectangle, so the mcon that shrinks a label in the .mag does
#     not shrink the pin;
#   - geometry of no pin goes to OBS.
# The per-cell files are joined, in CELLS order, under one header: Magic's
# own (VERSION, NOWIREEXTENSIONATPIN, DIVIDERCHAR, BUSBITCHARS) and one
# END LIBRARY. Nothing else is changed. Numbers are Magic's (3 decimals,
# microns), so the text depends only on the .mag files.
# A cell that fails is reported ("lef <cell>: FAILED ...") and no LEF is
# written (a partial library would hide it).
set cells $env(CELLS)
set build [file normalize $env(BUILD)]
set out [file normalize $env(OUT)]
crashbackups stop
set tmp [file join [file dirname $out] .lef.[pid]]
file mkdir $tmp
set header {}
set macros {}
set failed 0
foreach cell $cells {
    if {[catch {
        set mag [file join $build $cell $cell.mag]
        if {![file readable $mag]} { error "no built cell $mag" }
        load $mag -silent
        select top cell
        set f [file join $tmp $cell.lef]
        lef write $f
        set fh [open $f]; set text [read $fh]; close $fh
        if {![regexp {^(.*?)\n(MACRO [^\n]*\n.*?\nEND [^\n]*)\n} $text -> head body]} {
            error "Magic's LEF for $cell has no MACRO block"
        }
        if {$header eq ""} { set header $head }
        lappend macros $body
    } msg]} {
        puts "lef $cell: FAILED: $msg"
        set failed 1
    } else {
        puts "lef $cell: ok"
    }
}
file delete -force $tmp
if {!$failed} {
    file mkdir [file dirname $out]
    set fh [open $out.tmp w]
    fconfigure $fh -translation lf
    puts $fh $header
    foreach m $macros { puts $fh $m; puts $fh "" }
    puts $fh "END LIBRARY"
    close $fh
    file rename -force $out.tmp $out
    puts "lef: wrote $out ([llength $macros] cells)"
}
quit -noprompt
