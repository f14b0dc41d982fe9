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
#   - geometry of no pin goes to OBS;
#   - every mcon of the cell is added to OBS on layer mcon (Magic writes
#     no cut layer there): the router keeps its own mcons mcon.2 away from
#     them (without it a router's mcon on a pin landed within mcon.2 of
#     the cell's mcon on the next li1 shape in the row block).
# One change to Magic's text, to have the rails as in the kit: the li1 of
# the rail pins (VPWR, VGND: SHAPE ABUTMENT) moves from the PORT to OBS,
# which leaves the met1 rail as the pin (the kit's cells carry their li1
# rails and straps as obstruction; the router then never takes a cell's
# li1 for a power pin). A rail pin without met1 is an error.
# The per-cell files are joined, in CELLS order, under one header: Magic's
# own (VERSION, NOWIREEXTENSIONATPIN, DIVIDERCHAR, BUSBITCHARS) and one
# END LIBRARY. Nothing else is changed. Numbers are Magic's (3 decimals,
# microns), so the text depends only on the .mag files.
# A cell that fails is reported ("lef <cell>: FAILED ...") and no LEF is
# written (a partial library would hide it).
# rails_as_kit -- a MACRO block with the rail pins' li1 moved to OBS
proc rails_as_kit {body} {
    set out {}
    set pin ""; set abut 0; set inport 0; set layer ""
    set moved {}
    set pinlines {}
    set obs {}; set obsorder {}; set inobs 0; set sawobs 0
    foreach l [split $body \n] {
        if {$inobs} {
            if {[regexp {^\s*LAYER (\S+) ;} $l -> layer]} {
                if {$layer ni $obsorder} { lappend obsorder $layer }
                continue
            }
            if {[regexp {^\s*RECT } $l]} { dict lappend obs $layer $l; continue }
            if {[regexp {^  END$} $l]} { set inobs 0; continue }
            error "OBS line '$l' not understood"
        }
        if {[regexp {^  PIN (\S+)} $l -> pin]} { set pinlines [list $l]; set abut 0; continue }
        if {$pin ne ""} {
            if {[regexp {SHAPE ABUTMENT} $l]} { set abut 1 }
            if {[regexp {^    PORT} $l]} { set inport 1 }
            if {[regexp {^    END$} $l]} { set inport 0 }
            if {$inport && [regexp {^\s*LAYER (\S+) ;} $l -> layer]} {
                lappend pinlines $l
                continue
            }
            if {$inport && [regexp {^\s*RECT } $l] && $layer eq "li1" && $abut} {
                lappend moved $l
                continue
            }
            lappend pinlines $l
            if {[regexp "^  END $pin\$" $l]} {
                # drop a LAYER li1 line that has no RECT left under it
                set keep {}
                for {set i 0} {$i < [llength $pinlines]} {incr i} {
                    set x [lindex $pinlines $i]
                    set nx [lindex $pinlines [expr {$i + 1}]]
                    if {[regexp {^\s*LAYER } $x] && ![regexp {^\s*RECT } $nx]} continue
                    lappend keep $x
                }
                if {$abut && ![llength [lsearch -all -regexp $keep {LAYER met1}]]} {
                    error "rail pin $pin has no met1"
                }
                lappend out {*}$keep
                set pin ""
            }
            continue
        }
        if {[regexp {^  OBS$} $l]} { set inobs 1; set sawobs 1; continue }
        if {[regexp {^END } $l]} {
            if {[llength $moved]} {
                if {"li1" ni $obsorder} { set obsorder [linsert $obsorder 0 li1] }
                foreach m $moved { dict lappend obs li1 $m }
            }
            if {[llength $obsorder]} {
                lappend out "  OBS"
                foreach ly $obsorder {
                    lappend out "      LAYER $ly ;"
                    lappend out {*}[dict get $obs $ly]
                }
                lappend out "  END"
            }
        }
        lappend out $l
    }
    return [join $out \n]
}

#----------------------------------------------------------------------
# mconobs -- the MACRO text with the cell's mcons (the .mag's viali
# rectangles) added to its OBS on layer mcon
#----------------------------------------------------------------------
proc mconobs {body mag cell} {
    set fh [open $mag]; set text [read $fh]; close $fh
    # .mag coordinates: internal units (0.005 um) under magscale 1 2
    set k [expr {[regexp {\nmagscale 1 2\n} $text] ? 0.005 : 0.01}]
    set rects {}
    set in 0
    foreach l [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $l -> sec]} { set in [expr {$sec eq "viali"}] ; continue }
        if {$in && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $l -> x1 y1 x2 y2]} {
            lappend rects [format "        RECT %.3f %.3f %.3f %.3f ;" \
                [expr {$x1 * $k}] [expr {$y1 * $k}] [expr {$x2 * $k}] [expr {$y2 * $k}]]
        }
    }
    if {![llength $rects]} { return $body }
    set add "      LAYER mcon ;\n[join $rects \n]\n"
    if {[regexp {\n  OBS\n} $body]} {
        regsub {\n  OBS\n(.*?)\n  END\n} $body "\n  OBS\n\\1\n$add  END\n" body
    } else {
        regsub "\nEND $cell\$" $body "\n  OBS\n$add  END\nEND $cell" body
    }
    return $body
}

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
        lappend macros [mconobs [rails_as_kit $body] $mag $cell]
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
