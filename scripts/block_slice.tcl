# block_slice.tcl -- the tiled slice macro: a 32-bit shift register of
# pulsed latches assembled inside Magic from slice cells, placed and routed
# by occam's own Tcl (tcl/occam/route.tcl), from the register's structure
# (tcl/occam/register.tcl).
#
# env: SLICES  folder of the slice cells (<slice>/<slice>.mag), default
#              build/slice
#      OUT     output folder (default build/block_slice): writes
#              OUT/<top>/<top>.mag, .gds, access.txt (every pin's access
#              point, or why there is none)
#      FLAT    folder of the flattened macro for extraction (default
#              OUT/flat): FLAT/<top>/<top>.mag, with the macro's labels only
#      RESULTS result folder (default build/results): <top>.drc_magic and
#              <top>.build (first line PASS/FAIL/ERROR)
#      TOP, LATCH, PGEN, DLY  optional cell names (defaults in register.tcl)
#
# Floorplan (units: Magic internal, 0.005 um; H = the slice pitch):
#   k+1 rows of height H, row r at y = r*H, odd rows mirrored in y (rails
#   shared with the neighbours: VGND at even multiples of H, VPWR at odd).
#   Columns, left to right: the chain's last stage and its load stage
#   (rows 0 and 2; the other rows are free: the power straps' vias stand
#   off the rails into them),
#   the pulse generators (one per row), the delay stages (one per row),
#   then one column of latches per group (row r = the latch clocked by
#   pulse k-r: L1 .. Lk, T at the top). Every column holds one cell at one
#   x: slices stack in y only as bit-slice columns.
# Wiring (layers above met1 are free over every slice, docs/slice.md):
#   met4  one horizontal pulse line per row, from its pgen's X over every
#         CKP of the row (a via stack li1-met4 on each CKP); the power
#         straps;
#   met2  Q -> D of the next latch up the column (Q_N -> D_N on met3): a
#         riser from the Q stack to the rail the two rows share, a jog along
#         it to D's x, a riser to the D stack. From an odd (mirrored) row
#         the Q riser steps right first (going down past D_N's stack at
#         Q's x would touch it); from an even row the met3 jog runs above
#         the row's D_N stack (on the rail it would pass under the next
#         row's Q_N stack). T of a group feeds L1 of the next: up to a free
#         track above T, right to a track at the column boundary, down to
#         row 0, along a track under the row's CKP stacks to D (met2) /
#         D_N (met3);
#   chain tap s (stage s's X, pgen s's A, stage s+1's A, pgen s-1's B;
#         stage X's stack ends on met2, its via2 steps left of the first
#         latch column's CKP stack where it would come too close):
#         met2 from stage s (row r) down to the rail shared with row r-1
#         and along it to stage s+1's A; met2 from pgen s's A up to the
#         rail shared with row r+1 and along it to pgen s-1's B; met3 in
#         row r from stage s's X to pgen s's A (the pgens' X stacks stand
#         left of it). Row 0's stage feeds the last stage along a track at
#         the bottom; the last stage's X reaches pgen k's B on met2 and the
#         load stage's A on met3. CLK enters stage 0's A from the top edge;
#   power: the slices' met1 rails (abutment), extended over the free
#         rows of the first column, tied by two vertical met4 straps
#         (VGND, VPWR) at the macro's left end, which carry the pins VGND
#         and VPWR (their vias stand off the rails towards the free rows).
# Pins: CLK (met2, top edge), SI / SI_N (met2 / met3, bottom edge), SO /
# SO_N (met2 / met3, right edge), VPWR / VGND (met4 straps); internal nets
# carry their register names as labels (B<n>, T<g>, P<p>, TAP<t>).
#
# Pin access: each pin's access point is found by occam::route::access (a
# via stack tried at points of the pin's li1 until Magic's DRC of the cell
# accepts it without touching another net). A pin without one stops the
# build: the reason per pin goes to access.txt and <top>.build is ERROR.
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require occam
occam::session
namespace path {::tcl::mathop ::tcl::mathfunc}

