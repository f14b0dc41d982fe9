# 20_bad_input.tcl -- level 2 test: bad input stops with an error naming the
# cell and the problem, and loses nothing already built.
#   tclsh tests/20_bad_input.tcl <result-file>
# Cases (tests/cases/bad/): an unknown cell for `make check`, a cell folder
# without a CDL, a width the row template cannot take, a pin the CDL lacks,
# and a broken script for a cell already built (its built files must stay).
set root [file dirname [file dirname [file normalize [info script]]]]
set res [lindex $argv 0]
set rc $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
set bad [file join $root tests cases bad]
set out [file join [file dirname [file normalize $res]] bad_input]
file delete -force $out
file mkdir $out
set fails {}
set n 0

#----------------------------------------------------------------------
# build -- build cells with Magic; returns its output (stdout and stderr)
#----------------------------------------------------------------------
proc build {cells celldir} {
    global rc out root
    set env(CELLS) $cells
    catch {exec env CELLS=$cells CELLDIR=$celldir OUT=$out magic -dnull -noconsole -rcfile $rc \
        [file join $root scripts build_cell.tcl] 2>@1} log
    return $log
}

#----------------------------------------------------------------------
# expect -- the output must match every pattern (case: a name for the report)
#----------------------------------------------------------------------
proc expect {case log args} {
    global fails n
    incr n
    foreach p $args {
        if {![string match -nocase *$p* $log]} {
            lappend fails "$case: no '$p' in: [string range [string trim $log] end-300 end]"
            return
        }
    }
    puts "bad input $n: $case: stopped with the expected message"
}

# 1. an unknown cell
catch {exec make -C $root -n check CELL=nosuch 2>@1} log
expect "make check CELL=nosuch" $log "cell nosuch" "no folder"

# 2. a folder without a CDL
expect "no CDL" [build occam_row__nocdl_1 $bad] "cell occam_row__nocdl_1" "no CDL netlist"

# 3. a template value the cell cannot meet
expect "zero sites" [build occam_row__badsites_1 $bad] "cell occam_row__badsites_1" "template" "whole number of sites"

# 4. a pin the CDL does not have (and the CDL's pin not drawn)
expect "stray pin" [build occam_row__badpin_1 $bad] "cell occam_row__badpin_1" "pin A is not declared"

# 5. a cell already built survives a failing rebuild
set good [build occam_row__inv_1 [file join $root cells]]
set files [lsort [glob -nocomplain -directory [file join $out occam_row__inv_1] *]]
set sums {}
foreach f $files { lappend sums [exec md5sum $f] }
set log [build occam_row__inv_1 $bad]
expect "failing rebuild" $log "cell occam_row__inv_1" "no.such.rule"
set after {}
foreach f [lsort [glob -nocomplain -directory [file join $out occam_row__inv_1] *]] { lappend after [exec md5sum $f] }
incr n
if {![llength $files] || $after ne $sums} {
    lappend fails "failing rebuild changed or lost what was built ([llength $files] files before)"
} else {
    puts "bad input $n: the built occam_row__inv_1 ([llength $files] files) is unchanged"
}

set f [open $res w]
if {[llength $fails]} {
    puts $f "FAIL [llength $fails] of $n cases"
    foreach x $fails { puts $f "  $x" }
} else {
    puts $f "PASS $n bad-input cases stop with a message naming the cell and the problem; nothing built is lost"
}
close $f
