# CI times

The times below are wall times of each stage of `.ci/run`, as its log printed them
(`CI stage times` and the `stage time:` lines of `make test`). Each run was a fresh
clone with `../shared` beside it, HOME unset, `CI=true taskset -c 0,1 bash .ci/run`,
on 2026-12-20 or 2026-12-21, so `nproc` gave 2. The output floors column is commit
8cb508f (the SUM_N tables of both mirror adders measured with COUT_N on a carry-in,
and the test that sets them beside a bench of their own). The `fa_tg_1`, `fa_mirror_2` column is
commit 81ee755 (the transmission-gate adder and the drive-2 mirror adder with their
cascades and showcase ripples, the kit's `fa_2` reference, trimmed corner models and
cascade decks on the KLU solver). The `fa_gdifull_1` column is commit 7be7c92 (the
full-swing GDI adder, drawn and characterised, with its cascades and a fourth ripple in
the showcase). The step 5 column is commit 67099d5 (the review
repairs: leakage at `gmin` 1e-18, each input edge in a transient of its own, windows
lengthened for slow cells, `alter` without `reset`, and the tests that run ngspice or
OpenROAD timed apart). The step 4 column is commit e672a3f (`fa_gdi_1`, its
cascades, the GDI levels tests and the mux fault), the step 3 column commit 794b5d5
(both adders at tt and ss, their cascade benches, the cut-node fault), the step 2
column commit dcbd9db (the characteriser, both gates) and the step 1 column commit
96fed3a.

