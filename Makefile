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

.PHONY: all views cells test unit signoff $(CELLS:%=cell-%)
all: views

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

test: unit signoff

unit: cells
	tclsh tests/all.tcl

signoff: cells
	signoff run signoff/skafa.toml
