# SKAFA

SKAFA is a small SKY130 standard-cell library built to answer one question with
silicon-grade evidence: which full adder should a dense SKY130 datapath use? Every
candidate is drawn as a real `unithd` row cell that abuts the kit's
`sky130_fd_sc_hd` cells, signed off in DRC and LVS, characterised after extraction,
placed and routed in real blocks, and its pins' on-grid access points are counted.

Built so far: the row template (`tech/`), the gates `aoi21_1` and `oai21_1`, the
adders `fa_mirror_1`, `fa_ccmos_1`, the GDI adder `fa_gdi_1` and its full-swing form
`fa_gdifull_1`, the transmission-gate adder `fa_tg_1` and the drive-2 mirror adder
`fa_mirror_2` (each with schematic, Magic Tcl layout, pin-only LEF, Liberty at tt and
ss and Verilog with `specify` delays; `fa_gdi_1` and `fa_tg_1` are `dont_use`), the
characteriser (`char/`), the kit references characterised the same way (`make
reference`, `lib/reference/`), the 4- and 8-stage cascade benches of the six adders
(`benches/`), the GDI levels study and the chain timing study (`study/`), and the
showcase block routed with all eight cells among kit cells (`blocks/`, `flow/`).
Everything else the plan holds is listed, with its reason, in `signoff/pending`.

## Adders

Both adders share one 24-transistor mirror core (`tech/mirror.tcl`, described in
`tech/template.md`). `fa_mirror_1` is the core alone, with inverted outputs
`COUT_N` and `SUM_N`. `fa_ccmos_1` adds an inverter on each output at the kit's x1
drive, as the kit's `sky130_fd_sc_hd__fa_1` does. The table is taken from the adder
page, `doc/study/adders.md`, which gives every arc, both corners and the cascade
stage delays, and names its run. Delays are the slower edge at an input slew of
0.1 ns and a load of 0.01 pF, interpolated in each Liberty, at tt.

Every delay in the table comes from SKAFA's characteriser, for the kit's cell too,
because the kit's own ss tables disagree with its models (the design review, row L2).
SKAFA's cells are extracted by `signoff extract signoff/skafa.toml` and the kit's
`fa_1` and `fa_2` by `signoff extract signoff/reference.toml`, all with R and C. The
kit's own Liberty is given in a row of its own for reference only.

The sum stage of `fa_mirror_1` and `fa_mirror_2` reads COUT_N, so their SUM_N tables
are measured with COUT_N on the larger of the load index value and the cell's own CIN
capacitance (6.18 and 12.8 fF at tt), as when COUT_N drives the next stage's carry-in
(`doc/characterisation.md`, Output floors). Signoff's `arcs` times these tables with
COUT_N on SUM_N's load, so its items on the SUM_N arcs that also switch the carry stand
in `signoff/pending`, and `tests/carry_load.sim.test` checks those tables instead.

| cell | transistors | sites | area (um^2) | CIN to carry (ps) | A to sum (ps) | eight-bit ripple (um^2) |
|---|---|---|---|---|---|---|
| `fa_mirror_1` | 24 | 14 | 17.52 | 351 | 587 | 185.18, with 12 `inv_1` |
| `fa_ccmos_1` | 28 | 17 | 21.27 | 345 | 507 | 170.16 |
| `fa_gdi_1` (`dont_use`) | 18 | 17 | 21.27 | 13764 | 22635 | 170.16 |
| `fa_gdifull_1` | 26 | 26 | 32.53 | 269 | 499 | 260.25 |
| `fa_tg_1` (`dont_use`) | 20 | 18 | 22.52 | 77 | 420 | 180.17 |
| `fa_mirror_2` | 24 (48 fingers) | 27 | 33.78 | 263 | 465 | 315.30, with 12 `inv_1` |
| kit `fa_1`, SKAFA's characteriser | 28 | 16 | 20.02 | 480 | 701 | 160.15 |
| kit `fa_1`, the kit's own Liberty | | | | 429 | 598 | |
| kit `fa_2`, SKAFA's characteriser | 28 (32 fingers) | 18 | 22.52 | 402 | 668 | 180.17 |
| kit `fa_2`, the kit's own Liberty | | | | 376 | 606 | |

Measured the same way, `fa_mirror_1` and `fa_ccmos_1` are 27% to 28% faster on the carry than
the kit's `fa_1` at tt, and 37% to 39% at ss (482 and 496 ps against 790 ps). The
kit's own tt table would have put the gap at 18% to 20%.

