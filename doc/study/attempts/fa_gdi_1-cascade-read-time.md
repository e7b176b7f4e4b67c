# fa_gdi_1 cascade read time

The swing rows of the cascade benches ask that every carry and sum output of a 4- or
8-stage ripple chain of `fa_gdi_1` settles within 10% of its rail 10 ns after each
carry-in edge (Cascade benches, section Figures). The cell misses all four rows
(`cascade{4,8}_fa_gdi_1_{high,low}`) at tt and at ss. This record is the third of the
three attempts that the locked rows name under `out_of_reach`. The other two are
fa_gdi_1 cascade sizing and fa_gdi_1 cascade input slew.

## What was tried

The levels are read 20, 50 and 100 ns after each carry-in edge instead of 10 ns,
through the deck's `read` parameter, to show when the chain settles. The parameter
also moves the falling edge to `read` + 2 ns and the end of the run to 2 `read` + 3 ns
(Cascade benches, section Ramp and read time). The ramp stays at 100 ps, and the cell
and its sizing are those of fa_gdi_1 cascade sizing.

A later read does not change the rows, which stay at 10 ns in the locked specification.
It shows how far the chain is from settling at 10 ns.

## Command

    signoff sim signoff/skafa.toml cascade4_fa_gdi_1 cascade8_fa_gdi_1 \
      --corner tt_025C_1v80,ss_100C_1v60 -j 2 --at read=20n,50n,100n \
      --out build/cascade-gdi/final-read

## Levels reached

Levels are in % of vdd. A high must be at least 90 and a low at most 10. The 10 ns
column is the rows' own figure, from the run in fa_gdi_1 cascade sizing.

| row | corner | read 10 ns | read 20 ns | read 50 ns | read 100 ns |
|---|---|---|---|---|---|
| `cascade4_fa_gdi_1_high` | tt | 0.9 | 66.5 | 97.6 | 99.1 |
| `cascade4_fa_gdi_1_high` | ss | 0.2 | 0.1 | 98.9 | 99.8 |
| `cascade4_fa_gdi_1_low` | tt | 100.2 | 0.1 | 0.0 | 0.0 |
| `cascade4_fa_gdi_1_low` | ss | 100.0 | 100.0 | 0.1 | 0.1 |
| `cascade8_fa_gdi_1_high` | tt | 0.0 | 0.0 | 95.9 | 98.9 |
| `cascade8_fa_gdi_1_high` | ss | 0.2 | 0.1 | 0.1 | 99.5 |
| `cascade8_fa_gdi_1_low` | tt | 100.2 | 100.2 | 0.1 | 0.0 |
| `cascade8_fa_gdi_1_low` | ss | 100.0 | 100.0 | 100.0 | 0.1 |

The 20, 50 and 100 ns columns come from the run above of 2026-12-20 at 10:55 UTC, on
the extracted layout of that day (Cascade benches, section fa_gdi_1). The same command
with `--out build/cascade-gdi/h3-read`, run at commit be63762 on 2026-12-20, gave every
figure again to the first decimal, for example 66.52, 97.62 and 99.06 for
`cascade4_fa_gdi_1_high` at tt. That run took 9 minutes 54 seconds on 2 cores.

Every row holds when read 100 ns after the edge. At 50 ns every row holds except the
8-stage chain at ss, whose later stages have not yet seen their carry-in fall. The
falling carry, 2.87-3.28 ns a stage at tt and 7.17-8.51 ns at ss, sets these times
(Cascade benches, section fa_gdi_1), so no read within the rows' 10 ns meets them.
