# CI times

Wall time of each stage of `.ci/run`, as its log printed them (`CI stage times` and
the `stage time:` lines of `make test`). Both runs: a fresh clone of commit 96fed3a
(step 1 of the order of work: template, `aoi21_1`, `oai21_1`, showcase, `fa1row8`),
`../shared` beside it, HOME unset, `CI=true bash .ci/run`, on 2026-12-19.
The 2-core run was pinned with `taskset -c 0,1` (so `nproc` gave 2).

| stage | plan's budget, 2 cores | 2 cores | 8 cores |
|---|---|---|---|
| apt packages and tool check | | 3 s | 3 s |
| layouts, LEF, Verilog (`make cells`) | 3 min | 2 s | 1 s |
| blocks: showcase at 70%, eight `fa_1` asked for 80% (`make blocks`) | 10 min | 18 s | 13 s |
| unit tests (`tclsh tests/all.tcl`, 68 tests) | 1 min | 6 s | 5 s |
| `signoff run signoff/skafa.toml`, whole | 25 min | 18 s | 13 s |
| of which `faults` (the A1/B1 copy: patch, `make build/gds/aoi21_1.gds`, lvs) | | 3 s | 2 s |
| characterisation | 12 min | not built yet | |
| study benches | 5 min | not built yet | |
| whole `.ci/run` | 60 min | 47 s | 35 s |

The `signoff run` checks overlap in time, so the per-check times it prints (drc 12 s,
routed 13 s, abutment 15 s on 2 cores) do not add up to its wall time.
