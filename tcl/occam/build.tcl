# build.tcl -- occam::build: run a cell's paint script and save the cell.
#
# The contract of a cell script (cells/<name>/<name>.tcl), written once here:
#
#   The script is sourced by occam::build inside Magic, in a proc of a
#   namespace of its own (its variables are local, its procs its own; it
#   sets `namespace path` to reach occam's helpers), after
#   `package require occam` and occam::session, with the new, empty cell
#   <name> loaded as the edit cell. It
#     1. first calls the form's frame (occam::row::frame <sites> for the
#        row form), which draws rails, wells, implant hints, boundary and
#        LEF properties and declares the VPWR, VGND, VPB and VNB pins;
#     2. paints devices and wiring with occam's helpers (occam::strip,
#        occam::pcon, occam::mcon, occam::run, occam::rect); every size a
#        rule fixes comes from occam::R <key>, with the rule named in a
#        comment; template positions come from occam::row::T;
#     3. declares each signal pin of its CDL with occam::pin on li1;
#     4. may name spots for the damage tests with occam::feature, and
#        inner nets (CDL names, labels without a port) with occam::net,
#        and access points for the tiled slice macro with occam::access.
#   It does not save or write anything. occam::build checks the pins
#   against the CDL (the one source of pin order), makes the ports in CDL
#   order, and saves <name>.mag and <name>.gds into the output folder,
#   through temporary files, so a failing script loses nothing built.

namespace eval occam::script {}
namespace eval occam {
    namespace path {::tcl::mathop ::tcl::mathfunc}
    # set by the form's frame: the command that completes the cell after
    # its script (for the row form, the p-implant hint around poly contacts)
    variable finisher {}
}

#----------------------------------------------------------------------
# occam::cdl -- read a CDL netlist: dict with name, pins (in order) and
# dirs (pin -> I/O/B from *.PININFO)
#----------------------------------------------------------------------
proc occam::cdl {file {cell ""}} {
    if {![file readable $file]} {
        fail $cell cdl "no CDL netlist: $file"
    }
    set f [open $file]
    set text [read $f]
    close $f
    # join continuation lines
    regsub -all {\n\+} $text { } text
    set name "" ; set pins {} ; set dirs [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $line -> n rest]} {
            if {$cell eq "" || $n eq $cell} {
                set name $n
                set pins {}
                foreach p $rest { if {[string first = $p] < 0} { lappend pins $p } }
            }
        } elseif {[regexp -nocase {^\*\.PININFO\s+(.*)$} $line -> rest]} {
            foreach item $rest {
                lassign [split $item :] p d
                dict set dirs $p [string toupper $d]
            }
        }
    }
    if {$name eq ""} {
        fail $cell cdl "$file has no .subckt [expr {$cell eq "" ? "" : $cell}]"
    }
    foreach p $pins {
        if {![dict exists $dirs $p]} {
            fail $name cdl "pin $p has no direction in *.PININFO of $file"
        }
    }
    return [dict create name $name pins $pins dirs $dirs]
}

#----------------------------------------------------------------------
# occam::pinuse -- LEF use and class of a pin
#----------------------------------------------------------------------
proc occam::pinuse {pin dir} {
    switch -- $pin {
        VPWR - VPB { return {power bidirectional} }
        VGND - VNB { return {ground bidirectional} }
    }
    return [list signal [dict get {I input O output B bidirectional} $dir]]
}

#----------------------------------------------------------------------
# occam::makeports -- label every declared pin and make the ports in the
# CDL's order; every CDL pin must be declared exactly once, and nothing else
#----------------------------------------------------------------------
proc occam::makeports {cell cdl} {
    variable pins
    set want [dict get $cdl pins]
    set have {}
    foreach p $pins { lappend have [lindex $p 0] }
    foreach p $want {
        set n [llength [lsearch -all -exact $have $p]]
        if {$n == 0} { fail $cell pins "CDL pin $p is not declared by the paint script" }
        if {$n > 1} { fail $cell pins "pin $p is declared $n times" }
    }
    foreach p $have {
        if {$p ni $want} { fail $cell pins "pin $p is not in the CDL's .subckt line" }
    }
    set i 0
    foreach p $want {
        incr i
        lassign [lindex $pins [lsearch -exact -index 0 $pins $p]] name layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $name FreeSans 16 0 0 0 c $layer
        lassign [pinuse $name [dict get $cdl dirs $name]] use class
        port make $i
        port $name use $use
        port $name class $class
        if {$use ne "signal" && $layer eq "m1"} { port $name shape abutment }
    }
}

#----------------------------------------------------------------------
# occam::applyfeatures -- store the named spots as cell properties
#----------------------------------------------------------------------
proc occam::applyfeatures {} {
    variable features
    variable nets
    variable access
    foreach n $nets {
        lassign $n name layer x1 y1 x2 y2
        box values $x1 $y1 $x2 $y2
        label $name FreeSans 16 0 0 0 c $layer
    }
    foreach f $features {
        lassign $f name layer x1 y1 x2 y2
        property occam_feature_$name [list $layer $x1 $y1 $x2 $y2]
    }
    # the pins' access points (occam::access): pin x y ...
    if {[llength $access]} { property occam_access $access }
}

#----------------------------------------------------------------------
# occam::build -- build one cell from its script and CDL into outdir
#----------------------------------------------------------------------
proc occam::build {cell script cdlfile outdir} {
    variable pins
    variable features
    variable nets
    variable pcs
    variable finisher
    variable access
    set pins {}
    set features {}
    set nets {}
    set access {}
    set pcs {}
    set finisher {}
    if {![file readable $script]} { fail $cell script "no paint script: $script" }
    set cdl [cdl $cdlfile $cell]
    file mkdir $outdir
    session
    load $cell -silent
    box values -100000 -100000 100000 100000
    erase *
    # the script runs in a proc of a namespace of its own, deleted
    # afterwards: its variables and procs meet no other cell's nor the
    # caller's
    set ns ::occam::script::$cell
    namespace delete {*}[namespace children ::occam::script]
    namespace eval $ns {}
    proc ${ns}::paint {script} { source $script }
    set err [catch {${ns}::paint $script} msg opts]
    namespace delete $ns
    if {$err} {
        if {[string match "occam: cell $cell:*" $msg]} { return -options $opts $msg }
        fail $cell script [regsub {^occam: } $msg {}]
    }
    if {$finisher ne ""} { {*}$finisher $cell }
    makeports $cell $cdl
    applyfeatures
    select top cell
    set tmp [file join $outdir .tmp.$cell]
    file mkdir $tmp
    set here [pwd]
    cd $tmp
    set err [catch {
        save $cell
        gds write $cell.gds
    } msg]
    cd $here
    if {$err} { fail $cell write $msg }
    foreach ext {mag gds} {
        file rename -force [file join $tmp $cell.$ext] [file join $outdir $cell.$ext]
    }
    file delete -force $tmp
}
