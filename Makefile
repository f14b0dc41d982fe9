# occam-pack -- build and check the library.
#   make            build every cell: .mag, GDS, extracted netlists (build/)
#   make test       every check, then a cell-by-check summary
#   make help       the targets
# CELL=<name> limits the per-cell targets to one cell.

SHELL := /bin/bash
.DEFAULT_GOAL := all
.SECONDEXPANSION:

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
TCLSH := tclsh

B := build
C := $(B)/cells
D := $(B)/damage
R := $(B)/results
S := $(B)/stamp

ROW := $(shell grep -v '^\#' cells/row.list)
CORNERS := tt_025C_1v80 ss_100C_1v60
PKG := $(wildcard tcl/occam/*.tcl)
# the helpers the ngspice tools and the tclsh checks source
SPICE_LIB := scripts/lib/spice.tcl scripts/lib/result.tcl
CHECK_LIB := tests/lib/check.tcl scripts/lib/result.tcl

CELL ?=
ifneq ($(CELL),)
  ifeq ($(wildcard cells/$(CELL)/.),)
    $(error occam: cell $(CELL): no folder cells/$(CELL) (the cells are: $(ROW)))
  endif
  CELLS := $(CELL)
else
  CELLS := $(ROW)
endif
LATCHES := $(filter occam_row__ssaspl%,$(CELLS))

# the slice form: occam_slice__<x> compacted from occam_row__<x>
SL := $(B)/slice
SLICES := $(CELLS:occam_row__%=occam_slice__%)
SLATCHES := $(LATCHES:occam_row__%=occam_slice__%)
ALLSLICES := $(ROW:occam_row__%=occam_slice__%)
SLICE_AS := $(foreach c,$(CELLS),$(c:occam_row__%=occam_slice__%)=$(c))

# views damage cases (tests/cases/views_damage.list): name file damage checks...
VIEWS_DMG := $(shell grep -v '^\#' tests/cases/views_damage.list | awk 'NF{print $$1}')

# whole-library checks for the summary: name result-file
LIBRARY := rules rules.test bad-input bad_input.test \
           array:drc_magic occam_row_array.drc_magic array:drc_klayout occam_row_array.drc_klayout \
           slice-array:drc_magic occam_slice_array.drc_magic \
           slice-array:drc_klayout occam_slice_array.drc_klayout \
           kit-xor kit_xor.check kit-xor:catches-a-kit-copy kit_xor_catches_a_kit_copy.check \
           block-slice:build occam_block_slice.build block-slice:drc_magic occam_block_slice.drc_magic \
           block-slice:drc_klayout occam_block_slice.drc_klayout block-slice:lvs occam_block_slice.lvs \
           $(foreach c,$(CORNERS),block-slice:sim_$(c) occam_block_slice.sim_$(c)) \
           block-slice:sim-catches-a-swapped-latch occam_block_slice.sim_catches_a_swapped_latch \
           block-row:route occam_block_row.route block-row:drc_magic occam_block_row.drc_magic \
           block-row:drc_klayout occam_block_row.drc_klayout block-row:lvs occam_block_row.lvs \
           $(foreach c,$(CORNERS),block-row:sta_$(c) occam_block_row.sta_$(c)) \
           $(foreach c,$(CORNERS),block-row:sim_$(c) occam_block_row.sim_$(c)) \
           views:lef-pins-on-drawn-shapes views_lef_pins.test \
           views:committed-equal-regenerated views_equal.test \
           $(foreach k,$(CORNERS),views:arc-resimulated-$(k) views_resim_$(k).test) \
           views:opensta-reads-liberty views_sta.test views:yosys-reads-liberty views_yosys.test \
           views:openroad-reads-lef views_openroad.test \
           $(foreach d,$(VIEWS_DMG),views-damage:$(d) views_damage_$(d).test)

# damage cases: name cell damage checks...
DMG_LINES := $(shell grep -v '^\#' tests/cases/damage.list | awk 'NF{print $$2"__dmg_"$$1}')
DMG_MARGINS := $(shell grep -v '^\#' tests/cases/damage.list | awk '/margins_/{print $$2"__dmg_"$$1}')

.PHONY: all help build extract test results check report clean rules drc drc-magic pulse \
        drc-klayout lvs access sim margins array damage summary bad-input slice slice-drc \
        slice-lvs slice-sim slice-margins slice-array slice-check compaction bench-compact kit-xor \
        block-slice block-slice-check block-slice-presim block-slice-report \
        block-row block-row-check block-row-report \
        views lef liberty char views-check views-update views-report io
# (sim-<corner>, margins-<corner> and their slice- twins are pattern rules,
# which make does not search for phony targets)

help:
	@echo "make [CELL=name] <target>"
	@echo "  all / build   build every cell (mag, GDS, extraction) into $(B)/"
	@echo "  test          every check below, then the summary (N passed, N failed)"
	@echo "  check         the per-cell checks of CELL (or of every cell)"
	@echo "  rules         the rules read from Magic, each proven by its DRC pattern"
	@echo "  drc           Magic full DRC and the kit's KLayout deck, each cell between taps"
	@echo "  array         both DRCs on the abutment array of all row cells"
	@echo "  lvs           netgen LVS against the hand CDL"
	@echo "  access        every signal pin has a spot a router reaches from above (mcon, met1 pad)"
	@echo "  sim           extracted netlists against the Verilog models ($(CORNERS))"
	@echo "  margins       the latches' margin tests; writes reports/margins.md"
	@echo "  pulse         the pulse generator's pulse against the latches' least writing pulse"
	@echo "  damage        damaged copies, each of which a check must catch"
	@echo "  bad-input     bad input stops with an error naming the cell; nothing built is lost"
	@echo "  slice         compact every row cell into its slice cell ($(SL)/)"
	@echo "  slice-check   the slices' DRCs (each alone), LVS, simulation, margins"
	@echo "  slice-array   both DRCs on the abutment array of all slice cells"
	@echo "  compaction    compactor properties: a widened rule never gives a smaller cell,"
	@echo "                a compacted cell does not shrink again"
	@echo "  bench-compact time the compaction of every cell; reports/compaction.md"
	@echo "  block-slice   the tiled 32-bit slice macro, placed and routed in Magic ($(BS)/)"
	@echo "  block-slice-check   its Magic and KLayout DRC, LVS against the generated schematic,"
	@echo "                the shift test on its extracted netlist ($(CORNERS)), and the shift"
	@echo "                test shown to find a register with one latch's inputs swapped"
	@echo "  block-slice-report  reports/block_slice.md"
	@echo "  block-row     the row block placed and routed by OpenROAD (ORFS sky130hd): $(BR)/"
	@echo "  block-row-check     its Magic and KLayout DRC, LVS against the powered netlist,"
	@echo "                OpenSTA and the shift test on its extraction ($(CORNERS))"
	@echo "  block-row-report    reports/block_row.md"
	@echo "  block-slice-presim  (optional) the shift test on the slices alone, before layout"
	@echo "  kit-xor       no cell equals a kit cell (XOR of diff, poly, met1); reports/kit_xor.md"
	@echo "  views         regenerate the row library's views into $(V)/: lef and liberty"
	@echo "  lef           $(V)/lef/occam_row.lef, written by Magic's lef write"
	@echo "  char          ngspice characterization, one session per corner ($(V)/char/<corner>/)"
	@echo "  liberty       $(V)/lib/occam_row__<corner>.lib from the characterization"
	@echo "  views-check   the committed lef/ and lib/ files: pins on drawn shapes, equal to the"
	@echo "                regenerated ones, one arc per cell re-simulated, read by OpenSTA, Yosys"
	@echo "                and OpenROAD; damaged copies caught"
	@echo "  views-update  copy the regenerated LEF and Liberty over the committed lef/ and lib/"
	@echo "  views-report  reports/views.md from the committed views (and the last char run times)"
	@echo "  io            d2s delay and splitter skew (bound checked); reports/io.md"
	@echo "  report        reports/signoff.md"
	@echo "  clean         remove $(B)/"

all: build
build: extract
extract: $(CELLS:%=$(S)/%.extracted)

$(S) $(R) $(C) $(D):
	@mkdir -p $@

# ---- build: the paint script and the CDL make the cell -------------------
$(S)/%.built: $$(wildcard cells/$$*/$$*.tcl cells/$$*/$$*.cdl) $(PKG) scripts/build_cell.tcl | $(S) $(C)
	@CELLS=$* OUT=$(C) $(MAGIC) scripts/build_cell.tcl > $(S)/$*.build.log 2>&1; \
	 grep -h "BUILD FAIL\|^build " $(S)/$*.build.log; \
	 grep -q "^build .*: ok" $(S)/$*.build.log && touch $@

