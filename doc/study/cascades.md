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
| time step | 10 ps at most, on the KLU solver (`.option klu`) |

The kit cells come from the kit's SPICE netlist under `--schematic`. In a sign-off
run signoff extracts them with Magic, with capacitance but no resistance.

The decks use ngspice's KLU solver. On the extracted cells of commit d1ca233 it gave
every cascade figure of both corners within 3e-6 of the default solver's (360 figures,
`signoff sim` of all twelve benches against the sign-off run of commit fb4b681), and
it ran `cascade8_fa_mirror_2` at tt in 61 s against 192 s on one core.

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

A carry that has not crossed 50% of vdd by the end of the run leaves its delay out,
and the deck still prints both levels. Every delay starts at -1 s and is printed only
if its measure has replaced that value. Signoff voids a run in which a failed measure
is read by another line, and the print reads every delay, so each `[[bench]]` lists
all of its delays under `may_fail`. A delay left out shows in the sign-off report as a
stretch row that was not measured. No level read is listed, so a level that cannot be
read still voids the run.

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
2. Add a `[[bench]]` for each new deck, with its delays under `may_fail`, and a stretch
   row for each delay figure to the cascade section of `signoff/skafa.toml`, then run
   `signoff validate signoff/skafa.toml`.
3. Run `tclsh tests/all.tcl -file benches.test`, which compares every committed deck
   with the generator's output.

While the cell has no layout, you can run a bench on the schematic:

    signoff sim signoff/skafa.toml cascade4_fa_mirror_1 --schematic --corner tt_025C_1v80

## Ramp and read time

The decks of `fa_gdi_1` take the carry-in ramp and the read time as parameters, so
that you can try another edge or a later read without editing the deck. At the
defaults they give the same edges and reads as the fixed decks of the other adders.

| parameter | default | what it moves |
|---|---|---|
| `ramp` | 100p | both carry-in ramps |
| `read` | 10n | every level read, `read` after its edge; the falling edge, at `read` + 2 ns; the end of the run, at 2 `read` + 3 ns |

Set a parameter with `--at`. Signoff places its value after the deck's own `.param`,
and a list gives one run per value:

    signoff sim signoff/skafa.toml cascade4_fa_gdi_1 --corner tt_025C_1v80 \
      --at read=20n,50n,100n --out build/cascade-gdi/read-tt

Give `--out` a folder of your own, because signoff empties it first. The rows' own
figures are those at the defaults.

To give another adder's decks these parameters, add it to `swept` in
`benches/cascade.tcl` and run `make benches`.

## fa_gdi_1

The GDI nodes of `fa_gdi_1` pass weak levels (Probes: GDI swing and TG ripple timing,
case 1), and in a cascade with A = 1 and B = 0 two of them lie on the path:

- A falling carry-in turns on the carry mux's PMOS, which passes the NAND node. The
  GDI NAND holds that node at a weak 1 through its NMOS, and the output inverter,
  skewed n 0.42 / p 1.00 to read the sum's weak 0, pulls COUT down slowly from it.
- SUM_bar arrives as a weak 0 through the sum mux's PMOS, so SUM rises slowly after
  its carry-in falls.

A stage's sum can only settle once its carry-in has fallen, so the later stages of a
chain miss first. Every figure below comes from the extracted cell (the layout built on
2026-12-20 at 10:50 UTC and extracted at 10:54 UTC), with these runs:

| attempt | command | date (UTC) |
|---|---|---|
| as drawn | `signoff sim signoff/skafa.toml cascade4_fa_gdi_1 cascade8_fa_gdi_1 --corner tt_025C_1v80,ss_100C_1v60 -j 2 --out build/cascade-gdi/final-default` | 2026-12-20 10:54 |
| input slew | the same with `--at ramp=20p,1n --out build/cascade-gdi/final-ramp` | 2026-12-20 10:55 |
| read time | the same with `--at read=20n,50n,100n --out build/cascade-gdi/final-read` | 2026-12-20 10:55 |

