# fa_gdi_1 cascade sizing

The swing rows of the cascade benches ask that every carry and sum output of a 4- or
8-stage ripple chain of `fa_gdi_1` settles within 10% of its rail 10 ns after each
carry-in edge (Cascade benches, section Figures). The cell misses all four rows
(`cascade{4,8}_fa_gdi_1_{high,low}`) at tt and at ss. This record is the first of the
three attempts that the locked rows name under `out_of_reach`. The other two are
fa_gdi_1 cascade input slew and fa_gdi_1 cascade read time.

## What was tried

The output inverters of the cell are skewed n 0.42 / p 1.00, so that the weak 0 that
the sum mux's PMOS passes onto sum_b still reads as low. A wider PMOS does not fit the
row's diffusion, so the NMOS was narrowed instead. The same narrow NMOS must pull COUT
down from the weak 1 that the carry mux passes from the NAND node, and a falling carry
takes 2.87-3.28 ns a stage at tt and 7.17-8.51 ns at ss, against 104-112 ps and
163-176 ps rising (Cascade benches, section fa_gdi_1). A stage's sum can settle only
once its carry-in has fallen, so at the 10 ns read the later stages still hold the
level from before the edge.

The levels below are those of the cell as drawn, with the 100 ps carry-in ramp and the
10 ns read. They are the rows' own figures. No other sizing was run in the cascade
benches. A wider output NMOS would trade the margin on sum_b's weak 0 for a faster
falling carry, which was not simulated. The design review leaves that trade-off to
`fa_gdifull_1`, whose pass levels are full (Design review, row A8).

## Command

    signoff sim signoff/skafa.toml cascade4_fa_gdi_1 cascade8_fa_gdi_1 \
      --corner tt_025C_1v80,ss_100C_1v60 -j 2 --out build/cascade-gdi/final-default

## Levels reached

Levels are in % of vdd. A high must be at least 90 and a low at most 10.

| row | tt | ss |
|---|---|---|
| `cascade4_fa_gdi_1_high` | 0.9 | 0.2 |
| `cascade4_fa_gdi_1_low` | 100.2 | 100.0 |
| `cascade8_fa_gdi_1_high` | 0.0 | 0.2 |
| `cascade8_fa_gdi_1_low` | 100.2 | 100.0 |

The figures come from the run above of 2026-12-20 at 10:54 UTC, on the extracted layout
of that day (Cascade benches, section fa_gdi_1). The same command with
`--out build/cascade-gdi/h3-default`, run at commit be63762 on 2026-12-20, gave every
figure again to the first decimal. Its `spec/values.csv` holds them, for example
0.9035 and 0.1930 for `cascade4_fa_gdi_1_high`.

A high near 0% or a low near 100% is a stage whose carry-in had not yet fallen at the
read. Every row misses at both corners.