$(S)/%.extracted: $(S)/%.built scripts/extract.tcl
	@CELLS=$* BUILD=$(C) $(MAGIC) scripts/extract.tcl > $(S)/$*.extract.log 2>&1; \
	 grep -h "^extract " $(S)/$*.extract.log; \
	 test -s $(C)/$*/$*_rc.spice && touch $@

# ---- per-cell checks (each writes build/results/<cell>.<check>) --------
$(R)/%.drc_magic: $(S)/%.built scripts/drc_magic.tcl | $(R)
	@CELLS=$* BUILD=$(C) OUT=$(R) $(MAGIC) scripts/drc_magic.tcl > $(R)/$*.drc_magic.log 2>&1; \
	 test -f $@ || echo "ERROR Magic did not run" > $@; echo "drc_magic $*: `head -1 $@`"

$(R)/%.drc_klayout: $(R)/%.drc_magic scripts/drc_klayout.tcl
	@$(TCLSH) scripts/drc_klayout.tcl $(C)/$*/$*__tap.gds $*__tap $@ > /dev/null; \
	 echo "drc_klayout $*: `head -1 $@`"

# a router reaches every signal pin from above (occam::reach)
$(R)/%.access: $(S)/%.built scripts/access.tcl tcl/occam/reach.tcl | $(R)
	@CELLS=$* BUILD=$(C) OUT=$(R) $(MAGIC) scripts/access.tcl > $(R)/$*.access.log 2>&1; \
	 test -f $@ || echo "ERROR Magic did not run" > $@; echo "access $*: `head -1 $@ | cut -c1-60`"

$(R)/%.lvs: $(S)/%.extracted scripts/lvs.tcl | $(R)
	@$(TCLSH) scripts/lvs.tcl $(C)/$*/$*.spice $* cells/$*/$*.cdl $* $@ > /dev/null; \
	 echo "lvs $*: `head -1 $@`"

# simulation and margins: one ngspice session per corner for all cells
sim: $(CORNERS:%=sim-%)
sim-%: $(CELLS:%=$(S)/%.extracted) | $(R)
	@$(TCLSH) scripts/sim.tcl -corner $* -build $(B) -out $(R) -cells "$(CELLS)"

margins: $(CORNERS:%=margins-%)
	@$(TCLSH) scripts/margins_report.tcl -out $(R) -report reports/margins.md
margins-%: $(LATCHES:%=$(S)/%.extracted) | $(R)
	@$(if $(LATCHES),$(TCLSH) scripts/margins.tcl -corner $* -build $(B) -out $(R) -cells "$(LATCHES)",true)

# the pulse generator's pulse on the real pulse path against the latches'
# least writing pulse (scripts/pulse.tcl states the margin); reports/pulse.md
PULSE_CELLS := occam_row__dly_1 occam_row__pgen_1 $(filter occam_row__ssaspl%,$(ROW))
pulse: $(CORNERS:%=pulse-%)
	@$(TCLSH) scripts/pulse.tcl -report reports/pulse.md -out $(R) -corners "$(CORNERS)"
pulse-%: $(PULSE_CELLS:%=$(S)/%.extracted) margins-% | $(R)
	@$(TCLSH) scripts/pulse.tcl -corner $* -build $(B) -out $(R) -latches "$(filter occam_row__ssaspl%,$(ROW))"

drc-magic: $(CELLS:%=$(R)/%.drc_magic)
drc-klayout: $(CELLS:%=$(R)/%.drc_klayout)
drc: drc-magic drc-klayout
lvs: $(CELLS:%=$(R)/%.lvs)
access: $(CELLS:%=$(R)/%.access)
check: drc lvs access sim $(if $(LATCHES),margins)

# ---- the slice form ------------------------------------------------------
$(S)/occam_slice__%.sliced: $(S)/occam_row__%.built scripts/compact.tcl scripts/extract.tcl $(PKG) | $(S)
	@CELLS=occam_row__$* BUILD=$(C) OUT=$(SL) $(MAGIC) scripts/compact.tcl > $(S)/occam_slice__$*.compact.log 2>&1; \
	 grep -h "^compact " $(S)/occam_slice__$*.compact.log; \
	 grep -q "^compact .* -> occam_slice__$*: " $(S)/occam_slice__$*.compact.log && \
	 CELLS=occam_slice__$* BUILD=$(SL) $(MAGIC) scripts/extract.tcl > $(S)/occam_slice__$*.extract.log 2>&1 && \
	 test -s $(SL)/occam_slice__$*/occam_slice__$*_rc.spice && touch $@

