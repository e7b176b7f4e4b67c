# Block flow

`flow/run.tcl` takes a flat structural Verilog netlist of standard cells to a
routed database, DEF, netlist and GDS. The cells can be kit
`sky130_fd_sc_hd` cells or SKAFA cells. The flow reads LEF only, no Liberty,
and writes everything to `$OUT`.

```
BLOCK=fa1row8 VERILOG=blocks/fa1row8.v UTIL=80 OUT=build/blocks/fa1row8-u80 \
  openroad -no_init -exit flow/run.tcl
BLOCK=showcase VERILOG=blocks/showcase.v UTIL=70 OUT=build/blocks/showcase-u70 \
  EXTRA_LEF="$(ls lef/*.lef)" EXTRA_GDS="$(ls build/gds/*.gds)" \
  openroad -no_init -exit flow/run.tcl
```

Optional variables:

- `SEED`: router seed, default 1.
- `NUM_CORES`: threads, default 1.
- `STOP_AFTER=pin_access`: stop after pin access.

`flow/pin_access.tcl` runs the same flow, stops after pin access and writes
`$OUT/pin_access.odb`. The flow needs `PDK_ROOT` set and `magic` on PATH. It
exits non-zero on any error and on any router marker.

## Steps

| step | what | why |
| --- | --- | --- |
| 1 read | kit tech LEF, kit cell LEF, `EXTRA_LEF`; `read_verilog`; `link_design` | blocks are placed from abstracts only |
| 2 floorplan | rows x sites from `flow/rows.tcl`; core on the site grid; die = core plus a margin of 12 sites and 2 rows; platform `make_tracks` | a square core of a few cells rounds to rows that the taps cut into useless stretches |
| 3 taps | `tapcell -distance 14 -tapcell_master sky130_fd_sc_hd__tapvpwrvgnd_1`, checked row by row against the row model | the chooser's utilisation is right only if its tap model is |
| 3 power | own `pdngen` grid: met1 followpins, one met4 VPWR/VGND pair at 1/3 and 2/3 of the core width, met1-met4 vias; the met4 straps are the VPWR/VGND pins | the platform grid needs a core over 15.2 um (PDN-0185) |
| 3 report | `$OUT/util.rpt`: `utilisation reached: X%` = cell area / (row area - tap area), with a note when `UTIL` is out of reach | the number a floorplan is judged by |
| 4 place | `global_placement -skip_io -density max(UTIL, reached+1) -disable_pin_density_adjust` on one thread, then `place_pins` (met3 horizontal, met2 vertical) | a density below the utilisation stops GPL (GPL-0302), and pin padding raises it; on eight threads GPL took 8 s for 20 cells |
| 4 legalise | `detailed_placement`, `check_placement`, fill_8/4/2/1, check that every row site is covered | full rows keep wells and rails continuous |
| 5 route | `set_routing_layers -signal met1-met5`, `pin_access`, `global_route`, `detailed_route -or_seed $SEED -no_pin_access -output_drc $OUT/5_route_drc.rpt -drc_report_iter_step 1` | pin access runs once; there is a marker report per iteration (`5_route_drc.rpt-N.rpt`), and the last is `5_route_drc.rpt` |
| 5 check | fail on any marker in `5_route_drc.rpt`, on a missing report or on an unrouted net | a routed block has zero markers |
| 6 write | `6_final.odb`, `.def`, `.v`; `.pwr.v` with supplies, for LVS | |
| 6 GDS | `flow/gds.tcl` in Magic: cell GDS read-only, tech LEF, `def read`, `gds write` | Magic writes the cell GDS as drawn and the DEF pins as labels on metal in the top cell |

## Row chooser

`flow/rows.tcl` is pure Tcl, so the tests can source it without OpenROAD.

**Tap model.** It models tapcell as the platform runs it, measured on
OpenROAD 26Q2 and checked against tapcell on every run:

- Bottom and top rows get a tap every 14 um (30 sites).
- Inner rows get one every 28 um. Odd rows start at 28 um, even rows at 14 um.
- Each position is rounded down to a site.

