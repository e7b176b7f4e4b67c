# SKAFA build

SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
LIMITS := signoff/skafa.limits.toml

# Cells are the folders under cells/; corners come from the locked limits file
CELLS := $(notdir $(wildcard cells/*))
CORNERS := $(shell tclsh char/corners.tcl $(LIMITS))
TT := $(shell tclsh char/corners.tcl $(LIMITS) tt)
ifeq ($(strip $(CORNERS)),)
$(error no corners read from $(LIMITS))
endif

GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)
BUILT_V := $(CELLS:%=build/verilog/%.v)
EXTRACTED := $(CELLS:%=build/extracted/%.spice)
RESULTS := $(foreach c,$(CELLS),$(foreach k,$(CORNERS),build/char/$c/$k/result.tcl))
BUILT_LIB := $(CORNERS:%=build/lib/skafa__%.lib)
CHAR_SRC := char/char.tcl char/deck.tcl char/measure.tcl char/func.tcl char/corners.tcl char/models.tcl $(LIMITS)
KIT_MODELS := $(PDK_ROOT)/sky130A/libs.tech/combined
MODELS := $(CORNERS:%=build/models/%.spice)

# Blocks read LEF only, no Liberty
FLOW := openroad -no_init -exit flow/run.tcl
FLOW_SRC := flow/run.tcl flow/floorplan.tcl flow/rows.tcl flow/gds.tcl
FLOW_CORES ?= 2
BLOCKS := build/blocks/showcase-u70/6_final.gds build/blocks/fa1row8-u80/6_final.gds

.PHONY: all views cells char blocks test unit test-char test-blocks signoff probes reference \
	$(CELLS:%=cell-%) $(CELLS:%=char-%)
all: views blocks

# Renew the committed views from the built ones (signoff's rebuilt compares them).
# The Liberty goes first, because the models take their delays from the committed one.
views: $(BUILT_LEF) $(BUILT_LIB)
	cp $(BUILT_LEF) lef/
	cp $(BUILT_LIB) lib/
	$(MAKE) $(BUILT_V)
	cp $(BUILT_V) verilog/

cells: $(GDS) $(BUILT_LEF) $(BUILT_V)
$(CELLS:%=cell-%): cell-%: build/gds/%.gds build/lef/%.lef build/verilog/%.v

# Draw a cell: its Magic Tcl script on the row template, to GDS and pin-only LEF
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl cells/$$*/$$*.cdl tech/template.tcl tech/mirror.tcl tech/build_cell.tcl
	@mkdir -p build/gds build/lef build/log
	CELL=$* $(MAGIC) tech/build_cell.tcl > build/log/magic-$*.log 2>&1 || { tail -20 build/log/magic-$*.log; exit 1; }

# Write the model: function by hand, ports of the schematic, delays of the committed tt Liberty
build/verilog/%.v: cells/$$*/$$*.func cells/$$*/$$*.cdl char/verilog.tcl char/libread.tcl lib/skafa__$(TT).lib
	tclsh char/verilog.tcl $* $@ lib/skafa__$(TT).lib

# Extract with parasitics, as signoff simulates the cell
build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl signoff/skafa.toml
	@mkdir -p build/log
	signoff extract signoff/skafa.toml $* > build/log/extract-$*.log 2>&1 || { tail -20 build/log/extract-$*.log; exit 1; }

# Trim a corner's models to the template's devices
$(MODELS): build/models/%.spice: $(KIT_MODELS)/sky130.lib.spice $(KIT_MODELS)/continuous/models_fet.spice \
		char/models.tcl char/corners.tcl $(LIMITS)
	tclsh char/models.tcl $* $@

# Characterise one (cell, corner): one ngspice process in build/char/CELL/CORNER/
$(RESULTS): build/char/%/result.tcl: build/extracted/$$(firstword $$(subst /, ,$$*)).spice \
		cells/$$(firstword $$(subst /, ,$$*))/$$(firstword $$(subst /, ,$$*)).func \
		$$(wildcard cells/$$(firstword $$(subst /, ,$$*))/$$(firstword $$(subst /, ,$$*)).loads) \
		build/models/$$(lastword $$(subst /, ,$$*)).spice $(CHAR_SRC)
	tclsh char/char.tcl $(subst /, ,$*)

# Write a corner's Liberty; fails where a cell left out has no pending row
build/lib/skafa__%.lib: $(foreach c,$(CELLS),build/char/$c/%/result.tcl) $(BUILT_LEF) char/liberty.tcl signoff/pending \
		$(wildcard cells/*/*.dont_use)
	tclsh char/liberty.tcl $* $@ $(CELLS)

# Start the heaviest cells' jobs first, so that both cores finish together
CHAR_ORDER := $(shell tclsh char/order.tcl $(CELLS))
ifneq ($(words $(CHAR_ORDER)),$(words $(CELLS)))
$(error char/order.tcl did not order the cells $(CELLS))
endif
char: $(foreach c,$(CHAR_ORDER),$(foreach k,$(CORNERS),build/char/$c/$k/result.tcl)) $(BUILT_LIB)
$(CELLS:%=char-%): char-%: $(foreach k,$(CORNERS),build/char/$$*/$k/result.tcl)

# Characterise the kit's counterparts of SKAFA's cells as SKAFA's are, from their R and C
# netlists, write their Liberty under lib/reference/ and compare each with the kit's own
# Liberty (not in CI)
REFERENCES := sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__a21oi_1 sky130_fd_sc_hd__o21ai_1
REFERENCE_RESULTS := $(foreach c,$(REFERENCES),$(foreach k,$(CORNERS),build/char/$c/$k/result.tcl))
REFERENCE_LIB := $(CORNERS:%=lib/reference/kit__%.lib)
KIT_LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
reference: $(REFERENCE_LIB)
	for k in $(CORNERS); do \
	  for c in $(REFERENCES); do \
	    echo "== $$c $$k"; \
	    tclsh char/compare.tcl $$c build/char/$$c/$$k/result.tcl $(KIT_LIB_DIR)/lib/sky130_fd_sc_hd__$$k.lib || exit 1; \
	  done; \
	done
$(REFERENCE_RESULTS): build/char/%/result.tcl: build/extracted/reference/$$(firstword $$(subst /, ,$$*)).spice \
		char/reference/$$(firstword $$(subst /, ,$$*)).func build/models/$$(lastword $$(subst /, ,$$*)).spice $(CHAR_SRC)
	tclsh char/char.tcl $(subst /, ,$*) char/reference/$(firstword $(subst /, ,$*)).func $<
lib/reference/kit__%.lib: $(foreach c,$(REFERENCES),build/char/$c/%/result.tcl) char/reference.tcl char/liberty.tcl \
		$(KIT_LIB_DIR)/lef/sky130_fd_sc_hd.lef
	tclsh char/reference.tcl liberty $* $@ $(REFERENCES)

# Route the showcase (signoff's routed) and the R1 flow test: eight kit fa_1 asked for 80%
blocks: $(BLOCKS)
build/blocks/showcase-u70/6_final.gds: blocks/showcase.v $(GDS) $(BUILT_LEF) $(FLOW_SRC)
	@mkdir -p $(@D)
	BLOCK=showcase VERILOG=$< UTIL=70 OUT=$(@D) SEED=1 NUM_CORES=$(FLOW_CORES) \
	  EXTRA_LEF="$(BUILT_LEF)" EXTRA_GDS="$(GDS)" $(FLOW) > $(@D)/run.log 2>&1 || { tail -30 $(@D)/run.log; exit 1; }
build/blocks/fa1row8-u80/6_final.gds: blocks/fa1row8.v $(FLOW_SRC)
	@mkdir -p $(@D)
	BLOCK=fa1row8 VERILOG=$< UTIL=80 OUT=$(@D) SEED=1 NUM_CORES=$(FLOW_CORES) \
	  $(FLOW) > $(@D)/run.log 2>&1 || { tail -30 $(@D)/run.log; exit 1; }

# Run the second review's schematic probes (not in make test); results in doc/probes.md
probes:
	benches/probes/run.sh

# Write the cascade benches that signoff runs as [[bench]]; the decks are committed
CASCADE_CELLS := fa_mirror_1 fa_ccmos_1 fa_gdi_1 fa_gdifull_1 fa_tg_1 fa_mirror_2
CASCADE_DECKS := $(foreach c,$(CASCADE_CELLS),$(foreach n,4 8,benches/cascade$(n)_$(c).sp))
cascade_cell = $(patsubst $(firstword $(subst _, ,$1))_%,%,$1)
.PHONY: benches
benches: $(CASCADE_DECKS)
$(CASCADE_DECKS): benches/cascade%.sp: benches/cascade.tcl char/verilog.tcl char/libread.tcl \
		cells/$$(call cascade_cell,$$*)/$$(call cascade_cell,$$*).cdl
	tclsh benches/cascade.tcl $(call cascade_cell,$*) $(firstword $(subst _, ,$*)) > $@

# Write the adder table from the committed views, the kit reference Liberty of make reference,
# the kit's views and the last signoff run's spec values (not in CI: run it after make test)
doc/study/adders.md: study/adders.tcl study/run.tcl char/libread.tcl char/compare.tcl char/liberty.tcl \
		signoff/skafa.toml $(LIMITS) signoff/pending $(CORNERS:%=lib/reference/kit__%.lib) \
		$(wildcard lib/*.lib lef/fa_*.lef cells/fa_*/*.cdl build/signoff/skafa/spec/values.csv build/signoff/skafa/report.json)
	tclsh study/adders.tcl $@

# Write the GDI levels page: the extracted fa_gdi_1 and fa_gdifull_1, the forms of fa_gdifull_1
# and the PMOS types of fa_gdi_1 on their schematics, every corner, driven by kit buf_1 and
# loaded by kit inv_1, both extracted with R and C (not in CI: 40 ngspice runs, two at a time)
GDI_KIT := sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__inv_1
doc/study/gdi-levels.md: study/gdi_levels.tcl study/run.tcl char/reference.tcl \
		build/extracted/fa_gdi_1.spice build/extracted/fa_gdifull_1.spice \
		$(GDI_KIT:%=build/extracted/reference/%.spice) benches/probes/fa_gdifull_forms.cdl \
		cells/fa_gdi_1/fa_gdi_1.cdl cells/fa_gdi_1/fa_gdi_1.func \
		cells/fa_gdifull_1/fa_gdifull_1.cdl cells/fa_gdifull_1/fa_gdifull_1.func \
		char/corners.tcl char/func.tcl char/verilog.tcl $(LIMITS)
	tclsh study/gdi_levels.tcl $@ fa_gdi_1=build/extracted/fa_gdi_1.spice fa_gdifull_1=build/extracted/fa_gdifull_1.spice

# Extract kit cells with R and C from the kit's layout, for the references and the GDI
# levels study. Each has its own signoff folder, because every extraction empties its own.
KIT_NETLISTS := $(patsubst %,build/extracted/reference/%.spice,$(sort $(REFERENCES) $(GDI_KIT)))
$(KIT_NETLISTS): build/extracted/reference/%.spice: signoff/reference.toml
	@mkdir -p build/log
	signoff extract signoff/reference.toml $* --to build/extracted/reference --out build/signoff/reference-$* \
	  > build/log/extract-reference-$*.log 2>&1 || { tail -20 build/log/extract-reference-$*.log; exit 1; }
	tclsh char/reference.tcl check $@

# Test, then sign off; each stage prints its wall time for doc/ci-times.md.
# Tests that run ngspice or OpenROAD sit in *.sim.test files and are timed with the
# stage whose figures they check: characterisation, or the blocks (flow.sim.test).
test: unit test-char test-blocks signoff

unit: cells char
	@t0=$$SECONDS; tclsh tests/all.tcl -notfile '*.sim.test'; echo "stage time: unit tests $$((SECONDS - t0)) s"

test-char: cells char
	@t0=$$SECONDS; tclsh tests/all.tcl -file '*.sim.test' -notfile flow.sim.test; \
	  echo "stage time: characterisation tests $$((SECONDS - t0)) s"

test-blocks: cells blocks
	@t0=$$SECONDS; tclsh tests/all.tcl -file flow.sim.test; echo "stage time: block tests $$((SECONDS - t0)) s"

signoff: cells blocks char
	@t0=$$SECONDS; signoff run signoff/skafa.toml; echo "stage time: signoff run $$((SECONDS - t0)) s"