$(R)/occam_slice__%.drc_magic: $(S)/occam_slice__%.sliced scripts/drc_magic.tcl | $(R)
	@TAPS=0 CELLS=occam_slice__$* BUILD=$(SL) OUT=$(R) $(MAGIC) scripts/drc_magic.tcl > $(R)/occam_slice__$*.drc_magic.log 2>&1; \
	 test -f $@ || echo "ERROR Magic did not run" > $@; echo "drc_magic occam_slice__$*: `head -1 $@`"

$(R)/occam_slice__%.drc_klayout: $(R)/occam_slice__%.drc_magic scripts/drc_klayout.tcl
	@$(TCLSH) scripts/drc_klayout.tcl $(SL)/occam_slice__$*/occam_slice__$*.gds occam_slice__$* $@ > /dev/null; \
	 echo "drc_klayout occam_slice__$*: `head -1 $@`"

$(R)/occam_slice__%.lvs: $(S)/occam_slice__%.sliced scripts/lvs.tcl scripts/slice_cdl.tcl $$(wildcard cells/occam_row__$$*/occam_row__$$*.cdl) | $(R)
	@$(TCLSH) scripts/slice_cdl.tcl cells/occam_row__$*/occam_row__$*.cdl occam_row__$* occam_slice__$* \
	   $(SL)/occam_slice__$*/occam_slice__$*.cdl && \
	 $(TCLSH) scripts/lvs.tcl $(SL)/occam_slice__$*/occam_slice__$*.spice occam_slice__$* \
	   $(SL)/occam_slice__$*/occam_slice__$*.cdl occam_slice__$* $@ > /dev/null; \
	 echo "lvs occam_slice__$*: `head -1 $@`"

slice: $(SLICES:%=$(S)/%.sliced)
slice-drc: $(SLICES:%=$(R)/%.drc_magic) $(SLICES:%=$(R)/%.drc_klayout)
slice-lvs: $(SLICES:%=$(R)/%.lvs)
slice-sim: $(CORNERS:%=slice-sim-%)
slice-sim-%: $(SLICES:%=$(S)/%.sliced) | $(R)
	@$(TCLSH) scripts/sim.tcl -corner $* -build $(B) -out $(R) -cells "$(SLICES)" -as "$(SLICE_AS)" -netlists $(SL)
slice-margins: $(CORNERS:%=slice-margins-%)
slice-margins-%: $(SLATCHES:%=$(S)/%.sliced) | $(R)
	@$(if $(SLATCHES),$(TCLSH) scripts/margins.tcl -corner $* -build $(B) -out $(R) -cells "$(SLATCHES)" \
	   -as "$(filter occam_slice__ssaspl%,$(SLICE_AS))" -netlists $(SL),true)
slice-check: slice-drc slice-lvs slice-sim $(if $(SLATCHES),slice-margins)

slice-array: $(R)/occam_slice_array.drc_magic $(R)/occam_slice_array.drc_klayout
$(R)/occam_slice_array.drc_magic: $(ALLSLICES:%=$(S)/%.sliced) scripts/drc_array.tcl | $(R)
	@TOP=occam_slice_array TAPS=0 CELLS="$(ALLSLICES)" BUILD=$(SL) OUT=$(R) $(MAGIC) scripts/drc_array.tcl \
	   > $(R)/slice_array.log 2>&1; \
	 test -f $@ || echo "ERROR Magic did not run" > $@; echo "slice array drc_magic: `head -1 $@`"
$(R)/occam_slice_array.drc_klayout: $(R)/occam_slice_array.drc_magic
	@$(TCLSH) scripts/drc_klayout.tcl $(SL)/occam_slice_array/occam_slice_array.gds occam_slice_array $@ > /dev/null; \
	 echo "slice array drc_klayout: `head -1 $@`"

# ---- the tiled slice macro: a 32-bit register assembled and routed in Magic
#      (scripts/block_slice.tcl) from the slice cells; its schematic is
#      generated from the register's structure (scripts/block_slice_sch.tcl)
BS := $(B)/block_slice
BSTOP := occam_block_slice
BS_SLICES := occam_slice__ssaspl_1 occam_slice__pgen_1 occam_slice__dly_1
BS_TCL := scripts/block_slice.tcl tcl/occam/register.tcl tcl/occam/route.tcl
# a check of the macro runs only when it was built, else its result is ERROR
BS_IF = if head -1 $(R)/$(BSTOP).build | grep -q '^PASS'; then
BS_FI = ; else echo "ERROR the macro was not built (`head -1 $(R)/$(BSTOP).build | cut -d' ' -f2-`)" > $@; fi

block-slice: $(R)/$(BSTOP).build
$(R)/$(BSTOP).build: $(BS_SLICES:%=$(S)/%.sliced) $(BS_TCL) $(PKG) | $(R)
	@mkdir -p $(BS); SLICES=$(SL) OUT=$(BS) RESULTS=$(R) $(MAGIC) scripts/block_slice.tcl > $(BS)/build.log 2>&1; \
	 test -f $@ || echo "ERROR Magic did not run" > $@; \
	 test -f $(R)/$(BSTOP).drc_magic || echo "ERROR Magic did not run" > $(R)/$(BSTOP).drc_magic; \
	 echo "block-slice build: `head -1 $@`"; echo "block-slice drc_magic: `head -1 $(R)/$(BSTOP).drc_magic`"
$(R)/$(BSTOP).drc_magic: $(R)/$(BSTOP).build
	@true
$(R)/$(BSTOP).drc_klayout: $(R)/$(BSTOP).build scripts/drc_klayout.tcl
	@$(BS_IF) $(TCLSH) scripts/drc_klayout.tcl $(BS)/$(BSTOP)/$(BSTOP).gds $(BSTOP) $@ > /dev/null $(BS_FI); \
	 echo "block-slice drc_klayout: `head -1 $@`"
# (the flattened macro, for LVS only)
$(S)/$(BSTOP).extracted: $(R)/$(BSTOP).build scripts/extract.tcl
	@rm -f $@; head -1 $(R)/$(BSTOP).build | grep -q '^PASS' && \
	 RC=0 CELLS=$(BSTOP) BUILD=$(BS)/flat $(MAGIC) scripts/extract.tcl > $(BS)/extract.log 2>&1; \
	 grep -h "^extract " $(BS)/extract.log 2>/dev/null; touch $@