proc envor {k d} { return [expr {[info exists ::env($k)] && $::env($k) ne "" ? $::env($k) : $d}] }
set slices [file normalize [envor SLICES [file join $root build slice]]]
set outroot [file normalize [envor OUT [file join $root build block_slice]]]
set results [file normalize [envor RESULTS [file join $root build results]]]
set flat [file normalize [envor FLAT [file join $outroot flat]]]
set opts {}
foreach {e o} {TOP -top LATCH -latch PGEN -pgen DLY -dly} {
    if {[envor $e ""] ne ""} { lappend opts $o $::env($e) }
}
occam::register::configure {*}$opts
set TOP $occam::register::top
set LATCH $occam::register::latch
set PGEN $occam::register::pgen
set DLY $occam::register::dly
set K $occam::register::k
set out [file join $outroot $TOP]
file mkdir $out $results
set buildres [file join $results $TOP.build]
set drcres [file join $results $TOP.drc_magic]
# nothing of an earlier run may stand for this one (a script error leaves
# no result: the Makefile then writes ERROR)
file delete -force $buildres $drcres [file join $out $TOP.gds] [file join $flat $TOP $TOP.mag]
set t0 [exec date +%s%3N]

proc result {file status msg {lines {}}} {
    set f [open $file w]
    puts $f "$status $msg"
    foreach l $lines { puts $f "  $l" }
    close $f
}
proc stop {msg {lines {}}} {
    global buildres drcres XW YH
    # the floorplan's size, when it is known, for the report
    if {[info exists XW] && [info exists YH]} {
        lappend lines "planned_width_um [occam::um $XW]" "planned_height_um [occam::um $YH]" \
            "planned_area_um2 [format %.2f [expr {[occam::um $XW] * [occam::um $YH]}]]"
    }
    result $buildres ERROR $msg $lines
    result $drcres ERROR "the macro was not built: $msg"
    puts "block_slice: ERROR $msg"
    foreach l $lines { puts "  $l" }
    quit -noprompt
}
proc R {k} { return [occam::R $k] }

#----------------------------------------------------------------------
# the cells and their sizes
#----------------------------------------------------------------------
foreach c [list $LATCH $PGEN $DLY] {
    set mag [file join $slices $c $c.mag]
    if {![file readable $mag]} { stop "no slice cell $mag (make slice)" }
    addpath [file join $slices $c]
    set MAG($c) $mag
    lassign [occam::abutbox $c] - - CW($c) CH($c)
}
set H $CH($LATCH)
foreach c [list $PGEN $DLY] {
    if {$CH($c) != $H} { stop "$c is [occam::um $CH($c)] um high, $LATCH [occam::um $H] um" }
}
set WL $CW($LATCH) ; set WP $CW($PGEN) ; set WD $CW($DLY)
set G [occam::register::groups]
set NR [occam::register::rows]
# the met1 rails' half width, read off the latch: how far its met1 reaches
# below its bottom side (the rail is centred on the side)
set hr 0
foreach r [dict get [occam::compact::readmag $MAG($LATCH)] rects] {
    lassign $r t x1 y1 x2 y2
    if {$t eq "metal1" && $y1 < 0} { set hr [max $hr [- $y1]] }
}
if {$hr <= 0} { stop "no met1 rail through y = 0 across $LATCH" }

# column x: -2 the extra stages, -1 pulse generators, 0 delay stages,
# g = 1..G latches
proc colx {col} {
    global WD WP WL
    if {$col == -2} { return 0 }
    if {$col == -1} { return $WD }
    if {$col == 0} { return [+ $WD $WP] }
    return [+ $WD $WP $WD [* [- $col 1] $WL]]
}
set XW [+ [colx $G] $WL]
set YH [* $NR $H]
# global y of a cell-local y in row r (odd rows mirrored)
proc gy {r ly} {
    global H
    return [expr {$r % 2 ? ($r + 1) * $H - $ly : $r * $H + $ly}]
}

#----------------------------------------------------------------------
# pin access: one search per cell and pin, in the cell's own frame
#----------------------------------------------------------------------
# the top layer each pin is brought to
set TOPL [dict create \
    $LATCH {D m2 D_N m2 Q m2 Q_N m3 CKP m4} \
    $PGEN  {A m3 B m2 X m4} \
    $DLY   {A m2 X m2}]
