# Characterisation

Every SKAFA cell is characterised from the netlist that `signoff extract` writes to
`build/extracted/CELL.spice`, with the R and C that the locked limits file asks for,
under the kit's combined models (`libs.tech/combined/sky130.lib.spice`). The corners
are the ones of `signoff/skafa.limits.toml`, read from that file. Each corner gives
one Liberty, `lib/skafa__CORNER.lib`, which is committed and compared by signoff's
`rebuilt` check with the one just built.

    make char                 # both corners' Liberty under build/lib/
    make char-aoi21_1         # one cell at every corner, under build/char/aoi21_1/
    make views                # renew lib/, then the Verilog models that read it

## Method

The method is the one that `signoff` uses when it simulates the tables again, so
that its `arcs` check compares like with like. The one exception is the load on the
other output of a mirror adder while SUM_N is measured (Output floors).

| item | value |
|---|---|
| delay | 50% of the input to 50% of the output |
| transition | 20% to 80% of the output, derate 1.0 |
| input | a straight ramp whose 20-80% time is the slew index value |
| supplies | ideal, `VPWR` and `VPB` at vdd, `VGND` and `VNB` at 0 |
| load | a capacitor on each output, at the load index value; while SUM_N of `fa_mirror_1` or `fa_mirror_2` is measured, COUT_N carries the larger of the load index value and the cell's own CIN capacitance at that corner |
| slew index (ns) | 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5 (the kit's) |
| load index (pF) | 0.0005 to 0.0741677 per unit of drive, geometric in 7 steps (the kit's x1 gate grid) |
| solver | `klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15`, as signoff's decks; largest step a twentieth of a window |

Each cell is read from its `.func` file. For every input and output, the side states
(the other inputs) that make the input switch the output are split by sense, and each
sense forms one timing group. Its `when` is the OR of its states, and is left out
where the group holds every state in which the input switches the output. A state
gives one sense only, so no group is written for an edge that cannot happen: in a
full adder with B=CIN=0, a rising A never makes SUM fall.

## Slowest states

A group's tables must be those of its slowest state, and in a mirror adder the
rising and falling output can have different slowest states (third review, T1). Each
output edge therefore picks its own state:

1. Every state of every group is simulated at the four corner points of the grid.
2. Where one state is the slowest for an output edge at all four points, it fills
   that edge's delay and transition tables at all 49 points.
3. Otherwise every state of the group is simulated at all 49 points, and each entry
   takes the state with the greatest delay at that point. The transition and the
   energy of that entry come from the same state.

Each point runs two transients, one for each input edge, and each measures every
output that the state switches. The rising input starts from the operating point of
the low state and the falling input from that of the high state, so every edge starts
from a settled cell. This is what a table means, and it is how signoff's `arcs`
simulates an edge. An earlier version carried both edges in one transient, and the
falling edge then started from whatever the rising one had left. For `fa_gdi_1`,
whose GDI nodes creep towards the rail for hundreds of nanoseconds, that start made B
falling to COUT falling read up to 45% fast against `arcs` at ss (design review,
row A15). The first windows are long (3 ns plus 150 ns
per pF of load per unit of drive). Later windows are sized from the corner points:
1.5 times the time by which the output should have reached its rail (half the ramp,
the delay and three transitions) plus 0.1 ns. At the end of each window every output
must lie within 10% of its rail.

Between the corner points, a state runs only the input edges whose output edges it
fills, because the other edge's figures would never reach a table. In a full adder,
A switches SUM alone where B=CIN=0 or B=CIN=1. Where one of these two states is the
slowest rising SUM at all four corner points and the other the slowest falling SUM,
each runs one transient a point instead of two. A state that fills tables of both
input edges runs both. In the six extracted adders, 15 to 20 of the 24 input edges
of the 12 states remain, so the full grid runs 675 to 900 transients instead of
1080 (900 in `fa_tg_1` at both corners, `make -j8 views` on commit 1519a14).
Every table entry stayed the same as with both edges: `make -j2 char` on
commit 898cdbc, without `fa_tg_1`, which had no layout at that commit, was compared
with the committed Liberty and with a run of `fa_mirror_2` on commit a77394b. The
kit references rebuilt by `make reference` on the new method were byte-identical too.

## Output floors

The sum stage of a mirror adder takes COUT_N as a gate input, so SUM_N settles only
after COUT_N has switched, and its delay follows COUT_N's load. In a ripple chain
COUT_N drives the next stage's carry-in, 6 to 13 fF, while SUM_N often drives a single
gate. With COUT_N on SUM_N's own small load, every SUM_N delay of a state that also
switches the carry read 11% to 38% fast against a bench with COUT_N on a carry-in, at
the three entries of the test below. The tables of the states in which the carry does
not switch moved by less than 1% when the floors came in.

A cell whose output feeds another output's stage says so in `cells/CELL/CELL.loads`,
one line per such output:

    COUT_N CIN

While any other output is measured, COUT_N then carries the larger of the load index
value and the capacitance of the cell's own CIN at that corner, the mean of its rise
and fall figures. The run proceeds as follows:

1. Every state is simulated at the four corner points with every output on the load,
   and the pin capacitances are taken there, as for every cell.
2. The corner points whose load lies under a floor are simulated again with the
   floors in place.
3. At every point under a floor, a state that switches both outputs runs two
   transients per input edge. The first has every output on the load and measures
   COUT_N and the charges for the internal energy. The second
   has COUT_N on its floor and measures SUM_N. A state that switches SUM_N alone runs
   one transient with COUT_N on its floor, and its charges come from that transient.

The COUT_N tables are therefore those of a cell whose outputs all carry the load, and
the SUM_N tables assume that COUT_N drives at least one carry-in. Each output pin of
the Liberty names the floor it was measured under in a comment. The floors are
6.18 fF (tt) and 6.08 fF (ss) for `fa_mirror_1`, and 12.8 and 12.6 fF for
`fa_mirror_2`.

`tests/carry_load.sim.test` sets every SUM_N table of both cells beside a bench of its
own with COUT_N on the larger of the load and CIN's Liberty capacitance, at the slew
and load indices (2, 2), (0, 0) and (5, 1), at both corners. Every table lies within
0.3% of the bench. Signoff's `arcs` simulates a SUM_N table with COUT_N on the same
capacitor as SUM_N, so below the floor it reads these tables 5% to 41% slower than its
own runs. Those items stand in `signoff/pending` with a reason that starts with
`tool:`, and the test above stands in for them.

The second transients cost time. Two runs of `make -j8 char` on eight cores, before
and after the floors (commits 4fdcc5a and e4312b2), gave these figures:

| cell | grid transients (tt, ss) | job time (tt, ss) |
|---|---|---|
| `fa_mirror_1` without floors | 720, 720 | 142 s, 120 s |
| `fa_mirror_1` with floors | 980, 910 | 171 s, 164 s |
| `fa_mirror_2` without floors | 720, 675 | 275 s, 255 s |
| `fa_mirror_2` with floors | 980, 909 | 386 s, 344 s |

Every other cell's Liberty came out byte-identical.

## Slow cells

A point whose output has not crossed its measure's level, or has not settled within
10% of its rail, by the end of a window is run again with the window four times
longer, at most four times (up to 256 times the first window). Only the last try
records a miss or an unsettled output as a failure. The count is fixed, so a cell that
never settles costs a known number of transients rather than an unknown time. A slow
cell such as `fa_gdi_1`, whose GDI nodes creep to the rail, is therefore described by
its own slow tables instead of being left out. The phase's summary line prints how
many points ran again and with which factor.

## Other figures

| figure | how it is measured |
|---|---|
| pin capacitance | charge delivered by the input source over the swing, on the rising (`rise_capacitance`) and falling (`fall_capacitance`) edge, at the least slew and load, mean over the input's states; `capacitance` is their mean |
| leakage | an operating point of every input vector at `gmin` 1e-18, power from `VPWR` and `VPB`; `cell_leakage_power` is the mean |
| internal energy | supply energy of the edge, less leakage over the window and less C*V^2 of the load where the cell charges it, shared equally among the outputs that switch; in pJ |

The equal share matters only where one input edge switches both outputs of an adder.
In the step 3 run (commit 794b5d5) every `arcs` energy item of both adders passed at
both corners, including such edges. CIN rising and falling in `fa_mirror_1` at tt
(slew 10 ps, load 0.5 fF, A and B unequal) switches COUT_N and SUM_N: ngspice gives
36.59 fJ and the COUT_N tables give 18.47 fJ, and the item still passes within its
factor of 1.35. Those figures fit a check of the energy summed over the outputs an
edge switches, which the equal share keeps, rather than of the share itself. How one switching
event's energy divides between two outputs is not defined by the supplies, so a study
that needs it per output must measure it with its own bench.

## Leakage

ngspice puts its `gmin` conductance across every device junction, 1e-12 S by default.
A junction that holds vdd then adds gmin x vdd^2 to the supply power, which is far
more than a cell's own off current: at the default, about 80% of an adder's tt figure
was this floor, and the figure rose only 1.3 times from tt to ss while a device's off
current rises 75 to 200 times. The operating points are therefore run at `gmin`
1e-18, the figure is taken there, and each state is run again at 1e-19. A state whose
figure moves by more than 5% between the two fails the run, because the figure would
still hold the simulator's conductance. The transients keep the default `gmin`.

The issue that asked for this named 1e-15, and that is not low enough for every
cell. In `fa_gdi_1` several GDI nodes sit between the rails in some states, and their
level, and with it the current in the output inverters, follows any added
conductance. A sweep of the operating points on the extracted cell at tt gave these
figures (nW):

| state (A B CIN) | 1e-12 | 1e-15 | 1e-17 | 1e-18 | 1e-19 |
|---|---|---|---|---|---|
| 010 | 33.3 | 0.310 | 0.0314 | 0.0298 | 0.0296 |
| 100 | 10.6 | 0.160 | 0.0732 | 0.0722 | 0.0721 |
| 001 | 13.6 | 1.71 | 1.68 | 1.68 | 1.68 |

From 1e-18 to 1e-19 every state of every cell so far moves by less than 1%. For
`fa_ccmos_1` and the gates, 1e-15 and 1e-18 differ by less than 1%.

The removed part can be counted by hand. In `aoi21_1` with A1=0, A2=1 and B1=0, every
node sits at a rail, and only the two off NMOS drains on Y hold vdd, so the default
`gmin` adds 2 x 1e-12 S x (1.8 V)^2 = 0.00648 nW at tt. The difference between the
operating points at 1e-12 and 1e-18 is the same 0.00648 nW (test `char-leak-hand` in
`tests/char.sim.test`).

## Jobs and failures

Each (cell, corner) is one ngspice process in `build/char/CELL/CORNER/`, with
`set num_threads=1`. The models are read once, then the characteriser sends each
phase (leakage, corner points, full grid) and reads the results back from the same
process. The circuit is parsed once: every point sets its input ramps and loads with
`alter` on the sources and capacitors, so no `alterparam` and no `reset` is needed.
`make -j` runs the jobs side by side. `make char` starts them heaviest cell first,
so that the cores finish close together. The weight of a cell is the number of
transistors in its schematic times its number of jobs (input and side state), as
`tclsh char/order.tcl CELL...` prints them. The schematic is used because the
extracted netlist may not exist yet when make reads the order.

Each job includes `build/models/CORNER.spice` instead of the kit's whole library.
`tclsh char/models.tcl CORNER OUT` writes it from the section of `sky130.lib.spice`
that the corner's process names. It keeps the section's `.param` lines, includes its
parameter files and `models_global.spice` from the kit, and copies from
`models_fet.spice` only the subcircuits of the devices that the row template draws
(`sky130_fd_pr__nfet_01v8` and `sky130_fd_pr__pfet_01v8_hvt`). The BJT, diode,
resistor, capacitor and legacy corner files are left out, because no kept line names
a parameter, model or subcircuit that they define. A job fails before ngspice starts
when its netlist, a kit reference's included, names a `sky130_fd_pr__` device that the
file does not hold, so you must add a new device to the list in `char/models.tcl`. In
`make -j2 char` on commit a46b6ce the models loaded in 0.09 to 0.28 s a job instead of
about 9 s, the stage took 1113 s on two cores, and both Liberty files came out
byte-identical to the committed ones.

A measure that fails, is missing, is given twice or is not a number, an output that
does not settle, and any error or warning of ngspice become failure records (cell,
corner, arc, reason, deck line) in `result.tcl`. They are never written as zeros or
as a neighbour's value. The cell is then left out of that corner's Liberty, and the
Liberty writer fails unless `signoff/pending` holds both rows that signoff will then
report, `skafa:liberty:CELL/CORNER/present` and `skafa:arcs:CELL/CORNER/run`, each
with its reason. A cell missing from the tt Liberty gets a Verilog model without
`specify`.

A delay or slew measure that ngspice reports out of interval inside its own job's
block is recorded by the level its output reached at the end of that edge's window.
The level is read at the end of the edge's window (`l1` for the rising input, `l2`
for the falling one). The transient runs a little past that point (1 ps, or 1e-5 of
its length if that is more), because ngspice substitutes the read time into the
measure with six digits, which can round it past the end of a long window. Each
such record holds:

| field | content |
|---|---|
| arc | job (input and side state), output, edge and grid point, such as `A.00 SUM rise slew=1e-11 load=5e-16` |
| reason | measure, level in V and in % of vdd, the time it was read, and whether the level is short of or past the level needed |
| deck line | the `meas` command as sent |

A delay needs 50% of vdd, a slew 80% on a rising output and 20% on a falling one. A
level past the one needed means that the output found no crossing after the input
edge, so it was already past the measure's first level (50% for a delay, 20% for a
rising and 80% for a falling slew) when the edge began. A failed measure whose block
has no level, or a garbled one, stops the reader with an error, which becomes a run
failure. An error line that names one of the block's measures with no value (such
as `find(AT) : out of interval` on a level measure) becomes that measure's one failure
record. Every other error or warning of ngspice, in a block or outside one, is a run
failure as well. A run failure is labelled `ngspice:` only where ngspice reported it
or stopped; an error of the transcript reader keeps its own label (`measure:`). The
same misses are kept as dicts under `misses` in `result.tcl`.