# the schematic: the slices' schematics from their row cells' hand CDLs
$(BS)/sch/$(BSTOP).spice: scripts/block_slice_sch.tcl scripts/slice_cdl.tcl tcl/occam/register.tcl \
	  $(foreach c,$(BS_SLICES),cells/$(c:occam_slice__%=occam_row__%)/$(c:occam_slice__%=occam_row__%).cdl)
	@mkdir -p $(BS)/sch; for c in $(BS_SLICES); do r=$${c/occam_slice__/occam_row__}; \
	   $(TCLSH) scripts/slice_cdl.tcl cells/$$r/$$r.cdl $$r $$c $(BS)/sch/$$c.cdl || exit 1; done; \
	 $(TCLSH) scripts/block_slice_sch.tcl $@ $(BS)/sch
$(R)/$(BSTOP).lvs: $(S)/$(BSTOP).extracted $(BS)/sch/$(BSTOP).spice scripts/lvs.tcl
	@$(BS_IF) $(TCLSH) scripts/lvs.tcl $(BS)/flat/$(BSTOP)/$(BSTOP).spice $(BSTOP) \
	   $(BS)/sch/$(BSTOP).spice $(BSTOP) $@ > /dev/null $(BS_FI); \
	 echo "block-slice lvs: `head -1 $@`"
# the shift test, one ngspice per corner, on the extracted netlist: the
# macro's hierarchical extraction with its wiring's capacitance (written by
# the build), each slice's subcircuit its own R-C extraction
# (scripts/block_slice_simnet.tcl)
BS_RC := $(foreach c,$(BS_SLICES),$(SL)/$(c)/$(c)_rc.spice)
$(R)/$(BSTOP).sim_%: $(R)/$(BSTOP).build scripts/block_slice_sim.tcl $(SPICE_LIB) scripts/block_slice_simnet.tcl \
	  $(BS_SLICES:%=$(S)/%.sliced)
	@$(BS_IF) rm -f $@; mkdir -p $(BS)/sim; \
	   if $(TCLSH) scripts/block_slice_simnet.tcl $(BS)/$(BSTOP)/sim/$(BSTOP)_c.spice $(BSTOP) \
	        $(BS)/sim/$(BSTOP)_$*.spice $(BS_RC) > $(BS)/sim/simnet_$*.log 2>&1; then \
	     $(TCLSH) scripts/block_slice_sim.tcl -corner $* -netlist $(BS)/sim/$(BSTOP)_$*.spice \
	       -cell $(BSTOP) -out $@ -work $(BS)/sim > /dev/null; \
	   else echo "ERROR `tail -1 $(BS)/sim/simnet_$*.log`" > $@; fi $(BS_FI); \
	 echo "block-slice sim $*: `head -1 $@`"
# (optional, not in `make test`) the same test before layout: the register
# built of the slices' extracted netlists, no wiring
$(BS)/pre/$(BSTOP).spice: $(BS_SLICES:%=$(S)/%.sliced) scripts/block_slice_sch.tcl tcl/occam/register.tcl
	@mkdir -p $(BS)/pre; $(TCLSH) scripts/block_slice_sch.tcl $@ $(SL) "@/@_rc.spice" > /dev/null
$(R)/$(BSTOP).presim_%: $(BS)/pre/$(BSTOP).spice scripts/block_slice_sim.tcl $(SPICE_LIB)
	@$(TCLSH) scripts/block_slice_sim.tcl -corner $* -netlist $< -cell $(BSTOP) -out $@ -work $(BS)/sim \
	   -label "slices only, before layout" > /dev/null; echo "block-slice presim $*: `head -1 $@`"

# the shift test shown to bite: the generated schematic with L1 of group 1
# fed D and D_N swapped must show that latch's bit wrong (3 clocks, tt)
$(R)/$(BSTOP).sim_catches_a_swapped_latch: $(BS)/sch/$(BSTOP).spice scripts/block_slice_sim.tcl $(SPICE_LIB) | $(R)
	@mkdir -p $(BS)/dmg; awk '$$1 == "XL1_1" { t = $$3; $$3 = $$4; $$4 = t } { print }' $< > $(BS)/dmg/$(BSTOP)_swap.spice; \
	 if ! grep -q "^XL1_1 P[0-9]* SI_N SI " $(BS)/dmg/$(BSTOP)_swap.spice; then \
	   echo "ERROR the damaged copy was not made (no XL1_1 CKP D D_N line in $<)" > $@; \
	 else $(TCLSH) scripts/block_slice_sim.tcl -corner tt_025C_1v80 -netlist $(BS)/dmg/$(BSTOP)_swap.spice \
	   -cell $(BSTOP) -cycles 3 -out $(BS)/dmg/sim.txt -work $(BS)/dmg -label "L1_1 D/D_N swapped" > /dev/null; \
	   if grep -q "^mismatch .* latch L1_1 " $(BS)/dmg/sim.txt; then \
	     echo "PASS the shift test finds L1_1's bit wrong: `grep -c '^mismatch' $(BS)/dmg/sim.txt` mismatches" > $@; \
	   else echo "FAIL the shift test did not find the swapped latch: `head -1 $(BS)/dmg/sim.txt 2>/dev/null`" > $@; fi; fi; \
	 echo "block-slice sim on a damaged register: `head -1 $@`"

BS_CHECKS := $(R)/$(BSTOP).drc_magic $(R)/$(BSTOP).drc_klayout $(R)/$(BSTOP).lvs $(CORNERS:%=$(R)/$(BSTOP).sim_%) \
             $(R)/$(BSTOP).sim_catches_a_swapped_latch
block-slice-check: $(BS_CHECKS)
block-slice-presim: $(CORNERS:%=$(R)/$(BSTOP).presim_%)
block-slice-report: block-slice-check
	@$(TCLSH) scripts/block_slice_report.tcl -out $(R) -report reports/block_slice.md \
	   -access $(BS)/$(BSTOP)/access.txt

# ---- the row block: a 32-bit register and every other row cell, placed
#      and routed by OpenROAD (ORFS, platform sky130hd) with our LEF,
#      Liberty and GDS; signed off here (Magic DRC, KLayout, netgen LVS,
#      OpenSTA at both corners, ngspice shift test on the extraction)
FLOW_HOME ?= /opt/orfs/flow
BR := $(B)/block_row
BRTOP := occam_block_row
BR_RES = $(BR)/orfs/results/sky130hd/$(BRTOP)/base
ROW_LEF ?= lef/occam_row.lef
BR_IF = if head -1 $(R)/$(BRTOP).route | grep -q '^PASS'; then
BR_FI = ; else echo "ERROR the block was not routed (`head -1 $(R)/$(BRTOP).route | cut -d' ' -f2-`)" > $@; fi
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$(1).lib
KIT_SPICE = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

