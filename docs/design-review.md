# Design review: where each finding is shown

The plan's design review (first round, findings R1-R12) and the second review's cases
(S1-S4), each with the test or run that shows it, or the step of the order of work
where it lands. A row names a test by file and name, and a run by its command.

## First round

| id | finding | shown by | state |
|---|---|---|---|
| R1 | small blocks cannot be placed in a square core | the flow floorplans by rows (`flow/rows.tcl`); `tests/flow.test` runs `blocks/fa1row8.v` (8 kit `sky130_fd_sc_hd__fa_1`, the largest kit adder) at 80% to a routed, marker-free result and checks the reported utilisation; the showcase routes at 70% (`make blocks`) | shown for the largest kit adder and the showcase; the smallest adder variant of `ripple8` waits for the adders (pending `unbuilt:test:flow-smallest-adder-u80`) |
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

Filled in from the probes of `docs/probes.md`; see there for the runs.

| id | case | what was run | verdict | where the rule now stands |
|---|---|---|---|---|
| S1 | Liberty of the unbuffered `fa_tg_1` hides a carry chain's series resistance | probe `benches/probes/tg_chain.sp` | pending the probe | `signoff/pending` `unbuilt:cell:fa_tg_1` |
| S2 | the 18-transistor GDI adder cannot meet its swing rows | probe `benches/probes/gdi_swing.sp` | pending the probe | `signoff/pending` `unbuilt:cell:fa_gdi_1` |
| S3 | the comparison leaves out the mirror adders' polarity inverters | counted by hand below | holds | `signoff/pending` `unbuilt:study:area` |
| S4 | the access fault can count as caught for the wrong reason | read against the plan's access-check definition | holds | `signoff/pending` `unbuilt:study:access-check` |
