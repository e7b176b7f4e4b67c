# Cascade benches

A cascade bench is a ripple-carry chain of 4 or 8 copies of one adder, in which the
carry propagates through every stage. Each stage holds A = 1 and B = 0, so its
carry out follows its carry-in and its sum is the inverse. Stage 0's carry-in rises
and then falls, and the edge ripples down the chain. The benches are ngspice decks
that signoff runs as `[[bench]]` entries at every corner, on the extracted cells in a
sign-off run and on the schematics with `--schematic`.

| item | value |
|---|---|
| carry-in | a 100 ps linear ramp into a kit `sky130_fd_sc_hd__buf_1`, up at 1 ns and down at 12 ns |
| A and B | tied to the rails |
| loads | one kit `sky130_fd_sc_hd__inv_1` on every sum and on the last carry out |
| levels | read 10 ns after each carry-in edge (at 11 ns and 22 ns) |
| time step | 10 ps at most |

The kit cells come from the kit's SPICE netlist under `--schematic`. In a sign-off
run signoff extracts them with Magic, with capacitance but no resistance.

## Figures

| figure | unit | meaning |
|---|---|---|
| `high_min_pct` | % of vdd | lowest level of any carry or sum out that should be high |
| `low_max_pct` | % of vdd | highest level of any carry or sum out that should be low |
| `stageK_carry_rise_ps` | ps | stage K's CIN to its carry out at 50% of vdd, carry out rising |
| `stageK_carry_fall_ps` | ps | the same, carry out falling |
| `chain_cin_rise_ps` | ps | stage 0's CIN rising to the last carry out at 50% of vdd |
| `chain_cin_fall_ps` | ps | the same, stage 0's CIN falling |

The locked rows `cascadeN_CELL_high` and `cascadeN_CELL_low` bind the two levels.
Each delay has a `stretch = true` row at the end of `signoff/skafa.toml`, because
signoff writes only figures with a row to `spec/values.csv` and `report.json`. The
deck also prints its raw measures in seconds and volts, which no row reads.

## Inverting adders

An adder whose ports end in `COUT_N SUM_N` (such as `fa_mirror_1`) is chained with
no inverter in the carry path. Odd stages take A and B inverted (A = 0, B = 1) and
the inverted carry of the stage before, so even stages give an inverted carry and
sum and odd stages true ones. The bench expects each level from the stage's parity.

## Adding an adder

The generator `benches/cascade.tcl` reads the ports of `cells/CELL/CELL.cdl` and
accepts `A B CIN VGND VNB VPB VPWR` followed by either `COUT SUM` or `COUT_N SUM_N`.
To add an adder:

1. Add the cell to `CASCADE_CELLS` in the Makefile and run `make benches`.
2. Add a `[[bench]]` for each new deck and a stretch row for each delay figure to the
   cascade section of `signoff/skafa.toml`, then run `signoff validate signoff/skafa.toml`.
3. Run `tclsh tests/all.tcl -file benches.test`, which compares every committed deck
   with the generator's output.

While the cell has no layout, you can run a bench on the schematic:

    signoff sim signoff/skafa.toml cascade4_fa_mirror_1 --schematic --corner tt_025C_1v80