A row of 30 sites or fewer gets no tap, so the chooser refuses it.

**Choice.** A floorplan counts only if first-fit-decreasing puts every cell
into the stretches between taps. Then:

1. For each row count, take the row length nearest `UTIL`.
2. Keep the row counts that come as near as whole sites allow: within half
   the step that one more site per row makes, or within 0.5 point.
3. Of those, take the squarest core.
4. If no row count comes that near, take the nearest within 0.5 point.

**Out of reach.** When the taps leave no floorplan near `UTIL` that holds
the cells, the flow routes the nearest one that does. If the utilisation
reached is more than 2 points from `UTIL`, `util.rpt` notes that `UTIL` is out
of reach. This is a result about the cells' width in that block, reported the
same way for every adder, and the run still passes.

Eight `fa_1` (16 sites each) asked for 80% reach 69.2% (4 rows x 47 sites,
3 taps). The cause is the tap every 30 sites in the first and last rows. A
30-site stretch between two taps holds one 16-site adder, so at most 16 of
every 30 sites in those rows can be used. The old square floorplan, 5 x 32,
has five 16-site slots for eight adders, and the chooser refuses it.

## Measured runs

Wall time covers the whole `openroad` run, including the Magic GDS write
(about 3 s). All runs ended with 0 markers.

`signoff run` checks the showcase's GDS (its `routed` check: DRC and LVS) on every
CI run. The GDS of the other runs below was checked once, while the flow was written,
with the kit's KLayout DRC decks and Magic plus netgen LVS against `6_final.pwr.v`;
those scripts are not in the repository and those checks are not repeated by CI, so
the fa1row8 GDS is not signed off.

"Kit stand-ins" means `build/showcase-kit.v`, made with
`sed 's/^\(\s*\)aoi21_1 /\1sky130_fd_sc_hd__a21oi_1 /; s/^\(\s*\)oai21_1 /\1sky130_fd_sc_hd__o21ai_1 /' blocks/showcase.v`.
The kit cells have the same pins.

While these runs were timed, another worker's ngspice kept one of the 8
cores busy. The showcase rows were timed on the showcase of step 1, which held the
two gates only. Since step 3 it also holds a 4-bit ripple adder of two `fa_ccmos_1`
and two `fa_mirror_1` (with three kit `inv_1`), and at 70% it takes 7 rows of 37
sites, reaches 70.2% and routes with 0 markers in `make blocks`.

