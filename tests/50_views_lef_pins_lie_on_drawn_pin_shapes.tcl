# 50_views_lef_pins_lie_on_drawn_pin_shapes.tcl -- the row library's LEF
# against the built cells' GDS (tclsh; reads no Magic database).
#
#   tclsh tests/50_views_lef_pins_lie_on_drawn_pin_shapes.tcl -lef <lef>
#         -build build/cells -cells "c1 c2 ..." -out <result.test>
#
# What it proves, per cell (a cell missing from the LEF fails):
#   1. the MACRO is CLASS CORE, SITE unithd, SYMMETRY X Y, ORIGIN 0 0, and
#      its SIZE is the cell's boundary in the GDS (235/4);
#   2. its PINs are the CDL's .subckt pins, in the CDL's order, with the
#      CDL's directions (I input, O output; power pins INOUT) and uses
#      (VPWR/VPB power, VGND/VNB ground, others signal);
#   3. every PIN rectangle lies on the cell's own geometry of that pin's
#      net on the rectangle's layer: li1 (67/20) and met1 (68/20) joined
#      through mcon (67/44) into nets, each net named by the pin texts on
#      it (67/5, 68/5); nwell (64/20) named by 64/5; the pwell pin must lie
#      on the VNB label box (122/16 with its 64/59 text). Lying on the
#      geometry means: covered by the union of that net's shapes on the
#      layer. A rectangle moved off its shape, or onto another net, fails;
#   4. each signal pin's drawn shape -- the li1 shape that carries its pin
#      text, which the router reaches -- is covered by the PIN's li1
#      rectangles (a pin cut down to a shrunk label fails);
#   5. every signal and power pin has at least one rectangle on li1 or met1;
#   6. the rails as in the kit: VGND and VPWR are SHAPE ABUTMENT pins of met1
#      only, holding the full-width 0.48 um rail centred on y = 0 (VGND) and
#      on the cell's height (VPWR).
# Result file: first line PASS/FAIL/ERROR with a summary, then one line per
# fault. ERROR: the LEF or a GDS could not be read.
namespace path {::tcl::mathop ::tcl::mathfunc}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts gdsread.tcl]
source [file join $root scripts lefread.tcl]
source [file join $root scripts lib spice.tcl]
source [file join $root tests lib check.tcl]

set opt [check_begin "lef pins" [dict create -lef "" -build "" -cells "" -out "" -cdl-root [file join $root cells]] 20]

# ---- geometry helpers (integer nm) -------------------------------------
proc overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}
}
# touch: overlap, or share an edge of positive length
proc touch {a b} {
    lassign $a ax1 ay1 ax2 ay2; lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2,$bx2) - max($ax1,$bx1)}]
    set oy [expr {min($ay2,$by2) - max($ay1,$by1)}]
    expr {($ox > 0 && $oy >= 0) || ($ox >= 0 && $oy > 0)}
}
proc inside {x y r} {
    lassign $r x1 y1 x2 y2
    expr {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2}
}
# covered -- is rectangle r covered by the union of rects?
proc covered {r rects} {
    lassign $r x1 y1 x2 y2
    if {$x1 >= $x2 || $y1 >= $y2} { return 0 }
    set xs [list $x1 $x2]; set ys [list $y1 $y2]
    set near {}
    foreach b $rects {
        if {![overlap $r $b]} continue
        lappend near $b
        lassign $b bx1 by1 bx2 by2
        foreach x [list $bx1 $bx2] { if {$x > $x1 && $x < $x2} { lappend xs $x } }
        foreach y [list $by1 $by2] { if {$y > $y1 && $y < $y2} { lappend ys $y } }
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    for {set i 0} {$i < [llength $xs] - 1} {incr i} {
        set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        for {set j 0} {$j < [llength $ys] - 1} {incr j} {
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set hit 0
            foreach b $near { if {[inside $cx $cy $b]} { set hit 1; break } }
            if {!$hit} { return 0 }
        }
    }
    return 1
}
# union-find over indices
proc uf_find {var i} {
    upvar $var p
    while {[lindex $p $i] != $i} { set i [lindex $p $i] }
    return $i
}
proc uf_join {var a b} {
    upvar $var p
    set ra [uf_find p $a]; set rb [uf_find p $b]
    if {$ra != $rb} { lset p $ra $rb }
}

# nets -- {shapes names}: shapes = list of {layer rect net}, names: net -> list of pin texts
proc nets {g} {
    set boxes [dict get $g boxes]
    set shapes {}
    foreach {key layer} {67/20 li1 68/20 met1 64/20 nwell} {
        if {[dict exists $boxes $key]} {
            foreach b [dict get $boxes $key] { lappend shapes [list $layer $b] }
        }
    }
    set n [llength $shapes]
    set p {}
    for {set i 0} {$i < $n} {incr i} { lappend p $i }
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $shapes $i] li bi
        for {set j [+ $i 1]} {$j < $n} {incr j} {
            lassign [lindex $shapes $j] lj bj
            if {$li eq $lj && [touch $bi $bj]} { uf_join p $i $j }
        }
    }
    set cuts {}
    if {[dict exists $boxes 67/44]} { set cuts [dict get $boxes 67/44] }
    foreach c $cuts {
        set hit {}
        for {set i 0} {$i < $n} {incr i} {
            lassign [lindex $shapes $i] l b
            if {$l in {li1 met1} && [overlap $c $b]} { lappend hit $i }
        }
        foreach i [lrange $hit 1 end] { uf_join p [lindex $hit 0] $i }
    }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        lappend out [list {*}[lindex $shapes $i] [uf_find p $i]]
    }
    # names from pin texts
    set names [dict create]
    foreach t [dict get $g texts] {
        lassign $t key s x y
        set map {67/5 li1 68/5 met1 64/5 nwell}
        if {![dict exists $map $key]} continue
        set layer [dict get $map $key]
        foreach sh $out {
            lassign $sh l b net
            if {$l eq $layer && [inside $x $y $b]} { dict lappend names $s $net; break }
        }
    }
    return [list $out $names]
}

