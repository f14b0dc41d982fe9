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

# no free site beside the cells (CELL_PAD_IN_SITES_* = 0): the cells
# abut, and the detailed router must still end with no violation. That
# asks every signal pin for an access point where a router's stack (an
# mcon, then a via1: the larger pad) keeps met1.2 from the cell's other
# met1 (`make access`), neighbouring access points a met2 track apart
# where the cell's lanes leave no met1 way out (occam_row__ssaspl_2), and
# no inner met1 pad where a router's wire leaves an access point or runs
# on a track along the cell's side (occam_row__dly_1's N1, occam_row__and2_1's
# and occam_row__or2_1's X): before those were drawn so, the router needed a
# free site beside every cell.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 0
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 0

# a clean run ends its detailed routing within 10 rounds here; a run the
# router cannot finish stops after 20 (not 64) and reports its faults
export DETAILED_ROUTE_END_ITERATION = 20

# the block's pins on its left and right sides only: the PDN's met4 straps
# run up and down, and where one crosses the top or bottom rail its via
# stack (met2 and met3 pads 1.6 um wide) sits under the die edge, a
# micron from any pin placed on that edge over it. A pin there left the
# detailed router one met2 spacing fault it could not clear (MUX_X_N
# beside VSS's stack, 20 rounds); the sides have room for all 19 pins.
export PLACE_PINS_ARGS = -exclude top:* -exclude bottom:*