`fa_mirror_1` meets the 14-site target (signoff's `width_CELL` figure reads the
bounding box, with the nwell's 0.19 um past each side, so it shows 6.82 um for this
cell). `fa_ccmos_1` does not, and is one site wider than the kit's cell, because all
its poly contacts sit in one row (the design review, row A2). Inputs of the adders are
met1 straps, which are the pins, as the kit's `fa_1` does for A and B.

`fa_gdi_1` is the 18-transistor hybrid adder of Hasan et al., "Full-swing and scalable
1-bit hybrid full adder based on the gate diffusion input technique" (Fig. 4), drawn
as the paper has it and sized for SKY130. Its GDI pass devices pass weak levels, which
reach the rails only by slow subthreshold conduction. The characteriser lengthens its
windows until the outputs settle, so the cell has its own tables: CIN to carry takes
13.8 ns at tt, forty times as long as in `fa_ccmos_1`. It is in both Liberty files and
marked `dont_use` there, and signoff's `logic` and `arcs` pass on it at its own
delays. Its tables hold from a settled state only; its delays depend on how long the
inputs were held before a change (Characterisation, Slowest states). Its four locked
cascade swing rows miss at the 10 ns read and stay in `signoff/pending`, each with the
records of three attempts under `doc/study/attempts/`. The GDI levels study
(`doc/study/gdi-levels.md`) gives every node 0.5, 1, 1.8 and 10 ns after each of the
56 input changes, and at DC with the operating points solved at `gmin` 1e-18 S, for
both GDI adders, the reduced forms of `fa_gdifull_1` and `fa_gdi_1` with other PMOS
types. The cell is one site wider than the kit's `fa_1` (the design review, row A5).

`fa_gdifull_1` keeps the GDI stages and the two multiplexers on CIN and adds a pass
device of the other type wherever a GDI node would pass a weak level, with XNOR made
by an inverter of XOR. Every node then reaches a rail, and each 24-transistor
reduction of it misses outputs at the checks' read times (the levels study's forms
section; the design review, row A21). It passes every check at both corners, and its
cascades meet the locked swing rows. It is the fastest drive-1 adder here on the
carry, apart from the `dont_use` `fa_tg_1`, 269 ps against the kit `fa_1`'s 480 ps at
tt and 390 ps against 790 ps at ss, measured the same way, and the largest: 26 sites,
because each of its six partner devices pairs with a device on another gate and needs
a head of its own (the design review, row A22). Its leakage is about twice the kit
cell's at tt and three times at ss (`doc/study/adders.md`).

`fa_tg_1` is the 20-transistor transmission-gate adder of the adder lecture notes
(Peking University, "Principles and Design of Integrated Circuits", Chapter 5.2
"Adders"). Transmission gates form P = A xor B, and two transmission-gate multiplexers
give SUM = P ? CIN_bar : CIN and COUT = P ? CIN : A, so COUT passes the carry-in on
through one gate. Its 77 ps from CIN to carry is the delay of one stage driven by an
ideal ramp. In a chain each stage also drives the gates behind it, and the 8-stage
cascade of the extracted cell is 2.5 to 2.8 times slower than static timing on the
cell's own tables (the cascade notes, `doc/study/cascades.md`, section "Chain against
per-stage timing"). The cell is therefore `dont_use` in both Liberty files, and it
passes every sign-off check and its locked cascade swing rows. It is 18 sites, against
the 14-site target, because each multiplexer passes its two inputs in opposite rows
and each row needs diffusion breaks (the design review, row A26).

`fa_mirror_2` is `fa_mirror_1` at drive 2: every device is twice as wide, drawn as two
mirrored halves of the mirror core that share their GND node, every input and both
outputs. It is 27 sites, against the 18 of the kit's `fa_2`, which doubles only its two
output inverters while SKAFA's cell doubles every device, because every device of a
mirror adder without output inverters drives an output (the design review, row A27).
Measured the same way, its carry is 35% faster than the kit `fa_2`'s at tt (263 against
402 ps) and 40% at ss (359 against 603 ps).

## Gates

