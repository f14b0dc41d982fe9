# 55_views_openroad_reads_lef_with_kit_techlef.tcl -- OpenROAD reads the
# kit's technology LEF and the row library's LEF, and every row cell is a
# master on SITE unithd with the CDL's pins (tclsh driving openroad).
#
#   tclsh tests/55_views_openroad_reads_lef_with_kit_techlef.tcl -lef <lef>
#         -cells "c1 c2 ..." -out <result.test> [-techlef <tlef>]
#
# FAIL: OpenROAD reports an error reading, a cell is missing, its site is
# not unithd, its height is not 2.72 um, its width not a whole number of
# 0.46 um sites, or its pins are not the CDL's. Warnings are listed (the
# kit's own LEF draws the same NOWIREEXTENSIONATPIN warning). ERROR:
# openroad could not be run.
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests lib check.tcl]
source [file join $root scripts lib spice.tcl]
set opt [check_begin "views openroad" [dict create -lef "" -cells "" -out "" \
    -techlef [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd techlef sky130_fd_sc_hd__nom.tlef]] 31]
foreach f [list [dict get $opt -lef] [dict get $opt -techlef]] {
    if {![file readable $f]} { result ERROR "no LEF $f" }
}
set script [file join [file dirname $out] views_openroad.tcl]
set f [open $script w]
puts $f "read_lef [file normalize [dict get $opt -techlef]]"
puts $f "read_lef [file normalize [dict get $opt -lef]]"
puts $f {foreach lib [[ord::get_db] getLibs] {
    foreach m [$lib getMasters] {
        set pins {}
        foreach t [$m getMTerms] { lappend pins [$t getName] }
        puts "MASTER [$m getName] [$m getWidth] [$m getHeight] [[$m getSite] getName] [lsort $pins]"
    }
}
puts "DBU [[[ord::get_db] getTech] getDbUnitsPerMicron]"
exit}
close $f
set rc [catch {exec timeout 300 openroad -no_init -exit $script 2>@1} log]
if {![string match "*DBU*" $log]} { result ERROR "openroad did not finish: [string range $log end-400 end]" }
set lines {}
set fails 0
foreach l [split $log \n] {
    if {[regexp {\[ERROR} $l]} { incr fails; lappend lines $l }
    if {[regexp {\[WARNING} $l]} { lappend lines "(warning) $l" }
}
regexp {DBU (\d+)} $log -> dbu
set masters [dict create]
foreach l [split $log \n] {
    if {[regexp {^MASTER (\S+) (\d+) (\d+) (\S+) (.*)$} $l -> m w h site pins]} {
        dict set masters $m [list $w $h $site $pins]
    }
}
foreach c [dict get $opt -cells] {
    if {![dict exists $masters $c]} { incr fails; lappend lines "$c: not a master"; continue }
    lassign [dict get $masters $c] w h site pins
    set want [lsort [read_pins [file join $root cells $c $c.cdl] $c -indent 0 -missing "" -none ""]]
    set ok 1
    if {$site ne "unithd"} { incr fails; set ok 0; lappend lines "$c: site $site, not unithd" }
    if {$h != round(2.72 * $dbu)} { incr fails; set ok 0; lappend lines "$c: height [expr {double($h) / $dbu}] um, not 2.72" }
    if {$w % round(0.46 * $dbu) != 0} { incr fails; set ok 0; lappend lines "$c: width [expr {double($w) / $dbu}] um is not whole sites" }
    if {$pins ne $want} { incr fails; set ok 0; lappend lines "$c: pins '$pins', CDL '$want'" }
    if {$ok} { lappend lines [format "%s: %.2f x %.2f um, site unithd, %d pins" $c [expr {double($w) / $dbu}] [expr {double($h) / $dbu}] [llength $pins]] }
}
if {$fails} { result FAIL "$fails problems with [llength [dict get $opt -cells]] cells" $lines }
result PASS "OpenROAD read the kit tech LEF and the row LEF: [llength [dict get $opt -cells]] masters on unithd with the CDL's pins" $lines
