# ORFS design config of the row-form block (occam_block_row): a 32-bit
# SSASPL shift register and one instance or more of every other row cell,
# on sky130hd. Driven by the project's Makefile (`make block-row`), which
# sets OCCAM_ROOT (the repository) and OCCAM_BLOCK (its build folder,
# holding the generated netlist and the library's LEF, Liberty and GDS).
export DESIGN_NAME     = occam_block_row
export DESIGN_NICKNAME = occam_block_row
export PLATFORM        = sky130hd

export VERILOG_FILES = $(OCCAM_BLOCK)/occam_block_row.v
export SDC_FILE      = $(OCCAM_ROOT)/blocks/row/constraint.sdc

# our library: LEF (the committed one), Liberty at tt (the committed one),
# GDS (built from the paint scripts)
export ADDITIONAL_LEFS = $(OCCAM_ROOT)/lef/occam_row.lef
export ADDITIONAL_LIBS = $(OCCAM_ROOT)/lib/occam_row__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(wildcard $(OCCAM_BLOCK)/gds/*.gds)

# synthesis keeps our instances and never picks our cells itself
export DONT_USE_CELLS += occam_row__*
export SYNTH_HIERARCHICAL = 0

# our instances: power connected, then protected from the resizer
export PRE_FLOORPLAN_TCL = $(OCCAM_ROOT)/blocks/row/protect.tcl

export CORE_UTILIZATION = 50
export PLACE_DENSITY    = 0.65
export TNS_END_PERCENT  = 100

# the clock reaches the latches through our own cells (buffer, delay chain,
# pulse generators), which the resizer must not touch: clock-tree synthesis
# works on the pin net CLK alone
export CTS_ARGS = -clk_nets CLK -repair_clock_nets

# one free site beside every cell: without it the detailed router ends
# with met1 spacing faults (6 to 10, after 40 rounds) beside the delay
# stage's output X, whose wire on the track at the cell's right side passes
# 0.075 um from the cell's inner mcon pad of N1 (met1.2 wants 0.14). The
# delay stage's drawing, not the flow, is to blame: see reports/block_row.md
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# a clean run ends its detailed routing within 10 rounds here; a run the
# router cannot finish stops after 20 (not 64) and reports its faults
export DETAILED_ROUTE_END_ITERATION = 20