Both gates are one site wider than the kit's `a21oi_1` and `o21ai_1`, so that every
pin pad sits on a routing track with two access spots. The table gives the delays at
the table entry that the Verilog models use (slew 0.0531329 ns, load 0.00608965 pF,
an entry of both grids). SKAFA's rows and the kit rows marked "SKAFA's
characteriser" come from `lib/skafa__CORNER.lib` and `lib/reference/kit__CORNER.lib`,
both written by SKAFA's characteriser on netlists extracted with R and C (`make
reference`, whose Liberty was last renewed on commit 6d272d0). The rows marked "kit's own" are read from the kit's
`sky130_fd_sc_hd__CORNER.lib`.

| cell | corner | sites | area (um^2) | A1 to Y rise / fall (ps) | B1 to Y rise / fall (ps) | leakage (nW) |
|---|---|---|---|---|---|---|
| `aoi21_1` | tt | 5 | 6.256 | 186.4 / 82.5 | 200.5 / 54.3 | 0.0015 |
| kit `a21oi_1`, SKAFA's characteriser | tt | 4 | 5.005 | 189.2 / 83.2 | 193.3 / 54.8 | 0.0015 |
| kit `a21oi_1`, kit's own | tt | 4 | 5.005 | 167.7 / 74.3 | 159.7 / 51.2 | 0.0017 |
| `oai21_1` | tt | 5 | 6.256 | 215.8 / 91.7 | 103.6 / 85.0 | 0.0018 |
| kit `o21ai_1`, SKAFA's characteriser | tt | 4 | 5.005 | 202.8 / 91.4 | 122.3 / 83.9 | 0.0018 |
| kit `o21ai_1`, kit's own | tt | 4 | 5.005 | 170.4 / 84.0 | 101.8 / 77.3 | 0.0010 |
| `aoi21_1` | ss | 5 | 6.256 | 261.9 / 125.0 | 278.6 / 73.2 | 0.0066 |
| kit `a21oi_1`, SKAFA's characteriser | ss | 4 | 5.005 | 265.6 / 126.2 | 271.0 / 73.9 | 0.0064 |
| `oai21_1` | ss | 5 | 6.256 | 302.7 / 139.8 | 134.7 / 126.3 | 0.0059 |
| kit `o21ai_1`, SKAFA's characteriser | ss | 4 | 5.005 | 287.4 / 139.1 | 166.8 / 124.3 | 0.0061 |

Measured the same way, each gate is within 7% of its kit counterpart on every arc but
one: `oai21_1`'s B1 to Y rise is 15% faster at tt and 19% at ss. The wider site buys
access, not speed. The kit's own tt tables read faster than SKAFA's characteriser on
the kit's cells, by a median of 7% to 24% per table, which is why they are not used
for the comparison.

Leakage is the devices' own: the characteriser takes each input state's operating
point at ngspice `gmin` 1e-18 S and checks it at 1e-19 S, because the default
1e-12 S across every junction was most of the figure (the design review, rows L1 and
A14).

## Commands

    make          # build everything and renew the committed views (lef/, lib/, verilog/)
    make test     # build what the checks read, run the tests, then signoff run

`make test` runs the unit tests, then the tests that run ngspice and OpenROAD
(`tests/*.sim.test`), then `signoff run signoff/skafa.toml`. `make cell-CELL` builds
one cell's GDS, LEF and Verilog under `build/`, and `make char-CELL` characterises it
at every corner. `make reference` extracts the kit's `fa_1`, `a21oi_1` and `o21ai_1`
with R and C (`signoff/reference.toml`), characterises them at every corner the same
way, writes `lib/reference/kit__CORNER.lib` and compares each with the kit's own
tables (not part of CI; `make -j2 reference` took 6 minutes on commit 9358480, and
the characteriser's cost has changed since, as the design review's rows U3 and A15
give). `doc/characterisation.md`
describes the characteriser.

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
| `cells/CELL/` | `CELL.cdl` (schematic by hand), `CELL.tcl` (layout script), `CELL.func` (function), `CELL.dont_use` (the reason, where synthesis must not pick the cell), `CELL.loads` (an output's floor while another output is measured) |
| `tech/mirror.tcl` | the mirror adder core that both adders' layout scripts draw |
| `benches/` | cascade decks that signoff runs as benches, and their writer `cascade.tcl` |
| `study/` | the adder page's writer (`make doc/study/adders.md`, after `make test`) and the GDI levels study (`make doc/study/gdi-levels.md`) |
| `lef/`, `lib/`, `verilog/` | committed views, rebuilt by `make` and compared by signoff; `lib/reference/` holds the kit references, rebuilt by `make reference` |
| `char/` | characteriser (deck writer, ngspice runner, measurement reader, Liberty writer), Verilog model writer, comparison with the kit's tables |
| `blocks/`, `flow/` | structural blocks and the OpenROAD Tcl flow |
| `signoff/` | `skafa.toml`, the locked `skafa.limits.toml`, `pending`, and `reference.toml` (extraction of the kit references only) |
| `tests/` | tcltest files (`*.sim.test` run ngspice or OpenROAD), `cases/` (own inputs), `fixtures/`, `faults/` (planted-bug patches) |
| `doc/` | design review table (`design_review.rst`), flow notes, schematic probes, CI times, the adder page, cascade notes and the GDI attempt records (`study/`) |
