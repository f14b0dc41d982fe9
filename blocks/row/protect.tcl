# protect.tcl -- ORFS PRE_FLOORPLAN_TCL of occam_block_row: connect the
# power pins of our cells to the platform's nets (VDD, VSS, as its
# pdn.tcl names them), then keep the resizer off our cells. global_connect
# skips dont_touch instances, so it runs first (../shared/NOTES.md).
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set n 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[string match occam_row__* [[$inst getMaster] getName]]} {
        set_dont_touch [$inst getName]
        incr n
    }
}
puts "occam: $n instances of our cells kept from the resizer"