When a (cell, corner) fails, `char/char.tcl` also writes `misses.txt` beside
`result.tcl` and prints it. It holds one line per arc (input, output, edge) with the
worst level reached, which is the lowest of a rising output and the highest of a
falling one, the time at which it was read, the measure, the job and the grid point.
Copy these lines into the reasons of the cell's rows in `signoff/pending`. The file is
deleted when the cell passes.

## Kit references

The kit cells that are set beside SKAFA's cells are characterised by the same
characteriser, from netlists extracted the same way, so that a comparison does not
mix two methods or two extractions.

| SKAFA cell | kit reference |
|---|---|
| `fa_mirror_1`, `fa_ccmos_1`, `fa_gdi_1` | `sky130_fd_sc_hd__fa_1` |
| `aoi21_1` | `sky130_fd_sc_hd__a21oi_1` |
| `oai21_1` | `sky130_fd_sc_hd__o21ai_1` |

    make reference            # extract, characterise every corner, write and compare

Each kit cell is extracted with R and C from the kit's GDS and CDL by
`signoff extract signoff/reference.toml CELL`, into `build/extracted/reference/`.
That configuration is used for extraction only and is never given to `signoff run`.
The kit's `buf_1` and `inv_1`, which drive and load the GDI levels bench, are
extracted the same way. Every kit netlist must hold at least one resistor
(`tclsh char/reference.tcl check NETLIST`), because a netlist extracted with C alone
reads 9 to 14% fast. The extraction and `make reference` both run this check.

The function files are in `char/reference/`, with the kit's pin names. `make
reference` writes `lib/reference/kit__CORNER.lib` with the writer of SKAFA's Liberty,
taking each cell's area from its `SIZE` in the kit's LEF, and then prints
`char/compare.tcl`'s comparison of each reference with the kit's own Liberty at that
corner: the median and the worst relative error of every table, and the grid point of
the worst. Where a kit table's index stops short of the characteriser's grid (the
kit's `o22ai_1` tt loads end at 0.0733 pF, the grid's at 0.0742 pF), only the points
within the kit's index are compared, and the table gives the number of points left
out. The reference Liberty files are committed and are renewed only by `make
reference`, which is not part of CI.

## Verilog delays

`char/verilog.tcl` writes each model's `specify` block from the committed tt
Liberty, at the slew index nearest 0.05 ns and the load index nearest four input
capacitances of the kit's `sky130_fd_sc_hd__inv_1` (read from the kit's tt Liberty,
0.009208 pF). On the present grid that entry is slew 0.0531329 ns and load
0.00608965 pF. The model's header names it, and a unit test reads each delay back
from the committed Liberty.