| block | UTIL | rows x sites | utilisation reached | wall time | cores | date | command |
| --- | --- | --- | --- | --- | --- | --- | --- |
| fa1row8 | 80 | 4 x 47 | 69.2% | 21.5 s | 1 | 2026-12-19 | `BLOCK=fa1row8 VERILOG=blocks/fa1row8.v UTIL=80 OUT=build/blocks/fa1row8-u80-c1 NUM_CORES=1 openroad -no_init -exit flow/run.tcl` |
| fa1row8 | 80 | 4 x 47 | 69.2% | 13.1 s | 2 | 2026-12-19 | `BLOCK=fa1row8 VERILOG=blocks/fa1row8.v UTIL=80 OUT=build/blocks/fa1row8-u80-c2 NUM_CORES=2 openroad -no_init -exit flow/run.tcl` |
| fa1row8 | 80 | 4 x 47 | 69.2% | 15.6 s | 8 | 2026-12-19 | `BLOCK=fa1row8 VERILOG=blocks/fa1row8.v UTIL=80 OUT=build/blocks/fa1row8-u80-c8 NUM_CORES=8 openroad -no_init -exit flow/run.tcl` |
| showcase (kit stand-ins) | 70 | 4 x 38 | 69.8% | 6.6 s | 1 | 2026-12-19 | `BLOCK=showcase VERILOG=build/showcase-kit.v UTIL=70 OUT=build/blocks/showcase-kit-u70-c1 NUM_CORES=1 openroad -no_init -exit flow/run.tcl` |
| showcase (kit stand-ins) | 70 | 4 x 38 | 69.8% | 6.1 s | 2 | 2026-12-19 | `BLOCK=showcase VERILOG=build/showcase-kit.v UTIL=70 OUT=build/blocks/showcase-kit-u70-c2 NUM_CORES=2 openroad -no_init -exit flow/run.tcl` |
| showcase (kit stand-ins) | 70 | 4 x 38 | 69.8% | 4.9 s | 8 | 2026-12-19 | `BLOCK=showcase VERILOG=build/showcase-kit.v UTIL=70 OUT=build/blocks/showcase-kit-u70-c8 NUM_CORES=8 openroad -no_init -exit flow/run.tcl` |
| showcase (SKAFA cells) | 70 | 5 x 31 | 71.1% | 6.4 s | 1 | 2026-12-19 | `BLOCK=showcase VERILOG=blocks/showcase.v UTIL=70 OUT=build/blocks/showcase-u70-c1 EXTRA_LEF="lef/aoi21_1.lef lef/oai21_1.lef" EXTRA_GDS="build/gds/aoi21_1.gds build/gds/oai21_1.gds" NUM_CORES=1 openroad -no_init -exit flow/run.tcl` |
| showcase (SKAFA cells) | 70 | 5 x 31 | 71.1% | 5.9 s | 2 | 2026-12-19 | `BLOCK=showcase VERILOG=blocks/showcase.v UTIL=70 OUT=build/blocks/showcase-u70-c2 EXTRA_LEF="lef/aoi21_1.lef lef/oai21_1.lef" EXTRA_GDS="build/gds/aoi21_1.gds build/gds/oai21_1.gds" NUM_CORES=2 openroad -no_init -exit flow/run.tcl` |
| showcase (SKAFA cells) | 70 | 5 x 31 | 71.1% | 5.7 s | 8 | 2026-12-19 | `BLOCK=showcase VERILOG=blocks/showcase.v UTIL=70 OUT=build/blocks/showcase-u70-c8 EXTRA_LEF="lef/aoi21_1.lef lef/oai21_1.lef" EXTRA_GDS="build/gds/aoi21_1.gds build/gds/oai21_1.gds" NUM_CORES=8 openroad -no_init -exit flow/run.tcl` |
| showcase (SKAFA cells) | 80 | 3 x 46 | 79.4% | 6.1 s | 1 | 2026-12-19 | `BLOCK=showcase VERILOG=blocks/showcase.v UTIL=80 OUT=build/blocks/showcase-u80-c1 EXTRA_LEF="lef/aoi21_1.lef lef/oai21_1.lef" EXTRA_GDS="build/gds/aoi21_1.gds build/gds/oai21_1.gds" NUM_CORES=1 openroad -no_init -exit flow/run.tcl` |
| fa1row8 | 70 | 4 x 47 | 69.2% | 22.6 s | 1 | 2026-12-19 | `BLOCK=fa1row8 VERILOG=blocks/fa1row8.v UTIL=70 OUT=build/blocks/fa1row8-u70-c1 NUM_CORES=1 openroad -no_init -exit flow/run.tcl` |


Most of the `fa1row8` time is pin access for `fa_1`: 15 s on one thread,
8 s on eight. The router's result depends on the thread count. On
`fa1row8`, 1 thread took 3 iterations and 8 threads took 1. The result is
fixed for a given `SEED` and `NUM_CORES`.

## Tests

`make blocks` routes `build/blocks/showcase-u70` and `build/blocks/fa1row8-u80`
(FLOW_CORES threads, default 2); `tests/flow.test` (run by `make test`) covers:

- the row model against tapcell's pattern;
- refused floorplans: a row one site too short, a cell wider than any stretch, and the old 5 x 32;
- unequal cells;
- garbled input;
- the showcase logic over all 512 vectors in Icarus Verilog, both its lookahead and its ripple adder, with the kit models and every SKAFA model in `verilog/`;
- the two routed blocks made by `make blocks`: 0 markers, and the reported utilisation against a hand count of cell sites over row sites less taps (showcase 179 / (7 x 37 - 4) = 70.2%; fa1row8 128 / (4 x 47 - 3) = 69.2%, not the 80% asked);
- the `pin_access.tcl` entry, run on the showcase;
- a missing variable.
