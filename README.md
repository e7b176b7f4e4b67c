# SKAFA

SKAFA is a small SKY130 standard-cell library built to answer one question with
silicon-grade evidence: which full adder should a dense SKY130 datapath use? Every
candidate is drawn as a real `unithd` row cell that abuts the kit's
`sky130_fd_sc_hd` cells, signed off in DRC and LVS, characterised after extraction,
placed and routed in real blocks, and its pins' on-grid access points are counted.

Built so far: the row template (`tech/`), the gates `aoi21_1` and `oai21_1`
(schematic, Magic Tcl layout, pin-only LEF, functional Verilog; 5 sites, 6.256 um^2
each, one site wider than the kit's `a21oi_1` and `o21ai_1`, so that every pin pad
sits on a routing track with two access spots), and the showcase block routed with
them among kit cells (`blocks/`, `flow/`). Everything else the plan
holds is listed, with its reason, in `signoff/pending`.

## Commands

    make          # build everything and renew the committed views (lef/, verilog/)
    make test     # build what the checks read, run the unit tests, then signoff run

`make cell-CELL` builds one cell's GDS, LEF and Verilog under `build/`.

## Tools

The kit and tools are the machine's: `$PDK_ROOT` with sky130A (`sky130_fd_pr`,
`sky130_fd_sc_hd`), Magic 8.3, netgen, ngspice, Yosys, OpenROAD, Icarus Verilog,
tclsh 8.6 with tcltest, and **`signoff`**, the project's sign-off command
(`signoff run signoff/skafa.toml`). `.ci/run` installs the Debian packages it uses.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing
item stands in `signoff/pending` with its reason; that list also names every cell,
block, study figure and fault of the plan that is not built yet, and no release is cut
while it holds a row.

## Layout of the repository

| path | what |
|---|---|
| `tech/template.tcl`, `tech/template.md` | Magic Tcl row template and its edges table, read from the kit's GDS |
| `tech/gds.tcl` | a small GDSII reader the template tests use |
| `cells/CELL/` | `CELL.cdl` (schematic by hand), `CELL.tcl` (layout script), `CELL.func` (function) |
| `lef/`, `verilog/` | committed views, rebuilt by `make` and compared by signoff |
| `char/` | Verilog model writer (the characteriser lands here next) |
| `blocks/`, `flow/` | structural blocks and the OpenROAD Tcl flow |
| `signoff/` | `skafa.toml`, the locked `skafa.limits.toml`, `pending` |
| `tests/` | tcltest files, `cases/` (own inputs), `fixtures/`, `faults/` (planted-bug patches) |
| `docs/` | design-review table, CI times, flow notes |
