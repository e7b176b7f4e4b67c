# Probes: GDI swing and TG ripple timing

Schematic-level ngspice probes for two review cases on adders that are not
drawn yet. There is no layout and no extraction in these runs.

| run | what |
| --- | --- |
| command | `benches/probes/run.sh` (both decks, corners tt and ss) |
| date | 2026-12-19, 22:46-22:49 UTC |
| simulator | ngspice-45, one thread, no random parameters (`MC_*_SWITCH=0`) |
| models | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, `tt` and `ss` |
| corners | tt: 1.80 V, 25 C; ss: 1.60 V, 100 C |
| output | `build/probes/gdi_swing-{tt,ss}/`, `build/probes/tg_chain-{tt,ss}/`: filled deck, log, `*.results` (`name = value`), `run.txt` |
| logs | The runs above wrote stdout and stderr into one log. `benches/probes/run.sh` now writes stderr to `DECK.err` beside `DECK.log`, and fails on an error line in either. |
| CPU | 28 + 27 s (gdi_swing), 68 + 63 s (tg_chain) |

Assumptions for both decks:
- Only `sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt` are used, all with L = 0.15 um. NMOS bodies are at VGND and PMOS bodies at VPWR.
- Every device has its own unshared drain and source, 0.29 um long (`ad = as = 0.29*w`, `pd = ps = 2*(w+0.29)`), so the nodes carry junction capacitance and junction leakage. There is no wiring capacitance.
- Inputs come from ideal sources.

## Case 1: the 18-transistor GDI adder cannot reach full swing (`benches/probes/gdi_swing.sp`)

Circuit: the wiring in the plan (Hasan et al., Fig. 4). A GDI cell computes out = G ? N : P,
where the NMOS passes N and the PMOS passes P.

| cell | transistors | sizing |
| --- | --- | --- |
| `fa_gdi_1` (a) | 18 = B_bar inverter 2 + NAND, NOR, XNOR, XOR 8 + two CIN muxes 4 + output inverters 4 | every device n 0.65 / p 1.00 |
| `fa_gdi_1` (b) | 18 | pass devices n 0.42 / p 2.00; inverters n 0.65 / p 1.00 |
| `fa_gdi_1` (c) | 18 | pass devices n 1.00 / p 1.00; output inverters n 0.42 / p 2.00; B_bar inverter n 0.65 / p 1.00 |
| `fa_gdi_fs` (f) | 32 = 18 + 10 complementary pass devices (gated by A_bar or CIN_bar) + A_bar and CIN_bar inverters 4 | as (a) |

Each output (SUM, COUT) drives one n 0.65 / p 1.00 inverter.

### Logic on paper

A `~` marks a level that arrives through the weak device: a 1 passed by an
NMOS, or a 0 passed by a PMOS.

| A | B | CIN | NAND | NOR | XNOR | XOR | COUT_bar | SUM_bar | COUT | SUM | maj | A^B^CIN |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 1 | 1 | 1 | 0~ | 1 | 1 | 0 | 0 | 0 | 0 |
| 0 | 0 | 1 | 1 | 1 | 1 | 0~ | 1~ | 0~ | 0 | 1 | 0 | 1 |
| 0 | 1 | 0 | 1 | 0~ | 0~ | 1 | 1 | 0~ | 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 | 0~ | 0~ | 1 | 0~ | 1~ | 1 | 0 | 1 | 0 |
| 1 | 0 | 0 | 1~ | 0 | 0 | 1~ | 1~ | 0~ | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 1~ | 0 | 0 | 1~ | 0 | 1~ | 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 | 0 | 1~ | 0 | 0~ | 1~ | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 0 | 0 | 1~ | 0 | 0 | 0 | 1 | 1 | 1 | 1 |

The wiring as described is logically correct: COUT = maj(A,B,CIN) and
SUM = A^B^CIN in all 8 states. In 6 of the 8 states, SUM_bar or COUT_bar
arrives through a weak device.

### Settled levels

Method: DC operating points for all 8 states (the level after infinite
time). Then one transient walks the states 7 0 7 6 1 6 5 2 5 4 3 4, holding
each for 100 ns with 50 ps edges. Every state is entered at least once from
its complement, where every output must move. Levels are sampled 1, 10 and
99 ns after each edge.

Each cell shows the lowest high / highest low in % of VDD, for the outputs
SUM and COUT. The limit is high >= 90 and low <= 10.

