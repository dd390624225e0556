# wurowaudit: DLS row cells for sky130_fd_sc_hd

We design Dynamic Leakage Suppression (DLS) standard cells for the 2.72 um `unithd` rows of
sky130_fd_sc_hd, and `rowqa`, a checker that tells a library designer before routing whether a row
cell will abut, reach the routing grid and survive a dense block. Both stand on our own Rust geometry
core, `geom`, which writes GDS, Magic .mag and LEF.

A DLS gate keeps the usual pull-up and pull-down networks and puts an NMOS header between VPWR and the
pull-up and a PMOS footer between the pull-down and VGND, both driven by the cell's own output. The
off path is then held in super-cutoff, which gives femtoamp leakage and an input hysteresis
(A pW-Power Hz-Range Oscillator Operating With a 0.3-1.8-V Unregulated Supply, Section II-A).
Currents are femtoamps near 0.4 V, so delays are seconds and every bench works in that time scale.

## Cells

| cell | function | sites | state |
| --- | --- | --- | --- |
| dls_inv_1 | Y = !A | 7 | drc, abutment, lvs, pex, lef, original, rebuilt, logic, liberty, arcs and its spec rows pass at both corners |
| dls_nand2_1 | Y = !(A & B) | 11 | the same, but for one energy item of arcs at ss, a 'tool:' row in `signoff/pending`, and its supply-range rows at ss from 0.8 V up |
| dls_nor2_1 | Y = !(A \| B) | 10 | the same |
| dls_srlatch_1 | Q = !(SET_B & Q_N), Q_N = !(RESET_B & Q) | 22 | the same; its state after power-up is not defined |

`dc_srlatch_1` ramps SET_B with RESET_B low, where Q_N is held high and Q follows !SET_B, and
RESET_B with SET_B low, where Q is held high and Q_N follows !RESET_B. Both sweeps cross the
both-low state on purpose. Each starts from a reset or set edge in a run that begins at zero,
and the levels and OFF current are taken over every state the two latches pass through, the
held ones with both inputs high too. `signoff sim signoff/dls.toml dc_srlatch_1 --corner C` on
the extracted layout of commit 8c601cb gives, each figure the worse input's:

| figure | tt_025C_0v40 | ss_025C_0v36 |
| --- | --- | --- |
| vdls_h_mv, vdls_l_mv | 316.7, 74.0 | 237.2, 112.0 |
| window_mv | 227.3 | 97.9 |
| vdls_h_margin_mv | 83.3 | 122.8 |
| nm_low_mv, nm_high_mv | 73.8, 81.2 | 111.2, 113.8 |
| ion_fa, ioff_fa | 63.8, 6.92 | 4.67, 6.72 |
| powerup_split_pct | 99.46 | 97.35 |

With a 1 s supply ramp and nominal devices it powers up with Q low at both corners. A faster ramp
or device mismatch can leave Q high: `signoff sim signoff/dls.toml dc_srlatch_1 --corner
tt_025C_0v40 --at pu_ramp=1e-6` on commit 8c601cb ends the 1 us ramp with Q at 99.5% of VDD, and
with `--at pu_ramp=10 --samples 20`, stopped after its first eight samples of the kit's
mismatch models, four of those eight end with Q high. The latch splits in every one of these runs, so the row srlatch_1_powerup holds,
but its state after power-up is not defined, and a block sets or resets the latch before it
relies on its state. `drive_levels` drives and holds the latch from the library's worst levels
as well.