set accfile [file join $out access.txt]
set af [open $accfile w]
set blocked {}
dict for {c pins} $TOPL {
    # one pin after another, each clear of the stacks chosen before it
    set others {}
    dict for {p top} $pins {
        if {[catch {occam::route::access $c $p $top {} {} $MAG($c) $others} a]} {
            set why {}
            foreach e $occam::route::log { dict incr why [lindex $e 3] }
            set ws {}
            dict for {w n} $why { lappend ws "$n x $w" }
            set shape [occam::route::pinshape $MAG($c) $p]
            set bl {}
            foreach b [occam::route::blockers $c $p $MAG($c)] {
                lassign $b net box
                lappend bl "[expr {$net eq "internal" ? "an unlabelled internal net" : "net $net"}]\
                    ([join [lmap v $box {occam::um $v}] { }] um)"
            }
            lappend blocked "$c $p (to $top): li1 [join [lmap v [occam::route::bbox $shape] {occam::um $v}] { }] um;\
                every trial failed ([join $ws {; }]); met1 over or within met1.2 of it: [join $bl {, }]"
            puts $af "$c $p $top BLOCKED [join $ws {; }] li1 $shape"
            puts $af "    met1 of other nets: [join $bl {, }]"
        } else {
            set ACC($c,$p) $a
            lappend others [list [dict get $a x] [dict get $a y] $top [dict get $a dirs]]
            puts $af "$c $p $top [dict get $a x] [dict get $a y] [dict get $a dirs]"
        }
    }
}
close $af
if {[llength $blocked]} {
    stop "[llength $blocked] pins have no access point (see [string map [list $root/ {}] $accfile])" $blocked
}
puts "block_slice: access points found ([format %.1f [/ [- [exec date +%s%3N] $t0] 1000.0]] s)"

#----------------------------------------------------------------------
# placement
#----------------------------------------------------------------------
load $TOP -silent
box values -100000 -100000 100000 100000
erase *
select area
delete
set INST [dict create]
foreach i [occam::register::instances] {
    set r [dict get $i row]
    set col [dict get $i col]
    set u [occam::place [dict get $i cell] [colx $col] [* $r $H] [expr {$r % 2 ? "FS" : "N"}]]
    # the instance takes the register's name (the extracted netlist names
    # it so)
    select cell $u
    identify [dict get $i name]
    dict set i use [dict get $i name]
    dict set INST [dict get $i name] $i
}
load $TOP -silent
set occam::route::shapes {}

# the global access point of an instance's pin and its stack
proc pinxy {name pin} {
    global INST ACC
    set i [dict get $INST $name]
    set a $ACC([dict get $i cell],$pin)
    return [list [+ [colx [dict get $i col]] [dict get $a x]] [gy [dict get $i row] [dict get $a y]]]
}
proc pinstack {name pin} {
    global INST ACC TOPL LATCH
    set i [dict get $INST $name]
    set c [dict get $i cell]
    set a $ACC($c,$pin)
    lassign [pinxy $name $pin] x y
    set net [dict get $i pins $pin]
    # a latch's CKP stack grows its met3 pad (met3.6's area) towards the
    # cell's VGND side only: the hop's met3 run passes over it
    set grow {}
    if {$c eq $LATCH && $pin eq "CKP"} {
        set grow [list {} {} [expr {[dict get $i row] % 2 ? "y+" : "y-"}]]
    }
    occam::route::stack $net $x $y li [dict get $TOPL $c $pin] [dict get $a dirs] $grow 0
    # a latch's D_N stack ends on met2; its via2 to the met3 wiring steps
    # left (by dnoff) where its met3 pad would come within met3.2 of the
    # next column's CKP stack
    if {$c eq $LATCH && $pin eq "D_N"} {
        global dnoff hv2
        set x2 [- $x $dnoff]
        # (the via2 with its met2 surround along x, via2.4a: the pad stays
        # low, met2.2 under Q's stack in the row above it)
        set h [/ [R via2.w] 2]
        if {$dnoff > 0} { occam::route::paint m2 $net $x2 [- $y $h] $x [+ $y $h] }
        occam::route::stack $net $x2 $y m2 m3 {x} {} 0
        return [list $x2 $y]
    }
    return [list $x $y]
}
proc wire {layer net pts {w ""}} {
    global w3 w4
    if {$w eq ""} { set w [dict get [list m2 "" m3 $w3 m4 $w4] $layer] }
    occam::route::path $layer $net $pts $w
}
# a via stack between two metals at a wire junction
proc vstack {net x y from to} { occam::route::stack $net $x $y $from $to {} {} 0 }
# a label on a wire (internal net) or a port
set LABELS {}
proc netlabel {name layer x y} {
    global LABELS
    box values $x $y $x $y
    label $name FreeSans 16 0 0 0 c [occam::route::type $layer]
    lappend LABELS [list $name $layer $x $y]
}
# the ports, on labels already placed
proc makeports {} {
    set i 0
    foreach {p d} [occam::register::pins] {
        incr i
        port $p make $i
        lassign [occam::pinuse $p $d] use class
        port $p use $use
        port $p class $class
    }
}

