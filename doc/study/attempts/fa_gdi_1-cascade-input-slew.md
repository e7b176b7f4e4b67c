# fa_gdi_1 cascade input slew

The swing rows of the cascade benches ask that every carry and sum output of a 4- or
8-stage ripple chain of `fa_gdi_1` settles within 10% of its rail 10 ns after each
carry-in edge (Cascade benches, section Figures). The cell misses all four rows
(`cascade{4,8}_fa_gdi_1_{high,low}`) at tt and at ss. This record is the second of the
three attempts that the locked rows name under `out_of_reach`. The other two are
fa_gdi_1 cascade sizing and fa_gdi_1 cascade read time.

## What was tried

The carry-in reaches stage 0 through a kit `sky130_fd_sc_hd__buf_1`, driven by a linear
ramp of 100 ps in the rows' own runs. This attempt moves both carry-in ramps to 20 ps
and to 1 ns, through the deck's `ramp` parameter, and reads the levels 10 ns after each
edge as the rows do (Cascade benches, section Ramp and read time). The cell and its
sizing are those of fa_gdi_1 cascade sizing.

## Command

    signoff sim signoff/skafa.toml cascade4_fa_gdi_1 cascade8_fa_gdi_1 \
      --corner tt_025C_1v80,ss_100C_1v60 -j 2 --at ramp=20p,1n \
      --out build/cascade-gdi/final-ramp

## Levels reached

Levels are in % of vdd. A high must be at least 90 and a low at most 10. The 100 ps
column is the rows' own figure, from the run in fa_gdi_1 cascade sizing.

| row | corner | ramp 100 ps | ramp 20 ps | ramp 1 ns |
|---|---|---|---|---|
| `cascade4_fa_gdi_1_high` | tt | 0.9 | 1.1 | 0.2 |
| `cascade4_fa_gdi_1_high` | ss | 0.2 | 0.2 | 0.2 |
| `cascade4_fa_gdi_1_low` | tt | 100.2 | 100.2 | 100.0 |
| `cascade4_fa_gdi_1_low` | ss | 100.0 | 100.0 | 100.0 |
| `cascade8_fa_gdi_1_high` | tt | 0.0 | 0.0 | 0.0 |
| `cascade8_fa_gdi_1_high` | ss | 0.2 | 0.2 | 0.2 |
| `cascade8_fa_gdi_1_low` | tt | 100.2 | 100.2 | 100.0 |
| `cascade8_fa_gdi_1_low` | ss | 100.0 | 100.0 | 100.0 |

The 20 ps and 1 ns columns come from the run above of 2026-12-20 at 10:55 UTC, on the
extracted layout of that day (Cascade benches, section fa_gdi_1). The same command with
`--out build/cascade-gdi/h3-ramp`, run at commit be63762 on 2026-12-20, gave every
figure again to the first decimal, for example 1.0817 and 0.1670 for
`cascade4_fa_gdi_1_high` at tt.

Neither ramp moves a row towards its limit. A falling carry takes several nanoseconds a
stage (fa_gdi_1 cascade sizing), far longer than any ramp tried, so the edge rate at
stage 0 does not decide how far the fall has rippled by the read.