The spec rows are signed off on the kit's continuous model set (libs.tech/combined), which signoff
simulates, at tt_025C_0v40 and ss_025C_0v36. Every figure is at 25 C, the only temperature signed
off, but for dls_inv_1's window at 0 and 40 C (inv_1_window_temperature). At ss and 100 C DLS
gates failed to switch each other in a run on the cells of commit cd2f773, where a chain's high
noise margin was -40 mV at 0.4 V; the cells as drawn now have not been run at 100 C
(`library:temperature_100c` in `signoff/pending`). Every
locked figure but two also holds on the kit's micro-binned set (libs.tech/ngspice), with thinner
margins at ss. There dls_nand2_1's nm_low is 13.5 mV against a bound of 15, and dls_srlatch_1
ends its power-up ramp with both outputs near ground (split 7.7% against at least 80%); each
stands in `signoff/pending`.
reports/model_sets.md gives both sets side by side, and reports/model_set_study.md explains the
footer width that this needs. Sizes and figures are in reports/sizing_inv_1.md and
reports/sizing_nand2_nor2.md, and reports/inv_1_reference.md sets the three cells beside the kit's
sky130_fd_sc_hd__inv_1. Two dls_inv_1 in a chain switch each other from 0.3 to 1.0 V at both
corners and no longer do at 1.4 V, so the supported supply range is 0.3 to 1.0 V at tt and ss,
except that dls_nand2_1 at ss fails to raise Y when B falls with A high from 0.8 to 1.0 V (Y at
4.45% of VDD at 0.8 V and 2.57% at 1.0 V). `supply_nand2_1` drives dls_nand2_1 from two
dls_inv_1, with fast edges and with 25 fF on each driver, loads it with a third, and takes it
through every ordered pair of input states from 0.3 to 1.0 V at both corners; the rows
nand2_1_supply_states and nand2_1_supply_drive judge it and stand in `signoff/pending` at ss from
0.8 V up (`signoff sim signoff/dls.toml supply_nand2_1 --corner ss_025C_0v36 --at vdd=0.8,1.0` on
the cells of commit aa1ba67).
The cells are signed off at tt and ss only. At the sf corner (slow NMOS, fast PMOS), 25 C and
1.0 V, DLS gates driven by DLS inverters with slow edges failed to follow their inputs in a run
on the cells of commit cd2f773: dls_inv_1 in 2, dls_nand2_1 in 7 and dls_nor2_1 in 5 of the
checked states, and dls_srlatch_1 in all 12, while at sf and 0.3 or 0.4 V they followed. The
cells as drawn now have not been run at sf; `library:corner_sf` lists it in `signoff/pending`.

Every input is also run under the kit's mismatch models at both corners, 40 samples each, by
benches/mismatch.py through signoff's `samples`. A sample is one draw of the cell, run on each
of its inputs in turn with one dls_inv_1 on each output. With the inputs at their new levels,
the output is forced along a slow ramp from its old rail to 80% of the way to its new one (the
Liberty's upper slew threshold), and the current that the cell drives towards the new rail must
stay positive all along. The output is then freed and the input stepped both ways, and it must
be on the right side of VDD/2 a hundred time units after each edge, a unit being dls_inv_1's
rise delay at the middle of the corner's Liberty table. The latch is swept one output at a time
with the other held at the level that it has at that point of the edge, and then reset and set.
The rows `*_mismatch_*` in signoff/dls.toml allow no failing sample, and every input passes
them at both corners. Each pull-down is two 0.175 um gates in series, which in the sizing runs
leaks less than one gate, with a narrower spread under mismatch. Runs of 1000 samples at tt and
300 at ss on the extracted netlists fail three sample-edges in all, which
`library:mismatch_tail` lists.
reports/sizing_inv_1.md and reports/sizing_nand2_nor2.md give the sizes that this needed and
the runs behind them.

dls_srlatch_1 is two DLS NAND2 drawn by the NAND2 generator side by side, the SET_B half (output Q)
on the left and the RESET_B half (output Q_N) on the right, each with the other's output on its B
gates. Q runs on met1 along the 1.87 um track from its Y column to the middle of the right half's
B, and Q_N along the 0.85 um track to the left half's B, so the tracks of SET_B and RESET_B stay
free. Two identical halves resolve from a supply ramp at ss only by the simulator's rounding, so
the SET_B half's pull-down gates are 0.44 um wide against 0.42 um elsewhere, which gives the latch
the power-up split in the table above. The sizes of both halves are `dls_srlatch::DEFAULT_SIZES`.
dlschar writes the latch's Verilog model from its Liberty, two cross-coupled `nand` primitives with
a path delay for each set and reset edge and a `$width` for each input, and signoff's logic check
runs it with `legal = "SET_B | RESET_B"`, since both inputs must never be low together.

Every other cell of the plan is a row in `signoff/pending`.

## Building

Two commands on a machine that has the tools below, from the project's root:

    make          # every view: build/gds, build/mag, build/lef, build/extracted from signoff
                  # extract, build/lib and build/verilog from dlschar, and the routed block
                  # in build/block
    make test     # the Rust tests, the bench tests, the schematic lint, the second measurement
                  # of dls_inv_1, the model-set check, dlschar's step check and the hand checks
                  # of the Liberty, rowqa and its planted cases, the routed block and the whole
                  # sign-off run

The last line of `make test` is the sign-off's verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list, so the library is not signed off yet.

`make model-sets` rewrites reports/model_sets.md, and `make test` fails when that report or the
pending list no longer matches a new run.

`target/release/geom gds FILE`, `geom lef FILE` and `geom layer NAME` print what our core reads
from a view, and refuse a missing, truncated or garbled file, or a layer name the kit lacks, with
exit status 2. `geom --help` and `cellgen --help` list the commands.

`target/release/rowqa check --lef LIB.lef --gds LIB.gds` runs every rule on every cell of a library,
or on one with `--cell NAME`, and prints the findings as a table with their locations in um.
Several files may follow `--lef` and `--gds`. `--json FILE` and `--lyrdb FILE` write the same
findings as JSON (with serde_json) and as a KLayout marker database that opens on the GDS in the
marker browser. `check` exits with 1 on any error, and with `--strict` on any warning too.
`rowqa report` takes the same inputs for a foreign library such as the kit's and exits with 0
whatever it finds. Both exit with 2 when a LEF, a GDS, the kit's GDS (`--kit-gds`, by default the
one under `$PDK_ROOT`) or the tech file is missing, truncated or garbled. `make rowqa` checks
the committed lef/ against build/gds with `--strict` into build/rowqa/dls.json and dls.lyrdb and
reports on the kit's library into build/rowqa/sky130_fd_sc_hd.json, and `make test` runs it before
the sign-off.

