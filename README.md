# SKAFA

SKAFA is a small SKY130 standard-cell library built to answer one question with
silicon-grade evidence: which full adder should a dense SKY130 datapath use? Every
candidate is drawn as a real `unithd` row cell that abuts the kit's
`sky130_fd_sc_hd` cells, signed off in DRC and LVS, characterised after extraction,
placed and routed in real blocks, and its pins' on-grid access points are counted.

Built so far: the row template (`tech/`), the gates `aoi21_1` and `oai21_1`, the
adders `fa_mirror_1` and `fa_ccmos_1` (each with schematic, Magic Tcl layout,
pin-only LEF, Liberty at tt and ss and Verilog with `specify` delays), the GDI adder
`fa_gdi_1` (schematic, layout, LEF and a functional Verilog model, because it is in
neither Liberty), the characteriser (`char/`), the 4- and 8-stage cascade benches of
the three adders (`benches/`), the GDI levels study (`study/`), and the showcase
block routed with all five cells among kit cells (`blocks/`, `flow/`). Everything else the plan holds is listed, with its reason, in
`signoff/pending`.

## Adders

Both adders share one 24-transistor mirror core (`tech/mirror.tcl`, described in
`tech/template.md`). `fa_mirror_1` is the core alone, with inverted outputs
`COUT_N` and `SUM_N`. `fa_ccmos_1` adds an inverter on each output at the kit's x1
drive, as the kit's `sky130_fd_sc_hd__fa_1` does. The table is taken from the adder
page, `doc/study/adders.md`, which gives every arc, both corners and the cascade
stage delays, and names its run. Delays are the slower edge at an input slew of
0.1 ns and a load of 0.01 pF, interpolated in each Liberty, at tt.

| cell | transistors | sites | area (um^2) | CIN to carry (ps) | A to sum (ps) | eight-bit ripple (um^2) |
|---|---|---|---|---|---|---|
| `fa_mirror_1` | 24 | 14 | 17.52 | 351 | 573 | 185.18, with 12 `inv_1` |
| `fa_ccmos_1` | 28 | 17 | 21.27 | 345 | 499 | 170.16 |
| `fa_gdi_1` | 18 | 17 | 21.27 | none: left out | none: left out | 170.16 |
| kit `fa_1` | 28 | 16 | 20.02 | 429 | 598 | 160.15 |

`fa_mirror_1` meets the 14-site target. (signoff's `width_CELL` figure reads the bounding box, with the nwell's 0.19 um past each side, so it shows 6.82 um for this cell; the design review, row A13.) `fa_ccmos_1` does not, and is one site
wider than the kit's cell, because all its poly contacts sit in one row (the design
review, row A2). The kit's delays come from its own Liberty. SKAFA's characteriser
reads the kit's `fa_1` 3% to 13% slower than that Liberty at tt, so with one method
for both the tt gap would be wider, not narrower.
Inputs of the adders are met1 straps, which are the pins, as the kit's `fa_1` does
for A and B.

`fa_gdi_1` is the 18-transistor hybrid adder of Hasan et al., "Full-swing and
scalable 1-bit hybrid full adder based on the gate diffusion input technique" (Fig. 4),
drawn as the paper has it and sized for SKY130. Its GDI pass devices pass weak levels,
and on SKY130 the outputs do not switch within the characteriser's windows: every arc
fails at both corners, so the cell is in neither Liberty file, its Verilog model has no
`specify`, and it is marked `dont_use` wherever a Liberty holds it. Each miss, with
the level and time reached, stands in `signoff/pending`. The GDI levels study
(`doc/study/gdi-levels.md`) gives every node 1 ns and 10 ns after each of the 56 input
changes, and at DC. The cell is one site wider than the kit's `fa_1` (the design
review, row A5).

## Gates

Both gates are one site wider than the kit's `a21oi_1` and `o21ai_1`, so that every
pin pad sits on a routing track with two access spots. The table gives the tt delays
at the table entry that the Verilog models use (slew 0.0531329 ns, load 0.00608965 pF,
an entry of both grids), read from `lib/skafa__tt_025C_1v80.lib` and the kit's
`sky130_fd_sc_hd__tt_025C_1v80.lib`. Note that the kit's tables come from another
characterisation: SKAFA's characteriser reads the kit's own `fa_1` 3% to 13% slower
(median by table) than the kit's Liberty does (`doc/ci-times.md`), so part of each gap
below is the method and not the cell.

| cell | sites | area (um^2) | A1 to Y rise / fall (ps) | B1 to Y rise / fall (ps) | leakage (nW) |
|---|---|---|---|---|---|
| `aoi21_1` | 5 | 6.256 | 186.3 / 82.5 | 200.5 / 54.3 | 0.0075 |
| kit `a21oi_1` | 4 | 5.005 | 167.7 / 74.3 | 159.7 / 51.2 | 0.0017 |
| `oai21_1` | 5 | 6.256 | 215.8 / 91.7 | 103.6 / 85.0 | 0.0078 |
| kit `o21ai_1` | 4 | 5.005 | 170.4 / 84.0 | 101.8 / 77.3 | 0.0010 |

SKAFA's leakage counts the well junctions through `VPB`, as signoff's `arcs` check
measures it, and is dominated by them.

## Commands

    make          # build everything and renew the committed views (lef/, lib/, verilog/)
    make test     # build what the checks read, run the unit tests, then signoff run

`make cell-CELL` builds one cell's GDS, LEF and Verilog under `build/`, and
`make char-CELL` characterises it at every corner. `make reference` characterises
the kit's `fa_1` the same way and compares it with the kit's own tables (not part of
CI, about 2 minutes on 2 cores). `doc/characterisation.md` describes the
characteriser.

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
| `cells/CELL/` | `CELL.cdl` (schematic by hand), `CELL.tcl` (layout script), `CELL.func` (function), `CELL.dont_use` (the reason, where synthesis must not pick the cell) |
| `tech/mirror.tcl` | the mirror adder core that both adders' layout scripts draw |
| `benches/` | cascade decks that signoff runs as benches, and their writer `cascade.tcl` |
| `study/` | the adder page's writer (`make doc/study/adders.md`, after `make test`) and the GDI levels study (`make doc/study/gdi-levels.md`) |
| `lef/`, `lib/`, `verilog/` | committed views, rebuilt by `make` and compared by signoff |
| `char/` | characteriser (deck writer, ngspice runner, measurement reader, Liberty writer), Verilog model writer, comparison with the kit's tables |
| `blocks/`, `flow/` | structural blocks and the OpenROAD Tcl flow |
| `signoff/` | `skafa.toml`, the locked `skafa.limits.toml`, `pending` |
| `tests/` | tcltest files, `cases/` (own inputs), `fixtures/`, `faults/` (planted-bug patches) |
| `doc/` | design review table (`design_review.rst`), flow notes, schematic probes, CI times, the adder page and cascade notes (`study/`) |
