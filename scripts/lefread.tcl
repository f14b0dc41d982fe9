# lefread.tcl -- read the MACROs of a LEF file (tclsh). Source it, then:
#   lef::read <file>
# returns a dict: macro name -> dict with
#   class  symmetry  site  size {w h}  origin {x y}
#   pins   ordered list of pin names, as they appear
#   pin    dict pin -> dict {direction use shape rects}, where rects is a list
#          of {layer x1 y1 x2 y2} in microns (as written)
#   obs    list of {layer x1 y1 x2 y2}
# Only the statements Magic writes are understood (RECT, no POLYGON/VIA);
# anything else inside a PORT or OBS is an error, so a LEF that this reader
# cannot judge is not passed by silence.
namespace eval lef {}

proc lef::read {file} {
    set f [open $file]; set text [::read $f]; close $f
    # statements end with ';' or are END/PORT/OBS/PIN/MACRO lines
    set macros [dict create]
    set lines [split $text \n]
    set n [llength $lines]
    set ctx {}        ;# stack: macro pin port obs
    set m ""; set p ""; set layer ""
    set ln 0
    foreach raw $lines {
        incr ln
        set line [string trim [regsub {#.*$} $raw ""]]
        if {$line eq ""} continue
        set w [regexp -all -inline {[^\s;]+} $line]
        set k [lindex $w 0]
        set top [lindex $ctx end]
        if {$k eq "MACRO"} {
            set m [lindex $w 1]
            dict set macros $m [dict create class "" symmetry "" site "" size {} origin {0 0} \
                pins {} pin {} obs {}]
            lappend ctx macro
            continue
        }
        if {$top eq ""} continue
        switch -- $top {
            macro {
                switch -- $k {
                    CLASS    { dict set macros $m class [lrange $w 1 end] }
                    SYMMETRY { dict set macros $m symmetry [lrange $w 1 end] }
                    SITE     { dict set macros $m site [lindex $w 1] }
                    SIZE     { dict set macros $m size [list [lindex $w 1] [lindex $w 3]] }
                    ORIGIN   { dict set macros $m origin [lrange $w 1 2] }
                    FOREIGN  {}
                    PIN {
                        set p [lindex $w 1]
                        dict with macros $m { lappend pins $p }
                        dict set macros $m pin $p [dict create direction "" use "" shape "" rects {}]
                        lappend ctx pin
                    }
                    OBS { set layer ""; lappend ctx obs }
                    END {
                        if {[lindex $w 1] ne $m} { error "$file:$ln: END [lindex $w 1] inside MACRO $m" }
                        set ctx [lrange $ctx 0 end-1]
                    }
                    default {}
                }
            }
            pin {
                switch -- $k {
                    DIRECTION { dict set macros $m pin $p direction [lindex $w 1] }
                    USE       { dict set macros $m pin $p use [lindex $w 1] }
                    SHAPE     { dict set macros $m pin $p shape [lindex $w 1] }
                    PORT      { set layer ""; lappend ctx port }
                    END {
                        if {[lindex $w 1] ne $p} { error "$file:$ln: END [lindex $w 1] inside PIN $p" }
                        set ctx [lrange $ctx 0 end-1]
                    }
                    default {}
                }
            }
            port - obs {
                switch -- $k {
                    LAYER { set layer [lindex $w 1] }
                    RECT {
                        if {$layer eq ""} { error "$file:$ln: RECT before LAYER" }
                        set r [lrange $w 1 4]
                        if {[llength $r] != 4} { error "$file:$ln: RECT needs four numbers" }
                        foreach v $r {
                            if {![string is double -strict $v]} { error "$file:$ln: bad number '$v'" }
                        }
                        if {$top eq "port"} {
                            set rs [dict get $macros $m pin $p rects]
                            lappend rs [list $layer {*}$r]
                            dict set macros $m pin $p rects $rs
                        } else {
                            set os [dict get $macros $m obs]
                            lappend os [list $layer {*}$r]
                            dict set macros $m obs $os
                        }
                    }
                    END { set ctx [lrange $ctx 0 end-1] }
                    default { error "$file:$ln: '$k' inside [string toupper $top] is not understood" }
                }
            }
        }
    }
    if {[llength $ctx]} { error "$file: unterminated [lindex $ctx end]" }
    return $macros
}