| delay | tt | ss |
|---|---|---|
| stage, rising carry | 104-112 ps | 163-176 ps |
| stage, falling carry | 2.87-3.28 ns | 7.17-8.51 ns |
| 4-stage chain, CIN rising / falling | 441 ps / 12.6 ns | 690 ps / 32.5 ns |
| 8-stage chain, CIN rising / falling | 890 ps / 25.7 ns | 1.39 ns / 66.5 ns |

The falling delays come from the runs at `read=100n`, because the runs at 10 ns end
before the later stages' carry falls.

Levels are in % of vdd. A high must be at least 90 and a low at most 10. The column
"as drawn" is the row's own figure, read 10 ns after each edge with the 100 ps ramp.

| row | corner | as drawn | ramp 20 ps | ramp 1 ns | read 20 ns | read 50 ns | read 100 ns |
|---|---|---|---|---|---|---|---|
| `cascade4_fa_gdi_1_high` | tt | 0.9 | 1.1 | 0.2 | 66.5 | 97.6 | 99.1 |
| `cascade4_fa_gdi_1_high` | ss | 0.2 | 0.2 | 0.2 | 0.1 | 98.9 | 99.8 |
| `cascade4_fa_gdi_1_low` | tt | 100.2 | 100.2 | 100.0 | 0.1 | 0.0 | 0.0 |
| `cascade4_fa_gdi_1_low` | ss | 100.0 | 100.0 | 100.0 | 100.0 | 0.1 | 0.1 |
| `cascade8_fa_gdi_1_high` | tt | 0.0 | 0.0 | 0.0 | 0.0 | 95.9 | 98.9 |
| `cascade8_fa_gdi_1_high` | ss | 0.2 | 0.2 | 0.2 | 0.1 | 0.1 | 99.5 |
| `cascade8_fa_gdi_1_low` | tt | 100.2 | 100.2 | 100.0 | 100.2 | 0.1 | 0.0 |
| `cascade8_fa_gdi_1_low` | ss | 100.0 | 100.0 | 100.0 | 100.0 | 100.0 | 0.1 |

A low near 100% or a high near 0% is a stage whose carry-in had not yet fallen at the
read. Every row misses at both corners at 10 ns, and neither ramp changes that. Read
later, every row holds at 100 ns, and all but the 8-stage chain at ss hold at 50 ns.

### Attempts

| attempt | what was tried |
|---|---|
| sizing | the cell as drawn, with output inverters skewed n 0.42 / p 1.00 (the sizing lines of its schematic); the level reached is the row's own figure |
| input slew | the carry-in ramp at 20 ps and at 1 ns instead of 100 ps |
| read time | the levels read 20, 50 and 100 ns after each edge instead of 10 ns, to show when they settle; the row's own figure stays at 10 ns |

Each attempt has a record of its own: fa_gdi_1 cascade sizing, fa_gdi_1 cascade input
slew and fa_gdi_1 cascade read time. Each of the four locked rows names the three under
`out_of_reach`, and the rows stay in the pending list while they are unmet.