proc read_cdl_pins {file cell} {
    return [read_cdl $file $cell -missing "" -none {no .subckt %2$s in %1$s}]
}

# ---- main ----------------------------------------------------------------
if {[catch {lef::read [dict get $opt -lef]} lef]} { result ERROR "cannot read LEF: $lef" }
set faults {}
set nrect 0; set ncell 0
foreach cell [dict get $opt -cells] {
    set gfile [file join [dict get $opt -build] $cell $cell.gds]
    if {[catch {gds::read $gfile $cell} g]} { result ERROR "cannot read $gfile: $g" }
    if {[catch {read_cdl_pins [file join [dict get $opt -cdl-root] $cell $cell.cdl] $cell} cdl]} {
        result ERROR "cannot read the CDL of $cell: $cdl"
    }
    lassign $cdl cpins cdir
    if {![dict exists $lef $cell]} { lappend faults "$cell: no MACRO in the LEF"; continue }
    incr ncell
    set m [dict get $lef $cell]
    if {[dict get $m class] ne "CORE"} { lappend faults "$cell: CLASS [dict get $m class], not CORE" }
    if {[dict get $m site] ne "unithd"} { lappend faults "$cell: SITE [dict get $m site], not unithd" }
    if {[dict get $m symmetry] ne {X Y}} { lappend faults "$cell: SYMMETRY [dict get $m symmetry], not X Y" }
    if {[dict get $m origin] != {0 0} && [dict get $m origin] ne {0.000 0.000}} { lappend faults "$cell: ORIGIN [dict get $m origin]" }
    set bnd [dict get [dict get $g boxes] 235/4]
    if {[llength $bnd] != 1} { lappend faults "$cell: GDS has [llength $bnd] boundary boxes (235/4)" } else {
        lassign [lindex $bnd 0] bx1 by1 bx2 by2
        lassign [dict get $m size] w h
        if {$bx1 != 0 || $by1 != 0 || round($w * 1000) != $bx2 || round($h * 1000) != $by2} {
            lappend faults "$cell: SIZE $w BY $h, GDS boundary $bx1 $by1 $bx2 $by2 nm"
        }
    }
    if {[dict get $m pins] ne $cpins} {
        lappend faults "$cell: PIN order '[dict get $m pins]', CDL order '$cpins'"
    }
    lassign [nets $g] shapes names
    # pwell label box(es) named VNB
    set vnb {}
    if {[dict exists [dict get $g boxes] 122/16]} {
        foreach b [dict get [dict get $g boxes] 122/16] {
            foreach t [dict get $g texts] {
                lassign $t key s x y
                if {$key eq "64/59" && $s eq "VNB" && [inside $x $y $b]} { lappend vnb $b }
            }
        }
    }
    foreach pin [dict get $m pins] {
        set pd [dict get $m pin $pin]
        # direction and use
        set d [expr {[dict exists $cdir $pin] ? [dict get $cdir $pin] : "?"}]
        switch -- $pin {
            VPWR - VPB { set wantuse POWER; set wantdir INOUT }
            VGND - VNB { set wantuse GROUND; set wantdir INOUT }
            default {
                set wantuse SIGNAL
                set wantdir [expr {$d eq "O" ? "OUTPUT" : $d eq "I" ? "INPUT" : "INOUT"}]
            }
        }
        if {[dict get $pd use] ne $wantuse} { lappend faults "$cell $pin: USE [dict get $pd use], want $wantuse" }
        if {[dict get $pd direction] ne $wantdir} { lappend faults "$cell $pin: DIRECTION [dict get $pd direction], want $wantdir" }
        set routable 0
        set pinli {}
        foreach r [dict get $pd rects] {
            incr nrect
            lassign $r layer x1 y1 x2 y2
            set nm [list [expr {round($x1 * 1000)}] [expr {round($y1 * 1000)}] \
                         [expr {round($x2 * 1000)}] [expr {round($y2 * 1000)}]]
            set where "$cell $pin: RECT $layer $x1 $y1 $x2 $y2"
            if {$layer eq "pwell"} {
                if {$pin ne "VNB" || ![covered $nm $vnb]} { lappend faults "$where does not lie on the VNB label box" }
                continue
            }
            if {$layer ni {li1 met1 nwell}} { lappend faults "$where: layer not checked"; continue }
            if {$layer in {li1 met1}} { set routable 1 }
            if {$layer eq "li1"} { lappend pinli $nm }
            set nets {}
            if {[dict exists $names $pin]} { set nets [dict get $names $pin] }
            if {![llength $nets]} { lappend faults "$where: the GDS has no $pin text on a shape"; continue }
            set own {}
            foreach sh $shapes {
                lassign $sh l b net
                if {$l eq $layer && $net in $nets} { lappend own $b }
            }
            if {![covered $nm $own]} { lappend faults "$where does not lie on the drawn $layer of $pin" }
        }
        if {$pin ni {VPB VNB} && !$routable} { lappend faults "$cell $pin: no li1 or met1 rectangle" }
        if {$pin in {VPWR VGND}} {
            lassign [dict get $m size] w h
            set yc [expr {$pin eq "VGND" ? 0.0 : $h}]
            set rail [list [expr {0}] [expr {round(($yc - 0.24) * 1000)}] [expr {round($w * 1000)}] [expr {round(($yc + 0.24) * 1000)}]]
            set met1 {}
            foreach r [dict get $pd rects] {
                lassign $r layer x1 y1 x2 y2
                if {$layer ne "met1"} { lappend faults "$cell $pin: a rail pin with $layer (the kit's rails are met1 only)"; continue }
                lappend met1 [list [expr {round($x1 * 1000)}] [expr {round($y1 * 1000)}] [expr {round($x2 * 1000)}] [expr {round($y2 * 1000)}]]
            }
            if {![covered $rail $met1]} { lappend faults "$cell $pin: the met1 rail [join $rail { }] nm is not all in the pin" }
            if {[dict get $pd shape] ne "ABUTMENT"} { lappend faults "$cell $pin: SHAPE [dict get $pd shape], not ABUTMENT" }
        }
        # the drawn pin shape (li1 shapes carrying the pin text) must be in the PIN
        if {$pin ni {VPWR VGND VPB VNB}} {
            foreach t [dict get $g texts] {
                lassign $t key s x y
                if {$s ne $pin || $key ne "67/5"} continue
                foreach sh $shapes {
                    lassign $sh l b net
                    if {$l eq "li1" && [inside $x $y $b]} {
                        # the whole li1 piece (touching li1 shapes) around the text
                        set piece [list $b]; set grow 1
                        while {$grow} {
                            set grow 0
                            foreach sh2 $shapes {
                                lassign $sh2 l2 b2
                                if {$l2 ne "li1" || $b2 in $piece} continue
                                foreach q $piece { if {[touch $q $b2]} { lappend piece $b2; set grow 1; break } }
                            }
                        }
                        foreach q $piece {
                            if {![covered $q $pinli]} {
                                lappend faults "$cell $pin: drawn li1 shape [join $q { }] nm is not covered by the PIN"
                            }
                        }
                        break
                    }
                }
            }
        }
    }
}
foreach c [dict keys $lef] {
    if {$c ni [dict get $opt -cells]} { lappend faults "$c: MACRO in the LEF but not a row cell" }
}
if {[llength $faults]} {
    result FAIL "[llength $faults] faults in $ncell cells ($nrect pin rectangles)" $faults
}
result PASS "$ncell cells, $nrect pin rectangles on their drawn shapes, pins in CDL order"