`make rowqa-cases` proves the rules on planted faults. Each case in tests/cases/rowqa/cases.toml is
a patch to a generator or to a committed LEF, and names the rule that rowqa must raise on one cell.
benches/rowqa_cases.py copies the tracked files to build/rowqa_cases/tree, builds the unpatched
views there and then, case by case, applies the patch with `patch -p1`, rebuilds the views when a
generator was patched (with one CARGO_TARGET_DIR, build/rowqa_cases/target, so that only the
patched crate is compiled again) and runs `rowqa check` on the copy. A LEF case is judged on the
copy's lef/*.lef, a generator case on its build/lef/*.lef, and both on its build/gds/*.gds. The
rule must appear among the findings of the case's cell, and the unpatched library must not raise
it anywhere. A case that rowqa misses fails the run unless signoff/pending lists it as
`rowqa:case:NAME` with the reason, and a listed case that is raised fails it too, so that the row
is removed. A patch that does not apply, a failed build or rowqa exiting with anything but 0 or 1
also fails the run. It takes about 15 s once the copy's target folder is built, and about a
minute on a cold build folder with 8 cores.

| case | patch to | cell | rule |
| --- | --- | --- | --- |
| pin_off_track | dls_nand2.rs, B's li1 only over its poly contact | dls_nand2_1 | access.pin |
| well_short | dls_nor2.rs, nwell 0.2 um short of the right edge | dls_nor2_1 | edge.well |
| lef_pin_shift | lef/dls_nand2_1.lef, A's port 0.34 um down | dls_nand2_1 | lef.pins |
| off_grid_obs | lef/dls_nor2_1.lef, an OBS edge at 0.257 um | dls_nor2_1 | grid.manufacturing |
| half_site | dls_nor2.rs, outline half a site wider | dls_nor2_1 | grid.site |
| vpwr_short | lef/dls_nor2_1.lef, VPWR port one site short | dls_nor2_1 | grid.rails |
| hvtp_short | dls_nand2.rs, hvtp 0.1 um short of the right edge | dls_nand2_1 | edge.implant |
| li1_at_edge | dls_nand2.rs, VPWR li1 line 0.03 um from the right edge | dls_nand2_1 | edge.keepout |
| obs_dropped | lef/dls_nor2_1.lef, one li1 OBS rectangle removed | dls_nor2_1 | lef.obstruction |
| symmetry_x | lef/dls_nor2_1.lef, SYMMETRY X | dls_nor2_1 | lef.macro |
| macro_renamed | lef/dls_nor2_1.lef, macro renamed dls_nor2_2 | dls_nor2_1 | view.missing |
| lvtn_at_rail | dls_inv.rs, the header's lvtn down to the rail | dls_inv_1 | facing.rows |
| poly_at_rail | dls_nor2.rs, pull-up gates 0.100 um below the top edge | dls_nor2_1 | edge.keepout |
| pins_together | dls_nor2.rs, A and B 0.17 um pins 0.17 um apart on the same two tracks | dls_nor2_1 | access.together |
| psdm_short | dls_nand2.rs, psdm 0.2 um short of the left edge | dls_nand2_1 | edge.implant |