$(BR)/$(BRTOP).v: tcl/occam/block_row.tcl tcl/occam/register.tcl scripts/block_row_netlist.tcl \
	  $(foreach c,$(ROW),cells/$(c)/$(c).cdl)
	@mkdir -p $(BR); $(TCLSH) scripts/block_row_netlist.tcl $@
# the flow: one run (about 2 minutes on 2 cores); PASS when it ends with a
# routed GDS and the detailed router left no violation. (The flow's make
# runs on its own, without this make's flags: under -k and -j it asked for
# files its own rules had not yet made.)
block-row: $(R)/$(BRTOP).route
$(R)/$(BRTOP).route: $(BR)/$(BRTOP).v $(ROW:%=$(S)/%.built) $(ROW_LEF) $(CORNERS:%=lib/occam_row__%.lib) \
	  blocks/row/config.mk blocks/row/constraint.sdc blocks/row/protect.tcl | $(R)
	@echo "block-row: OpenROAD flow on $(BRTOP) (log $(BR)/flow.log)"
	@rm -rf $(BR)/orfs $(BR)/gds; mkdir -p $(BR)/gds; cp $(foreach c,$(ROW),$(C)/$(c)/$(c).gds) $(BR)/gds/; \
	 env -u MAKEFLAGS -u MFLAGS make --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/blocks/row/config.mk \
	   WORK_HOME=$(CURDIR)/$(BR)/orfs OCCAM_ROOT=$(CURDIR) OCCAM_BLOCK=$(CURDIR)/$(BR) NUM_CORES=2 \
	   > $(BR)/flow.log 2>&1; rc=$$?; \
	 v=`grep "Number of violations" $(BR)/flow.log | tail -1 | awk '{print $$NF}' | tr -d .`; \
	 if [ $$rc -eq 0 ] && [ -s $(BR_RES)/6_final.gds ] && [ "$$v" = 0 ]; then \
	   echo "PASS routed, 0 router violations" > $@; \
	 elif [ -s $(BR_RES)/6_final.gds ]; then echo "FAIL routed with $$v router violations" > $@; \
	 else echo "ERROR the flow stopped (exit $$rc): `grep -m1 -E '^\[ERROR|^Error' $(BR)/flow.log`" > $@; fi; \
	 echo "block-row route: `head -1 $@`"
# Magic: DRC and the two extractions; the powered netlist and the figures
$(R)/$(BRTOP).drc_magic: $(R)/$(BRTOP).route scripts/gds_signoff.tcl
	@$(BR_IF) rm -rf $(BR)/signoff; GDS=$(BR_RES)/6_final.gds TOP=$(BRTOP) OUT=$(BR)/signoff RESULT=$@ \
	   $(MAGIC) scripts/gds_signoff.tcl > $(BR)/signoff.log 2>&1; test -f $@ || echo "ERROR Magic did not run" > $@ \
	 $(BR_FI); echo "block-row drc_magic: `head -1 $@`"
$(R)/$(BRTOP).drc_klayout: $(R)/$(BRTOP).route scripts/drc_klayout.tcl
	@$(BR_IF) $(TCLSH) scripts/drc_klayout.tcl $(BR_RES)/6_final.gds $(BRTOP) $@ > /dev/null $(BR_FI); \
	 echo "block-row drc_klayout: `head -1 $@`"
$(BR)/$(BRTOP)_pwr.v: $(R)/$(BRTOP).route scripts/block_row_odb.tcl
	@ODB=$(BR_RES)/6_final.odb VERILOG=$@ FIGURES=$(BR)/figures.txt \
	   openroad -no_init -exit scripts/block_row_odb.tcl > $(BR)/odb.log 2>&1 || rm -f $@
# LVS: the extracted GDS against the powered netlist with our CDLs and the
# kit's SPICE
$(R)/$(BRTOP).lvs: $(R)/$(BRTOP).drc_magic $(BR)/$(BRTOP)_pwr.v scripts/v2spice.tcl scripts/lvs.tcl
	@$(BR_IF) $(TCLSH) scripts/v2spice.tcl -verilog $(BR)/$(BRTOP)_pwr.v -top $(BRTOP) -out $(BR)/$(BRTOP)_sch.spice \
	   -lib "$(foreach c,$(ROW),cells/$(c)/$(c).cdl) $(KIT_SPICE)" > /dev/null && \
	 $(TCLSH) scripts/lvs.tcl $(BR)/signoff/$(BRTOP).spice $(BRTOP) $(BR)/$(BRTOP)_sch.spice $(BRTOP) $@ > /dev/null \
	 $(BR_FI); test -f $@ || echo "ERROR no schematic" > $@; echo "block-row lvs: `head -1 $@`"
# OpenSTA with our Liberty and the kit's, the router's parasitics
$(R)/$(BRTOP).sta_%: $(R)/$(BRTOP).route scripts/block_row_sta.tcl
	@$(BR_IF) CORNER=$* OCCAM_LIB=lib/occam_row__$*.lib KIT_LIB=$(call KIT_LIB,$*) NETLIST=$(BR_RES)/6_final.v \
	   SPEF=$(BR_RES)/6_final.spef SDC=blocks/row/constraint.sdc TOP=$(BRTOP) OUT=$@ REPORT=$(BR)/sta_$*.rpt \
	   sta -no_init -exit scripts/block_row_sta.tcl > $(BR)/sta_$*.log 2>&1; test -f $@ || echo "ERROR OpenSTA did not run" > $@ \
	 $(BR_FI); echo "block-row sta $*: `head -1 $@`"
# the shift test on the extracted netlist (with capacitance), one ngspice per corner
$(R)/$(BRTOP).sim_%: $(R)/$(BRTOP).drc_magic scripts/block_row_sim.tcl scripts/block_slice_sim.tcl $(SPICE_LIB)
	@$(BR_IF) $(TCLSH) scripts/block_row_sim.tcl -corner $* -netlist $(BR)/signoff/$(BRTOP)_c.spice -cell $(BRTOP) \
	   -out $@ -work $(BR)/sim > /dev/null $(BR_FI); echo "block-row sim $*: `head -1 $@ | cut -c1-100`"
