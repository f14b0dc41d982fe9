# gdsread.tcl -- read the shapes and texts of one structure of a GDSII file
# (tclsh; no other tool). Source it, then:
#   gds::read <file> <structure>
# returns a dict:
#   units  user units per database unit and metres per database unit
#   boxes  dict "layer/datatype" -> list of {x1 y1 x2 y2} in database units
#          (BOUNDARY and BOX records; a Manhattan polygon is cut into
#          rectangles; a non-Manhattan one is an error)
#   texts  list of {layer/texttype string x y}
# Only the named structure's own elements are read (no SREF/AREF
# flattening): the row cells are flat.
namespace eval gds {
    namespace path {::tcl::mathop ::tcl::mathfunc}
}

# gds::records -- list of {type datatype payload} from the file's bytes
proc gds::records {data} {
    set recs {}
    set n [string length $data]
    set i 0
    while {$i + 4 <= $n} {
        binary scan $data @${i}Sucucu len rtype dtype
        if {$len < 4} { error "GDS record of length $len at byte $i" }
        lappend recs [list $rtype $dtype [string range $data [+ $i 4] [+ $i $len -1]]]
        if {$rtype == 4} break      ;# ENDLIB
        incr i $len
    }
    return $recs
}

# gds::rects -- a Manhattan polygon (list of x y ..., closed) as rectangles
proc gds::rects {pts} {
    set xs {}; set ys {}
    set n [expr {[llength $pts] / 2}]
    if {[lindex $pts 0] == [lindex $pts end-1] && [lindex $pts 1] == [lindex $pts end]} {
        set pts [lrange $pts 0 end-2]; incr n -1
    }
    for {set k 0} {$k < $n} {incr k} {
        set x1 [lindex $pts [* 2 $k]]; set y1 [lindex $pts [+ [* 2 $k] 1]]
        set j [expr {($k + 1) % $n}]
        set x2 [lindex $pts [* 2 $j]]; set y2 [lindex $pts [+ [* 2 $j] 1]]
        if {$x1 != $x2 && $y1 != $y2} { error "non-Manhattan polygon edge ($x1,$y1)-($x2,$y2)" }
        lappend xs $x1; lappend ys $y1
    }
    if {$n == 4} {
        set xx [lsort -integer $xs]; set yy [lsort -integer $ys]
        return [list [list [lindex $xx 0] [lindex $yy 0] [lindex $xx end] [lindex $yy end]]]
    }
    # general Manhattan polygon: horizontal slabs, even-odd over vertical edges
    set ys [lsort -integer -unique $ys]
    set out {}
    for {set s 0} {$s < [llength $ys] - 1} {incr s} {
        set ya [lindex $ys $s]; set yb [lindex $ys $s+1]; set ym [/ [+ $ya $yb] 2.0]
        set cross {}
        for {set k 0} {$k < $n} {incr k} {
            set x1 [lindex $pts [* 2 $k]]; set y1 [lindex $pts [+ [* 2 $k] 1]]
            set j [expr {($k + 1) % $n}]
            set x2 [lindex $pts [* 2 $j]]; set y2 [lindex $pts [+ [* 2 $j] 1]]
            if {$x1 == $x2 && $ym > [min $y1 $y2] && $ym < [max $y1 $y2]} { lappend cross $x1 }
        }
        set cross [lsort -integer $cross]
        foreach {xa xb} $cross { lappend out [list $xa $ya $xb $yb] }
    }
    return $out
}

proc gds::read {file structure} {
    set f [open $file rb]; set data [::read $f]; close $f
    set boxes [dict create]; set texts {}
    set units {}
    set in 0; set el ""; set layer 0; set dt 0; set xy {}; set str ""
    foreach r [records $data] {
        lassign $r rt dty p
        switch -- $rt {
            3 {  ;# UNITS: two 8-byte reals
                set units [list [real8 [string range $p 0 7]] [real8 [string range $p 8 15]]]
            }
            6 {  ;# STRNAME
                set name [string trimright $p "\0"]
                set in [expr {$name eq $structure}]
            }
            7 { set in 0 }                                    ;# ENDSTR
            8 - 45 - 12 { set el $rt; set xy {}; set str "" } ;# BOUNDARY, BOX, TEXT
            13 { binary scan $p S layer }                     ;# LAYER
            14 - 46 - 22 { binary scan $p S dt }              ;# DATATYPE, BOXTYPE, TEXTTYPE
            16 { binary scan $p I* xy }                       ;# XY
            25 { set str [string trimright $p "\0"] }         ;# STRING
            17 {  ;# ENDEL
                if {$in && $el in {8 45}} {
                    foreach b [rects $xy] { dict lappend boxes $layer/$dt $b }
                } elseif {$in && $el == 12} {
                    lappend texts [list $layer/$dt $str [lindex $xy 0] [lindex $xy 1]]
                }
                set el ""
            }
        }
    }
    if {$units eq ""} { error "$file: no UNITS record" }
    return [dict create units $units boxes $boxes texts $texts]
}

# gds::real8 -- GDSII 8-byte excess-64 real
proc gds::real8 {b} {
    binary scan $b cu* bytes
    set e [lindex $bytes 0]
    set sign [expr {$e & 0x80 ? -1 : 1}]
    set exp [expr {($e & 0x7f) - 64}]
    set m 0.0
    foreach by [lrange $bytes 1 end] { set m [expr {$m * 256.0 + $by}] }
    return [expr {$sign * $m / pow(2, 56) * pow(16, $exp)}]
}
