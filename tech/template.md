# Row template

`tech/template.tcl` draws every SKAFA row cell on the kit's `unithd` site so that it
abuts `sky130_fd_sc_hd` cells in one row. The edges below were read from the kit's
GDS (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds`), cells
`sky130_fd_sc_hd__nand2_1`, `sky130_fd_sc_hd__a21oi_1` and `sky130_fd_sc_hd__fa_1`,
with the project's own GDS reader (`tech/gds.tcl`). `tests/template.test` reads this
table and compares each row with those kit cells (column "kit cells") and with every
built SKAFA cell (all rows but the kit's own boundary layer). W is the cell width.

| item | layer | x1 | y1 | x2 | y2 | kit cells |
|---|---|---|---|---|---|---|
| boundary as Magic writes it (FIXED_BBOX) | 235/4 | 0 | 0 | W | 2.72 | none: the kit carries 236/0 |
| boundary in the kit's GDS | 236/0 | 0 | 0 | W | 2.72 | nand2_1 a21oi_1 fa_1 |
| areaid.standardc | 81/4 | 0 | 0 | W | 2.72 | nand2_1 a21oi_1 fa_1 |
| met1 rails, both together | 68/20 | 0 | -0.24 | W | 2.96 | nand2_1 a21oi_1 fa_1 |
| nwell | 64/20 | -0.19 | 1.305 | W+0.19 | 2.91 | nand2_1 a21oi_1 fa_1 |
| hvtp | 78/44 | 0 | 1.25 | W | 2.72 | nand2_1 a21oi_1 fa_1 |
| psdm | 94/20 | 0 | 1.355 | W | 2.91 | nand2_1 a21oi_1 fa_1 |
| nsdm | 93/44 | 0 | -0.19 | W | 1.015 | nand2_1 a21oi_1 fa_1 |
| npc | 95/20 | 0 | 0.975 | W | 1.345 | nand2_1 a21oi_1 |

`fa_1`'s npc is not a plain band (it reaches 0.855..1.9 around its inner poly
contacts), so that row names only the two simpler kit cells; SKAFA draws the band.

Further edges, drawn by the template and not in the table's box form:

| item | value (um) | how it is made |
|---|---|---|
| site | 0.46 x 2.72; W a whole number of sites | `tpl::begin` refuses any other width |
| met1 rails | VGND y -0.24..0.24, VPWR y 2.48..2.96, full width; the rail is the labelled pin, `SHAPE ABUTMENT` | `tpl::rails` |
| li1 rails | y -0.085..0.085 and 2.635..2.805, full width | `tpl::rails` |
| rail mcon | 0.17 squares centred on x = 0.23 + 0.46k, on both rails (kit: same) | `tpl::rails` |
| areaid.standardc 81/4 | Magic writes it from the standard-cell devices `scnfet`/`scpfethvt` bloated to FIXED_BBOX | `tpl::begin` sets FIXED_BBOX; `tpl::gate` paints the devices |
| implants, hvtp, npc | Magic grows them from diffusion and contacts; the full bands above are forced with the `MASKHINTS_NSDM`, `MASKHINTS_PSDM`, `MASKHINTS_HVTP` and `MASKHINTS_NPC` properties | `tpl::begin` |
| devices | `scnfet` extracts as `sky130_fd_pr__nfet_01v8`, `scpfethvt` as `sky130_fd_pr__pfet_01v8_hvt` (plain `pfet` would extract as `pfet_01v8`) | `tpl::gate` |
| VPB, VNB | labels on the nwell and on a pwell patch y 0.105..1.015; no taps in the cell (the kit's `tapvpwrvgnd_1` serves) | `tpl::wells` |
| signal pins | one labelled li1 pad each, holding at least two access spots: an mcon centred on the li1/met2 x grid (0.23 + 0.46k) and the met1 y grid (0.17 + 0.34k), inside the pad, whose met1 landing (cut + 0.03) keeps 0.14 from the rails. The two spots are the template's own geometric rule, which the router's pin access does not keep on every pin (the `unmet:access` rows of `signoff/pending`) | `tpl::pin` refuses a pad with fewer |
| strapped pins | an input that joins several gate columns (the adders' A, B and CIN) is a labelled met1 strap, 0.14 tall, centred on a met1 track, holding at least two spots where a via landing 0.26 wide fits on an x track; the kit's `fa_1` straps A and B the same way | `tpl::strap` refuses a strap off the track grid or with fewer spots |
| ports | numbered in the order of the schematic's `.subckt` line | `tpl::order_ports` |
| tracks | li1 x 0.23/0.46, y 0.17/0.34; met1 0.17/0.34; met2 0.23/0.46 (the platform's make_tracks) | |

The LEF is written by Magic's `lef write -pinonly`: each signal PIN is exactly its
labelled li1 pad or met1 strap and all other metal is OBS, so the pad or strap is
what the router reaches.

## Mirror adder core

`fa_mirror_1` and `fa_ccmos_1` share one 24-transistor core, drawn by
`mirror::core` in `tech/mirror.tcl`. The NMOS and PMOS rows carry the same twelve
gate columns on straight poly, because the mirror adder's pull-up is the mirror image
of its pull-down:

| columns | gates | stage |
|---|---|---|
| c1 to c5 | B, A, CIN, A, B | carry: (A or B) then CIN, and the series pair B then A |
| c6 to c12 | B, A, CIN, COUT_N, CIN, A, B | sum: (A or B or CIN) then COUT_N, and the series chain B, A, CIN |

CIN sits next to COUT_N in the carry stage and next to SUM_N in the series sum
chain. The carry devices use the row's full diffusion (n 0.65, p 1.00) and the sum
devices are narrower (n 0.50, p 0.75), which frees the middle band for the sum
stage's wiring. The diffusion steps down 0.25 past c5, the least overhang of a gate.

Every poly contact sits in the one row that the NPC band allows (y 1.16), so two
neighbouring contacts need 0.48 between columns. The carry's B (c5) and the sum's B
(c6) share one contact on a poly bridge over their common GND node, and the three
uncontacted series nodes (m, q, p) are not contacted at all. COUT_N joins its NMOS
and PMOS halves at the COUTN gate's contact (c9), over met1 at y 0.51 from below and
li1 at y 1.87 from above, so it never crosses the contact row between two
contacts. Where SUM_N is an output (`fa_mirror_1`) it crosses the contact row between
c9 and c10, 0.34 from each contact. Where it feeds an inverter (`fa_ccmos_1`) it
joins at that inverter's contact the way COUT_N does.

Inputs are met1 straps on the tracks at y 0.85 (B), 1.19 (CIN) and 1.53 (A). CIN's
contacts land on its strap directly, A rises to its strap and B drops to its own. The
X node joins its two NMOS diffusions over met1 at y 0.51 and its two PMOS diffusions
on li1 at y 1.87. The Z node joins on li1 at y 0.72 (NMOS) and over met1 at y 2.21
(PMOS).

In `fa_ccmos_1` the SUM inverter shares the core's last GND node. The COUT inverter
stands alone past one diffusion break, which the netlist needs because it has four
nodes of odd degree (GND, X, COUT and SUM). Each output crosses the contact row, so
it must keep 0.34 from its gate's contact. Two moves bring the outputs closer. The
heads of c10, c11, c12 and the SUM gate sit 0.06 left of their columns, which the
wider c9 to c10 gap allows. The COUT gate's head sits on a poly stub over its own
rail node, where no column lies beyond it. Each output pad reaches an x track.

`fa_mirror_2` draws the core twice, the second time mirrored about the first one's last
GND node (`tpl::mirrored`, which mirrors every box drawn inside it about a vertical
line), so the two halves share that node and each device has two fingers. The two B
heads beside it stand 0.43 apart, which would leave their poly 0.16 apart, so one poly
and li1 bridge joins them. COUT_N of the two halves joins over met1 at y 0.51 between
their c9 heads, and SUM_N runs on li1 at y 1.87 from one half's crossing to the
other's, which is also its pin. The input straps run over both halves. The inner
stack nodes of the halves are not joined, and the schematic gives each half its own.

## GDI adder

`fa_gdi_1` is drawn in its own script on the template's rows and heads, with the
mirror core's small procs for columns, heads and vias. A GDI gate's diffusion carries
its inputs, not the rails, so the 18 devices cannot share diffusion the way a static
adder does. The columns pair the PMOS of one A-gated GDI gate with the NMOS of another
that has the same source:

| column | PMOS | NMOS | shared source |
|---|---|---|---|
| A1 | NAND (VPWR to nand) | NOR (VGND to nor) | the rails |
| A2 | XOR (B to xor) | XNOR (B to xnor) | B |
| A3 | NOR (b_b to nor) | NAND (b_b to nand) | b_b |
| A4 | XNOR (b_b to xnor) | XOR (b_b to xor) | b_b |

With this pairing the cell has five diffusion islands (B_bar inverter and A1; A2; A3,
A4 and the sum mux; the carry mux; both output inverters), four breaks instead of the
seven that one gate per column needs. The cost is that nand/nor and xor/xnor each
change rows between a GDI gate and its mux. Both pairs cross in the g2 break, which
holds two li1 lanes 0.43 and 0.34 um apart. xnor rises through lane A from y 0.82 to
y 1.56, and nand reaches the met1 run at y 1.87 through lane B. Where a node takes two
landings for two nets, they sit 0.37 um apart in y, the least that keeps their met1
0.14 um apart.

The four A columns share one poly bridge in the head row and one head, and the two mux
columns share the CIN head between them. Met1 runs carry b_b (y 2.25), nand (1.87),
nor (0.51), sum_b (1.53) and cout_b (0.51, right of nor). The inputs are met1 straps:
A at y 1.19 over its head, B at 1.53 from the B_bar inverter's head to the B node, and
CIN at 1.19 over its head. A strap's via needs 0.14 um to every met1 landing above and
below it (the via's met1 is 0.32 by 0.26 um), which `tpl::strap` does not check. The
output pads widen over the PMOS row to reach an x track, as `tpl::pin` requires.

## Full-swing GDI adder

`fa_gdifull_1` is drawn in its own script in the way of `fa_gdi_1`, and keeps that
cell's pairing of the NAND and NOR devices on A, with the rail pair in one column and
the pair on b_b in another. The two XOR devices on A share a third column. The six
partner devices come in pairs with different gates (B with B_bar, xor with xnor), so
no pair can share a straight column. Five partners are drawn as half columns instead.
A half column's poly runs from its own diffusion to its own head, and the other row's
diffusion continues under or over that head. The XOR partner PMOS on B needs no head
of its own (see below).

| island | column | gate | PMOS | NMOS |
|---|---|---|---|---|
| 1 | A1 | A | NAND (VPWR to nand) | NOR (VGND to nor) |
| 1 | B1 | B | NAND partner (VPWR to nand) | NOR partner (VGND to nor) |
| 1 | B0 | B | B_bar inverter (b_b to VPWR) | B_bar inverter (b_b to VGND) |
| 2 | lane | B | XOR partner (A to xor) | |
| 2 | half | B_bar | | XOR partner (A to xor) |
| 2 | A2 | A | XOR (B to xor) | XOR (b_b to xor) |
| 2 | A3 | A | NOR (b_b to nor) | NAND (b_b to nand) |
| 2 | half | xnor | | carry partner (nand to cout_b) |
| 2 | half | xor | carry partner (nor to cout_b) | |
| 2 | C6 | CIN | carry mux (nand to cout_b) | carry mux (nor to cout_b) |
| 3 | X7 | xor | XNOR inverter (VPWR to xnor) | XNOR inverter (VGND to xnor) |
| 3 | C5 | CIN | sum mux (xnor to sum_b) | sum mux (xor to sum_b) |
| 3 | half | xor | | sum partner (CIN to sum_b) |
| 3 | half | xnor | sum partner (CIN to sum_b) | |
| 4 | | cout_b, sum_b | output inverters | output inverters |

B0 and B1 share one head over their rail node, and A2 and A3 share one head between
them. B0 ends island 1 so that the XOR partner PMOS on B can reach it. That device's
poly leaves the PMOS row downward and runs left at y 1.26 to 1.41 um, 0.075 um below
the PMOS diffusion, past the b_b crossing and the break into B0's gate. The B_bar half
stands 0.42 um to its right, so that its head keeps 0.21 um from that poly. The XNOR
inverter's head sits 0.125 um left of its column, over its rail node, so that the xnor
node can cross the head row right beside the column.

The PMOS row of island 2 breaks at the B node, and the NMOS row of island 3 breaks
between xnor and xor. A net that joins both rows crosses the head row on li1 at a node
that is at least 0.34 um from every head. These crossings carry b_b (twice), A, xor,
xnor, cout_b, sum_b, CIN and both outputs. The node right of A3 holds nor in the PMOS
row and nand in the NMOS row, so its two contacts sit 0.34 um apart and each crosses to
its net's run on the far side.

| net | met1 y (um) | joins |
|---|---|---|
| b_b | 2.21 | island 1's right node, island 2's b_b node and the B_bar half's head |
| nand | 1.87 | PMOS of island 1, NMOS right of A3, the carry mux's outer node |
| nor | 0.51 | NMOS of island 1, PMOS right of A3, the carry mux's outer node |
| xor | 1.53 | the XOR node, every xor head and the sum mux's NMOS source |
| xnor | 2.21 | the inverter's node and both xnor heads |
| cout_b | 0.85 | the carry mux's node and the COUT inverter's head |
| sum_b | 0.51 | the sum mux's node and the SUM inverter's head |
| B (pin) | 0.85 | the B head and the XOR's B node |
| A (pin) | 1.19 | both A heads and the XOR partners' A node |
| CIN (pin) | 1.19 | both CIN heads and the sum partners' CIN node |

Vias on neighbouring met1 tracks need 0.14 um between their pads in x as well as in y,
because Magic checks the corner as a square. A head next to a crossing therefore takes
its via two tracks away from the crossing's via. This sets the order of the halves in
each pair and of the two contacts right of A3.

The cell is 26 sites wide, against the 16 of the stretch target. The half columns, each
a head pitch of 0.48 um for one device, and the crossings set the width. A split column
(a PMOS and an NMOS with different gates on one x, each poly stepping to a head on its
own side) is not used. Each of its heads lies 0.42 um from the column, so the next
column on either side must stand 0.84 um away unless it carries the same gate, and the
node between them cannot cross the head row.

## Transmission-gate adder

`fa_tg_1` is drawn in its own script in the way of `fa_gdi_1`. In each pass-gate mux
the NMOS of one gate and the PMOS of the other take the same control, so the twelve
pass devices pair into six straight columns. With the four inverters the cell has ten
columns in five islands:

| island | gate | PMOS | NMOS |
|---|---|---|---|
| 1 | A | A inverter (a_b to VPWR) | A inverter (a_b to VGND) |
| 1 | B | B inverter (VPWR to b_b) | B inverter (VGND to b_b) |
| 2 | a_b | P mux (b_b to p) | P mux (B to p) |
| 2 | A | P mux (p to B) | P mux (p to b_b) |
| 3 | p_b | COUT mux (CIN to COUT) | COUT mux (A to COUT) |
| 3 | p | COUT mux (COUT to A) | COUT mux (COUT to CIN) |
| 4 | p | P inverter (p_b to VPWR) | P inverter (p_b to VGND) |
| 4 | CIN | CIN inverter (VPWR to cin_b) | CIN inverter (VGND to cin_b) |
| 5 | p | SUM mux (CIN to SUM) | SUM mux (cin_b to SUM) |
| 5 | p_b | SUM mux (SUM to cin_b) | SUM mux (SUM to CIN) |

Each row has four nodes that only one device reaches (a_b, p_b, A and B), so each row
needs at least one break. The PMOS row runs on from island 1 into island 2 over b_b,
and the NMOS row from island 4 into island 5 over cin_b. The other row breaks at both
places, and both rows break between islands 2, 3 and 4, which makes four breaks.

Every mux passes its two inputs in opposite rows (B and b_b, A and CIN, CIN and cin_b),
so at each end of a mux the two rows hold different nets. The head of the next column
stands 0.215 um away, so neither net can cross the head row there. One of them leaves
its node sideways on li1 at its own row's contact height and changes rows in a free
column of the break beside it:

| column | net | joins |
|---|---|---|
| b_jog | b_b | the B inverter's N node to the P row, and the P mux's far N node over met1 |
| b_pin | B | the P mux's near N node to the B runs at y 1.19 and 2.21 |
| a_jog | A | the COUT mux's near N node to the A strap and the far P node |
| cinb_jog | cin_b | the CIN inverter's P node to the shared N node and the SUM mux's far P node |

The COUT mux's p column and the P inverter share one poly bridge across the break
between islands 3 and 4. Its head sits 0.08 um right of the column over the COUT mux's
far node, and its li1 lies flat over the contact (y 1.075 to 1.245), so that the far
node's PMOS contact can drop past it to the A strap. The p landing on it sits at
y 1.16, 0.03 um below the p track. The p_b node crosses the head row
on li1 over the bridge. The P mux's p node and both outputs cross the head row between
their columns, which therefore stand 0.68 um apart. The a_jog column reaches only the A
strap, so it keeps clear of the CIN landing on the COUT mux's near P node above it and
stands only 0.265 um left of that node.

| net | met1 y (um) | joins |
|---|---|---|
| a_b | 0.85 | the A inverter's node and the a_b head |
| b_b | 0.51 | b_jog and the P mux's far N node |
| B (pin) | 2.21 | b_pin and the P mux's far P node (the head joins b_pin at y 1.19) |
| A (pin) | 1.53 | both A heads, a_jog and the COUT mux's far P node |
| p | 1.19 | the P mux's node, the bridge head and the SUM mux's p head |
| p_b | 0.85 | the COUT mux's p_b head, the P inverter's node and the SUM mux's p_b head |
| CIN (pin) | 1.87 | the near P nodes of both muxes and the CIN head |
| CIN | 0.51 | the far N nodes of both muxes and the CIN head, whose li1 runs from y 0.43 to 2.0 |
| cin_b | 1.53 | cinb_jog and the SUM mux's far P node |

The CIN inverter stands 0.48 um from the P inverter, with its rail node 0.215 um from the
P inverter's gate and its head 0.075 um right of its column, so that the head's long li1
keeps 0.17 um from the rail node's narrow li1. The CIN inverter's PMOS contact steps
right to cinb_jog on li1 that lies flat over the contact (y 2.205 to 2.375), 0.21 um
above the CIN head's li1.

Vias on neighbouring tracks need 0.43 um between centres. Where two would stand closer,
one landing moves off its track inside its li1:

| landing | moved | keeps 0.14 um from |
|---|---|---|
| a_b on its head | 0.1 um left | p on the P mux's node |
| A on the P mux's A head | 0.05 um up | p on the P mux's node |
| p_b on the COUT mux's head | 0.1 um left | COUT's spot at y 0.51 |
| CIN on the COUT mux's near node | 0.04 um up | A on a_jog |
| CIN on the CIN head | 0.04 um up | cin_b on cinb_jog |
| CIN on the SUM mux's near node | 0.09 um right | cin_b on cinb_jog |
| p_b on the SUM mux's head | 0.05 um up | CIN on the SUM mux's far node |
| cin_b on the SUM mux's far node | 0.04 um right, and 0.05 um up to clear its head's li1 | SUM's spot at y 1.87 |

The p_b run lies 0.015 um below its track, so that it keeps 0.14 um from that p
landing. A met1 run over an output pad blocks the spots under it, so the runs
leave two tracks free over each output. The COUT pad is its whole crossing from y 0.425
to 2.295 at x 4.37, and its free spots are at y 0.51 and 2.21 (p_b, p, A and CIN pass
between). SUM crosses at x 7.45, and its li1 reaches right over y 1.785 to 2.295 to the
x track at 7.59, where the pad stands with its spots at y 1.87 and 2.21. SUM is the pin
that the access test moves. Half a track left (0.23 um), the pad lands on the crossing
itself, so it stays joined, keeps 0.21 um from the SUM mux's near P node and holds no
on-grid spot. Half a track right it would come within 0.17 um of the far P node.

The cell is 18 sites wide, against the 14 of the stretch target. Between the first and
last column, the four gaps that hold a break take 4.25 um, where the head pitch would
take 1.92 um. A break alone needs 0.95 um, and the jog columns and the COUT track add
the rest. The three crossings add 0.6 um over the head pitch. These two items together
exceed the 1.17 um that 14 sites leave over ten columns at the head pitch, which is what
blocks the target with this order of islands. Both outputs sit on x tracks, which adds
0.085 um before the COUT mux and leaves 0.015 um past the SUM mux.