The falling delays that a 10 ns read does not find (stage 3 of the 4-stage chain and
stages 3-7 of the 8-stage chain at tt, stages 1-3 and 1-7 of the two chains at ss, and
the chain's falling delay in both chains at both corners) need no pending row. They are
stretch rows, and the full sign-off run of 2026-12-20 at 10:53 UTC, on this layout,
printed each of them as a note and failed none of them. A pending row under which
nothing fails must be removed.

## Chain against per-stage timing

Liberty gives each stage's delay at the slew and load that the stage sees on its own.
A carry that passes through a transmission gate also drives the series resistance of
the stages behind it, which no per-stage table holds, so static timing can put such a
chain faster than it is (Probes: GDI swing and TG ripple timing, case 2). The script
`study/chain.tcl` sets the simulated chain delay of each cascade bench beside the sum of
the stage delays that OpenSTA gives for the same chain.

For each adder, stage count and corner, the script writes the bench's chain as a
structural Verilog netlist to `build/chain-sta/CORNER/`. The kit `buf_1` drives stage 0's
carry-in, A and B are tied as in the bench, and one kit `inv_1` loads every sum and the
last carry. OpenSTA reads `lib/skafa__CORNER.lib` and, for `buf_1` and `inv_1` only, the
kit's Liberty of the same corner. The input of `buf_1` gets a 60 ps transition, the
20-80% part of the bench's 100 ps linear ramp, because both Liberty files measure slew
from 20% to 80%. STA propagates the slews down the chain with no wire load.

Each stage's figure is the delay of its CIN-to-carry arc for the edge that the bench
measures at that stage, and the STA chain delay is their sum from stage 0's carry-in to
the last carry out. The sum must agree with STA's own arrivals at the two ends. The
script stops with a message when a figure is missing from `values.csv`, a cell is
missing from the Liberty, STA finds no path to the last carry, or a stage's arc under the
tied A and B has another sense than the bench's.

Give it the `spec/values.csv` of a `signoff sim` or `signoff run` that ran the cascade
benches, and the adders:

    tclsh study/chain.tcl build/chain-sta/sim/spec/values.csv fa_ccmos_1 fa_mirror_1 fa_gdifull_1

It prints every stage's delay and carry-in slew for both carry edges, then the chain
table. Both stage counts and both corners run by default, and `--stages 8` or
`--corners tt_025C_1v80` narrows them. Add `--at read=100n` to read the figures of a
`signoff sim --at read=100n` run.

### Runs

| step | command |
|---|---|
| simulated chains | `make signoff` (its `signoff run signoff/skafa.toml` runs every cascade bench at both corners and writes `build/signoff/skafa/spec/values.csv`) |
| `fa_gdi_1`, falling carry | `signoff sim signoff/skafa.toml cascade4_fa_gdi_1 cascade8_fa_gdi_1 --corner tt_025C_1v80,ss_100C_1v60 -j 2 --at read=100n --out build/chain-sta/sim-gdi-read100` |
| STA | `tclsh study/chain.tcl build/signoff/skafa/spec/values.csv fa_tg_1 fa_mirror_2 fa_ccmos_1 fa_mirror_1 fa_gdifull_1` and `tclsh study/chain.tcl build/chain-sta/sim-gdi-read100/spec/values.csv fa_gdi_1 --at read=100n` |

The sign-off run and the first STA run were made at commit 2e82945 on 2026-12-20 at
22:40 UTC, on the extracted layouts of that commit. The `fa_gdi_1` rows come from the
runs at `read=100n` of commit a77394b (STA at commit 95ae707), because the runs read at
10 ns end before its chain's carry falls; its layout and Liberty are the same at both
commits.

### Results

| chain | corner | CIN rising, simulated (ps) | STA (ps) | simulated / STA | CIN falling, simulated (ps) | STA (ps) | simulated / STA |
|---|---|---|---|---|---|---|---|
| `cascade4_fa_tg_1` | tt | 859.2 | 416.9 | 2.06 | 421.4 | 255.9 | 1.65 |
| `cascade4_fa_tg_1` | ss | 1406.3 | 783.2 | 1.80 | 724.4 | 435.7 | 1.66 |
| `cascade8_fa_tg_1` | tt | 3134.7 | 1105.2 | 2.84 | 1432.7 | 561.5 | 2.55 |
| `cascade8_fa_tg_1` | ss | 5299.2 | 2133.2 | 2.48 | 2427.5 | 944.2 | 2.57 |
| `cascade4_fa_mirror_2` | tt | 796.3 | 840.5 | 0.947 | 972.0 | 920.8 | 1.06 |
| `cascade4_fa_mirror_2` | ss | 1237.2 | 1266.5 | 0.977 | 1463.6 | 1382.6 | 1.06 |
| `cascade8_fa_mirror_2` | tt | 1728.1 | 1836.3 | 0.941 | 2031.3 | 1916.6 | 1.06 |
| `cascade8_fa_mirror_2` | ss | 2682.6 | 2740.6 | 0.979 | 3055.5 | 2856.7 | 1.07 |
| `cascade4_fa_ccmos_1` | tt | 848.6 | 848.7 | 1.00 | 1210.5 | 1208.2 | 1.00 |
| `cascade4_fa_ccmos_1` | ss | 1308.9 | 1296.9 | 1.01 | 1814.4 | 1807.3 | 1.00 |
| `cascade8_fa_ccmos_1` | tt | 1738.0 | 1744.1 | 0.997 | 2463.2 | 2463.3 | 1.00 |
| `cascade8_fa_ccmos_1` | ss | 2674.3 | 2652.4 | 1.01 | 3687.0 | 3673.0 | 1.00 |
| `cascade4_fa_mirror_1` | tt | 747.1 | 806.0 | 0.927 | 920.0 | 887.0 | 1.04 |
| `cascade4_fa_mirror_1` | ss | 1154.8 | 1201.8 | 0.961 | 1380.3 | 1318.7 | 1.05 |
| `cascade8_fa_mirror_1` | tt | 1629.6 | 1764.4 | 0.924 | 1924.2 | 1845.5 | 1.04 |
| `cascade8_fa_mirror_1` | ss | 2524.2 | 2615.6 | 0.965 | 2888.8 | 2732.5 | 1.06 |
| `cascade4_fa_gdifull_1` | tt | 915.2 | 857.3 | 1.07 | 1046.3 | 1000.2 | 1.05 |
| `cascade4_fa_gdifull_1` | ss | 1408.0 | 1319.0 | 1.07 | 1619.6 | 1531.4 | 1.06 |
| `cascade8_fa_gdifull_1` | tt | 1903.2 | 1790.3 | 1.06 | 2140.6 | 2057.0 | 1.04 |
| `cascade8_fa_gdifull_1` | ss | 2915.0 | 2736.5 | 1.07 | 3306.2 | 3135.3 | 1.05 |
| `cascade4_fa_gdi_1` | tt | 440.8 | 81803.4 | 0.00539 | 12637.4 | 13942.5 | 0.906 |
| `cascade4_fa_gdi_1` | ss | 690.0 | 61081.1 | 0.0113 | 32487.9 | 30399.7 | 1.07 |
| `cascade8_fa_gdi_1` | tt | 890.3 | 173936.9 | 0.00512 | 25749.0 | 28221.3 | 0.912 |
| `cascade8_fa_gdi_1` | ss | 1392.7 | 126451.2 | 0.0110 | 66521.4 | 61952.9 | 1.07 |

The chains of `fa_ccmos_1` lie within 1% of STA. Those of `fa_mirror_1` are 4-8% faster
than STA with the carry-in rising and 4-6% slower with it falling, and those of
`fa_gdifull_1` are 4-7% slower on both edges.

STA cannot time the rising chain of `fa_gdi_1`. Its Liberty takes each carry edge's
tables from the slowest side-input state (Characterisation, Slowest states), and for a
rising carry that is A = 0, B = 1, from which STA gives stage 0 12.9 ns at tt. The
bench holds A = 1, B = 0, in which a stage's carry rises in 104-112 ps at tt. The carry-in slews of the later
stages (8 to 16 ns) also lie far beyond the last slew of the tables (1.5 ns), so STA
extrapolates, and its rising figures for this cell are no estimate. The falling chain,
timed in the bench's own state, comes within 10%. The cell is `dont_use`.

### fa_tg_1

The transmission-gate adder passes its carry-in to COUT through one gate, so a chain of
them is a ladder of gates in series, and each stage charges the stages behind it as well
as its own load. Its Liberty tables hold a stage driven by an ideal ramp into a lumped
capacitor, and STA adds them up as for any gate. The simulated chain is 1.65-2.06 times
the STA sum over 4 stages and 2.48-2.84 times over 8, and the gap grows with the length
of the chain. The schematic probe (Probes: GDI swing and TG ripple timing, case 2) had
found 2.2-2.7 times for 8 stages. This is why `fa_tg_1` is `dont_use` in both Liberty
files.

A stage's own delay also grows down the chain, in STA as in the bench, because each
stage's carry-in slew is the slow transition that the stage before passes on. At tt the
8-stage chain's STA carry-in slew climbs from 133 ps at stage 0 to 826 ps at stage 7 on
the rising edge.

The drive-2 mirror adder `fa_mirror_2` behaves as `fa_mirror_1` does. Its chains lie within
7% of STA.