#----------------------------------------------------------------------
# the tracks, from the rules
#----------------------------------------------------------------------
set w2 [R m2.w] ; set s2 [R m2.s] ; set s3 [R m3.s]
# a via2 pad on met3 (met3.4 round the drawn via), a via3 pad on met4
# (met4.3): met3 and met4 wires are drawn as wide as the pads they end on
# (a narrower wire leaves steps at its pads, notches for met3.2 / met4.2)
set p3 [+ [R via2.w] [* 2 [R m3.via2]]]
set w3 [max [R m3.w] $p3]
set w4 [max [R m4.w] [+ [R via3.w] [* 2 [R m4.via3]]]]
# half a via2's met2 pad across its directional surround (via2.4a): the
# widest thing on a met2 track that ends on a via
set hv2 [/ [+ [R via2.w] [* 2 [R m2.via2d]]] 2]

# -- latch columns (cell-local x): where a Q riser from an odd row steps
#    left, and the tracks of the hop from T to the next group's L1, right
#    of the next column's CKP stack
set qx [dict get $ACC($LATCH,Q) x] ; set dnx [dict get $ACC($LATCH,D_N) x]
set dx [dict get $ACC($LATCH,D) x] ; set qnx [dict get $ACC($LATCH,Q_N) x]
set ckx [dict get $ACC($LATCH,CKP) x]
# half the widest met2 pad of a stack (via1 or via2 pad with its
# directional surround)
set hp2 [/ [max [+ [R via1.w] [* 2 [R m2.via1d]]] [+ [R via2.w] [* 2 [R m2.via2d]]]] 2]
# (met2.2 right of Q_N's stack; it must stay met2.2 left of Q's pad)
set xesc [+ $qnx $hp2 $s2 [/ $w2 2]]
if {$xesc + $w2 / 2 + $s2 > $qx - $hp2} {
    stop "no room for Q's escape between the Q_N and Q stacks of $LATCH"
}
# the D riser into an odd row: met2.2 left of Q_N's stack (its met2 pad)
set qnb [dict create]
foreach e [occam::route::stackboxes $qnx [dict get $ACC($LATCH,Q_N) y] li m3 [dict get $ACC($LATCH,Q_N) dirs] {} 0] {
    dict set qnb {*}$e
}
set xdr [min $dx [- [lindex [dict get $qnb m2] 0] $s2 [/ $w2 2]]]
# the hop tracks: met2.2 (met3.2) right of the next column's CKP stack,
# and clear of that column's D stack (met2) and Q_N stack (met3)
set xhop2 [+ $WL $ckx $hp2 $s2 [/ $w2 2]]
set xhop3 [+ $WL $ckx [/ $p3 2] $s3 [/ $w3 2]]
if {$xhop2 + $w2 / 2 + $s2 > $WL + $dx - $hp2} {
    stop "no room for the met2 hop track at [occam::um $xhop2] between the next CKP and D stacks"
}
if {$xhop3 + $w3 / 2 + $s3 > $WL + $qnx - $p3 / 2} {
    stop "no room for the met3 hop track at [occam::um $xhop3] between the next CKP and Q_N stacks"
}
# the top of a CKP stack's met3 pad (cell-local; it grows the other way):
# the hop's met3 run over row k passes met3.2 above it
set ckm3 0
foreach e [occam::route::stackboxes $ckx [dict get $ACC($LATCH,CKP) y] li m4 [dict get $ACC($LATCH,CKP) dirs] {{} {} y-} 0] {
    if {[lindex $e 0] eq "m3"} { set ckm3 [lindex $e 1 3] }
}
# D_N's via2 offset (see pinstack): its met3 pad met3.2 left of the next
# column's CKP stack's met3 pad
set ckm3x 0
foreach e [occam::route::stackboxes $ckx [dict get $ACC($LATCH,CKP) y] li m4 [dict get $ACC($LATCH,CKP) dirs] {{} {} y-} 0] {
    if {[lindex $e 0] eq "m3"} { set ckm3x [lindex $e 1 0] }
}
set dnoff [max 0 [- [+ $dnx [/ $p3 2] $s3] [+ $WL $ckm3x]]]
# in row 0 the hop runs to D on met2 at D's height, and to D_N on met3
# met3.2 under the Q_N stacks (their met3 pads)
set qny [dict get $ACC($LATCH,Q_N) y]
set ylow2 [dict get $ACC($LATCH,D) y]
set ylow3 [min [dict get $ACC($LATCH,D_N) y] [- $qny [/ $p3 2] $s3 [/ $w3 2]]]
if {$ylow3 < $w3 / 2} { stop "no room for the hop's met3 run under row 0's Q_N stacks" }
# D_N's height: the met3 runs that pass over D_N stacks keep met3.2
set dny [dict get $ACC($LATCH,D_N) y]