BR_CHECKS := $(R)/$(BRTOP).route $(R)/$(BRTOP).drc_magic $(R)/$(BRTOP).drc_klayout $(R)/$(BRTOP).lvs \
             $(CORNERS:%=$(R)/$(BRTOP).sta_%) $(CORNERS:%=$(R)/$(BRTOP).sim_%)
block-row-check: $(BR_CHECKS)
block-row-report: block-row-check
	@$(TCLSH) scripts/block_row_report.tcl -out $(R) -figures $(BR)/figures.txt -report reports/block_row.md

# ---- compactor properties and figures --------------------------------------
compaction: $(CELLS:%=$(R)/%.widen) $(SLICES:%=$(R)/%.recompact)
$(R)/occam_row__%.widen: $(S)/occam_row__%.built $(PKG) tests/60_compaction_a_widened_rule_never_gives_a_smaller_cell.tcl | $(R)
	@CELLS=occam_row__$* BUILD=$(C) OUT=$(R) $(MAGIC) tests/60_compaction_a_widened_rule_never_gives_a_smaller_cell.tcl \
	   > $(R)/occam_row__$*.widen.log 2>&1; \
	 test -f $@ || echo "ERROR Magic did not run" > $@; echo "widen occam_row__$*: `head -1 $@`"
$(R)/occam_slice__%.recompact: $(S)/occam_slice__%.sliced $(PKG) tests/61_compaction_a_compacted_cell_does_not_shrink_again.tcl | $(R)
	@CELLS=occam_slice__$* BUILD=$(SL) OUT=$(R) $(MAGIC) tests/61_compaction_a_compacted_cell_does_not_shrink_again.tcl \
	   > $(R)/occam_slice__$*.recompact.log 2>&1; \
	 test -f $@ || echo "ERROR Magic did not run" > $@; echo "recompact occam_slice__$*: `head -1 $@`"

bench-compact: $(ROW:%=$(S)/%.built)
	@CELLS="$(ROW)" BUILD=$(C) WORK=$(B)/bench_compact REPORT=reports/compaction.md \
	   $(MAGIC) scripts/bench_compact.tcl 2>&1 | grep "^bench"

# ---- no cell equals a kit cell (KLayout XOR of diffusion, poly, met1) ------
KIT_GDS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
kit-xor: $(R)/kit_xor.check $(R)/kit_xor_catches_a_kit_copy.check
$(R)/kit_xor.check: $(ROW:%=$(S)/%.built) $(ALLSLICES:%=$(S)/%.sliced) scripts/kit_xor.py | $(R)
	@OCCAM_XOR_CELLS="$(foreach c,$(ROW),$(C)/$(c)/$(c).gds:$(c)) $(foreach c,$(ALLSLICES),$(SL)/$(c)/$(c).gds:$(c))" \
	 OCCAM_XOR_RESULT=$@ OCCAM_XOR_REPORT=reports/kit_xor.md klayout -b -r scripts/kit_xor.py > $(R)/kit_xor.log 2>&1; \
	 test -f $@ || echo "ERROR KLayout did not run" > $@; echo "kit xor: `head -1 $@`"
# the check shown to bite: a kit cell handed in as one of ours must be found equal
$(R)/kit_xor_catches_a_kit_copy.check: scripts/kit_xor.py | $(R)
	@OCCAM_XOR_CELLS="$(KIT_GDS):sky130_fd_sc_hd__inv_1" OCCAM_XOR_RESULT=$(R)/kit_xor_dmg.txt \
	 klayout -b -r scripts/kit_xor.py > /dev/null 2>&1; \
	 if head -1 $(R)/kit_xor_dmg.txt 2>/dev/null | grep -q "^FAIL"; then echo "PASS the kit's inv_1 is found equal" > $@; \
	 else echo "FAIL a kit cell was not found equal: `head -1 $(R)/kit_xor_dmg.txt 2>/dev/null`" > $@; fi; \
	 echo "kit xor on a kit copy: `head -1 $@`"

# ---- the rules, each proven by its DRC pattern --------------------------
rules: $(R)/rules.test
$(R)/rules.test: $(PKG) tests/10_rules.tcl | $(R)
	@OUT=$@ $(MAGIC) tests/10_rules.tcl > $(R)/rules.log 2>&1; \
	 test -f $@ || echo "ERROR Magic did not run" > $@; echo "rules: `head -1 $@`"

# ---- abutment array of all row cells ------------------------------------
array: $(R)/occam_row_array.drc_magic $(R)/occam_row_array.drc_klayout
$(R)/occam_row_array.drc_magic: $(ROW:%=$(S)/%.built) scripts/drc_array.tcl | $(R)
	@CELLS="$(ROW)" BUILD=$(C) OUT=$(R) $(MAGIC) scripts/drc_array.tcl > $(R)/array.log 2>&1; \
	 test -f $@ || echo "ERROR Magic did not run" > $@; echo "array drc_magic: `head -1 $@`"
$(R)/occam_row_array.drc_klayout: $(R)/occam_row_array.drc_magic
	@$(TCLSH) scripts/drc_klayout.tcl $(C)/occam_row_array/occam_row_array.gds occam_row_array $@ > /dev/null; \
	 echo "array drc_klayout: `head -1 $@`"

