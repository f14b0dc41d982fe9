# block_row_odb.tcl -- OpenROAD script: from the routed block's database,
# the powered Verilog netlist for LVS and the block's figures.
# env: ODB (6_final.odb), VERILOG (output), FIGURES (output: key value unit)
#   openroad -no_init -exit scripts/block_row_odb.tcl
read_db $env(ODB)
write_verilog -include_pwr_gnd $env(VERILOG)
set block [ord::get_db_block]
set die [$block getDieArea]
set core [$block getCoreArea]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
proc um2 {box dbu} { expr {double([$box dx]) * [$box dy] / $dbu / $dbu} }
set ours 0.0 ; set nours 0 ; set kit 0.0 ; set nkit 0 ; set std 0.0
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    if {[string match occam_row__* [$m getName]]} {
        set ours [expr {$ours + $a}] ; incr nours
    } elseif {![string match *fill* [$m getName]]} {
        set kit [expr {$kit + $a}] ; incr nkit
    }
}
set f [open $env(FIGURES) w]
puts $f "die_w_um [format %.3f [expr {double([$die dx]) / $dbu}]] um"
puts $f "die_h_um [format %.3f [expr {double([$die dy]) / $dbu}]] um"
puts $f "die_um2 [format %.2f [um2 $die $dbu]] um2"
puts $f "core_um2 [format %.2f [um2 $core $dbu]] um2"
puts $f "our_cells [format %d $nours] -"
puts $f "our_cell_um2 [format %.2f $ours] um2"
puts $f "kit_cells_no_fill [format %d $nkit] -"
puts $f "kit_cell_um2 [format %.2f $kit] um2"
puts $f "utilization_pct [format %.1f [expr {100.0 * ($ours + $kit) / [um2 $core $dbu]}]] %"
close $f
