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
        drc-klayout lvs sim margins array damage summary bad-input slice slice-drc \
        slice-lvs slice-sim slice-margins slice-array slice-check compaction bench-compact kit-xor \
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
check: drc lvs sim $(if $(LATCHES),margins)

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
$(S)/damage.checked: $(S)/damage.made scripts/sim.tcl scripts/lvs.tcl scripts/drc_klayout.tcl scripts/slice_cdl.tcl | $(R)
	@CELLS="$(DMG_ROW)" BUILD=$(D) OUT=$(R) $(MAGIC) scripts/drc_magic.tcl > $(S)/damage.drc.log 2>&1
	@$(if $(DMG_SLICE),TAPS=0 CELLS="$(DMG_SLICE)" BUILD=$(D) OUT=$(R) $(MAGIC) scripts/drc_magic.tcl >> $(S)/damage.drc.log 2>&1,true)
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
$(S)/char_%.done: $(ROW:%=$(S)/%.extracted) scripts/char.tcl $(CHAR_IN) | $(R)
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
                          scripts/lefread.tcl scripts/gdsread.tcl | $(R)
	@$(TCLSH) tests/50_views_lef_pins_lie_on_drawn_pin_shapes.tcl -lef $(ROW_LEF) -build $(C) \
	   -cells "$(ROW)" -out $@ > /dev/null; echo "views lef pins: `head -1 $@`"
$(R)/views_equal.test: $(ROW_LEF) $(ROW_LIBS) $(REGEN_LEF) $(REGEN_LIBS) tests/51_views_lef_and_liberty_equal_regenerated.tcl | $(R)
	@$(TCLSH) tests/51_views_lef_and_liberty_equal_regenerated.tcl \
	   -pairs "$(ROW_LEF) $(REGEN_LEF) $(foreach k,$(CORNERS),lib/occam_row__$(k).lib $(V)/lib/occam_row__$(k).lib)" \
	   -out $@ > /dev/null; echo "views equal regenerated: `head -1 $@`"
$(R)/views_resim_%.test: lib/occam_row__%.lib $(ROW:%=$(S)/%.extracted) scripts/libread.tcl \
                         tests/52_views_liberty_arc_resimulated_within_10pct.tcl | $(R)
	@$(TCLSH) tests/52_views_liberty_arc_resimulated_within_10pct.tcl -lib $< -corner $* -build $(B) \
	   -cells "$(ROW)" -out $@ > /dev/null; echo "views resim $*: `head -1 $@`"
$(R)/views_sta.test: $(ROW_LIBS) tests/53_views_opensta_reads_both_liberty_files.tcl | $(R)
	@$(TCLSH) tests/53_views_opensta_reads_both_liberty_files.tcl -libs "$(ROW_LIBS)" -cells "$(ROW)" \
	   -out $@ -work $(V)/sta > /dev/null; echo "views opensta: `head -1 $@`"
$(R)/views_yosys.test: $(ROW_LIBS) tests/54_views_yosys_reads_both_liberty_files.tcl | $(R)
	@$(TCLSH) tests/54_views_yosys_reads_both_liberty_files.tcl -libs "$(ROW_LIBS)" -cells "$(ROW)" \
	   -out $@ > /dev/null; echo "views yosys: `head -1 $@`"
$(R)/views_openroad.test: $(ROW_LEF) tests/55_views_openroad_reads_lef_with_kit_techlef.tcl | $(R)
	@$(TCLSH) tests/55_views_openroad_reads_lef_with_kit_techlef.tcl -lef $(ROW_LEF) -cells "$(ROW)" \
	   -out $@ > /dev/null; echo "views openroad: `head -1 $@`"
# damaged copies of the committed views, each caught by every listed check
$(R)/views_damage.test: $(ROW_LEF) $(firstword $(ROW_LIBS)) $(REGEN_LEF) $(firstword $(REGEN_LIBS)) \
                        $(ROW:%=$(S)/%.extracted) tests/cases/views_damage.list \
                        tests/5[0-2]_views_*.tcl tests/56_views_damaged_lef_and_liberty_are_caught.tcl | $(R)
	@$(TCLSH) tests/56_views_damaged_lef_and_liberty_are_caught.tcl -cases tests/cases/views_damage.list \
	   -lef $(ROW_LEF) -lef-regen $(REGEN_LEF) -lib $(firstword $(ROW_LIBS)) -lib-regen $(firstword $(REGEN_LIBS)) \
	   -corner $(firstword $(CORNERS)) -build $(B) -cells "$(ROW)" -out $@ > /dev/null; \
	 echo "views damage: `head -1 $@`"

# ---- interface cells: d2s delay, splitter skew (bound stated in the script)
IO_CELLS := occam_row__d2s_1 occam_row__split_1
io: $(R)/io.done
$(R)/io.done: $(IO_CELLS:%=$(S)/%.extracted) scripts/measure_io.tcl | $(R)
	@$(TCLSH) scripts/measure_io.tcl -build $(B) -out $(R) -report reports/io.md \
	   -corners "$(CORNERS)" > $(R)/io.log 2>&1; grep -h "^measure_io" $(R)/io.log; touch $@

# ---- everything -----------------------------------------------------------
results: rules bad-input drc lvs sim margins pulse array damage slice-check slice-array compaction kit-xor \
         views-check io

# ---- bad input stops with an error naming the cell and the problem -------
bad-input: $(R)/bad_input.test
$(R)/bad_input.test: $(PKG) scripts/build_cell.tcl tests/20_bad_input.tcl $(wildcard tests/cases/bad/*/*) | $(R)
	@$(TCLSH) tests/20_bad_input.tcl $@ > $(R)/bad_input.log 2>&1; \
	 test -f $@ || echo "ERROR the test did not run" > $@; echo "bad input: `head -1 $@`"

CELLCHECKS := occam_row__*:widen occam_slice__*:recompact \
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