The three faults of the mission are also `[[fault]]` entries in signoff/dls.toml, with copies of
their case patches in tests/faults. pin_off_track, well_short and lef_pin_shift are caught by
`make rowqa` (a `command` entry that expects rowqa's message), well_short also by signoff's
abutment check and lef_pin_shift by its lef check. A test in tests/benches keeps each copy equal
to its case.

`make openroad-access` places one instance of each of twelve kit cells and of our cells with
OpenROAD, runs its pin access in both row orientations (scripts/openroad/pin_access.tcl), and
compares the pins it reaches with those that `rowqa access` finds; `make test` runs it. `make
bench`, which is not a test, does the same for the whole kit and prints the ratio of the two
tools' times and rowqa's peak memory.

In that run the kit's inv_1 has 16 valid access points on A and 6 on Y in both orientations.
The outputs of dls_inv_1, dls_nand2_1 and dls_nor2_1 reach at least the 6, and every input
falls short of the 16. The latch's outputs reach 3, because its cross-coupling runs on met1 along
the 0.85 and 1.87 um tracks over its Y columns. Each shortfall stands in `signoff/pending` as
`rowqa:access:CELL/PIN`, and `make openroad-access` fails on a pin that falls short of the kit's
pin of its direction in either orientation without such a row, or that has such a row but no
longer falls short.

| pin | OpenROAD R0 and MX | kit's inv_1, same role |
| --- | --- | --- |
| dls_inv_1 A, Y | 8, 8 | 16, 6 |
| dls_nand2_1 A, B, Y | 3, 3, 6 | 16, 16, 6 |
| dls_nor2_1 A, B, Y | 3, 3, 9 | 16, 16, 6 |
| dls_srlatch_1 SET_B, RESET_B, Q, Q_N | 3, 3, 3, 3 | 16, 16, 6, 6 |

OpenROAD stops at the first cost tier that brings a pin to three points, so the count says how far it
had to search as much as how many landings there are. The on-track tier takes li1 points at
x = 0.23 + 0.46k um on a met1 track (y = 0.17 + 0.34k um), and the mcon there need not fit inside
the pin. An output reaches six in that tier only where its li1 covers six such points whose mcon
clears other nets' li1 by li.3. The kit's 16 on inv_1 A come from a later tier, so they measure
OpenROAD's search more than open space.

The generators therefore widen every Y onto an on-track column and pad it on the met1 track below
its top contact. dls_inv_1's Y lands at x = 1.61 um on every track from 0.51 to 2.21 um, at
1.15 um on the 2.21 um track and at 2.07 um on the 0.51 um track. Its pad stops short of the
2.07 um column on the upper tracks, because the contact of the 0.5 um pull-up's n_hdr end comes
within li.3 of it. Its A contact sits 10 nm lower than before, so that the Y jog keeps an mcon on
the 1.53 um track, and this limits the pull-down to 0.54 um. dls_nand2_1's Y takes the 1.61 um
column below and above B, the 2.53 um column over the shared pull-up drain, and the 0.51 um
track from 2.07 to 2.99 um along the line from its pull-down drain to the header's gate.
dls_nor2_1's Y takes the 1.15, 1.61, 2.07 and 2.53 um columns on the 1.19 and 2.21 um tracks,
where the stub from its pull-down drain meets the Y line, and its A strip lies on the 2.99 um
column. The cells take 7, 11 and 10 sites.

`make fault-score SEED=1 FAULTS=30` gives rowqa a score, not a pass or fail. benches/fault_score.py
draws random faults of the planted cases' kinds from Python's `random.Random(SEED)`, with random
cells, pins, shapes and amounts kept in the range where the fault is real (an nwell pulled back
0.05 to 0.4 um, for example). Each fault goes into its own copy of build/gds and lef/ under
build/fault_score. GDS is edited with KLayout's Python module and LEF as text. A fault counts as
caught when rowqa reports an error or warning on the faulted cell that the clean copy does not
have. The script prints every fault with its amount and verdict, the score and a table of the
faults that rowqa missed. It needs the release build and `make views`, and takes a few seconds.
Neither `make test` nor CI runs it, and the same seed always plants the same faults.

`bash .ci/run` installs make, patch and the Rust toolchain where they are missing, checks that
the EDA tools (signoff, Magic, Netgen, KLayout, ngspice and OpenROAD) are on the PATH and stops
with a message naming the first one that is not, runs `make test`, prints each stage's time and
`signoff/pending`, and fails when the sign-off fails.

## Characterisation

`dlschar` writes the Liberty of both corners, lib/dls_tt_025C_0v40.lib and lib/dls_ss_025C_0v36.lib,
from the netlists in build/extracted. It takes the corners and `[spice] options` from
signoff/dls.toml and the cells, their logic and the table plan from char/dlschar.toml, and
simulates on the kit's continuous model set (libs.tech/combined), as signoff does. Each cell and
corner gets one ngspice process with one thread, in its own folder under build/dlschar, and the
processes are spread over the machine's cores by count (`--jobs N`).

A first pass measures every edge of every cell from a fast input into a 1 fF and a 40 fF load,
with hold and window made four times longer, at most four times, until every edge has settled.
It gives each corner's axes. The loads run from the least input capacitance of our cells to eight
inputs with 2 fF of wire each. The input slews run from half the least output slew into the
lightest load to 1.5 times the greatest into the heaviest, so that one DLS cell driving another
stays inside the table, and a run in which any output slew of the tables lies past the axis fails.
The tables are 6 slews by 5 loads:

| corner | input slew (ms) | load (fF) |
| --- | --- | --- |
| tt_025C_0v40 | 2.48 to 681 | 1.36 to 31.5 |
| ss_025C_0v36 | 31.0 to 9260 | 1.34 to 31.1 |

Every table point starts in the state after its edge, ramps the input the other way, holds it
there for three times the reverse edge's measured settling, and then ramps it back for the
measured edge. Settling counts until the output, the cell's inner nodes and the supply current
have all settled, because the header's inner node drifts on leakage for seconds after the output
has switched and sets the next rising delay. A hold that waited for the output alone gave rising
delays 5% short at ss and 11% short at tt. The maximum time step is the point's delay plus output
slew over 200. Delays run from 50% to 50% and slews from 20% to 80%, with a straight ramp.
Pin capacitance is the input's charge from the edge until the output has settled, over VDD, so it
holds the charge that the output's swing pulls back through the cell's own coupling. Internal
energy is the supply's energy over the point's window, less the same run's leakage before and
after the output's 50% point and, on a rising output, less C·VDD² for the load. Leakage is an
operating point for every input state, with VPWR and VPB on one source, and a point whose output
is not at the level that the function gives fails the run. Where several side states switch an
arc, each table point takes the slowest.

`make test` runs `dlschar step-check`, which measures dls_inv_1's table corners at ss again with a
ten times finer step and with a three times longer hold. Every delay, slew and capacitance must
move by under 1%, and moves by under 0.2%. Internal energy does not meet 1%. Over a window of tens
of seconds the leakage is tens of fJ and the energy a tenth of a fJ, so a small relative error in
the leakage integral is of the energy's size, and the energy moves by 0.006 to 0.045 fJ. This
miss stands in `signoff/pending` as `library:energy_step_check`, and the energies in lib/ should
be read with that spread. signoff's own energy figure at dls_nand2_1's ss point lies below its
resolution for the same reason, which its 'tool:' row quotes.

### The latch

dls_srlatch_1's Liberty describes it with a statetable over SET_B and RESET_B and two internal
nodes, IQ and IQN, which Q and Q_N follow (`state_function` and `internal_node`). SET_B low sets
IQ high and IQN low, RESET_B low does the opposite, both high hold, and both low raise both, as
the NAND pair does. The held states' leakage is written with Q in its `when`. We first wrote a
`latch (IQ, IQN)` group with `preset : "!SET_B"` and `clear : "!RESET_B"`. signoff's liberty,
logic and arcs checks passed both forms, and OpenSTA and Yosys read both without a warning, but
OpenSTA 3.1 crashes in `report_power` on a latch group without `data_in`, and ORFS runs
`report_power` at every stage (C4). The statetable reports power, and OpenSTA keeps all four set
and reset arcs with it.

Each input has two arcs, which only its falling edge drives. SET_B raises Q (`preset`,
negative_unate) and then lowers Q_N (`clear`, positive_unate), and RESET_B does the mirror image.
Liberty names a preset or clear arc by what it does to its own output, as the kit's flip-flops do,
and OpenSTA quietly drops an arc that is named the other way. Every point starts from an operating
point in which the other input is low, ramps that input up, holds for three times the longest
settling of any latch edge at that load, and then ramps the measured input down. Each arc's
output carries the table's load, and the other output the least load of the axis, which lies
inside the range that signoff's arcs check allows (the other output at 0 or at the least load).
Q_N falls only after Q has risen, and Q only after Q_N, so SET_B to Q_N and RESET_B to Q grow
with the load on the other output, which no Liberty arc can carry, and STA on this Liberty
understates them. In one transient run of the extracted latch of commit 8c601cb at
tt_025C_0v40, not kept as a bench, SET_B fell with a 33 ms slew and Q_N carried 1.85 fF: SET_B
to Q_N took 0.204 s with Q at 1.85 fF (the Liberty's 0.204 s), 0.287 s at 8.02 fF and 0.658 s at
34.7 fF, 3.2 times the Liberty, while SET_B to Q matched the Liberty at each load (0.094, 0.161
and 0.457 s). `library:latch_other_output_load` lists it in `signoff/pending`.
The energy of a whole set or reset event goes on the output that the input drives directly, Q
from SET_B and Q_N from RESET_B, and the other two arcs carry none, so that a tool that sums the
outputs counts it once. It is taken with the other output at the least load, so it leaves out
how that output's load changes the event's own energy, and an input's rise, which moves no
output, has no energy in the Liberty. A falling input's capacitance comes from these edges, and a rising
input's from the other input's edges, whose prepare ramp it is. The two states that the inputs
fix leak as an operating point gives them, and the two held states (both inputs high, with `IQ`
or `!IQ`) as the supply and the inputs draw over the last third of a hold.

`min_pulse_width_low` of each input is 1.2 times the shortest low pulse, between its 50% points,
that flips the latch, at the slowest of four points: the first and last slew of the axis, each
into the least and the greatest load on both outputs. A pulse flips the latch when both outputs
end within 10% of VDD of their new rails. dlschar sweeps 12 widths from 0.01 to 4 times the
point's delay and slew, and twice more 8 widths inside the last span, which leaves the threshold
within 0.7%. It then runs the worst point again at the Liberty's width, which must flip the
latch, and at 70% of it, which must not, and the run fails otherwise. The four points' thresholds
go to build/dlschar/CORNER/dls_srlatch_1/pulse_width.csv. One scalar must hold for every load up
to max_capacitance, so it is conservative for light loads (C2). signoff does not simulate
pulse widths or the latch's energy, so tests/char checks both by other means.

tests/char compares four figures of dls_inv_1 at tt with hand calculations: the slope of each
delay with load against C·dV/I from DC currents, the rising edge's internal energy against the
output's own capacitance times VDD², the greatest leakage state against the DC bench's ioff_fa,
and the pin capacitance against the gate area times Cox plus the extracted coupling.
For dls_srlatch_1 it compares the set and the reset energy at the first table entry with the
rising output's own capacitance, its coupling to the other output counted twice and each inner
node's capacitance times its swing between the operating points with SET_B low and with RESET_B
low, all times VDD². That figure bounds neither way, so its window of 0.6 to 1.15 catches a factor
of 2 but not a figure that kept the load's own C·VDD², which is a fifth of it. The two halves are
mirrors, so a second test holds each event to the rise_power of the output that its input drives.

tests/char also finds dls_srlatch_1's minimum pulse width on SET_B again at tt. It takes the
greatest of the four thresholds that dlschar writes to
build/dlschar/tt_025C_0v40/dls_srlatch_1/pulse_width.csv, bisects that point again on the
extracted netlist to 0.5%, from half to twice dlschar's figure and with a maximum step of a 500th
of the pulse, and requires `min_pulse_width_low` to be 1.2 times our threshold within 3%. A pulse
of the Liberty's width must flip the latch and one of 0.7 times it must not. Every run is its own
deck, benches/pulse_srlatch_1.sp, in its own folder under build/hand_checks/pulse_width. In the
`make char-test` run on the `make lib` Liberty of commit 8c601cb, the bisection gave 1.0853 s at
521 ms and 34.7 fF against dlschar's 1.0874 s, and the Liberty's 1.3049 s is 1.002 of 1.2 times it.

dlschar's thresholds from the `make lib` run of commit 8c601cb, on the extracted netlist and the
continuous set, with both outputs at the load:

| corner | input | fastest slew, least load | fastest slew, greatest load | slowest slew, least load | slowest slew, greatest load |
| --- | --- | --- | --- | --- | --- |
| tt_025C_0v40 | SET_B | 0.151 s | 0.684 s | 0.713 s | 1.09 s |
| tt_025C_0v40 | RESET_B | 0.126 s | 0.606 s | 0.674 s | 1.07 s |
| ss_025C_0v36 | SET_B | 1.11 s | 5.19 s | 7.05 s | 11.8 s |
| ss_025C_0v36 | RESET_B | 0.878 s | 4.71 s | 5.90 s | 11.4 s |

dlschar also characterises the kit's sky130_fd_sc_hd__inv_1 on its extracted netlist, on the same
axes, into build/lib/reference, which never enters our Liberty. `make lib` rewrites lib/, the
Verilog models cells/*.v with specify delays from the typical tables' middle entry, and
reports/liberty.md, which sets the ranges of every cell beside the kit's inverter. `make` writes
the Liberty into build/lib and the Verilog into build/verilog, and signoff's rebuilt check holds
the committed files equal to them.

dlschar prints its wall time, its worker count and the cores it may use. On 2 cores
(`taskset -c 6,7`, `--jobs 2`, with other runs on the machine's other cores) it took 332 s for our
four cells and the kit's inverter at both corners. An earlier run without the latch took 191 s,
about 24 s of the two cores for each gate and corner, so the latch takes about 70 s a corner, most
of it in the pulse-width search. Eight gates and the latch at two corners would then take about
9 minutes, inside the plan's budget of 12 minutes on 2 cores.

The Liberty is written through the liberty-db crate. It prints a bare `** Generated by` line
first, which is no Liberty comment, so dlschar puts its own `/* ... */` line in its place and
takes it back from the first line when reading, since liberty-db drops comments. liberty-db spells
`&` as `*` in functions and `when` conditions, and dlschar reads them back in its own spelling.
Everything else goes through liberty-db's own fields, and the tests read the files back and load
them in OpenROAD.

## The routed block

block/dls_block.v places every drawn gate in a dense block, so that signoff's routed check sees our
cells routed among the kit's. It holds the gate network of the wake-up oscillator (A pW-Power
Hz-Range Oscillator Operating With a 0.3-1.8-V Unregulated Supply, Section II, Fig. 2) with the
capacitor nodes on pins, an inverter, a NAND2 and a NOR2 chain of 30 stages each, and a latch that
captures the inverter chain's output, 103 DLS cells in all. The netlist says which cells stand in
for the ones not drawn yet (the output buffer and the active loads).

The oscillator's NAND latch G3a-b is one dls_srlatch_1, g3. In the paper G3a drives node A and
takes G2a's output, so the latch's Q is CAP_A with SET_B on q, and Q_N is CAP_B with RESET_B on
q_n. q and q_n come from the NOR latch G2a-b and are both low only while G2 flips, for one NOR
delay. The latch then drives both capacitor nodes high, and the input that stays low decides its
state.

The capture latch records a low level at INV_OUT. A dls_nor2_1 of INV_OUT and CLEAR is high only
while INV_OUT is low and CLEAR is low. It and CLEAR drive the latch's SET_B and RESET_B through two
cross-coupled dls_nand2_1, each of which pulls its latch input low only while the other's is high,
so SET_B and RESET_B are never low together, edges included. Only CLEAR rising just as INV_OUT
falls can start both NAND2 at once, and CLEAR then wins because it also turns the NOR2 off. For
example, with INV_IN high, a CLEAR pulse and then INV_IN low, INV_CAPTURE rises after the 30
inverter delays, the NOR2, one NAND2 and the latch. The capture latch's Q_N is left open.

| port | direction | what |
| --- | --- | --- |
| ENABLE | in | the active loads' enable (oscillation when high) |
| CAP_A, CAP_B | inout | the flying capacitor's nodes A and B |
| OUT | out | the oscillator's output, after the two-inverter buffer |
| INV_IN, INV_OUT | in, out | the inverter chain's ends |
| CLEAR | in | clears the capture latch and holds it clear while high |
| INV_CAPTURE | out | high once INV_OUT has been low since CLEAR last fell |
| NAND_IN, NAND_OUT | in, out | the NAND2 chain's ends |
| NOR_IN, NOR_OUT | in, out | the NOR2 chain's ends |

`make block` runs OpenROAD-flow-scripts from `$FLOW_HOME` on block/config.mk in a fresh work
folder, build/block/work, so nothing is written under `$FLOW_HOME`. The flow's output goes to
build/block/flow.log, and build/block/6_final.odb and 6_final.gds are what signoff's `[routed]`
reads. The netlist goes to the floorplan as written (SYNTH_NETLIST_FILES), and `dls_*` is in
DONT_USE_CELLS, so yosys and the repair steps never pick our cells. The kit's tap cells come
from the platform's tapcell step. OpenROAD runs with as many threads as `nproc` gives, or as
`BLOCK_CORES` sets. The run in reports/block.md took 46 s on 2 cores (`taskset -c 0,1`), against
the plan's 10 minutes.

Our Liberty is at 0.4 V and DLS slews reach seconds, so the flow must leave DLS cells and their
nets alone. The configuration switches off timing-driven placement, port buffering and the CTS
and global-route repairs (R7), and block/pre_floorplan.tcl runs the platform's global connections
first and then puts `set_dont_touch` on every DLS instance and every net that one drives. The order
matters: global_connect skips the power pins of a dont_touch instance (ODB-0383). The block holds
about 100 cells because the platform's pdn.tcl fails (PDN-0185) on a core narrower than about
29 um, and the core must stay at least 70% full (78% in the report's run).

Note that repair_antennas does not skip dont_touch nets: a violation on a DLS net stops the flow
with ODB-0373 rather than getting a diode (D13 in doc/design_review.rst). With the antenna areas
that our LEF carries the block has no violation.

`make block-report` rewrites reports/block.md with scripts/block_report.py, which reads the
flow's logs, the final DEF and `make openroad-access`'s counts, and refuses a missing or garbled
log. `make test` runs its tests (`make block-test`) and `make block` before the sign-off.

## Sign-off

The sign-off command compares `signoff/dls.limits.toml` and `signoff/pending` with the locked
specification in `../shared/lock`. A clone with no `../shared/lock` beside it reads N/A for that
check. Its run then judges whatever the local limits file holds, so its verdict says nothing about
the locked specification, and only a run with the lock beside it, as in CI, counts as the
library's sign-off.

DRC is signoff's: the kit's KLayout deck and Magic's full rules on every cell, placed between the
kit's tap cells. Magic's full DRC style run on a cell alone reports nwell.4, LU.2 and LU.3 on
every tapless cell, the kit's sky130_fd_sc_hd__inv_1 too, because such cells rely on the row's tap
cells for their well ties.

## Looking at a cell

After `make`, open a cell in KLayout with the kit's layer properties:

    klayout -l $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp build/gds/dls_inv_1.gds

or in Magic with the kit's startup file:

    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc build/mag/dls_inv_1.mag

## Tools the project needs

These must be on the machine. `.ci/run` does not install them.

| tool | used for |
| --- | --- |
| `signoff` | the project's sign-off: drc, abutment, lvs, pex, lef, original, logic, rebuilt, spec and the rest. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. |
| Magic, Netgen, KLayout, ngspice | called by signoff, and Magic by our .mag test and ngspice by the bench tests |
| OpenROAD, Yosys, KLayout | the pin-access comparison, the benchmark and the routed block, with OpenROAD-flow-scripts in `$FLOW_HOME` |
| Python 3.11 or later | the bench tests, which read signoff/dls.toml with tomllib |
| sky130A in `$PDK_ROOT` | layer map, models, the kit's cells |
| Rust (cargo) | `geom`, `cellgen`, `rowqa`, `dlschar` and their tests; `.ci/run` installs it where it is missing |

Crates: `gds21` and `lef21` for GDS and LEF, `liberty-db` for Liberty, `clap` for the command
lines, `serde` and `toml` for the tech file and the configurations. lef21 0.2 writes `MACRO name ;`, which is not valid LEF, so `geom` writes LEF text
itself in the kit's layout and reads it back with lef21's parser.

Every input pin of our LEF carries ANTENNAGATEAREA, the drawn gate area on its net, and every output
ANTENNADIFFAREA, the drawn diffusion on its net, after `USE` as in the kit. cellgen traces the net
from the pin's li1 through licon and mcon, and counts diffusion without the gates that cross it.

| cell | inputs (um²) | Y (um²) |
| --- | --- | --- |
| dls_inv_1 | A 0.222 | 0.2538 |
| dls_nand2_1 | A 0.2295, B 0.2295 | 0.2653 |
| dls_nor2_1 | A 0.222, B 0.222 | 0.2601 |
| dls_srlatch_1 | SET_B 0.2365, RESET_B 0.2295 | Q 0.2706, Q_N 0.2653 |

dls_inv_1's A is its 0.5/0.15 um pull-up gate and the two 0.42/0.175 um gates of its pull-down,
and its Y the pull-up drain (0.5 by 0.285 um) and the pull-down drain (0.42 by 0.265 um), which
crates/cellgen/tests/dls_inv.rs checks by hand.

## Layout

| path | holds |
| --- | --- |
| crates/geom | layers, rectangles, polygons, regions; GDS, LEF and .mag; the Magic round trip |
| crates/cellgen | the row template, the cell generators, the schematic lint |
| tech/sky130hd.toml | site, tracks, edge profile and rule values, under the kit's rule names |
| tech/continuous_models.txt | the continuous model set's files, which benches/decks.py and dlschar include |
| crates/dlschar | the characteriser: decks, measurements, Liberty, Verilog and the Liberty report |
| char/dlschar.toml | the cells that dlschar characterises, their logic and the table plan |
| cells/ | schematics, written apart from the layout, and Verilog models, written by dlschar |
| lef/ | generated LEF, held equal to a rebuild by signoff |
| lib/ | generated Liberty of both corners, held equal to a rebuild by signoff |
| benches/ | ngspice decks for the specification rows; mismatch.py, every input under the kit's mismatch models; decks.py, which runs a deck on either model set outside signoff; second.py, the second measurement of dls_inv_1; modelsets.py, the model-set report; rowqa_cases.py, the runner of rowqa's planted cases |
| block/ | the routed block's netlist, SDC, ORFS configuration and pre-floorplan hook |
| signoff/ | dls.toml, the locked dls.limits.toml, pending |
| tests/cases | inputs that our tests read, such as a schematic that the lint must refuse and sweeps with and without a fold, and rowqa's planted cases in tests/cases/rowqa |
| tests/faults | patches for signoff's `[[fault]]` entries |
| tests/benches | runs of the benches on behavioural stand-ins, with known answers |
| tests/char | the hand checks of the Liberty |
| scripts/openroad, tests/openroad | OpenROAD's pin access beside rowqa's, and the comparison's tests |
| scripts/block_report.py, tests/block | the routed block's report from the flow's logs, and its tests |
| reports/ | short reports, each naming the run that made it |
| doc/ | design_review.rst |

Nothing under build/ is committed.