#----------------------------------------------------------------------
# data: Q -> D on met2, Q_N -> D_N on met3
#----------------------------------------------------------------------
for {set g 1} {$g <= $G} {incr g} {
    set x0 [colx $g]
    for {set r 0} {$r < $K} {incr r} {
        set src [occam::register::role $r]_$g
        set dst [occam::register::role [+ $r 1]]_$g
        set net [dict get $INST $src pins Q]
        set netn [dict get $INST $src pins Q_N]
        lassign [pinstack $src Q] xq yq
        lassign [pinstack $dst D] xd yd
        lassign [pinstack $src Q_N] xqn yqn
        lassign [pinstack $dst D_N] xdn ydn
        set yb [* [+ $r 1] $H]
        if {$r % 2} {
            wire m2 $net [list $xq $yq [+ $x0 $xesc] $yq [+ $x0 $xesc] $yb $xd $yb $xd $yd]
        } else {
            # into an odd row the D riser would pass the row's Q_N stack:
            # it comes down left of it and steps right onto D
            wire m2 $net [list $xq $yq $xq $yb [+ $x0 $xdr] $yb [+ $x0 $xdr] $yd $xd $yd]
        }
        if {$r % 2} {
            wire m3 $netn [list $xqn $yqn $xqn $yb $xdn $yb $xdn $ydn]
        } else {
            # from an upright row: along met3.2 above this row's D_N stack
            # (the shared rail would pass under the next row's Q_N stack)
            set yj [gy $r [+ $dny [/ $p3 2] $s3 [/ $w3 2]]]
            wire m3 $netn [list $xqn $yqn $xqn $yj $xdn $yj $xdn $ydn]
        }
        netlabel $net m2 $xd $yb
        netlabel $netn m3 $xdn $yb
    }
}
# the hop from T of group g to L1 of group g+1
for {set g 1} {$g < $G} {incr g} {
    set x0 [colx $g]
    set src T_$g ; set dst L1_[+ $g 1]
    set net [dict get $INST $src pins Q] ; set netn [dict get $INST $src pins Q_N]
    lassign [pinstack $src Q] xq yq
    lassign [pinstack $src Q_N] xqn yqn
    lassign [pinstack $dst D] xd yd
    lassign [pinstack $dst D_N] xdn ydn
    # above T's D_N stack (met3.2)
    set yt3 [+ [gy $K [max [+ $dny [/ $p3 2]] $ckm3]] $s3 [/ $w3 2]]
    if {$yt3 + $w3 / 2 > $YH} { stop "no room for the hop's met3 run above T" }
    wire m2 $net [list $xq $yq [+ $x0 $xhop2] $yq [+ $x0 $xhop2] $ylow2 $xd $ylow2 $xd $yd]
    wire m3 $netn [list $xqn $yqn $xqn $yt3 [+ $x0 $xhop3] $yt3 [+ $x0 $xhop3] $ylow3 $xdn $ylow3 $xdn $ydn]
    netlabel $net m2 [+ $x0 $xhop2] [/ $YH 2]
    netlabel $netn m3 [+ $x0 $xhop3] [/ $YH 2]
}
# SI / SI_N: from the bottom edge to L1 of group 1; SO / SO_N: from the
# last group's Lk -> T run to the right edge; T of the last group drives
# nothing but its stacks are drawn all the same (its Q, Q_N pins stay as
# in every column)
lassign [pinstack L1_1 D] xd yd
lassign [pinstack L1_1 D_N] xdn ydn
wire m2 SI [list $xd $yd $xd 0]
wire m3 SI_N [list $xdn $ydn $xdn 0]
# (the Lk -> T run starts in row k-1: its met2 jog is on the rail at k*H,
# from the escape x when that row is mirrored; its met3 jog on that rail
# too when the row is mirrored, else above the row's D_N stack)
set gl $G
set yso [* $K $H]
set ysn [expr {($K - 1) % 2 ? $yso : [gy [- $K 1] [+ $dny [/ $p3 2] $s3 [/ $w3 2]]]}]
wire m2 SO [list [expr {($K - 1) % 2 ? [colx $gl] + $xesc : [lindex [pinxy L${K}_$gl Q] 0]}] $yso $XW $yso]
wire m3 SO_N [list [lindex [pinxy L${K}_$gl Q_N] 0] $ysn $XW $ysn]