| stage | plan's budget, 2 cores | step 1 | step 2 | step 3 | step 4 | step 5 | `fa_gdifull_1` | `fa_tg_1`, `fa_mirror_2` | output floors |
|---|---|---|---|---|---|---|---|---|---|
| layouts, LEF, Verilog (`make cells`) | 3 min | 2 s | 2 s | 2 s | 3 s | 5 s | 5 s | 6 s | 5 s |
| extraction and characterisation, both corners (`make char`) | 20 min | not built | 90 s | 405 s | 402 s | 839 s | 938 s | 1195 s | 923 s |
| characterisation tests (`tests/*.sim.test` but the flow's, in `make test`) | in the line above | | | | | 106 s (18 tests) | 97 s (19 tests) | 120 s (28 tests) | 234 s (43 tests) |
| blocks: showcase at 70%, eight `fa_1` asked for 80% (`make blocks`) | 10 min | 18 s | 35 s | 21 s | 15 s | 30 s | 36 s | 90 s | 60 s |
| block tests (`tests/flow.sim.test`, in `make test`) | in the line above | | | | | 20 s (7 tests) | 17 s (16 tests) | 52 s (16 tests) | 44 s (16 tests) |
| unit tests (pure Tcl) | 1 min | 6 s (68 tests) | 28 s (130 tests) | 54 s (208 tests) | 46 s (333 tests) | 15 s (391 tests) | 97 s (456 tests) | 76 s (580 tests) | 64 s (589 tests) |
| `signoff run signoff/skafa.toml`, whole | 17 min | 18 s | 46 s | 156 s | 170 s | 282 s | 330 s | 518 s | 393 s |
| study benches (the cascades run inside `signoff run`) | 5 min | not built | not built | in signoff: 139 s of `spec` | in signoff: 148 s of `spec` | in signoff: 260 s of `spec` | in signoff: 294 s of `spec` | in signoff: 440 s of `spec` | in signoff: 344 s of `spec` |

The output floors run characterised in 923 s against 1195 s in the 81ee755 run, although
the mirror adders' jobs now run about a third more transients on the grid. The two runs
were made on different days, and their times differ also where nothing changed (the
blocks took 90 s and 60 s), so the cost of the floors is read from the job times of two
`make -j8 char` runs on one machine (Characterisation, Output floors), not from these
columns. The new test `tests/carry_load.sim.test`, which took 90 s on its own on the
8-core machine (one ngspice run at a time), is most of the rise of the characterisation
tests from 120 s to 234 s.

Up to step 4 the unit tests held every test, including those that run ngspice and
OpenROAD. From step 5 those sit in `*.sim.test` files and are timed apart, with the
stage whose figures they check, so the unit line holds pure Tcl only. The whole
`.ci/run` of step 5 took 1297 s for its four stages, apt not counted.

In step 3 the adders take most of the characterisation: each of the four (adder,
corner) jobs ran 540 transients on the full grid after 48 at the corner points, in
about 190 s (`fa_ccmos_1`) or 160 s (`fa_mirror_1`) on its core. The unit tests now
hold three ngspice runs (about 25 s), and `signoff run` re-simulates both adders'
arcs (150 s of `arcs`) and their cascades at both corners. The whole `.ci/run` stayed
under 12 minutes. A second run, of commit c20e066 (`fa_ccmos_1` redrawn at 17 sites),
made the same way, took 2 s for the cells, 350 s to characterise, 17 s for the blocks,
49 s for the unit tests (208 tests) and 139 s for `signoff run`.


A second clean-clone run of commit 18de895, made the same way, took 100 s to
characterise, 77 s for `make test` and 218 s for the whole `.ci/run`, apt included.
The unit tests now include one real ngspice run (`char-run-1`, about 15 s). The
`signoff run` checks overlap in time, so the per-check times it prints do not add up
to its wall time.

In step 4, `fa_gdi_1` adds little to the characterisation: every arc fails at the
four corner points, so each corner stops after 48 transients, in 13 s (tt) and 16 s
(ss). The other cells took what they took in step 3 (`fa_ccmos_1` 183 s and 212 s,
`fa_mirror_1` 137 s and 155 s). The whole `.ci/run` of e672a3f took under 11 minutes
with apt. The machine was shared with one other ngspice job on other cores during that
run. The GDI levels study (`make doc/study/gdi-levels.md`, not in CI) takes about 50 s,
and the three cascade attempts with `signoff sim` about 6 minutes on 2 cores.

## Step 5: the review repairs

The characterisation stage doubled from step 4 (402 s to 839 s on 2 cores). Most of
the rise is `fa_gdi_1`, which now gets its own tables: at step 4 every arc failed at
the corner points and each corner stopped after 13 to 16 s, and now each corner runs
the corner points with lengthened windows and then all 49 points, 189 s (ss) and
193 s (tt). The jobs of the step 5 run:

| cell | tt | ss |
|---|---|---|
| `aoi21_1` | 22 s | 26 s |
| `oai21_1` | 17 s | 26 s |
| `fa_mirror_1` | 214 s | 209 s |
| `fa_ccmos_1` | 305 s | 285 s |
| `fa_gdi_1` | 193 s | 189 s |

Two changes to each transient pull in opposite directions. Changing the sources and
loads with `alter`, without `alterparam` and `reset`, made `fa_ccmos_1` at ss cheaper:
540 grid points took 279 s before and 214 s after (0.52 and 0.40 s a point), the
whole job 309 s and 248 s (`tclsh char/char.tcl fa_ccmos_1 ss_100C_1v60`, on commits
be63762 and a8e8372, each pinned to one core of the 8-core machine while other jobs
ran on the rest). Running each input edge in a transient of its own, from a settled
start (design review, row A15), then cost about a tenth more: `fa_mirror_1` at tt took
193 s against 175 s with both edges in one transient, the two jobs side by side on
two cores. In the step 5 run `fa_ccmos_1` took 285 s at ss on the 2-core machine
against 212 s in step 4.

The 20 minutes of the plan hold for these five cells. They will not hold for twelve:
three more adders at about 250 s a job and four gates at about 25 to 50 s a job add
some 1,700 to 1,900 core-seconds to the 1,486 measured here, about 27 to 28 minutes
on 2 cores. The
next saving has to come from the transients themselves (fewer steps on the long
windows, or fewer states on the full grid where the corner points show one slowest
state), never from a corner, a state or a check.

The kit references are not part of CI. `make -j8 char reference` on commit ef7dd54,
with SKAFA's cells alongside on the 8-core machine, took 234 s (tt) and 253 s (ss)
for the kit's `fa_1` and 17 to 27 s for each job of `a21oi_1` and `o21ai_1`.

## Cost of a full adder

The kit's `sky130_fd_sc_hd__fa_1` was characterised at both corners with
`taskset -c 0,1 make -j2 build/char/sky130_fd_sc_hd__fa_1/tt_025C_1v80/result.tcl
build/char/sky130_fd_sc_hd__fa_1/ss_100C_1v60/result.tcl`, on the characteriser of
commit dcbd9db, with its function in `char/reference/sky130_fd_sc_hd__fa_1.func`.
Note that its `signoff extract` netlist holds 28 transistors and 86 capacitors but no
resistors, while SKAFA's own cells are extracted with both. All 12 side states were
simulated at all 49 points, because each was the slowest for some output edge at the
corner points, or belonged to a group whose slowest state changed between them.

| corner | model load | corner points | full grid | whole job | per transient |
|---|---|---|---|---|---|
| tt_025C_1v80 | 7.2 s | 48 transients, 12.3 s | 540 transients, 102.6 s | 122.8 s | 0.19 s |
| ss_100C_1v60 | 6.5 s | 48 transients, 10.3 s | 540 transients, 102.6 s | 119.8 s | 0.19 s |

Both corners took 122.8 s of wall time on the 2 cores. The first working version of
the characteriser took 377 s (tt) and 421 s (ss) for the same jobs. Two changes made
each transient cheaper without dropping a corner, a state or a check. The solver now
runs with the tolerances that signoff's `arcs` decks use (`klu method=gear
reltol=1e-3 chgtol=1e-16 trtol=0.15`), so the largest step can be a twentieth of a
window instead of 2 to 20 ps, and each transient's plot is destroyed after its
measures, because ngspice slows down as plots pile up. On six points of `fa_1` at tt
(the grid corners and two inner points), checked with hand-written decks that are not
in the repository, these settings stayed within 0.8% of a fixed 0.5 ps step for every
delay and transition.

Projection made in step 2 for the plan's six adders and six gates at both corners on
2 cores, with two jobs at a time as above:

| part | jobs | core time |
|---|---|---|
| adders, at the kit `fa_1`'s measured 120 s a job | 12 | 24 min |
| `aoi21_1` and `oai21_1`, measured in the CI run above (30 to 45 s a job) | 4 | 2.7 min |
| `nand2_1` and `nor2_1` at 25 s, `aoi22_1` and `oai22_1` at 80 s a job (estimated from the number of states) | 8 | 7.3 min |
| whole library | 24 | 34 core-min, 17 min on 2 cores |

The projection is within the 20 minutes of the plan, but only just: it leaves room
for RC-extracted adders up to 1.12 times slower a transient than the kit's C-only
`fa_1`, and the first SKAFA adder (step 3) measures that factor. The next saving is
to change sources and loads with `alter` instead of `alterparam` and `reset`: on the
`fa_1` deck, `reset` cost 0.057 s of each transient, about 30% of the adders' time.

Step 3 measured that factor on the RC-extracted adders (`make -j2 char-fa_mirror_1
char-fa_ccmos_1` on commit 794b5d5's cells, 2 jobs at a time):

| cell | corner points | full grid | whole job | per transient |
|---|---|---|---|---|
| `fa_ccmos_1`, tt | 48 transients, 16.6 s | 540 transients, 187.8 s | 210.3 s | 0.35 s |
| `fa_ccmos_1`, ss | 48 transients, 16.4 s | 540 transients, 188.5 s | 210.6 s | 0.35 s |
| `fa_mirror_1`, tt | 48 transients, 12.8 s | 540 transients, 141.4 s | 161.5 s | 0.26 s |
| `fa_mirror_1`, ss | 48 transients, 13.1 s | 540 transients, 136.4 s | 156.2 s | 0.25 s |

That is 1.8 times the kit `fa_1`'s C-only cost for `fa_ccmos_1`, not the 1.12 the
projection could take. Six adders like `fa_ccmos_1` at both corners would take about
42 core-minutes, 21 minutes on 2 cores, so the plan's 20 minutes is not met once
steps 4 and 5 land unless each transient is made cheaper (design review, row A4).

## Second characterisation of the kit's fa_1

`make reference` compares the tt tables of the run above with the kit's own
`sky130_fd_sc_hd__tt_025C_1v80.lib` (`char/compare.tcl`). Each of the 49 entries
of every table is compared with the kit's table interpolated to the same slew and
load, as (SKAFA - kit) / kit. The kit is not added to the SKAFA Liberty.

| arc | table | median error | worst error | at slew (ns), load (pF) |
|---|---|---|---|---|
| A to COUT, positive | cell_rise | 9.6% | +11.9% | 0.01, 0.0005 |
| A to COUT, positive | cell_fall | 6.8% | +9.2% | 0.01, 0.0005 |
| A to COUT, positive | rise_transition | 11.8% | +15.1% | 0.01, 0.00115 |
| A to COUT, positive | fall_transition | 9.0% | +15.2% | 0.01, 0.0005 |
| A to SUM, positive (!B&!CIN \| B&CIN) | cell_rise | 11.4% | +14.4% | 0.01, 0.0005 |
| A to SUM, positive (!B&!CIN \| B&CIN) | cell_fall | 4.1% | +5.5% | 0.02305, 0.01401 |
| A to SUM, positive (!B&!CIN \| B&CIN) | rise_transition | 11.3% | +17.7% | 0.02305, 0.0005 |
| A to SUM, positive (!B&!CIN \| B&CIN) | fall_transition | 8.7% | +17.6% | 0.6507, 0.0005 |
| A to SUM, negative (!B&CIN \| B&!CIN) | cell_rise | 9.4% | +13.8% | 0.01, 0.0005 |
| A to SUM, negative (!B&CIN \| B&!CIN) | cell_fall | 4.9% | +7.1% | 0.01, 0.0005 |
| A to SUM, negative (!B&CIN \| B&!CIN) | rise_transition | 10.3% | +10.8% | 1.5, 0.07417 |
| A to SUM, negative (!B&CIN \| B&!CIN) | fall_transition | 5.5% | +12.3% | 0.1225, 0.0005 |
| B to COUT, positive | cell_rise | 9.6% | +14.7% | 0.6507, 0.0005 |
| B to COUT, positive | cell_fall | 7.2% | +9.4% | 0.01, 0.00609 |
| B to COUT, positive | rise_transition | 8.3% | +11.6% | 0.01, 0.03224 |
| B to COUT, positive | fall_transition | 8.8% | +15.7% | 0.2823, 0.0005 |
| B to SUM, positive (!A&!CIN \| A&CIN) | cell_rise | 12.3% | +16.1% | 0.01, 0.0005 |
| B to SUM, positive (!A&!CIN \| A&CIN) | cell_fall | 4.3% | +5.8% | 0.01, 0.01401 |
| B to SUM, positive (!A&!CIN \| A&CIN) | rise_transition | 11.2% | +17.6% | 0.1225, 0.0005 |
| B to SUM, positive (!A&!CIN \| A&CIN) | fall_transition | 7.8% | +16.5% | 0.2823, 0.0005 |
| B to SUM, negative (!A&CIN \| A&!CIN) | cell_rise | 9.8% | +14.5% | 0.01, 0.0005 |
| B to SUM, negative (!A&CIN \| A&!CIN) | cell_fall | 2.8% | +4.3% | 0.01, 0.0005 |
| B to SUM, negative (!A&CIN \| A&!CIN) | rise_transition | 10.6% | +11.3% | 0.6507, 0.002647 |
| B to SUM, negative (!A&CIN \| A&!CIN) | fall_transition | 6.1% | +13.7% | 0.1225, 0.0005 |
| CIN to COUT, positive | cell_rise | 7.6% | +12.7% | 1.5, 0.0005 |
| CIN to COUT, positive | cell_fall | 6.5% | +8.7% | 0.01, 0.00609 |
| CIN to COUT, positive | rise_transition | 8.5% | +11.6% | 0.01, 0.03224 |
| CIN to COUT, positive | fall_transition | 9.4% | +16.6% | 0.1225, 0.0005 |
| CIN to SUM, positive (!A&!B \| A&B) | cell_rise | 13.3% | +18.2% | 1.5, 0.0005 |
| CIN to SUM, positive (!A&!B \| A&B) | cell_fall | 7.2% | +9.4% | 0.01, 0.0005 |
| CIN to SUM, positive (!A&!B \| A&B) | rise_transition | 11.3% | +18.1% | 0.01, 0.0005 |
| CIN to SUM, positive (!A&!B \| A&B) | fall_transition | 8.4% | +17.5% | 0.2823, 0.0005 |
| CIN to SUM, negative (!A&B \| A&!B) | cell_rise | 9.1% | +13.5% | 0.01, 0.0005 |
| CIN to SUM, negative (!A&B \| A&!B) | cell_fall | 4.2% | +5.7% | 1.5, 0.0005 |
| CIN to SUM, negative (!A&B \| A&!B) | rise_transition | 10.4% | +10.9% | 0.01, 0.03224 |
| CIN to SUM, negative (!A&B \| A&!B) | fall_transition | 6.3% | +13.6% | 0.6507, 0.0005 |

Every table reads slower than the kit's, by a median of 2.8% to 13.3% and at worst
18.2%. No entry is near a factor of 2 and none has the other sign, so no edge or
sense is swapped. The bias is one-sided, which points to a difference of netlist or
models between the two characterisations rather than to a measure, but this run does
not tell which. The same run shows the third review's T1 case: in A to SUM's positive
group, the rising SUM is slowest at B=CIN=1 and the falling SUM at B=CIN=0, and the
tables give 247 ps and 560 ps at 0.1 ns and 10 fF. These are the tables' values
interpolated to that point; the review's own 195 ps and 402 ps came from a run that
was not repeated here.

The same comparison at ss was made in step 3 (`make reference` on commit 794b5d5,
which now compares both corners). There the sign turns: every table but one reads
faster than the kit's `sky130_fd_sc_hd__ss_100C_1v60.lib`, by a median of 0.9% to
18.2% and at worst 22.1%. Rising delays and transitions agree within a median of
0.9% to 7.8%, and falling ones read 13.3% to 18.2% fast. Again no entry is near a
factor of 2. That the two corners differ in sign points at the kit's ss
characterisation, whose conditions this run cannot see, rather than at SKAFA's
measure, which `arcs` re-simulates at both corners. The jobs took 99.9 s (tt) and
99.2 s (ss), one after the other.

## fa_gdifull_1

The sixth cell adds about 100 s to the characterisation stage on 2 cores (839 s to
938 s), below the plan's 20 minutes. Its two jobs took 213 s (tt) and 262 s (ss), close
to `fa_ccmos_1`'s 266 s and 273 s, because every arc holds at the first window and no
window is lengthened. The jobs of the run:

| cell | tt | ss |
|---|---|---|
| `aoi21_1` | 21 s | 24 s |
| `oai21_1` | 19 s | 26 s |
| `fa_mirror_1` | 169 s | 188 s |
| `fa_ccmos_1` | 266 s | 273 s |
| `fa_gdi_1` | 197 s | 192 s |
| `fa_gdifull_1` | 213 s | 262 s |

The unit tests rose from 15 s to 97 s. Most of the rise was the GDI levels tests,
whose page tests wrote and read the logs of ten netlists at two corners for every page:
`tclsh tests/all.tcl -file gdi_levels.test` took 81 s on the 8-core machine. The page
tests now write a bench with nothing planted in it once and reuse it, which brings that
file to 28 s on the same machine. That change came after the run in the table and has
not been timed in a CI run.
The whole `.ci/run` of 7be7c92 took 1520 s for its four stages, apt not counted.

The GDI levels study (`make doc/study/gdi-levels.md`, not in CI) now runs ten netlists
(both GDI adders, four reduced forms and three PMOS types of `fa_gdi_1`, and the
26-transistor schematic) at both corners, each with its 20 ps check run: 40 ngspice runs,
two at a time, in 11 min 35 s of wall time on commit 3f99a6d.

## fa_tg_1 and fa_mirror_2

The two adders take the characterisation stage to the plan's 20 minutes. `fa_mirror_2`
has 48 fingers, and its extracted netlist runs 0.44 s a transient against 0.2 s for
`fa_mirror_1`. Three changes make each job cheaper. None drops a corner, a state, a check
or a cell, and each left the Liberty byte-identical. The first run with both cells,
commit 982bd9e, had the first and the third and took 1323 s for the stage (16 jobs,
2597 core-seconds). The second brought the stage under 20 minutes.

- Between the corner points a state runs only the input edges whose output edges it
  fills, so the adders' full grid runs 675 to 900 transients instead of 1080
  (Characterisation, "Slowest states"). On a 2-core run of the seven cells drawn before
  `fa_tg_1` (`make -j2 char` on commit 898cdbc, on two other cores of the shared machine),
  the jobs took 2,239 core-seconds, where the old method would have taken about 3,100 at
  that run's rates. The run of 982bd9e above already had this change.
- Each job loads a trimmed copy of the corner's models that holds only the template's two
  devices, written by `char/models.tcl` into `build/models/`. The load fell from about
  9 s to 0.16 s a job, some 140 core-seconds over the 16 jobs.
- `make char` starts the heaviest cells first, so the two cores finish close together.

The run of commit 81ee755 took 1195 s for the stage, 2351 core-seconds in 16 jobs,
which is under the 20 minutes by 5 s. The margin is inside the 10% by which the same
job varies from run to run. The four gates of step 6 will add an estimated 80 to 120 s
of wall time (`nand2_1` and `nor2_1` at the 9 to 16 s a job of `aoi21_1`, `aoi22_1` and
`oai22_1` at about twice that), so that step must find more. The jobs of that run:

| cell | tt | ss |
|---|---|---|
| `aoi21_1` | 9 s | 16 s |
| `oai21_1` | 11 s | 13 s |
| `fa_mirror_1` | 171 s | 162 s |
| `fa_ccmos_1` | 183 s | 171 s |
| `fa_gdi_1` | 114 s | 111 s |
| `fa_gdifull_1` | 248 s | 209 s |
| `fa_tg_1` | 139 s | 126 s |
| `fa_mirror_2` | 353 s | 315 s |

The sign-off run rose from 330 s to 742 s in the run of 982bd9e, because `arcs` and the
cascades now cover two more adders, one of them with 48 fingers. The cascade decks then
moved to ngspice's KLU solver, which gave the same figures within 3e-6 and ran
`cascade8_fa_mirror_2` three times as fast (Cascade benches). In the run of 81ee755 the
sign-off run took 518 s. Its `spec` check, which holds the cascades, took 440 s beside
`arcs` (494 s) on the same two cores, so the study benches' share of the plan's 5
minutes cannot be read from this run alone. The whole `.ci/run` of 81ee755 took 2057 s
for its four stages, apt not counted, and that of 982bd9e 2401 s.