| corner | time | (a) | (b) | (c) | (f) 32T |
| --- | --- | --- | --- | --- | --- |
| tt | 1 ns | **2.0 / 99.4** | **2.9 / 76.0** | **5.2 / 100.1** | 99.7 / 0.6 |
| tt | 10 ns | **33.7** / 0.0 | **51.2** / 0.1 | **63.2** / 0.1 | 100.0 / 0.0 |
| tt | 99 ns | 94.9 / 0.0 | 97.0 / 0.0 | 98.5 / 0.0 | 100.0 / 0.0 |
| tt | DC | 100.0 / 0.0 | 100.0 / 0.0 | 100.0 / 0.0 | 100.0 / 0.0 |
| ss | 1 ns | **1.6 / 100.1** | **2.5 / 98.8** | **5.1 / 100.0** | 99.5 / 0.6 |
| ss | 10 ns | **62.8** / 0.2 | 90.8 / 0.6 | 96.7 / 0.8 | 100.0 / 0.0 |
| ss | 99 ns | 98.9 / 0.0 | 99.5 / 0.1 | 99.8 / 0.1 | 100.0 / 0.0 |
| ss | DC | 100.0 / 0.0 | 100.0 / 0.0 | 100.0 / 0.0 | 100.0 / 0.0 |

The same figures for the internal nodes SUM_bar and COUT_bar. At every time,
sizing and corner, the 18T cell misses the limit there; (f) does not:

| corner | time | (a) | (b) | (c) | (f) |
| --- | --- | --- | --- | --- | --- |
| tt | 1 ns | 36.7 / 49.1 | 44.0 / 48.2 | 28.1 / 49.8 | 99.9 / 0.3 |
| tt | 10 ns | 61.8 / 44.8 | 59.5 / 43.8 | 62.3 / 45.9 | 100.0 / 0.0 |
| tt | 99 ns | 66.2 / 40.4 | 63.9 / 39.2 | 66.7 / 40.6 | 100.0 / 0.0 |
| tt | DC | 76.9 / 27.5 | 74.8 / 27.9 | 77.8 / 27.5 | 100.0 / 0.0 |
| ss | 1 ns | 25.5 / 50.7 | 39.2 / 49.4 | 17.6 / 51.8 | 98.8 / 0.1 |
| ss | 10 ns | 58.6 / 44.9 | 54.3 / 43.4 | 57.8 / 45.8 | 100.0 / 0.0 |
| ss | 99 ns | 65.0 / 38.4 | 60.1 / 36.4 | 65.5 / 38.9 | 100.0 / 0.0 |
| ss | DC | 80.0 / 24.2 | 89.5 / 25.3 | 79.6 / 23.6 | 100.0 / 0.0 |

Output states that miss 90/10 10 ns after the edge. Each entry is written as
k<-j, node, level in % of VDD:
- k is the state, 4*A + 2*B + CIN;
- j is the state before it;
- S is SUM and C is COUT.

| corner | (a) | (b) | (c) |
| --- | --- | --- | --- |
| tt | 1<-6 S 60, 6<-1 C 59, 2<-5 S 34, 4<-5 S 60, 3<-4 C 49, 4<-3 S 60 | 1<-6 S 64, 6<-1 C 68, 2<-5 S 51, 4<-5 S 69, 3<-4 C 59, 4<-3 S 68 | 2<-5 S 63, 3<-4 C 85 |
| ss | 6<-1 C 77, 2<-5 S 63, 4<-5 S 79, 3<-4 C 75, 4<-3 S 79 | none | none |

At 1 ns, every sizing of the 18T cell at both corners still has outputs on
the wrong side: the lowest high is 1.6-5.2 % and the highest low is 76-100 %.

At DC no output misses. The internal nodes miss at DC in states 1-6 at every
sizing and both corners, with lows of 12-28 % and highs of 75-85 %. The one
exception is ss, sizing (b): there the highs reach 90 % or more except in
state 5, at 89.5 %, but the lows are still 22-25 %.

All four nodes, for every state, are in `gdi_swing.results`, with the misses
on `miss.*` lines.

The case state, A=1 B=0 CIN=0, entered from state 3:

| corner | sizing | SUM_bar 1 ns | SUM 1 ns | SUM_bar 10 ns | SUM 10 ns | SUM_bar 99 ns | SUM 99 ns | SUM_bar DC | SUM DC |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | (a) | 48.4 | 2.6 | 43.4 | 59.8 | 36.8 | 98.9 | 25.0 | 100.0 |
| tt | (b) | 47.8 | 3.4 | 42.9 | 68.4 | 36.8 | 98.9 | 25.3 | 100.0 |
| tt | (c) | 49.2 | 7.1 | 44.1 | 91.6 | 37.2 | 99.6 | 25.0 | 100.0 |
| ss | (a) | 49.9 | 2.2 | 44.1 | 78.5 | 35.6 | 99.6 | 20.7 | 100.0 |
| tt | (f) | 0.0 | 99.9 | 0.0 | 100.0 | 0.0 | 100.0 | 0.0 | 100.0 |

At the DC point, the hvt PMOS that passes the 0 (sum mux, XM11) has
|Vth| = 1.06 V at tt and 1.00 V at ss: it is body-biased, with its source low
and its body at VPWR.

**Verdict: holds, within a clock-relevant time, and does not hold at DC.**
- SUM_bar does stop near the hvt |Vtp|: 0.87 V (48 % of VDD) at 1 ns, at tt.
- For the next 10 ns the output inverter does not pull SUM to 90 % at tt, at any of the three sizings ((c) is best with 63 % in the worst state). At ss, sizings (b) and (c) reach 90.8 % and 96.7 % by 10 ns.
- Subthreshold conduction keeps pulling SUM_bar down: 37 % at 99 ns and 25 % at DC. By then SUM is above 94.9 % everywhere.
- So "the output inverter cannot pull SUM high" is true for a cycle of ~10 ns at tt, and false as a statement about the level the circuit finally settles to.
- "No widths cure this" holds for the internal nodes at every time, and for the outputs at tt at 1-10 ns.
- The full-swing variant `fa_gdi_fs` (32 T, more than a 28-transistor mirror adder) meets 90/10 on all four nodes in every state at 1 ns, at both corners: worst 98.8 / 0.65 %.

Also seen: in state 6 (A B CIN = 1 1 0) entered from 7, COUT_bar sits 10-11 % of VDD below
ground (-0.18 V at tt) for at least 99 ns. The falling CIN couples into it,
and neither mux device can pull it back up. It is an internal node; COUT is
unaffected.

## Case 2: the unbuffered TG adder's carry ripple is underestimated by per-stage timing (`benches/probes/tg_chain.sp`)

Circuit `fa_tg_1`, 20 T:
- inverters for A, B, P and CIN (8 T);
- P = A ? B_bar : B, a TG mux (4 T);
- SUM = P ? CIN_bar : CIN, a TG mux (4 T);
- COUT = P ? CIN : A, a TG mux (4 T).

The outputs are unbuffered. Every device is n 0.65 / p 1.00.

The buffered variant `fa_tg_buf` is 24 T: the same cell with COUT passed
through two n 0.65 / p 1.00 inverters.

The chain:
- eight stages, each with A = 1 and B = 0, so P = 1 and the carry passes through the COUT TG of every stage;
- each SUM drives one inverter;
- COUT(7) drives 4 real inverters (n 0.65 / p 1.0), not a capacitor;
- CIN(0) is driven by an ideal ramp, 20-80 % = 50 ps.

Single-stage timing (the Liberty-style view):
- One stage is driven at CIN by an ideal linear ramp and loaded at COUT by a capacitor.
- The load is the next stage's CIN capacitance, or, for stage 7, the 4-inverter load.
- Both capacitances were measured by charge over swing: a 1 ns ramp from 0 to VDD, the source current integrated over 0-4 ns, divided by VDD.
- For the CIN measurement, the stage's COUT was left open, as a characteriser sees the pin. This capacitance includes the stage's own COUT node, seen through the on TG.

Transient step limit: 20 ps.

| figure (ps unless marked) | tt rise | tt fall | ss rise | ss fall |
| --- | --- | --- | --- | --- |
| CIN capacitance of `fa_tg_1` (fF) | 7.29 | | 7.62 | |
| 4-inverter load (fF) | 8.22 | | 8.01 | |
| (i) chain delay CIN(0) 50 % -> COUT(7) 50 % | **1947** | **813** | **3274** | **1355** |
| (i) chain output slew, 20-80 % | 2487 | 645 | 3856 | 1223 |
| one stage, 50 ps ramp, load Cin | 44.1 | 44.3 | 66.6 | 62.1 |
| (ii-a) 8 x one stage at 50 ps | 353 | 355 | 533 | 497 |
| (ii-b) sum of stages, each at the slew measured at its CIN in the chain | 1285 | 836 | 2996 | 1640 |
| (ii-c) sum of stages, slew propagated stage to stage (as STA does) | 720 | 373 | 1329 | 596 |
| (ii-c) predicted output slew | 544 | 58 | 809 | 93 |
| ratio (i) / (ii-a) | **5.5** | **2.3** | **6.1** | **2.7** |
| ratio (i) / (ii-c) | **2.7** | **2.2** | **2.5** | **2.3** |
| ratio (i) / (ii-b) | 1.5 | 0.97 | 1.1 | 0.83 |
| buffered chain (`fa_tg_buf`) delay | 1299 | 957 | 2043 | 1529 |
| buffered chain output slew | 109 | 44 | 149 | 62 |