#----------------------------------------------------------------------
# pulses: one met4 line per row from its pgen's X over every CKP
#----------------------------------------------------------------------
for {set r 0} {$r <= $K} {incr r} {
    set p [occam::register::pulse $r]
    set net P$p
    lassign [pinstack PG$p X] xx yx
    set ys {}
    set xs {}
    for {set g 1} {$g <= $G} {incr g} {
        lassign [pinstack [occam::register::role $r]_$g CKP] xc yc
        lappend xs $xc
        lappend ys $yc
    }
    set yl [lindex $ys 0]
    wire m4 $net [list $xx $yx $xx $yl [lindex $xs end] $yl]
    netlabel $net m4 [lindex $xs 0] $yl
}

#----------------------------------------------------------------------
# the clock chain (see the header)
#----------------------------------------------------------------------
set DLX DL[+ $K 1]
set DLL DL[+ $K 2]
for {set r 0} {$r <= $K} {incr r} {
    set s [- $K $r]
    set dl DL$s ; set pg PG$s
    set tap TAP$s
    lassign [pinstack $dl X] xdx ydx
    lassign [pinstack $pg A] xpa ypa
    lassign [pinstack $dl A] xda yda
    lassign [pinstack $pg B] xpb ypb
    # met3 in the row: stage X -> pgen A, from a via2 met3.2 left of the
    # first latch column's CKP stack (a met2 jog from X's stack to it)
    set xv [min $xdx [- [+ [colx 1] $ckx] $p3 $s3]]
    if {$xv != $xdx} { wire m2 $tap [list $xdx $ydx $xv $ydx] [* 2 $hv2] }
    vstack $tap $xv $ydx m2 m3
    wire m3 $tap [list $xv $ydx $xpa $ydx $xpa $ypa]
    netlabel $tap m3 [/ [+ $xdx $xpa] 2] $ydx
    if {$r > 0} {
        # stage s -> stage s+1 (row r-1) along the rail between them
        lassign [pinxy DL[+ $s 1] A] xa ya
        set yb [* $r $H]
        wire m2 $tap [list $xdx $ydx $xdx $yb $xa $yb $xa $ya]
    } else {
        # row 0's stage -> the last stage, along a track at the bottom
        lassign [pinstack $DLX A] xa ya
        set yb [+ [/ $w2 2] [/ $s2 2] [/ $hv2 2]]
        wire m2 $tap [list $xdx $ydx $xdx $yb $xa $yb $xa $ya]
    }
    if {$r < $K} {
        # pgen s's A -> pgen s-1's B (row r+1) along the rail between them
        lassign [pinxy PG[- $s 1] B] xb yb2
        set yb [* [+ $r 1] $H]
        wire m2 $tap [list $xpa $ypa $xpa $yb $xb $yb $xb $yb2]
    } else {
        # CLK from the top edge to stage 0's A
        wire m2 CLK [list $xda $yda $xda $YH]
    }
}
# the last stage: X -> pgen k's B (met2), -> the load stage's A (met3)
set tl TAP[+ $K 1]
lassign [pinstack $DLX X] xx yx
lassign [pinxy PG$K B] xb yb
# (as wide as the pads it joins: a narrower wire would leave notches)
wire m2 $tl [list $xx $yx $xx $yb $xb $yb] [* 2 $hv2]
lassign [pinstack $DLL A] xa ya
vstack $tl $xa $ya m2 m3
vstack $tl $xx $yx m2 m3
wire m3 $tl [list $xx $yx $xx $ya $xa $ya]
netlabel $tl m3 $xx [/ [+ $yx $ya] 2]

