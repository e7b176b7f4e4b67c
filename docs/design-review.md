# Design review: where each finding is shown

The plan's design review (first round, findings R1-R12) and the second review's cases
(S1-S4), each with the test or run that shows it, or the step of the order of work
where it lands. A row names a test by file and name, and a run by its command.

## First round

| id | finding | shown by | state |
|---|---|---|---|
| R1 | small blocks cannot be placed in a square core | the flow floorplans by rows (`flow/rows.tcl`) and refuses a floorplan whose tap-free stretches cannot hold the cells (`tests/flow.test` rows-check-1 to rows-choose-4, including the plan's failing 5 x 32 case); `make blocks` routes the showcase at 70% (71.1% reached) and `blocks/fa1row8.v`, eight kit `sky130_fd_sc_hd__fa_1` (the largest kit adder), asked for 80%; `tests/flow.test` flow-fa1row8-u80 and the hand counts check the routed, marker-free results and the reported utilisation | shown that both place and route; 80% is out of reach for eight `fa_1` between the kit's taps (69.2% reached): pending `flow:fa1row8-u80`; the smallest adder variant of `ripple8` waits for the adders (pending `unbuilt:test:flow-smallest-adder-u80`) |
| R2 | the platform's power grid fails on tiny cores | the flow builds its own grid (met1 followpins, one met4 pair); the same flow test and the showcase run; signoff `routed` on the showcase | shown |
| R3 | characterisation cannot fit CI | step 2 (characteriser), with the cost of one RC-extracted adder in `docs/ci-times.md` | open: pending `unbuilt:char:budget` |
| R4 | opposite-sense SUM groups cannot be measured | step 2, characteriser test on a hand-made full-adder truth table; signoff `liberty` and `arcs` on `fa_ccmos_1` (step 3) | open |
| R5 | the template recipe would fail LVS | `tests/template.test` reads the built GDS (81/4 and 235/4 equal the cell box, the edges table, a width off the site grid refused); signoff `lvs`, `drc`, `abutment` pass on `aoi21_1` and `oai21_1` in `signoff run signoff/skafa.toml` | shown |
| R6 | the access fault can never be caught | step 8: LEF by `lef write -pinonly` already (`tpl::finish`); access-check and the `fa_tg_1` fault land with the counter | open: pending `unbuilt:study:access-check`, `unbuilt:fault:fa_tg_1-pin-off-grid` |
| R7 | the access fault re-runs everything | step 8: blocks read LEF only (`flow/run.tcl` reads no Liberty); the fault's time goes in `docs/ci-times.md` | open |
| R8 | pass-gate and GDI energy and delay read low | step 9: driven benches and the C*V^2 cross-check | open: pending `unbuilt:study:energy`, `unbuilt:study:delay` |
| R9 | one failing cell stops the whole library | step 2: failure records per (cell, corner, arc) and the pending test | open |
| R10 | study benches overrun, cascades run twice | step 9: cascades read from signoff's run | open |
| R11 | issues as ordered cannot fit three hours | this landing: step 1's time in `docs/ci-times.md` | shown for step 1 |
| R12 | committed Verilog drifts from the rebuilt one | step 2 (specify from the committed Liberty); today signoff `rebuilt` compares `lef/*.lef` and the functional `verilog/*.v` with the ones just built | partly shown |

## Second review (cases found by reading the plan)

None of the four parts is built yet, so each rule now stands in the part's row of
`signoff/pending`, which describes it until it lands. Cases 1 and 2 were simulated at
schematic level (no layout): `benches/probes/run.sh`, 2026-12-19, results in
`docs/probes.md`.

| id | case | what was run | verdict | where the rule stands |
|---|---|---|---|---|
| S1 | Liberty of the unbuffered `fa_tg_1` hides a carry chain's series resistance | `tg_chain.sp` at tt and ss: 8 stages, carry through every stage | holds: the chain is 2.2-2.7x slower than per-stage timing with propagated slews at tt (5.5x on the rising edge against 8 stages at a 50 ps ramp), and its output slew 4.6-11x slower than predicted. The case's form (36RC against 8RC) is not what the chain shows: the per-stage increment levels off (rise about 260 ps, fall about 130 ps at tt) | `unbuilt:cell:fa_tg_1`: buffered outputs, or `dont_use` in both Liberty files |
| S2 | the 18-transistor GDI adder cannot meet its swing rows | `gdi_swing.sp` at tt and ss, 8 states, 3 sizings | holds within a cycle, not at DC: 10 ns after the change SUM reaches 34-63% of VDD at tt at every sizing; subthreshold conduction brings the outputs to the rails within about 100 ns, while the inner nodes SUM_bar and COUT_bar miss 90/10 even at DC. A form with complementary pass devices (32 transistors) meets 90/10 at 1 ns | `unbuilt:cell:fa_gdi_1` (full-swing row cell; the 18-transistor form a schematic-only result) and `unbuilt:study:cascades` (levels read at a stated time, not at DC) |
| S3 | the comparison leaves out the mirror adders' polarity inverters | counted by hand, below | holds | `unbuilt:study:area`: block area and energy per bit with every polarity inverter |
| S4 | the access fault can count as caught for the wrong reason | read against the plan's definition of access-check (section 6) and of the fault (section 8) | holds: a row for a pin of a cell absent from the one compared run has no miss there, so access-check fails with or without the patch | `unbuilt:study:access-check`: stale only when every run a row names was compared; the fault needs a new miss on the moved pin and a pass without the patch |

S3, counted by hand from the inverting property (arithmetic chapter notes, "ripple-carry
adder"): an inverting adder gives COUT_N and SUM_N. In `ripple8`, the even stages
(0, 2, 4, 6) take true A, B and carry and give an inverted sum: 4 inverters. The odd
stages take the inverted carry and need inverted A and B to give a true sum and carry:
8 inverters. 12 kit `inv_1` of 3 sites each are 36 sites, 4.5 sites per bit, against the
2 to 3 sites by which `fa_ccmos_1`'s two output inverters make it larger than
`fa_mirror_1`. The cell area alone can therefore rank the mirror adder smaller while its
block is larger.