Slew seen at CIN(k) in the chain, k = 0..7, tt, 20-80 % in ps:
- rise: 50, 267, 704, 1121, 1590, 2100, 2346, 2444;
- fall: 50, 63, 180, 383, 588, 728, 725, 678.

Arrival increments per stage in the chain, tt, in ps:
- rise: 83, 251, 269, 260, 260, 270, 292, 261;
- fall: 44, 55, 82, 110, 133, 140, 129, 121.

**Verdict: holds.** Per-stage timing is optimistic by a large factor.
- At tt it is 5.5x (rise) and 2.3x (fall) against 8 x the 50 ps stage delay.
- It is still 2.7x / 2.2x when the timing analysis propagates its own slews.
- Its predicted output slew is 4.6x (rise) and 11x (fall) too sharp.

The "~36RC against ~8RC" form is not what the simulation shows:
- The increments do not grow linearly with the stage index, as a linear RC ladder would give (36/8 = 4.5).
- The rise settles at ~260 ps per stage after the first stage, 6x the isolated stage.
- The fall grows over five stages and then levels off at ~130 ps.
- The rising edge is the worse one because the carry TG's PMOS is the hvt device, body-biased as its source rises, and the NMOS fades near the top.
- Given the chain's real input slews, the stage-alone delays come within 3 % (tt) and 21 % (ss, pessimistic) of the real fall, and the real rise is 1.1-1.5x their sum.
- So at tt, feeding in the real slews closes all of the fall gap and about half of the rise gap. The rest of the rise gap is presumably the charge a stage moves through the following TGs, which a lumped Cin leaves out; this probe does not separate the two.

Buffering each stage (+4 T per stage) costs or gives the following, against the unbuffered chain:
- rise is 33 % faster at tt and 38 % faster at ss;
- fall is 18 % slower at tt and 13 % slower at ss;
- the output slew becomes 109 / 44 ps instead of 2487 / 645 ps, so each stage drives a known load.

Step (ii) was not run for the buffered chain, so whether per-stage timing adds up for it is not settled by this probe.

## What was not done, and doubts

- There is no layout, extraction or wiring. Diffusion is estimated as unshared. A drawn cell shares diffusion (less junction capacitance) and adds wire capacitance.
- The GDI verdict depends on what "settled" means. The locked CASCADE limit says "settles" and does not name a time. At DC the 18T outputs pass, and within 10 ns at tt they do not.
- The GDI slow tail is subthreshold conduction, so it depends strongly on temperature. ss at 100 C looks better than tt at 25 C at 10 ns. A cold corner would likely settle more slowly; none was run.
- The GDI transient levels depend on the previous state. Only the 11 transitions in the walk were sampled.
- Numerical checks on earlier drafts of the decks:
  - GDI draft, before diffusion capacitance was added: a 1 ns step limit against 0.1 ns moved the key levels by under 0.5 % of VDD. The committed deck uses 0.1 ns.
  - TG draft: a 2 ps step limit against 20 ps moved the chain delays by about 1 % (fall) and under 0.1 % (rise).
  - A 50 ps step limit was 5 % off, so it is not used.
- Only the hvt PMOS was allowed. The TG rise figures reflect that choice.
- A later check, made for the GDI levels study of the drawn cell, found that ngspice's default
  charge tolerance (1e-14 C) with a 100 ps step limit moves the GDI levels by up to 56% of vdd
  at 1 ns and 27% at 10 ns against a 5 ps limit. The GDI deck above ran with those defaults, so
  its transient levels may carry errors of that size; its DC levels do not. It was not rerun.
  The levels of the drawn cell are in the GDI levels study, which sets `chgtol=1e-16` and
  `trtol=1` and checks each corner at a 20 ps limit (design review, row A10).