#----------------------------------------------------------------------
# power: rails over the free column, two met4 straps at the left end
#----------------------------------------------------------------------
set p4 [+ [R via3.w] [* 2 [R m4.via3]]]
# the rows of the first column that hold a cell, and how far a via1's
# met1 pad (via.1a across the rail) reaches beyond the rail
set USED [dict create]
dict for {nm i} $INST { if {[dict get $i col] == -2} { dict set USED [dict get $i row] 1 } }
set voff [max 0 [- [/ [R via1.w] 2] $hr]]
set xs1 [+ [/ $w4 2] [/ [R m4.s] 2]]
set xs2 [+ $xs1 $w4 [R m4.s]]
for {set r 2} {$r <= $NR} {incr r} {
    occam::route::paint m1 [expr {$r % 2 ? "VPWR" : "VGND"}] 0 [- [* $r $H] $hr] $WD [+ [* $r $H] $hr]
}
foreach {net xs par} [list VGND $xs1 0 VPWR $xs2 1] {
    set y1 [expr {$par ? $H : 0}]
    set y2 [expr {$par == $NR % 2 ? $YH : ($NR - 1) * $H}]
    wire m4 $net [list $xs $y1 $xs $y2]
    for {set r $par} {$r <= $NR} {incr r 2} {
        # via1 and via2 along the rail (x), so their pads stay on it; the
        # via1's met1 pad is higher than the rail: it stands off the rail
        # towards a free row of the column (or out of the macro) so that
        # it comes no closer to a cell's met1 than the rail does
        set below [expr {$r == 0 ? 0 : [dict exists $USED [- $r 1]]}]
        set above [expr {$r == $NR ? 0 : [dict exists $USED $r]}]
        if {$below && $above} { stop "the power strap's via on rail $r lies between two cells of the first column" }
        set dy [expr {$above ? -$voff : ($below ? $voff : 0)}]
        occam::route::stack $net $xs [+ [* $r $H] $dy] m1 m4 {x x x} {x x x} 0
    }
}

#----------------------------------------------------------------------
# ports, size, save
#----------------------------------------------------------------------
set portat [dict create \
    CLK  [list m2 [lindex [pinxy DL0 A] 0] [- $YH [/ $w2 2]]] \
    SI   [list m2 [lindex [pinxy L1_1 D] 0] [/ $w2 2]] \
    SI_N [list m3 [- [lindex [pinxy L1_1 D_N] 0] $dnoff] [/ $w3 2]] \
    SO   [list m2 [- $XW [/ $w2 2]] $yso] \
    SO_N [list m3 [- $XW [/ $w3 2]] $ysn] \
    VGND [list m4 $xs1 [/ $H 2]] \
    VPWR [list m4 $xs2 [+ $H [/ $H 2]]]]
