Design review
=============

The SKAFA plan went through three reviews. The first round (R1-R12) was done by
reading, before any issue was filed. The second review (S1-S4) was a set of cases
found by reading, and two of them were simulated at schematic level. The third
review (T1-T5) read the revised plan and backed its findings with small runs. Every
finding of the reviews has a fix in the plan, and each row below names the test or
run that shows it. Row C1 was found while the characteriser landed, rows A1-A4
while the first adders were drawn, and rows A5-A13 while ``fa_gdi_1`` was drawn.
Rows L1-L3, U1, U3 and U5 come from the review of results and the fourth review,
rows A14-A20 were found while those were repaired, rows A21-A25 while
``fa_gdifull_1`` was drawn, rows A26-A32 while ``fa_tg_1`` and ``fa_mirror_2``
were drawn, and rows A33 and A34 from checks of the finished views. Where a row has no fix, it
says why. Where the fix has not landed, the row gives the step of the order of work and
the row of ``signoff/pending`` that keeps it open, and you replace both with the
test name when it lands. A test is named by its file and test name, a run by its
command.

Severity H means that a check fails or a figure is wrong in every run, M that a
figure is biased or a budget is at risk, and L that the finding is noted only.

.. list-table::
   :header-rows: 1
   :widths: 4 14 28 4 26 24

   * - id
     - finding
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - Small blocks cannot be placed in a square core.
     - Eight kit ``fa_1`` at 70%: the square core rounds to 5 rows of 14.72 um,
       and one tap per row leaves room for one 7.36 um adder per row. Five slots
       cannot hold eight adders, so placement stops (GPL-0302 or DPL-0036).
     - H
     - The floorplan is sized by rows (``flow/rows.tcl``). Row count and row
       length are chosen so that cell area over row area less taps is the asked
       utilisation, and the utilisation reached is reported (the plan,
       section 5). For eight ``fa_1`` asked for 80%, the 69.2% reached is a
       study result, because the kit's taps leave no denser floorplan that
       holds them.
     - ``tests/flow.test`` rows-check-1 to rows-check-3, rows-choose-1 to
       rows-choose-4, flow-showcase-u70, flow-showcase-util-hand,
       flow-fa1row8-u80 and flow-fa1row8-util-hand, on the runs of
       ``make blocks``. The smallest adder of ``ripple8`` at 80% lands in step 7
       (pending ``unbuilt:test:flow-smallest-adder-u80``).
   * - R2
     - The platform's power grid fails on tiny cores.
     - The platform grid places a met4 strap at 13.57 um (1.6 um wide) and met5
       at 13.6 um, which needs a core over 15.2 um. On these blocks pdngen stops
       with PDN-0185, and signoff never runs.
     - H
     - The flow builds its own grid with met1 followpins and one met4
       VPWR/VGND pair placed by fractions of the core width, and no met5 (the
       plan, section 5).
     - ``tests/flow.test`` flow-showcase-u70 and flow-fa1row8-u80. Signoff
       ``routed`` on the showcase in ``signoff run signoff/skafa.toml``.
   * - R3
     - Characterisation cannot fit CI.
     - 5 adders x 2 corners x 36 groups x 49 points make 17,640 transients. At
       0.23 s each without parasitics this is 68 core-minutes, and more on the
       RC-extracted netlists, so CI on 2 cores passes 60 minutes.
     - M
     - One transient carries both edges and every sensitised output, with its
       window sized per point. The cost is measured on an RC-extracted adder at
       ss before the adders land, and a cut never drops a corner, a side state
       or a check (the plan, sections 4 and 9).
     - ``doc/ci-times.md``: the kit's ``fa_1`` (C-only netlist, all 12 states
       at 49 points, 588 transients a corner) took 120 s a corner and 122.8 s
       of wall time for both on 2 cores, 0.19 s a transient. The projection
       for the whole library is 17 minutes on 2 cores against 20, with little
       room for the RC-extracted adders. CI on 2 cores took 90 s for both gates
       at both corners. Step 3 measured the adders at 0.25 to 0.35 s a
       transient, and CI took 405 s for both gates and both adders (row A4).
   * - R4
     - Opposite-sense SUM groups cannot be measured.
     - When ``when`` fixes B and CIN, SUM follows A or !A, never both. The other
       group's edge never happens, so its measure fails and stops every adder.
       If such a group were written, ``liberty`` would reject its sense.
     - H
     - One group per (input, output, sense) holds the side states that give
       that sense, with ``when`` set to their OR. No group is written for an
       edge that cannot happen (the plan, section 4).
     - ``tests/char.test`` char-group-1 to char-group-4 on a hand-written
       full-adder truth table (``tests/cases/char/fa.func``): three groups per
       input, and the state B=CIN=0 only in A to SUM's positive group. The
       characteriser ran the kit's ``fa_1`` through all nine groups at both
       corners (``make reference``, ``doc/ci-times.md``). Signoff ``liberty``
       and ``arcs`` pass on ``fa_ccmos_1`` and ``fa_mirror_1`` at both
       corners in ``signoff run signoff/skafa.toml`` (step 3, commit 794b5d5).
   * - R5
     - The template recipe would fail LVS on every cell.
     - Painted ``pfet`` or ``scpfet`` extracts as ``pfet_01v8`` and draws no
       HVTP. Without ``FIXED_BBOX`` and the standard-cell devices there is no
       81/4, Magic writes the boundary as 235/4, and implants are grown from
       diffusion instead of painted.
     - H
     - The template paints ``scnfet`` and ``scpfethvt``, sets ``FIXED_BBOX``
       and forces the NSDM, PSDM and HVTP bands with ``MASKHINTS`` properties
       (the plan, section 3).
     - ``tests/template.test`` template-aoi21_1-edges, template-aoi21_1-site,
       template-oai21_1-edges and template-oai21_1-site on the built GDS.
       Signoff ``lvs``, ``drc`` and ``abutment`` on ``aoi21_1`` and
       ``oai21_1`` in ``signoff run signoff/skafa.toml``.
   * - R6
     - The access fault can never be caught, and new misses pass unseen.
     - A counter that only prints passes on the patched copy, and one that fails
       on any miss fails the clean copy with its listed misses. Without
       ``-pinonly`` the pin is the whole connected li1, so moving a label
       changes nothing. A pad moved 0.17 um in y keeps its points.
     - H
     - LEF is written by ``lef write -pinonly``, so the pin is the labelled
       rectangle. ``make access-check`` fails on a miss without a
       ``study:access`` row and on a row without a miss. The fault moves label
       and pad 0.23 um in x (the plan, sections 3, 6 and 8).
     - LEF by ``-pinonly`` is in place (``tpl::finish``). Step 8: access-check
       tests (an unlisted miss fails, a stale row fails, a listed miss passes)
       and the ``faults`` check with the ``fa_tg_1`` entry (pending
       ``unbuilt:study:access-check``, ``unbuilt:fault:fa_tg_1-pin-off-grid``).
   * - R7
     - The access fault re-runs characterisation and every block inside
       signoff.
     - A patch on ``fa_tg_1.tcl`` remakes GDS, LEF, extraction, 3,528
       transients and up to 25 block runs, twice (clean and patched). This
       takes 9-17 minutes on 2 cores.
     - M
     - Blocks read LEF only. The fault's ``build`` remakes only the GDS and LEF
       of ``fa_tg_1``, and its ``command`` runs the ``pin-access`` target of
       one block (the plan, sections 5 and 8).
     - ``flow/run.tcl`` reads no Liberty today. Step 8: the ``faults`` check's
       time in ``doc/ci-times.md`` (pending
       ``unbuilt:fault:fa_tg_1-pin-off-grid``).
   * - R8
     - Pass-gate and GDI energy and delay read low.
     - ``fa_tg_1`` passes CIN to COUT, so its FO4 load (about 30 fJ at 1.8 V)
       is charged by the driver of CIN and not through the adder's VPWR. A
       delay taken from the adder pin hides the slowed driver, and TG and GDI
       adders rank better than they are.
     - M
     - Energy counts the adder and its own input drivers, for every adder and
       the kit's ``fa_1``. Delay is measured from the driver inputs (the plan,
       section 7).
     - Step 9: a ``fa_tg_1`` pass-through transition checked against C*V^2 of
       the known load (pending ``unbuilt:study:energy``,
       ``unbuilt:study:delay``).
   * - R9
     - One failing cell stops the whole library.
     - ``fa_gdi_1`` at ss misses 80% swing and a slew measure fails. The ss
       Liberty is not written and make stops, so CI is red on every landing
       although the miss is real and should be listed.
     - H
     - A failure record is kept per (cell, corner, arc), and the cell is left
       out of that corner's Liberty. The characteriser fails only where a
       failed (cell, corner) has no pending row (the plan, section 4).
     - ``tests/char.test`` char-run-1 (a real run of ``aoi21_1`` given the
       wrong sense, whose measures fail and give failure records, no tables),
       char-gate-1 to char-gate-4 (a failed cell without its two pending rows
       is returned by the gate, with them it passes, rows of another corner do
       not count, and the cell is left out of the Liberty) and char-measure-1
       to char-measure-11 (missing, failed, garbled and doubled measures).
   * - R10
     - Study benches overrun and the cascades run twice.
     - 6 adders x 2 corners x 100 windows on circuits 2.4 times the size of
       ``fa_1`` take 11 core-minutes before the cascades, and signoff then
       simulates the same 10 decks again.
     - M
     - The study reads the cascades from signoff's ``spec/values.csv`` and
       ``report.json``, and walks the 56 input changes in one transient per
       case (the plan, section 7).
     - Step 9: the study stage's time in ``doc/ci-times.md`` (pending
       ``unbuilt:study:cascades``, ``unbuilt:study:energy``).
   * - R11
     - The issues as first ordered cannot each fit three hours.
     - Issue 1 needed the flow of step 6 and, for Verilog delays, the Liberty of
       step 2. Step 5 held two adders, four gates and the datasheets, which
       need the study.
     - M
     - The order of work is cut into 11 steps (the plan, section 10).
     - Step 1's stage times in ``doc/ci-times.md``. Each later step is measured
       at its own landing.
   * - R12
     - Committed Verilog drifts from the rebuilt one.
     - Specify delays taken from the rebuilt Liberty change in the last digit
       while the Liberty stays within 1%, so ``rebuilt`` fails on the Verilog.
     - L
     - Verilog delays are read from the committed Liberty (the plan,
       section 4).
     - Signoff ``rebuilt`` on ``verilog/*.v`` and ``lib/*.lib`` in
       ``signoff run signoff/skafa.toml``. ``tests/char.test``
       char-specify-aoi21_1 and char-specify-oai21_1 read each ``specify``
       delay back from its stated entry of the committed tt Liberty.
   * - S1
     - The Liberty of the unbuffered ``fa_tg_1`` hides a carry chain's series
       resistance.
     - In an 8-stage chain with the carry through every stage, the schematic
       probe is 2.2-2.7x slower than per-stage timing with propagated slews.
     - M
     - SUM and COUT are buffered inside the cell, or the unbuffered form is
       ``dont_use`` in both Liberty files (the plan, section 1).
     - Probe run ``benches/probes/run.sh``. The cell lands in step 5 (pending
       ``unbuilt:cell:fa_tg_1``).
   * - S2
     - The 18-transistor GDI adder cannot meet its swing rows.
     - In the schematic probe, SUM reaches only 34-63% of VDD 10 ns after an
       input change at tt, at every sizing tried.
     - H
     - The cell is drawn as the paper has it and its misses are listed. The
       full-swing form is a cell of its own (see T3). Cascade levels are read at
       a stated time after the last input change, not at DC (the plan,
       sections 1, 7 and 11).
     - Probe run ``benches/probes/run.sh``; on the drawn cell, the GDI levels
       study (``make doc/study/gdi-levels.md``) and the cascade rows of
       ``fa_gdi_1`` (rows A7, A8). The full-swing cell lands in step 5
       (pending ``unbuilt:cell:fa_gdifull_1``).
   * - S3
     - The comparison leaves out the mirror adders' polarity inverters.
     - In ``ripple8`` an inverting adder needs 12 kit ``inv_1`` (36 sites),
       far more than the 2 to 3 sites that ``fa_ccmos_1``'s output inverters
       add. Cell area alone can rank the mirror adder smaller while its block
       is larger.
     - M
     - The study gives the total cell area and the energy per bit of each block
       with every polarity inverter counted, and the recommendation rests on
       those block figures (the plan, section 7).
     - Hand count below, and the eight-bit ripple table of the adder page
       (``doc/study/adders.md``, ``tests/adders.test`` adders-ripple-1 to
       adders-ripple-4). Block area and energy in step 9 (pending
       ``unbuilt:study:area``).
   * - S4
     - The access fault can count as caught for the wrong reason.
     - A row for a pin of a cell that is absent from the one compared run has
       no miss there, so access-check fails with or without the patch.
     - H
     - A row is stale only when every run it names was compared. The fault
       counts as caught only through a new miss on the moved pin, with a pass
       without the patch (the plan, sections 6 and 8).
     - Step 8 (pending ``unbuilt:study:access-check``,
       ``unbuilt:fault:fa_tg_1-pin-off-grid``).
   * - T1
     - One side state per timing group fills a mirror adder's tables low.
     - Kit ``fa_1``, A to SUM, group ``!B&!CIN | B&CIN``, tt, 0.1 ns, 10 fF:
       the rise is slowest at B=CIN=1 (195 ps) and the fall at B=CIN=0
       (402 ps). One state per group fills one edge 9.6% or 22.7% low, and
       ``arcs`` fails every mirror adder. Filling each edge puts all 4 states
       of an input on 49 points, 588 transients per adder and corner.
     - H
     - Each output edge's tables are filled from that edge's slowest state, or
       from the maximum over the states at each point. One ngspice process runs
       per (cell, corner), and the budget is 20 minutes on 2 cores (the plan,
       sections 4 and 9).
     - ``tests/char.test`` char-pick-5 (rise slowest at B=CIN=1 and fall
       slowest at B=CIN=0, and the reverse: each edge takes its own state) and
       char-pick-1 to char-pick-3 (unequal delays in both orders). Signoff
       ``arcs`` passes on ``aoi21_1``, ``oai21_1``, ``fa_ccmos_1`` and
       ``fa_mirror_1`` at both corners (step 3, commit 794b5d5).
       The cost with all states on 49 points is measured on the kit's
       ``fa_1`` in ``doc/ci-times.md``.
   * - T2
     - An access counter over ``getAccessPoints()`` merges pin-access classes
       and hides a miss.
     - ``fa1row8`` at 70% places eight ``fa_1`` in two classes (MX and R0),
       each with one on-grid point on CIN (x 5.29 at y 0.85 or 1.87). The
       database lists both classes together, so the counter reads 2 and the
       miss disappears.
     - H
     - Points are counted per class, for example with one instance per master
       and orientation in a copy of the placed database, and each instance's
       preferred point is checked against its own class (the plan, section 6).
     - Step 8: a counter test on a two-class block by hand count, where
       ``fa_1/CIN`` reads 1 per instance (pending ``unbuilt:study:access``).
   * - T3
     - The plan had replaced the paper's 18-transistor ``fa_gdi_1`` by a
       32-transistor form.
     - The locked rows for the 18-transistor cell would pass on another cell,
       and the cell of the hybrid full-adder paper of Hasan et al. would get no
       layout, LEF, Liberty, access points or extracted figures.
     - H
     - ``fa_gdi_1`` is drawn as the 18-transistor cell with every view it can
       have, and its misses are listed (swing rows, ``dont_use``). The
       full-swing form is a cell of its own, ``fa_gdifull_1`` (the plan,
       sections 1, 10 and 11).
     - ``fa_gdi_1`` is drawn with layout, LEF and functional Verilog, and
       every drawn check passes in ``signoff run signoff/skafa.toml``; its
       misses are its pending rows (rows A5-A8). ``fa_gdifull_1`` lands in
       step 5 (pending ``unbuilt:cell:fa_gdifull_1``).
   * - T4
     - A "miss at 80%" rule penalises some adder widths only.
     - Eight adders in 4 rows asked for 80% reach 79.4% at 14 sites, 69.2% at
       16, 72.0% at 17 and 79.6% at 20. A binding 14-site row would stay
       pending for widths that pack well in larger blocks.
     - H
     - The width rows are stretch rows. "Not packable at 80%, densest X%" is a
       study result for every adder alike, and ``mult4x4`` shows width against
       block area (the plan, sections 1 and 5).
     - ``signoff run signoff/skafa.toml --only spec`` prints the width rows as
       stretch rows. ``flow:fa1row8-u80`` has left the pending list, and its
       69.2% stays in ``tests/flow.test`` rows-choose-4 and in the flow notes
       (``doc/flow.md``). The study table of asked and reached utilisation
       lands in steps 7 and 9 (pending ``unbuilt:study:report``).
   * - T5
     - Signoff keeps only the figures that have a ``[[spec]]`` row.
     - Signoff writes only ``[[spec]]`` figures to ``values.csv`` and
       ``report.json``. Per-stage cascade delays printed by a deck are
       dropped, so the study must fail or simulate again.
     - M
     - ``signoff/skafa.toml`` gets a ``stretch = true`` row for each figure the
       study reads (the plan, section 7).
     - ``benches/cascade.tcl`` writes the cascade decks of ``fa_mirror_1`` and
       ``fa_ccmos_1`` with a stretch row for each stage delay and chain delay
       (``tests/benches.test``). ``signoff run`` writes them to ``values.csv``,
       and the adder page reads them and fails on a missing one
       (``tests/adders.test`` adders-cascade-2, adders-page-4). The other
       adders' decks and the comparison study follow (pending
       ``unbuilt:study:cascades``).
   * - C1
     - A stack's inner node can make a delay depend on the cell's history,
       which one transient per state does not cover (found while step 2 was
       characterised).
     - ``aoi21_1``, A1 to Y rise, ss, slew 10 ps, load 1.15 fF: the table
       gives 123.3 ps, one input history. Signoff's ``arcs`` reports 125.3 to
       133.1 ps from ngspice for the same arc and passes it, within 2 ps of the
       low end. Against the high end the table reads 7.4% fast.
     - M
     - In part. Each edge now starts from the operating point of its starting
       state (row A15), one history and the one that ``arcs`` simulates for
       its slowest side state. Histories that leave an inner node elsewhere
       are still not simulated, so a table can read fast against them. The
       finding is kept for the energy and delay study of step 9.
     - ``signoff run signoff/skafa.toml`` (``arcs``, item
       ``aoi21_1/ss_100C_1v60/delay/A1-Y/rise``) on commit dcbd9db; ``arcs``
       on every cell at both corners on commit 322f76b.
   * - A1
     - Input pins on li1 cannot serve the mirror adders (found while step 3 was
       drawn).
     - In ``fa_mirror_1`` A and B each drive four gate columns and CIN three,
       spread over the carry and sum stages. Every poly contact sits in the one
       row that the template's NPC band allows (y 1.16), 0.48 um apart, so the
       head row joins no two inputs. A li1 route over the diffusion rows meets
       the X, Z and output contacts, and a met1 strap over a li1 pin pad takes
       the met1 tracks that the pad's access spots need.
     - H
     - Inputs are joined by met1 straps on the tracks at y 0.85 (B), 1.19 (CIN)
       and 1.53 (A), and the strap is the pin, as the kit's ``fa_1`` does for A
       and B. ``tpl::strap`` refuses a strap off the met1 track grid or with
       fewer than two on-grid via spots (``tech/template.md``, strapped pins).
       Outputs stay li1 pads.
     - ``tests/template.test`` template-strap-1 to template-strap-3,
       template-fa_mirror_1-straps and template-fa_ccmos_1-straps. Signoff
       ``lef``, ``lvs`` and ``routed`` (the showcase holds both adders and
       routes with 0 markers) in ``signoff run signoff/skafa.toml``.
   * - A2
     - ``fa_ccmos_1`` is wider than the kit's ``fa_1`` (found while step 3 was
       drawn).
     - ``fa_ccmos_1`` is 17 sites (7.82 um) against the kit's 16 and its stretch
       row's 14. The mirror core holds its 24 transistors in 14 sites, and the
       two inverters add 1.38 um: the netlist has four nodes of odd degree (GND,
       X, COUT, SUM), so its diffusion needs one break, each output must keep
       0.34 um from its gate's poly contact where it crosses the contact row, and
       each output pad must reach an x track. The kit places poly contacts at
       three heights, notches its diffusion under them and grows NPC to y
       0.855-1.9, which lets neighbouring gates sit 0.43 um apart.
     - M
     - In part. The first drawing was 18 sites. Moving four contacts 0.06 um off
       their columns, and the COUT gate's contact onto a stub over its rail node,
       took one site (``tech/template.md``, mirror adder core). The last site
       needs poly contacts outside the template's NPC band (y 0.975-1.345), which
       would change a row of the edges table for the adders, so the change is
       left for a layout of its own, with ``fa_mirror_2`` in step 5.
       ``fa_mirror_1`` meets its row at 14 sites.
     - ``signoff run signoff/skafa.toml`` prints ``width_fa_ccmos_1`` (8.2 um
       on the bounding box against 6.82, stretch, not met) and
       ``width_fa_mirror_1`` (6.82, met; row A13). The adder page
       (``doc/study/adders.md``) gives both beside the kit.
   * - A3
     - The NMOS series node of the carry stage cannot be cut without a DRC
       error (found while the cut-node fault was planted).
     - Node m between the series A and B devices is uncontacted diffusion
       between gates 0.42 um apart. Erasing any of it leaves a gate with less
       than 0.25 um of diffusion beyond it, Magic's check in ``tpl::finish``
       stops the build, and signoff counts a crash as no catch.
     - L
     - The fault cuts the other series node of the carry stack, xp in the
       pull-up, between the parallel A/B pair and the CIN device. Its two
       diffusions are joined by a li1 run at y 1.87, and the patch erases the
       run between the contact pads, which leaves the layout clean.
     - Signoff ``faults`` with ``tests/faults/fa_mirror_1_cut_xp.patch``
       (fails ``lvs``) in ``signoff run signoff/skafa.toml``.
   * - A4
     - A transient of an RC-extracted adder costs nearly twice the plan's C-only
       figure (found while step 3 was characterised).
     - ``fa_ccmos_1`` took 0.35 s a transient (588 transients, 210 s a corner)
       and ``fa_mirror_1`` 0.26 s (162 s a corner), against 0.19 s for the kit's
       ``fa_1`` on its C-only netlist. Six adders like ``fa_ccmos_1`` at both
       corners would take about 42 core-minutes, so the 20-minute budget on 2
       cores has no room left.
     - M
     - None yet; the two adders fit this step's CI (``doc/ci-times.md``). The
       next lever is measured in step 2: ``alter`` in place of ``alterparam``
       and ``reset`` saves 0.057 s a transient. The plan makes each transient
       cheaper and never drops a corner, state or check.
     - ``make -j2 char-fa_mirror_1 char-fa_ccmos_1`` and ``make char`` in
       ``.ci/run`` (405 s on 2 cores for the four cells at both corners,
       commit 794b5d5), stage times in ``doc/ci-times.md``.
   * - A5
     - ``fa_gdi_1`` is 17 sites, not 14 (found while step 4 was drawn).
     - GDI diffusions carry signals, so the 18 devices cannot share them the
       way a static adder's rails do. With each GDI gate's PMOS and NMOS in one
       column, a search over every column order needs seven diffusion breaks.
       Pairing the PMOS of one A-gated cell with the NMOS of another that has
       the same source needs four breaks, but then nand/nor and xor/xnor change
       rows. The three input straps hold the met1 tracks of the head row, so
       the pairs cross in two li1 lanes of one break, and the output inverters'
       heads need 0.25 um more. The cell is 7.82 um against 6.44 um.
     - M
     - None within this template: a narrower cell needs contacts outside the NPC
       band (as row A2) or met2 inside the cell. The width stands as
       ``unmet:width_fa_gdi_1`` and is one site wider than the kit's ``fa_1``.
     - ``signoff run signoff/skafa.toml``: ``drc``, ``lvs``, ``lef`` and
       ``abutment`` pass, figure ``fa_gdi_1.area_um2`` = 21.27.
   * - A6
     - The plan's mux fault cannot be planted in the cell as drawn.
     - Both CIN muxes take their select from one poly head between them. The
       sum_b and cout_b crossings on either side leave no room for a second
       head, so a patch that swaps one mux's select with a data net in place
       either breaks the DRC or moves the other mux's select too.
     - L
     - The patch widens the copy by one site, gives the carry mux a head of its
       own, drives it from nand and joins the carry mux's PMOS data node to
       CIN. The sum mux keeps CIN. The patch's first lines say so.
     - ``signoff run signoff/skafa.toml``, ``faults`` item
       ``fa_gdi_1_mux_swap``: caught by ``lvs`` (port CIN lacks one NMOS and
       one PMOS gate and has one PMOS source/drain).
   * - A7
     - The paper's 18-transistor cell does not switch within a few
       nanoseconds on SKY130.
     - Every one of the 12 arcs fails the characteriser at both corners. At
       tt, CIN rising with A = B = 0 leaves SUM at 0.5% of vdd 3.11 ns into
       the window, where 50% is needed, and at ss a falling A or B leaves SUM
       at 100% for the whole window. ``logic`` finds 17 to 38 of 96 steps
       wrong, with SUM at 0.209 V at ss where 1.44 V is needed. A 0 passed by
       the body-biased hvt PMOS stops near its threshold of about 1 V, and it can
       pass a second pass device before the output inverter.
     - H
     - None for this cell, which is drawn as the paper has it: it is
       ``dont_use``, left out of both Liberty files, and its Verilog model has
       no ``specify``. Each arc's level and time stand in the ``char:fa_gdi_1``
       rows of ``signoff/pending``. The full-swing form ``fa_gdifull_1`` is the
       repair (step 5).
     - ``build/char/fa_gdi_1/CORNER/misses.txt`` from ``make char-fa_gdi_1``;
       ``signoff run signoff/skafa.toml``, ``logic``, ``liberty`` and
       ``arcs`` items of ``fa_gdi_1`` (all open on their pending rows).
   * - A8
     - The skewed output inverters of ``fa_gdi_1`` slow its falling carry.
     - The output inverters are n 0.42 / p 1.00, so that a weak 0 on sum_b
       still reads low. The same skew leaves a weak 1 on cout_b (about
       Vdd - Vtn) to a narrow NMOS, and in the 4- and 8-stage chains a falling
       carry takes 2.9 to 3.3 ns a stage at tt against about 0.11 ns rising.
       Every swing row misses at 10 ns, and every row holds when read at 100 ns.
     - M
     - None in this cell: the swing rows stay pending with their three
       attempts (sizing, input slew, read time). The trade-off is for
       ``fa_gdifull_1`` to avoid, because its pass levels are full.
     - ``signoff run signoff/skafa.toml``, ``spec`` rows
       ``cascade{4,8}_fa_gdi_1_{high,low}``; the attempts in the cascade
       notes (``signoff sim ... --at ramp=...`` and ``--at read=...``).
   * - A9
     - ``out_of_reach`` records could not be attached to a locked row.
     - The cascade rows are in the locked limits file. ``signoff validate``
       refuses a second ``[[spec]]`` of the same name in the project file
       ("needs a name of its own").
     - L
     - The locked specification now carries them. Each of the four rows
       ``cascade{4,8}_fa_gdi_1_{high,low}`` names three attempt records under
       ``out_of_reach``: fa_gdi_1 cascade sizing, fa_gdi_1 cascade input slew
       and fa_gdi_1 cascade read time, kept in ``doc/study/attempts/``. The
       rows stay pending while they are unmet, and their pending rows name the
       same records.
     - ``signoff lock`` (LOCK PASS) and ``signoff validate
       signoff/skafa.toml`` on commit 49210a8. ``signoff run
       signoff/skafa.toml --only spec`` on the same commit notes each of the
       four rows as unmet and recorded as out of reach, with the three
       records.
   * - A10
     - ngspice's default charge tolerance puts large errors into GDI levels.
     - On the schematic at tt, a 100 ps step limit with the default charge
       tolerance moved levels by up to 56% of vdd at 1 ns and 27% at 10 ns,
       against a 5 ps limit. The schematic probe of S2 ran with the default
       settings at a 0.1 ns limit, so its transient figures may carry this
       error.
     - M
     - The GDI levels bench sets ``chgtol=1e-16`` and ``trtol=1`` and checks
       each corner with a second run at a 20 ps limit (within 0.2% of vdd).
       The probe's record is left as it was run; the levels study supersedes
       its figures for the drawn cell.
     - ``make doc/study/gdi-levels.md`` (its check runs).
   * - A11
     - Magic's GDS writer made a psdm step in the routed showcase.
     - A ``fa_gdi_1`` flipped (MX) over a kit ``tapvpwrvgnd_1`` gave two
       ``psdm.1`` errors in signoff's ``routed`` check. The cells' own psdm is
       clean, but Magic's fix-up shapes between the tap's psdm and the cell's
       psdm band, written in the top cell, left a 0.005 um step.
     - M
     - ``flow/gds.tcl`` writes no interaction shapes in the top cell
       (``cif *hier write disable``), because every cell carries its own
       implants and is read unchanged.
     - ``signoff run signoff/skafa.toml``, ``routed`` (the showcase with four
       ``fa_gdi_1``, two of them over taps).
   * - A12
     - A met1 landing beside a strapped pin can block its access vias.
     - In the first ``fa_gdi_1``, a cout_b landing 0.095 um above the CIN
       strap's spot at x 5.75 left the router no clean via (the via's met1 is
       0.32 by 0.26 um), and the showcase kept 5 shorts through 64 iterations.
       ``tpl::strap`` counts spots on the strap alone. The A strap still has
       one clean spot of three, because B's landings sit above the others.
     - M
     - The sum_b and cout_b runs moved to y 1.53 and 0.51, and the showcase
       routes with 0 markers. Counting spots against the cell's own met1 is
       the access counter's job (step 8, pending ``unbuilt:study:access``).
     - ``tests/flow.test`` flow-showcase-u70 (0 markers).
   * - A13
     - signoff's width figure of a row cell is its bounding box, not its site
       width.
     - The stretch rows ``width_CELL`` read 6.82 um for the 14-site
       ``fa_mirror_1`` and 8.2 um for the 17-site cells: the nwell reaches
       0.19 um past each side, as the kit's does, so every row cell reads
       0.38 um wide of its LEF ``SIZE``. Against the rows' first bound of
       6.44 um, a 14-site cell could not meet a 14-site row.
     - L
     - The locked width rows now read the bounding box: at most 6.82 um for
       14 sites and 7.74 um for the 16 sites of ``fa_gdifull_1``, each being
       the sites plus the nwell's 0.19 um past each side. ``fa_mirror_1``
       meets its row. The 17-site cells still miss theirs (pending
       ``unmet:width_fa_ccmos_1`` and ``unmet:width_fa_gdi_1``). The
       project's own check of width stays the LEF ``SIZE``, which
       ``tpl::begin`` sets from whole sites and the template test compares
       with the GDS boundary.
     - ``signoff run signoff/skafa.toml --only spec`` on commit 49210a8:
       ``width_fa_mirror_1`` met at 6.82 um (at most 6.82), and
       ``width_fa_ccmos_1`` and ``width_fa_gdi_1`` missed at 8.2 um.
   * - L1
     - Leakage was mostly ngspice's ``gmin``.
     - ``fa_ccmos_1`` at tt: an operating point at the default ``gmin`` (1e-12 S
       across every junction) gave 0.0354 nW, equal to the Liberty, and 0.0070 nW
       at 1e-15. The difference is a fixed conductance, (1.8/1.6)^2 apart
       between tt and ss, so the figure rose 1.3 times from tt to ss while a
       device's off current rises 75 to 200 times. The README put it down to
       well junctions, which the extracted netlist does not hold.
     - M
     - Leakage comes from operating points at ``gmin`` 1e-18, and each state is
       run again at 1e-19. A state that moves by more than 5% fails the run. The
       transients keep the default (row A14 gives why 1e-18 and not 1e-15).
     - ``tests/char.sim.test`` char-leak-hand: on ``aoi21_1`` at A1=0, A2=1,
       B1=0 the default ``gmin`` adds 0.00648 nW, which is 2 junctions x 1e-12 S
       x (1.8 V)^2 counted by hand. ``tests/char.test`` char-leak-1 to
       char-leak-4 (a move just inside and just past 5%, up and down, a missing
       state, a garbled figure). ``make char`` on commit 322f76b: no state of
       any cell moved by more than 0.9% from 1e-18 to 1e-19.
   * - L2
     - The kit's own Liberty is not a like-for-like reference.
     - Kit ``fa_1``, CIN fall to COUT fall, 0.1 ns, 10 fF: a hand deck on the
       kit's netlist gave 428 ps at tt (kit table 429) and 716 ps at ss (kit
       table 914). The kit's ss leakage of ``fa_1`` (9.70 nW) is 580 times what
       its models give. The adder page set SKAFA's cells beside the kit's
       tables.
     - H
     - ``make reference`` runs SKAFA's characteriser on the kit's ``fa_1``,
       ``a21oi_1`` and ``o21ai_1`` at both corners and writes
       ``lib/reference/kit__CORNER.lib``. The README and the adder page take the
       kit's figures from it and show the kit's own tables only as a second,
       labelled row. ``char/compare.tcl`` compares over the common index range
       and counts the points it leaves out, instead of stopping.
     - ``tests/adders.test`` adders-reference-1 to adders-reference-6;
       ``tests/reference.test`` (the common range, both orders of the worst
       pick, a garbled kit table). ``make reference`` on commit ef7dd54: the
       kit's ``fa_1`` reads a median of 7% to 29% slower per table than its
       own tt Liberty, and at ss 3% to 5% slower rising and 12% to 15% faster
       falling.
   * - L3
     - Kit cells reached the characteriser with C only.
     - ``signoff extract signoff/skafa.toml`` gives the kit's ``fa_1`` 86
       capacitors and no resistor, while SKAFA's cells carry R and C, so every
       comparison favoured the kit. With R and C, CIN fall to COUT fall read
       463 ps at tt and 757 ps at ss against 428 and 716 ps.
     - M
     - ``signoff/reference.toml``, an extraction-only configuration with
       ``parasitics = "rc"``, the kit's GDS and CDL, for the three references
       and the benches' ``buf_1`` and ``inv_1``. ``make reference`` and the GDI
       levels study read their kit netlists from it and fail on one without a
       resistor.
     - ``tests/reference.test`` (a netlist with no resistor, a missing one and a
       garbled one fail); ``tests/reference.sim.test`` (a fresh extraction of
       ``inv_1`` holds resistors). Counts on commit 9358480: ``fa_1`` 183 R and
       315 C, ``a21oi_1`` 32 and 125, ``o21ai_1`` 33 and 116, ``buf_1`` 21 and
       68, ``inv_1`` 9 and 29.
   * - U1
     - A slow cell was left out of both Liberty files.
     - ``fa_gdi_1`` settles at DC in every state, but its outputs do not cross
       50% within the characteriser's 3 ns windows, so every arc failed and
       the cell had no tables. ``logic`` then read it at a fixed 5.4 ns and
       found 17 to 38 of 96 steps wrong.
     - H
     - A point whose output has not crossed or settled by the end of a window
       runs again with the window four times longer, at most four times. Only
       the last try records a miss.
     - ``tests/char.test`` char-retry-1 to char-retry-5 and char-window-5.
       ``make char`` on commit 322f76b: at the corner points 37, 24 and 6 points
       of ``fa_gdi_1`` ran again at tt (windows x4, x16, x64), and 42 and 12 at
       ss. The cell is in both Liberty files as ``dont_use``, its rising delays
       are 6.7 to 22 ns at the Verilog entry at tt, and ``logic``, ``liberty``
       and ``arcs`` pass on it at both corners in ``signoff run
       signoff/skafa.toml``. Its four swing rows stay unmet (row A8).
   * - U3
     - ``alterparam`` with ``reset`` cost about 0.057 s of each transient.
     - Each point re-parsed the circuit, a third of an adder's transient cost.
     - M
     - The circuit is parsed once; every point sets the input sources and the
       load capacitors with ``alter``.
     - ``tests/char.test`` char-window-4 (no ``reset`` or ``alterparam`` in a
       point's commands). ``fa_ccmos_1`` at ss, each job alone on one core of
       the shared machine: 540 grid points in 279 s before and 214 s after
       (``tclsh char/char.tcl fa_ccmos_1 ss_100C_1v60`` on commits be63762 and
       a8e8372). The stage on 2 cores is in ``doc/ci-times.md``.
   * - U5
     - Unit tests that run ngspice and OpenROAD took most of the unit stage.
     - Three ngspice runs and the flow runs made the unit tests 46 to 54 s, and
       the repairs add more.
     - M
     - Tests that run ngspice or OpenROAD sit in ``tests/*.sim.test`` files.
       ``make test`` runs the unit tests, the characterisation tests, the block
       tests and ``signoff run``, each with its own stage time.
     - ``doc/ci-times.md``, stage lines of ``make test``.
   * - A14
     - ``gmin`` 1e-15 is not low enough for ``fa_gdi_1`` (found while L1 was
       repaired; the measurement wins over the issue's 1e-15).
     - In ``fa_gdi_1`` some GDI nodes sit between the rails, and their level,
       and the current of the output inverters with it, follows any added
       conductance. State A=0, B=1, CIN=0 at tt reads 0.310 nW at 1e-15,
       0.0314 at 1e-17, 0.0298 at 1e-18 and 0.0296 at 1e-19, so the 1e-16
       check moved it by 81%.
     - M
     - The figure is taken at 1e-18 and checked at 1e-19. For the other cells
       1e-15 and 1e-18 differ by less than 1%.
     - The sweep in ``doc/characterisation.md`` (Leakage), and the run of
       row L1.
   * - A15
     - An edge that follows the other edge in one transient starts from an
       unsettled cell (found while U1 was repaired; it extends row C1).
     - With both input edges in one transient, B falling to COUT falling in
       ``fa_gdi_1`` read 1690 ps at tt (slew 282 ps, 6.09 fF) where ``arcs``
       simulated 1926 ps from the same side state, and 2256 ps against
       4082 ps at ss (slew 10 ps, 0.5 fF): the rising edge left a GDI node
       short of its DC level. In ``fa_mirror_1`` the same change moved 50 of
       441 rising delays at tt by more than 2% (at most 4.5%).
     - H
     - Each input edge runs in a transient of its own, from the operating point
       of its starting state, as ``arcs`` simulates it. The cost rose by about
       a tenth (``fa_mirror_1`` at tt, one core: 175 s against 193 s).
     - ``tests/char.test`` char-window-4. ``signoff run signoff/skafa.toml`` on
       commit 322f76b: ``arcs`` passes every item of ``fa_gdi_1`` at both
       corners.
   * - A16
     - A pending key's ``*`` could match across its colons.
     - ``lib::unlisted`` matched each row as one pattern, so the row
       ``s*:bad_1/tt_025C_1v80/present`` listed
       ``skafa:liberty:bad_1/tt_025C_1v80/present``, a key that signoff would
       not list under it.
     - M
     - Keys are compared field by field: a ``*`` matches within NAME or ITEM,
       CHECK exactly, and a ``*`` in CHECK fails.
     - ``tests/char.test`` char-gate-6 and char-gate-7 (char-gate-7 failed
       before the fix).
   * - A17
     - A measure error of another form counted twice.
     - ``Error: measure l1_sum find(AT) : out of interval`` gave a run failure
       for the line and a second record for the missing measure.
     - L
     - An error line that names one of the block's measures with no value is
       that measure's one record.
     - ``tests/char.test`` char-retry-4 and char-retry-5 (char-retry-5 gave 2
       records before the fix).
   * - A18
     - Errors of the transcript reader were labelled as ngspice's.
     - A job without its ``@end`` line gave the run failure "ngspice: measure:
       ...", although ngspice had reported nothing.
     - L
     - Only an error that ngspice reported, or its stop, is labelled
       ``ngspice:``; the reader's own errors keep their label.
     - ``tests/char.test`` char-label-1, on a stand-in ngspice that loses every
       ``@end`` line (failed before the fix).
   * - A19
     - A cascade deck voided its whole run when one delay found no edge.
     - The decks of ``fa_mirror_1`` and ``fa_ccmos_1`` computed each printed
       delay from its measure, so one late carry made an ngspice error, and
       signoff voided the run with its binding levels.
     - M
     - Every delay starts at -1 s and is printed only when its measure set it.
       Every bench lists its delays under ``may_fail``, and no level.
     - ``tests/benches.sim.test`` benches-stub-late-fixed (failed before the
       fix); ``tests/benches.test`` ``benches-late-*``; ``signoff run --only spec``
       gave the same ``values.csv`` before and after.
   * - A20
     - The probe script mixed ngspice's stdout and stderr in one log, and the
       GDI levels page named its netlists by path and date only.
     - A log in which both streams interleave, and a page that cannot tell
       which extraction made it.
     - L
     - ``benches/probes/run.sh`` writes ``DECK.log`` and ``DECK.err`` and fails
       on an error in either. The levels page gives each netlist it simulates
       with its SHA-1.
     - ``tests/gdi_levels.test`` gdi-probe-1 and gdi-page-3 (each failed before
       the fix).
   * - A21
     - Every 24-transistor reduction of the full-swing GDI adder misses outputs
       at the checks' read times, so the 26-transistor form is the smallest
       that holds.
     - On the driven schematic bench (kit ``buf_1`` drivers, kit ``inv_1``
       loads, the 56 ordered changes), output misses of 112 at 1.8 ns, tt / ss:
       without the NAND and NOR partners 8 / 8, without the carry partners
       4 / 4, without the sum partner 13 / 12, without the XOR partner 11 / 11.
       The 26-transistor form has none at 1, 1.8 and 10 ns and at DC at either
       corner.
     - H
     - ``fa_gdifull_1`` is drawn from the 26-transistor form. After extraction
       it passes ``logic``, ``liberty`` and ``arcs`` at both corners and its
       four locked cascade swing rows.
     - ``tclsh study/gdi_levels.tcl doc/study/gdi-levels.md
       fa_gdifull_1=cells/fa_gdifull_1/fa_gdifull_1.cdl`` (section "Forms of
       fa_gdifull_1"); ``signoff run signoff/skafa.toml`` (``make test``).
   * - A22
     - The full-swing GDI adder is 26 sites wide, against the 16 of the kit's
       ``fa_1`` and of the stretch row.
     - Each of the six partners pairs with a device of another gate (B with
       B_bar, xor with xnor), so no pair shares a straight gate column. Drawn as
       half columns, each takes a head pitch of 0.48 um in the one head row, and
       every net that joins both rows crosses that row 0.34 um from each head.
       A column order with split columns (two heads on one column) came out
       wider than 12.42 um when worked through column by column, because a
       split column's heads sit 0.42 um either side of it.
     - M
     - None that lands here: the cell is drawn at 26 sites (11.96 um,
       32.53 um^2), one site under the first draw. The XOR partner's PMOS runs
       its poly into the B_bar inverter's gate, so it needs no head. Getting
       to 25 sites would need a full redraw of the order and its wiring, so
       the width stays on the pending list as ``unmet:width_fa_gdifull_1``.
     - ``signoff run signoff/skafa.toml``, stretch row ``width_fa_gdifull_1``.
   * - A23
     - A weak node's DC level was set by ngspice's default gmin, so the levels
       study and the plan's weak 1s at 77-83% of vdd at DC rested on the
       1e-12 S placed across each junction.
     - The drawn ``fa_gdi_1`` schematic at tt: ``nand`` in state 5 reads 80.5%
       of vdd at the default gmin and 98.5% at 1e-18 S. On the extracted cell
       at tt the weak 1s span 76.9-80.4% at the default and 83.8-98.7% at
       1e-18 S. The measurement holds over the plan's figure.
     - M
     - Each state's operating point is solved at gmin 1e-18 S and again at
       1e-19 S, and a level that moves by more than 1% of vdd is named as not
       settled; the largest move on the page is 0.07%. The transient keeps its
       settings, because ngspice applies an ``option`` line to the analyses
       after it only. The default-gmin levels stay in one table for comparison.
     - ``tests/gdi_levels.test`` gdi-gmin-1 to gdi-gmin-10;
       ``tests/gdi_levels.sim.test`` gdi-run-2.
   * - A24
     - The showcase flow test passed on a route made before a cell was added.
     - With ``fa_gdifull_1`` in ``blocks/showcase.v`` and the route left from
       before, ``flow-showcase-u70`` passed, because it read the routed design
       and not the cells it should hold.
     - M
     - ``flow-showcase-cells`` counts each cell's instances in the routed
       netlist against the showcase's Verilog and needs every cell under
       ``cells/``.
     - ``tests/flow.sim.test`` flow-showcase-cells (failed on the old route).
   * - A25
     - The levels study times its reads from the source ramp, so its 0.5 ns
       column counts outputs that have not switched yet.
     - The 26-transistor schematic at ss misses 35 of 112 outputs at 0.5 ns
       and none at 1 ns; its worst 0.5 ns reading, 105% of vdd on an output
       that should be low, is an output still at its old level. The extracted
       ``fa_gdifull_1`` misses 37 (tt) and 73 (ss) at 0.5 ns, 0 and 10 at
       1 ns, and none at 1.8 ns, 10 ns or DC; its 1 ns misses at ss are
       outputs still moving towards their rails.
     - L
     - None: the column is kept, and the page says that each read includes the
       kit ``buf_1``'s delay. The characteriser's windows are timed from the
       cell's own input edge, so this column is no read time of a check.
     - Sections "Forms of fa_gdifull_1" and "fa_gdi_1 beside fa_gdifull_1"
       of the levels page (``make doc/study/gdi-levels.md``).
   * - A26
     - The transmission-gate adder is 18 sites wide, against the 14 of the
       stretch row and the 16 of the kit's ``fa_1``.
     - Every multiplexer passes its two inputs in opposite rows (B and b_b,
       A and CIN, CIN and cin_b), and each row has four nodes that only one
       device reaches. A search over every pairing of same-gate devices into
       straight columns and every column order found no order with fewer
       than three gaps where a row breaks (four row breaks in all). The four
       gaps that hold a break take 4.25 um against 1.92 um at the head
       pitch, and the p node and both outputs cross the head row between
       their columns.
     - M
     - None that lands here: two drawings were made in parallel, at 20 and at
       18 sites, and the 18-site one is the cell (8.28 um, 22.52 um^2).
       Turning the P multiplexer round would save 0.34 um, 0.035 um short of
       the next site. The width stays on the pending list as
       ``unmet:width_fa_tg_1``.
     - ``signoff run signoff/skafa.toml``, stretch row ``width_fa_tg_1``.
   * - A27
     - The drive-2 mirror adder is 27 sites, against the 18 of the kit's
       ``fa_2``.
     - The kit's ``fa_2`` keeps the mirror logic of ``fa_1`` (n 0.42 um) and
       doubles only its two output inverters (``m=2``, 32 fingers). A mirror
       adder without output inverters drives its outputs from every device,
       so ``fa_mirror_2`` doubles all 24 and needs 24 columns in each row.
     - L
     - None: the cell is drawn as two mirrored halves of the mirror core
       (``tpl::mirrored``), which share the GND node between them, one poly
       bridge for their B heads, every input strap and both outputs (33.78
       um^2). Their inner stack nodes are not joined, and the schematic says
       so. The width is reported beside ``fa_2`` on the adder page, where the
       carry is 263 against 402 ps at tt and 359 against 603 ps at ss.
     - ``signoff run signoff/skafa.toml`` (``lvs``: 48 devices match);
       ``make doc/study/adders.md``.
   * - A28
     - Static timing on the transmission-gate adder's own tables is
       optimistic for a chain by a factor that grows with its length.
     - The extracted ``fa_tg_1`` in the cascade benches against OpenSTA on
       ``lib/skafa__CORNER.lib`` with propagated slews:
       8 stages 2.55x (falling) and 2.84x (rising) at tt, 2.48-2.57x at ss,
       with both corners' 4-stage chains at 1.65-2.06x.
       The schematic probe had found 2.2-2.7x. The mirror, full-swing GDI
       and CCMOS chains lie within 8% of STA.
     - H
     - ``fa_tg_1`` is ``dont_use`` in both Liberty files, with this figure in
       the reason, as the second review's rule S1 allows for the unbuffered
       form. The chain table stands in the cascade notes.
     - ``tclsh study/chain.tcl build/signoff/skafa/spec/values.csv fa_tg_1
       ...`` (cascade notes, section "Chain against per-stage timing");
       ``tests/chain.sim.test`` checks one stage's STA delay against the
       Liberty table by hand.
   * - A29
     - With ``fa_mirror_2`` and ``fa_tg_1`` the characterisation stage would
       pass the plan's 20 minutes on 2 cores.
     - ``fa_mirror_2`` ran 1,080 transients on the full grid at 0.44 s each,
       531 s (tt) and 523 s (ss) a job on the old method. At the rates of a
       2-core run on the shared machine, the seven cells drawn by then came
       to about 3,100 core-seconds on the old method, some 26 minutes on 2
       cores, before ``fa_tg_1``.
     - M
     - Between the corner points a state runs only the input edges whose
       output edges it fills (the plan's slowest-state rule is unchanged),
       ``make char`` starts the heaviest cells first, and each job loads a
       trimmed copy of the corner's models with the template's two devices
       only (9 s to 0.16 s a job). The Liberty stayed byte-identical each
       time; ``fa_mirror_2`` runs 720 and 675 transients on the grid instead
       of 1,080. The stage took 1323 s on 2 cores with the first two changes
       (commit 982bd9e) and 1195 s with all three (commit 81ee755), 5 s under
       the budget, which the four gates of step 6 will pass.
     - ``tests/char.sim.test`` char-run-2 and char-models-1;
       ``tests/char.test`` char-edges-1 to char-edges-8; ``tests/models.test``; the two
       ``.ci/run`` runs in ``doc/ci-times.md``.
   * - A30
     - The template counts an on-grid access spot of a pin pad or strap even
       where another met1 run of the cell covers it.
     - ``fa_tg_1``'s COUT pad holds six spots by ``tpl::pin``, and four of
       them lie under the p_b, p, A and CIN met1 runs, so a router can use
       two. ``tpl::strap`` has the same gap.
     - M
     - None here: the template's count is a drawing guard, and the plan's
       access counter (step 8) counts the points the router finds, per pin.
     - ``signoff/pending`` row ``unbuilt:study:access``.
   * - A31
     - Static timing cannot time a rising ``fa_gdi_1`` chain.
     - The Liberty fills each carry edge from the slowest side state, A = 0
       and B = 1 for a rising carry, where stage 0 takes 12.9 ns at tt. The
       cascade holds A = 1 and B = 0, where a stage rises in 104-112 ps, and
       the later stages' slews of 8-16 ns lie beyond the tables' 1.5 ns.
     - L
     - None: the tables are the cell's worst case as the plan asks, and the
       cell is ``dont_use``. The cascade notes say that its rising STA figures
       are no estimate.
     - Cascade notes, section "Chain against per-stage timing".
   * - A32
     - The cascade benches doubled the sign-off run once the two adders came
       in.
     - With twelve cascade decks at two corners, ``signoff run`` took 742 s
       on 2 cores (commit 982bd9e) against 330 s before; one 8-stage
       ``fa_mirror_2`` bench took 192 s on one core with ngspice's default
       solver.
     - M
     - The decks run on the KLU solver (``.option klu``): every cascade
       figure of both corners within 3e-6 of the default solver's, the same
       bench in 61 s. ``signoff run`` took 518 s in the run of 81ee755.
     - ``tests/benches.test`` (committed decks against the generator); the
       ``signoff sim`` comparison in the cascade notes.
   * - A33
     - Mirror SUM_N tables assumed COUT_N on SUM_N's load.
     - COUT_N on a carry-in, SUM_N on one inv_1: carry-switching SUM_N arcs
       11-27% fast, both corners.
     - H
     - SUM_N measured with COUT_N on at least CIN's capacitance; signoff's
       ``arcs`` items pending (``tool:``).
     - ``tests/carry_load.sim.test``.
   * - A34
     - The template's two access spots are not the router's.
     - OpenROAD ``pin_access``, cell alone in a row: five adder pins below two
       on-grid points.
     - M
     - None yet: rows ``unmet:access`` until step 8's counter.
     - A ``pin_access`` run per cell and orientation (not committed).

Polarity inverters in ripple8
-----------------------------

An inverting adder gives COUT_N and SUM_N (the arithmetic chapter notes, section
"ripple-carry adder"). In ``ripple8`` the even stages (0, 2, 4 and 6) take true A, B
and carry and give an inverted sum, which needs 4 inverters. The odd stages take the
inverted carry and need inverted A and B to give a true sum and carry, which needs
8 inverters. Twelve kit ``inv_1`` of 3 sites each are 36 sites, or 4.5 sites per
bit. As drawn, ``fa_mirror_1`` is 14 sites and ``fa_ccmos_1`` 17 (row A2), so an
eight-bit ripple of ``fa_mirror_1`` takes 148 sites and one of ``fa_ccmos_1`` 136:
the mirror adder wins on cell area and loses on block area.

Schematic probes
----------------

S1 and S2 were simulated at schematic level, with no layout or extraction, by
``benches/probes/run.sh`` at tt and ss. The decks, figures and doubts are in the
probe notes (``doc/probes.md``).

The TG chain (S1) is 2.2-2.7x slower at tt than per-stage timing with propagated
slews, and 5.5x slower on the rising edge than 8 stages at a 50 ps ramp. Its output
slew is 4.6-11x slower than predicted. The chain does not follow the case's form of
about 36RC against 8RC, because the per-stage increment levels off (rise about
260 ps, fall about 130 ps at tt).

The GDI adder (S2) misses its levels within a cycle but not at DC. SUM reaches
34-63% of VDD 10 ns after the change at tt at every sizing, and subthreshold
conduction brings the outputs to the rails within about 100 ns. The inner nodes
SUM_bar and COUT_bar miss 90/10 even at DC. A form with complementary pass devices
(32 transistors) meets 90/10 on every node 1 ns after the change.

Third review runs
-----------------

The third review reran these figures before the plan changed. T1's cost figures come
from the extracted kit ``fa_1`` (0.35 s for a transient with a 20 ps step, 9.1 s to
load the models), and T1's delays were not rerun. T2 was run through the flow to
``pin_access`` on single kit instances, where raising ``-min_access_points`` from 3
to 100 changed no on-grid count, and the two-class case was not rerun. T4 was rerun
with ``flow/rows.tcl`` for 14 and 16 sites.