# ---- damage: copies made from the built cells (row and slice), every listed
#      check must fail. A slice copy is checked as its slice is: its DRCs alone,
#      LVS against the slice schematic, simulation against the row cell's model.
DMG_ROW := $(filter occam_row__%,$(DMG_LINES))
DMG_SLICE := $(filter occam_slice__%,$(DMG_LINES))
DMG_SLICE_CELLS := $(sort $(foreach d,$(DMG_SLICE),$(firstword $(subst __dmg_, ,$(d)))))
damage: $(S)/damage.checked
$(S)/damage.made: $(ROW:%=$(S)/%.built) $(DMG_SLICE_CELLS:%=$(S)/%.sliced) tests/cases/damage.list scripts/damage.tcl | $(D)
	@rm -rf $(D)/*; \
	 CASES="`grep -v '^#' tests/cases/damage.list | awk '$$2 ~ /^occam_row__/'`" BUILD=$(C) OUT=$(D) \
	   $(MAGIC) scripts/damage.tcl > $(S)/damage.log 2>&1; \
	 CASES="`grep -v '^#' tests/cases/damage.list | awk '$$2 ~ /^occam_slice__/'`" BUILD=$(SL) OUT=$(D) \
	   $(MAGIC) scripts/damage.tcl >> $(S)/damage.log 2>&1; grep -h "^damage " $(S)/damage.log; \
	 test `grep -c "^damage " $(S)/damage.log` -eq $(words $(DMG_LINES)) && touch $@
$(S)/damage.checked: $(S)/damage.made scripts/sim.tcl $(SPICE_LIB) scripts/lvs.tcl scripts/drc_klayout.tcl scripts/slice_cdl.tcl \
	  scripts/access.tcl tcl/occam/reach.tcl | $(R)
	@CELLS="$(DMG_ROW)" BUILD=$(D) OUT=$(R) $(MAGIC) scripts/drc_magic.tcl > $(S)/damage.drc.log 2>&1
	@$(if $(DMG_SLICE),TAPS=0 CELLS="$(DMG_SLICE)" BUILD=$(D) OUT=$(R) $(MAGIC) scripts/drc_magic.tcl >> $(S)/damage.drc.log 2>&1,true)
	@CELLS="$(DMG_ROW)" BUILD=$(D) OUT=$(R) $(MAGIC) scripts/access.tcl > $(S)/damage.access.log 2>&1
	@CELLS="$(DMG_LINES)" BUILD=$(D) $(MAGIC) scripts/extract.tcl > $(S)/damage.extract.log 2>&1
	@for d in $(DMG_LINES); do base=$${d%__dmg_*}; row=$${base/occam_slice__/occam_row__}; \
	   if [ $$base = $$row ]; then gds=$(D)/$$d/$${d}__tap.gds; top=$${d}__tap; sch=cells/$$base/$$base.cdl; \
	   else gds=$(D)/$$d/$$d.gds; top=$$d; sch=$(D)/$$d/$$base.cdl; \
	     $(TCLSH) scripts/slice_cdl.tcl cells/$$row/$$row.cdl $$row $$base $$sch; fi; \
	   $(TCLSH) scripts/drc_klayout.tcl $$gds $$top $(R)/$$d.drc_klayout > /dev/null & \
	   $(TCLSH) scripts/lvs.tcl $(D)/$$d/$$d.spice $$d $$sch $$base $(R)/$$d.lvs > /dev/null; \
	 done; wait
	@as=""; for d in $(DMG_LINES); do b=$${d%__dmg_*}; as="$$as $$d=$${b/occam_slice__/occam_row__}"; done; \
	 mas=""; for d in $(DMG_MARGINS); do b=$${d%__dmg_*}; mas="$$mas $$d=$${b/occam_slice__/occam_row__}"; done; \
	 for k in $(CORNERS); do \
	   $(TCLSH) scripts/sim.tcl -corner $$k -build $(B) -out $(R) -cells "$(DMG_LINES)" -as "$$as" \
	     -netlists $(D) > $(S)/damage.sim_$$k.log 2>&1 & \
	   $(if $(DMG_MARGINS),$(TCLSH) scripts/margins.tcl -corner $$k -build $(B) -out $(R) \
	     -cells "$(DMG_MARGINS)" -as "$$mas" -netlists $(D) > $(S)/damage.margins_$$k.log 2>&1 &,) \
	 done; wait
	@touch $@

# ---- views of the row library: LEF (Magic) and Liberty (our characterization)
#      Always the whole row library (CELL= does not apply). Regenerated into
#      build/views/; the committed copies in lef/ and lib/ are what the checks
#      read, and they must equal the regenerated ones (views-update copies).
V := $(B)/views
ROW_LEF := lef/occam_row.lef
ROW_LIBS := $(CORNERS:%=lib/occam_row__%.lib)
REGEN_LEF := $(V)/lef/occam_row.lef
REGEN_LIBS := $(CORNERS:%=$(V)/lib/occam_row__%.lib)
CHAR_IN := $(wildcard tests/cases/char/*.char cells/*/*.char) $(foreach c,$(ROW),cells/$(c)/$(c).cdl)

views: lef liberty
lef: $(REGEN_LEF)
$(REGEN_LEF): $(ROW:%=$(S)/%.built) scripts/lef.tcl
	@mkdir -p $(@D); CELLS="$(ROW)" BUILD=$(C) OUT=$@ $(MAGIC) scripts/lef.tcl > $(V)/lef.log 2>&1; \
	 grep -h "^lef" $(V)/lef.log | grep -v ": ok$$"; test -s $@

# one ngspice session per corner holds every cell (scripts/char.tcl); the
# per-cell results <cell>.char_<corner> go to the summary
char: $(CORNERS:%=$(S)/char_%.done)
$(S)/char_%.done: $(ROW:%=$(S)/%.extracted) scripts/char.tcl $(SPICE_LIB) $(CHAR_IN) | $(R)
	@echo "char $*: $(words $(ROW)) cells in one ngspice session"
	@rm -rf $(V)/char/$*; $(TCLSH) scripts/char.tcl -corner $* -build $(B) -out $(V)/char -results $(R) \
	   -cells "$(ROW)" > $(V)/char_$*.log 2>&1; \
	 grep -h "done in\|ERROR" $(V)/char_$*.log; grep -q "done in" $(V)/char_$*.log && touch $@

liberty: $(REGEN_LIBS)
$(V)/lib/occam_row__%.lib: $(S)/char_%.done scripts/liberty.tcl
	@$(TCLSH) scripts/liberty.tcl -corner $* -char $(V)/char -cells "$(ROW)" -out $@

views-update: views
	@mkdir -p lef lib; cp $(REGEN_LEF) $(ROW_LEF); for k in $(CORNERS); do \
	   cp $(V)/lib/occam_row__$$k.lib lib/occam_row__$$k.lib; done; \
	 echo "views-update: $(ROW_LEF) $(ROW_LIBS) replaced by the regenerated views"

views-report: $(ROW_LEF) $(ROW_LIBS) scripts/views_report.tcl
	@$(TCLSH) scripts/views_report.tcl -lef $(ROW_LEF) -libs "$(ROW_LIBS)" \
	   -kitlib $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib \
	   -chars "$(CORNERS:%=$(V)/char_%.log)" -report reports/views.md

views-check: $(R)/views_lef_pins.test $(R)/views_equal.test $(CORNERS:%=$(R)/views_resim_%.test) \
             $(R)/views_sta.test $(R)/views_yosys.test $(R)/views_openroad.test $(R)/views_damage.test

$(R)/views_lef_pins.test: $(ROW_LEF) $(ROW:%=$(S)/%.built) tests/50_views_lef_pins_lie_on_drawn_pin_shapes.tcl \
                          scripts/lefread.tcl scripts/gdsread.tcl $(SPICE_LIB) $(CHECK_LIB) | $(R)
	@$(TCLSH) tests/50_views_lef_pins_lie_on_drawn_pin_shapes.tcl -lef $(ROW_LEF) -build $(C) \
	   -cells "$(ROW)" -out $@ > /dev/null; echo "views lef pins: `head -1 $@`"
