# SKAFA: every target is a file it makes, or a name for a set of them.
#   make          build everything and renew the committed views (lef/, verilog/)
#   make test     build what the checks read, run the tests, then signoff
#   make cell-CELL  one cell's GDS, LEF and Verilog under build/
SHELL := /bin/bash
.SHELLFLAGS := -eo pipefail -c
.DELETE_ON_ERROR:
.SECONDEXPANSION:

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC := magic -dnull -noconsole -rcfile $(MAGICRC)
CELLS := aoi21_1 oai21_1

GDS := $(CELLS:%=build/gds/%.gds)
BUILT_LEF := $(CELLS:%=build/lef/%.lef)
BUILT_V := $(CELLS:%=build/verilog/%.v)

# block flow: OpenROAD Tcl driver; blocks read LEF only (no Liberty)
FLOW := openroad -no_init -exit flow/run.tcl
FLOW_SRC := flow/run.tcl flow/floorplan.tcl flow/rows.tcl flow/gds.tcl
FLOW_CORES ?= 2
BLOCKS := build/blocks/showcase-u70/6_final.gds build/blocks/fa1row8-u80/6_final.gds

.PHONY: all views cells blocks test unit signoff probes $(CELLS:%=cell-%)
all: views blocks

# committed views, renewed from the built ones (signoff's rebuilt compares them)
views: $(CELLS:%=lef/%.lef) $(CELLS:%=verilog/%.v)
lef/%.lef: build/lef/%.lef
	cp $< $@
verilog/%.v: build/verilog/%.v
	cp $< $@

cells: $(GDS) $(BUILT_LEF) $(BUILT_V)
$(CELLS:%=cell-%): cell-%: build/gds/%.gds build/lef/%.lef build/verilog/%.v

# layout: the cell's Magic Tcl script on the row template -> GDS and pin-only LEF
build/gds/%.gds build/lef/%.lef: cells/$$*/$$*.tcl cells/$$*/$$*.cdl tech/template.tcl tech/build_cell.tcl
	@mkdir -p build/gds build/lef build/log
	CELL=$* $(MAGIC) tech/build_cell.tcl > build/log/magic-$*.log 2>&1 || { tail -20 build/log/magic-$*.log; exit 1; }

# functional Verilog from the hand-written function and the schematic's ports
build/verilog/%.v: cells/$$*/$$*.func cells/$$*/$$*.cdl char/verilog.tcl
	tclsh char/verilog.tcl $* $@

# routed blocks: the showcase (signoff's [routed]) and the R1 flow test of
# the largest kit adder, eight sky130_fd_sc_hd__fa_1, asked for 80%
blocks: $(BLOCKS)
build/blocks/showcase-u70/6_final.gds: blocks/showcase.v $(GDS) $(BUILT_LEF) $(FLOW_SRC)
	@mkdir -p $(@D)
	BLOCK=showcase VERILOG=$< UTIL=70 OUT=$(@D) SEED=1 NUM_CORES=$(FLOW_CORES) \
	  EXTRA_LEF="$(BUILT_LEF)" EXTRA_GDS="$(GDS)" $(FLOW) > $(@D)/run.log 2>&1 || { tail -30 $(@D)/run.log; exit 1; }
build/blocks/fa1row8-u80/6_final.gds: blocks/fa1row8.v $(FLOW_SRC)
	@mkdir -p $(@D)
	BLOCK=fa1row8 VERILOG=$< UTIL=80 OUT=$(@D) SEED=1 NUM_CORES=$(FLOW_CORES) \
	  $(FLOW) > $(@D)/run.log 2>&1 || { tail -30 $(@D)/run.log; exit 1; }

test: unit signoff

# schematic probes of the second review's cases (not part of make test):
# results in docs/probes.md, run folders under build/probes/
probes:
	benches/probes/run.sh

# each prints its wall time, which .ci/run's log carries into docs/ci-times.md
unit: cells blocks
	@t0=$$SECONDS; tclsh tests/all.tcl; echo "stage time: unit tests $$((SECONDS - t0)) s"

signoff: cells blocks
	@t0=$$SECONDS; signoff run signoff/skafa.toml; echo "stage time: signoff run $$((SECONDS - t0)) s"