foreach {p d} [occam::register::pins] {
    netlabel $p {*}[dict get $portat $p]
}
makeports
property FIXED_BBOX [list 0 0 $XW $YH]
select top cell
set here [pwd]
cd $out
save $TOP
gds write $TOP.gds
cd $here
set tb [exec date +%s%3N]
puts "block_slice: built $TOP, [occam::um $XW] x [occam::um $YH] um, [dict size $INST] instances\
    ([format %.1f [/ [- $tb $t0] 1000.0]] s)"

#----------------------------------------------------------------------
# the wiring checked against the register: the hierarchical macro
# extracted (top level only: the slices are the same cells in every
# instance), every instance pin on the net the register names (the net's
# label), every labelled net whole. LVS proves it again with netgen; this
# names the pin when it fails.
#----------------------------------------------------------------------
set hdir [file join $out hier]
file mkdir $hdir
cd $hdir
load $TOP -silent
select top cell
extract no all
extract do local
extract all
ext2spice lvs
ext2spice -o $TOP.spice
cd $here
#----------------------------------------------------------------------
# for simulation: the hierarchical macro extracted with capacitance (the
# wiring's to the substrate, to itself and to the slices' shapes),
# OUT/<top>/sim/<top>_c.spice; scripts/block_slice_simnet.tcl puts the
# slices' own R-C netlists in place of their subcircuits. (A flat R-C
# extraction of the whole macro splits every wire and via into resistors
# of a few ohms: ngspice then takes tens of minutes per corner.)
#----------------------------------------------------------------------
set sdir [file join $out sim]
file mkdir $sdir
cd $sdir
load $TOP -silent
select top cell
extract do all
extract no resistance
extract all
ext2spice default
ext2spice hierarchy on
ext2spice cthresh 0
ext2spice -o ${TOP}_c.spice
cd $here
set bad [occam::register::netcheck [file join $hdir $TOP.spice] $TOP]
if {[llength $bad]} {
    result $buildres FAIL "[llength $bad] instance pins on a wrong net (wiring)" [lrange $bad 0 39]
    puts "block_slice: FAIL [llength $bad] instance pins on a wrong net"
    foreach b [lrange $bad 0 19] { puts "  $b" }
    set wiring FAIL
} else {
    set wiring PASS
}

#----------------------------------------------------------------------
# Magic full DRC of the flattened macro
#----------------------------------------------------------------------
load $TOP -silent
lassign [occam::drccount] n why
set lines {}
foreach {w rects} $why { lappend lines "[llength $rects]x $w  at [lrange $rects 0 3]" }
result $drcres [expr {$n == 0 ? "PASS" : "FAIL"}] $n $lines
set td [exec date +%s%3N]
puts "block_slice: drc_magic $n ([format %.1f [/ [- $td $tb] 1000.0]] s)"

#----------------------------------------------------------------------
# the flattened macro for extraction (scripts/extract.tcl): only the
# macro's own labels name its nets (the slices' pin labels would come along
# with hierarchical names); written as FLAT/<top>/<top>.mag (the file's
# name is the cell's)
#----------------------------------------------------------------------
load $TOP -silent
select top cell
expand
catch {cellname delete ${TOP}__x}
flatten ${TOP}__x
load ${TOP}__x -silent
box values -100 -100 [+ $XW 100] [+ $YH 100]
erase labels
foreach l $LABELS {
    lassign $l name layer x y
    box values $x $y $x $y
    label $name FreeSans 16 0 0 0 c [occam::route::type $layer]
}
makeports
property FIXED_BBOX [list 0 0 $XW $YH]
set fdir [file join $flat $TOP]
file mkdir $fdir
cd $fdir
save ${TOP}__x
cd $here
file rename -force [file join $fdir ${TOP}__x.mag] [file join $fdir $TOP.mag]
set tz [exec date +%s%3N]
if {$wiring eq "PASS"} {
result $buildres PASS "built [occam::um $XW] x [occam::um $YH] um\
    ([format %.2f [expr {[occam::um $XW] * [occam::um $YH]}]] um2), [dict size $INST] instances,\
    [format %.1f [/ [- $tz $t0] 1000.0]] s" \
    [list "width_um [occam::um $XW]" "height_um [occam::um $YH]" \
         "area_um2 [format %.2f [expr {[occam::um $XW] * [occam::um $YH]}]]"]
}
quit -noprompt