$(R)/views_equal.test: $(ROW_LEF) $(ROW_LIBS) $(REGEN_LEF) $(REGEN_LIBS) tests/51_views_lef_and_liberty_equal_regenerated.tcl $(CHECK_LIB) | $(R)
	@$(TCLSH) tests/51_views_lef_and_liberty_equal_regenerated.tcl \
	   -pairs "$(ROW_LEF) $(REGEN_LEF) $(foreach k,$(CORNERS),lib/occam_row__$(k).lib $(V)/lib/occam_row__$(k).lib)" \
	   -out $@ > /dev/null; echo "views equal regenerated: `head -1 $@`"
$(R)/views_resim_%.test: lib/occam_row__%.lib $(ROW:%=$(S)/%.extracted) scripts/libread.tcl \
                         tests/52_views_liberty_arc_resimulated_within_10pct.tcl $(SPICE_LIB) $(CHECK_LIB) | $(R)
	@$(TCLSH) tests/52_views_liberty_arc_resimulated_within_10pct.tcl -lib $< -corner $* -build $(B) \
	   -cells "$(ROW)" -out $@ > /dev/null; echo "views resim $*: `head -1 $@`"
$(R)/views_sta.test: $(ROW_LIBS) tests/53_views_opensta_reads_both_liberty_files.tcl $(CHECK_LIB) | $(R)
	@$(TCLSH) tests/53_views_opensta_reads_both_liberty_files.tcl -libs "$(ROW_LIBS)" -cells "$(ROW)" \
	   -out $@ -work $(V)/sta > /dev/null; echo "views opensta: `head -1 $@`"
$(R)/views_yosys.test: $(ROW_LIBS) tests/54_views_yosys_reads_both_liberty_files.tcl $(CHECK_LIB) | $(R)
	@$(TCLSH) tests/54_views_yosys_reads_both_liberty_files.tcl -libs "$(ROW_LIBS)" -cells "$(ROW)" \
	   -out $@ > /dev/null; echo "views yosys: `head -1 $@`"
$(R)/views_openroad.test: $(ROW_LEF) tests/55_views_openroad_reads_lef_with_kit_techlef.tcl $(SPICE_LIB) $(CHECK_LIB) | $(R)
	@$(TCLSH) tests/55_views_openroad_reads_lef_with_kit_techlef.tcl -lef $(ROW_LEF) -cells "$(ROW)" \
	   -out $@ > /dev/null; echo "views openroad: `head -1 $@`"
# damaged copies of the committed views, each caught by every listed check
$(R)/views_damage.test: $(ROW_LEF) $(firstword $(ROW_LIBS)) $(REGEN_LEF) $(firstword $(REGEN_LIBS)) \
                        $(ROW:%=$(S)/%.extracted) tests/cases/views_damage.list \
                        tests/5[0-2]_views_*.tcl tests/56_views_damaged_lef_and_liberty_are_caught.tcl \
                        $(SPICE_LIB) $(CHECK_LIB) | $(R)
	@$(TCLSH) tests/56_views_damaged_lef_and_liberty_are_caught.tcl -cases tests/cases/views_damage.list \
	   -lef $(ROW_LEF) -lef-regen $(REGEN_LEF) -lib $(firstword $(ROW_LIBS)) -lib-regen $(firstword $(REGEN_LIBS)) \
	   -corner $(firstword $(CORNERS)) -build $(B) -cells "$(ROW)" -out $@ > /dev/null; \
	 echo "views damage: `head -1 $@`"

# ---- interface cells: d2s delay, splitter skew (bound stated in the script)
IO_CELLS := occam_row__d2s_1 occam_row__split_1
io: $(R)/io.done
$(R)/io.done: $(IO_CELLS:%=$(S)/%.extracted) scripts/measure_io.tcl $(SPICE_LIB) | $(R)
	@$(TCLSH) scripts/measure_io.tcl -build $(B) -out $(R) -report reports/io.md \
	   -corners "$(CORNERS)" > $(R)/io.log 2>&1; grep -h "^measure_io" $(R)/io.log; touch $@

# ---- everything -----------------------------------------------------------
results: rules bad-input drc lvs access sim margins pulse array damage slice-check slice-array compaction kit-xor \
         views-check io block-slice-check block-row-check

# ---- bad input stops with an error naming the cell and the problem -------
bad-input: $(R)/bad_input.test
$(R)/bad_input.test: $(PKG) scripts/build_cell.tcl tests/20_bad_input.tcl $(wildcard tests/cases/bad/*/*) | $(R)
	@$(TCLSH) tests/20_bad_input.tcl $@ > $(R)/bad_input.log 2>&1; \
	 test -f $@ || echo "ERROR the test did not run" > $@; echo "bad input: `head -1 $@`"

CELLCHECKS := occam_row__*:access occam_row__*:widen occam_slice__*:recompact \
   $(if $(filter occam_row__pgen_1,$(CELLS)),$(CORNERS:%=occam_row__pgen_1:pulse_%)) \
   $(CORNERS:%=occam_row__*:char_%) \
   $(foreach c,$(filter $(IO_CELLS),$(CELLS)),$(CORNERS:%=$(c):io_%))

test:
	@$(MAKE) -k --no-print-directory results; \
	 $(TCLSH) scripts/summary.tcl -out $(R) -cells "$(CELLS) $(SLICES)" -corners "$(CORNERS)" \
	   -latches "$(LATCHES) $(SLATCHES)" -library "$(LIBRARY)" \
	   -cellchecks "$(CELLCHECKS)" -damage tests/cases/damage.list $(if $(CELL),-cell $(CELL))

summary:
	@$(TCLSH) scripts/summary.tcl -out $(R) -cells "$(CELLS) $(SLICES)" -corners "$(CORNERS)" \
	   -latches "$(LATCHES) $(SLATCHES)" -library "$(LIBRARY)" \
	   -cellchecks "$(CELLCHECKS)" -damage tests/cases/damage.list $(if $(CELL),-cell $(CELL))

report: results
	@$(TCLSH) scripts/report.tcl -out $(R) -build $(C) -cells "$(ROW)" -corners "$(CORNERS)" \
	   -report reports/signoff.md
	@cp $(R)/rules.md reports/rules.md && echo "report: reports/rules.md"

clean:
	rm -rf $(B)
