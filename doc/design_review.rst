Design review
=============

This table keeps the cases found against the plan, each with the test or run that covers it. A
case whose part is not built yet names the milestone that brings it, and its miss stands in
``signoff/pending`` until then.

The figures in R2, R4, R7, R10 and R11 come from the throwaway decks of the plan's review, which
are not in the project. Each of those rows names the project's own run once its part lands.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A deck without ad, as, pd and ps gives every junction a fixed 1e-14 A, more than the
       whole cell draws, and the sizing sweep judged on such decks was wrong.
     - medium
     - Every transistor line of a schematic carries its diffusion geometry, and sizes are judged
       on the netlists that ``signoff extract`` writes.
     - ``cellgen lint`` in ``make test`` and its unit tests; ``reports/sizing_inv_1.md``
   * - R2
     - A 20 fF node swings 7 fC, under the default chgtol, and a fall delay at ss came out 14.8%
       short.
     - medium
     - ``[spice] options`` set gmin and abstol to 1e-18, chgtol 1e-18, trtol 1 and method=gear.
       dlschar sets each point's maximum step to its delay plus output slew over 200, and never
       below its input ramp over 4,000.
     - ``signoff/dls.toml``; ``dlschar step-check`` in ``make test``, which runs dls_inv_1's table
       corners at ss again with a ten times finer step: every delay, slew and capacitance moves by
       under 1% (energy: D7)
   * - R3
     - Output slews reach seconds, beyond a 100 ms input axis, so every DLS-to-DLS arc would be
       extrapolated.
     - medium
     - Axes are taken from a first pass of the cells' own output slews: from half the least
       output slew into one DLS input to 1.5 times the greatest into eight inputs with 2 fF of
       wire each.
     - dlschar fails a run in which any output slew of the tables lies past the input axis;
       signoff's liberty and arcs checks at both corners
   * - R4
     - Internal energy per edge is below the leakage difference over the window, and signoff's own
       figure read negative at ss.
     - high
     - Energy over a bounded window less the run's leakage, checked against C V VDD by hand; a
       'tool:' row where signoff's figure is below its resolution.
     - ``tests/char``'s energy hand check; signoff's arcs check, which passes on every cell and
       corner but one item of dls_nand2_1 at ss, whose 'tool:' row in ``signoff/pending`` quotes both
       figures
   * - R5
     - lvtn must enclose the header gate by 0.18 um and keep 0.38 um from hvtp, and a closed hvtp
       hole leaves no room for a 0.42 um footer.
     - low
     - dls_inv_1 draws its header with the gate horizontal, so its 0.42 um width lies along the
       row and lvtn ends 0.44 um below hvtp without fingers. The footer sits in an hvtp notch
       that opens towards the middle of the row.
     - cellgen tests ``header_sits_in_lvtn_clear_of_both_rails`` and
       ``hvtp_keeps_the_profile_and_the_rail_edge_whole``; signoff drc and abutment
   * - R6
     - ioff read VPWR alone and was 1.6 to 3.9 times low.
     - low
     - ``dc_inv_1`` feeds VPWR and VPB from one source.
     - ``dc_inv_1``, ``dc_nand2_1`` and ``dc_nor2_1``; ``benches/second.py`` compares ioff_fa with
       a DC sweep's supply current. ``tests/char`` compares the Liberty's largest leakage state
       of dls_inv_1 with ioff_fa, and signoff's arcs check compares three leakage states of every
       cell with its own simulation
   * - R7
     - The flow removed DLS buffers, buffered DLS nets with kit cells and crashed in repair.
     - high
     - Timing-driven placement, port buffering and repair are switched off, and every DLS
       instance and net is dont_touch.
     - ``make block`` in ``make test`` (block/config.mk and block/pre_floorplan.tcl): the 103 DLS
       cells of block/dls_block.v reach 6_final unchanged and no kit cell is on a DLS net
       (``reports/block.md``); signoff's routed check passes with every row cell as drawn. D9 to
       D13 give the flow's steps in detail
   * - R8
     - Access counted only where li1 and met1 tracks cross gave the kit's inv_1 no access on A and
       Y, and one implant profile flagged either the tap or inv_1.
     - medium
     - Any on-grid mcon whose centre is on a met1 track counts; the profile is read per kind of
       cell. A pin drawn on met1 alone counts a via centred where a met1 and a met2 track cross
       inside its met1.
     - rowqa's access.pin unit tests, the planted case and ``[[fault]]`` ``pin_off_track``, and
       ``access_kit``, which runs the rule on the kit's cells (no kit pin is off track, and
       inv_1's A and Y have access). The profile is read from the kit's inv_1 and tap_1
       (``profiles``). ``make openroad-access`` compares the reachable pins with OpenROAD's pin
       access on twelve kit cells and ours (no miss), and ``make bench`` on the whole kit
       (five met1 and met5 pins, listed in ``signoff/pending``)
   * - R9
     - Ramping SET_B with RESET_B high never shows the high threshold, and starting from .op
       printed a threshold above VDD.
     - medium
     - Each latch input is ramped with the other low, from an explicit set or reset.
     - ``dc_srlatch_1`` in the signoff run, which ramps SET_B against Q with RESET_B low and
       RESET_B against Q_N with SET_B low, each after a reset or set edge from a run started
       at zero (uic). It holds every srlatch_1 row at both corners on the extracted layout
   * - R10
     - At ss the NAND latch has a third stable state with both outputs near 52 mV.
     - high
     - The latch is sized to resolve from power-up, and a locked row requires it.
     - ``srlatch_1_powerup``, which ``dc_srlatch_1`` prints in the signoff run from a 1 s
       supply ramp with both inputs high. With a 1 s supply ramp and nominal devices the
       extracted latch powers up with Q low (split 99.5% at tt, 97.3% at ss), which the SET_B
       half's 0.44 um pull-downs decide. A faster ramp or device mismatch can leave Q high, so a
       block sets or resets the latch before it relies on its state.
   * - R11
     - Above about 1.4 V at tt a DLS inverter's low output is 0.55 V and the next gate cannot
       switch, while a threshold row still read met.
     - high
     - VOH, VOL and both noise margins are printed and locked at both corners; the supply range
       is a chain bench with stretch rows.
     - the nm rows of every cell in the signoff run; ``chain_inv_1``, whose stretch rows miss at
       1.4 and 1.8 V at both corners in the signoff run (``reports/inv_1_reference.md``)
   * - R12
     - Run on the kit, rowqa always exits 1, so ``make`` either stops or hides unreadable input.
     - medium
     - ``rowqa report`` exits 0 with findings and 2 on unreadable input.
     - rowqa's CLI tests: ``report`` on a faulty library exits 0, truncated and garbled LEF, GDS,
       kit GDS and tech file exit 2, and ``kit_report_finds_the_cells_missing_from_its_lef``
   * - R13
     - An inverter sized to an old target met VOH but failed the window row, and an upsized NAND
       pulled the active load below its row.
     - medium
     - A size is accepted only when every locked row holds at both corners.
     - the spec rows in the signoff run; ``reports/sizing_inv_1.md``; dls_nor2_1 missed vdls_l at
       0.42/0.15 um and was resized, ``reports/sizing_nand2_nor2.md``

Second review
-------------

These cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - Each cell's noise margins are taken against its own output levels, so two cells that each
       pass can fail to switch each other, for example a NAND2 whose VOL stays above a NOR2's
       low threshold. The static inputs of a bench also sit at ideal rails.
     - medium
     - A gating bench drives every input of every cell, the static ones too, from the library's
       worst settled VOL and VOH at both corners and requires the output to switch both ways.
     - ``drive_levels`` and its rows ``drive_levels_low`` and ``drive_levels_high`` in the
       signoff run; ``tests/benches/test_drive_levels.py``
   * - S2
     - With the header low in the row, lvtn of two cells facing across a rail can be 0.12 um
       apart, and hvtp notches open at the rail leave narrow necks between facing rows.
     - medium
     - dls_inv_1 keeps lvtn 0.30 um from the VGND edge and 1.9 um from the VPWR edge, and its
       footer notch opens towards the middle of the row, so hvtp meets the VPWR edge over the
       whole width.
     - cellgen generator tests; signoff abutment, which places the cell above and below itself,
       and the ``[[fault]]`` ``lvtn_at_rail``, which draws the header's lvtn down to 0.06 um and
       fails abutment on lvtn.2. rowqa's facing.rows judges every pair and site offset, and
       its planted case ``lvtn_at_rail`` applies the same patch
   * - S3
     - Access is judged pin by pin, so two pins whose only landings are on the same two tracks
       pass although no pair of landings keeps met1 spacing, and landings 5 nm apart count as
       separate points.
     - medium
     - rowqa judges one landing per signal pin for all pins together and counts only landings
       that are real alternatives.
     - rowqa's access.together and its unit tests, and the planted case ``pins_together``, in
       which dls_nor2_1's A and B pins are 0.17 um apart on the same two tracks

Review of dls_inv_1
-------------------

These cases were found by using the project as a new user would, by simulating dls_inv_1 a
second way, outside the project, and (D6 to D8) while characterising the cells. D9 to D12 come
from the probe that routed dls_inv_1 in a block outside the project, and D13 from the routed
block of M5.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - D1
     - ``make test`` printed the sign-off stage's time after the verdict, so its last line was not
       the verdict.
     - low
     - The stage time goes to ``build/stage_times.txt``, which ``.ci/run`` prints.
     - ``make test`` in ``.ci/run``
   * - D2
     - A truncated LEF made ``geom lef`` print lef21's debug text, and ``geom --help`` was a usage
       error.
     - low
     - geom and cellgen parse their arguments with clap, and a LEF parse error is a sentence with
       its line number.
     - geom's command tests
   * - D3
     - A ``.dc`` sweep up and then down on the extracted dls_inv_1 agreed with the slow ramp within
       1.8 mV at both corners, but only with itl2 raised to 10000. With ngspice's default itl2 of
       50 the ss down-sweep jumped at 186.7 mV with no fold before it, a threshold that is
       convergence and not the cell.
     - medium
     - A threshold taken from a ``.dc`` sweep raises itl2 to 10000 and is accepted only where the
       sweep shows the fold before the jump.
     - ``benches/second.py`` in ``make test``, and its tests with a sweep that has a fold and one
       that has not
   * - D4
     - signoff runs ngspice with ngbehavior=hsa, under which a ``.dc`` sweep does not follow a
       branch from one point to the next. On dls_inv_1 the up-sweep then jumped at 31.5 mV at tt,
       the low threshold, with no fold, so a threshold taken from it would swap the edges.
     - low
     - The DC sweeps of the second measurement run in plain ``ngspice -b`` outside signoff, and a
       jump with no fold before it is refused.
     - ``test_a_jump_from_a_flat_branch_is_refused``, on the sweep that ngbehavior=hsa gave
   * - D5
     - On the kit's micro-binned model set at ss, a 0.42 um footer (pfet_01v8) carries almost no
       current while the output is above p_ftr. dls_inv_1's ON current was 0.151 fA,
       dls_nand2_1's output never fell below 53% of VDD, and dls_nor2_1's window was 19 mV, while
       every row held on the continuous set that signoff simulates.
     - medium
     - The footer is 0.66/0.15 um in all three cells, drawn with its gate along the row. Narrower
       and wider footers (0.55 and 0.75 um) fail on the micro-binned set, so the width is held.
     - ``make model-sets-check`` in ``make test``, which fails when a locked figure misses on the
       continuous set, or on the micro-binned set without its pending row;
       ``reports/model_set_study.md``
   * - D6
     - dlschar first held each point for three times the reverse edge's output settling. The
       header's inner node of dls_inv_1 was then still drifting on leakage, and the rising delay
       came out 1.169 s at ss (slew 30.2 ms, 1.35 fF) against 1.2355 s after a 4 s or longer
       hold, and 11% short at tt.
     - medium
     - Settling counts until the output, every inner node of the extracted netlist and the
       supply current have settled.
     - ``dlschar step-check``, which holds dls_inv_1's table corners at ss three times longer and
       requires every delay, slew and capacitance within 1%
   * - D7
     - Internal energy moves by 0.003 to 0.1 fJ (4% to 62%) under a ten times finer step at
       dls_inv_1's ss table corners, because the leakage integral over the window is a hundred
       times the energy and moves by about 0.3% with the step.
     - medium
     - None yet within the shared ``[spice] options``. The miss is listed, and the README says how
       far the energies can be trusted.
     - ``dlschar step-check``; ``library:energy_step_check`` in ``signoff/pending``
   * - D8
     - Charge over swing taken over the input ramp alone gave dls_inv_1's pin A 1.09 fF at tt,
       where signoff's arcs check found 1.479 fF. A DLS output switches after a fast input ramp
       has ended, so the ramp alone misses the charge that the output's swing pulls back through
       the cell's A-to-Y coupling.
     - low
     - The input's charge is taken from the edge until the output has settled.
     - signoff's arcs check; ``tests/char``'s pin capacitance hand check
   * - D9
     - With ``set_dont_touch`` set before the power grid, ``global_connect`` skipped every DLS
       power pin (ODB-0383), and VPWR, VGND, VPB and VNB stayed unconnected.
     - high
     - The pre-floorplan hook runs the platform's ``add_global_connection`` rules, read from its
       pdn.tcl, and ``global_connect`` before it sets dont_touch.
     - ``make block``: no ODB-0383 in any step's log; signoff's routed LVS (562 devices match)
   * - D10
     - ``repair_design`` in the resize stage cannot be skipped, and it stalled for minutes on DLS
       slews of 1e8 ns. It finished in 0.2 s once the DLS-driven nets were dont_touch.
     - medium
     - The hook puts dont_touch on every net that a DLS cell drives (102 nets, since CAP_A and CAP_B
       have two drivers each and the capture latch's Q_N is open), and ``dls_*`` is in
       DONT_USE_CELLS.
     - ``make block``: 3_4_place_resized takes 0.9 s, and no kit cell is on a DLS net in 6_final
       (``reports/block.md``)
   * - D11
     - The platform's pdn.tcl fails with PDN-0185 on a core narrower than about 29 um.
     - low
     - The block holds 103 DLS cells, a core of 35.88 by 35.36 um at 78% utilisation.
     - ``make block``'s 2_4_floorplan_pdn; ``reports/block.md``
   * - D12
     - 100 dls_inv_1 at 78% utilisation routed with no DRC violation, and OpenROAD reached every
       pin, but dls_inv_1's Y had 3 valid access points per orientation against 6 for the kit's
       inv_1.
     - low
     - The output pads were widened onto the on-track points, so that every Y has at least the
       kit's 6. The block routes every drawn cell, and the access counts are compared with rowqa's.
     - ``make openroad-access``: every gate output now has 6 to 9 in both orientations, the
       latch's Q and Q_N 4, and the fewest for any DLS pin are 4 (dls_inv_1 A and the latch's
       outputs); ``make block``: detailed routing ends with no violation
   * - D13
     - ``repair_antennas`` does not skip dont_touch nets. With antenna areas in a scratch copy of
       our LEF, stressed to 0.0005 um2 of gate and no diffusion, global routing found 68
       violations and ``repair_antennas`` stopped with "ODB-0373 Attempt to connect iterm to
       dont_touch net CAP_A", which failed the step. After detailed routing alone it failed the
       same way on 98. With the nets' dont_touch cleared it put diodes on 70 nets, DLS nets among
       them, until detailed placement found no room (DPL-0036).
     - medium
     - None yet. With the cells' own gate and diffusion areas the block has no antenna violation,
       and a violation on a DLS net stops the flow rather than hanging a kit diode on it.
     - the scratch runs in ``reports/block.md``; not in ``make test``, and signoff's routed check
       does not judge antennas

Review of the changes after the first cell
------------------------------------------

L1 and L2 were found by a reviewer who had only the requirements, the plan as changed after
dls_inv_1 and the next issues.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - The plan's ss timing figures for scale came from the micro-binned model set, 6 to 76 times
       slower than on the continuous set that signoff and dlschar use, and R3's axes and 1 s hold
       came from the same kind of figures.
     - high
     - The figures were rerun on the continuous set, axes and holds come only from dlschar's
       first pass, and every timing figure names its model set. Micro-binned timing appears only
       in the model-set report.
     - ``tests/char``'s delay hand check, which compares the slope of dls_inv_1's cell_rise and
       cell_fall with load at tt against C dV/I from DC currents on the continuous set;
       ``reports/liberty.md``
   * - L2
     - rowqa judged facing rows on the wells and implants only, and edge.keepout on the side
       edges only. The kit's inv_1 ends its poly 0.105 um from both rail edges, so a cell with
       poly 0.100 um from its edge fails DRC against a flipped kit cell while rowqa passes it.
     - medium
     - diff, tap, poly, licon and npc keep half their spacing rule from the top and bottom edges
       as well.
     - rowqa's edge.keepout on the top and bottom edges, and the planted case ``poly_at_rail``,
       which runs dls_nor2_1's pull-up gates to 0.100 um below the top edge

Characterising the latch
------------------------

C1 to C4 were found while dlschar was extended to dls_srlatch_1 (M6).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The first latch Liberty named each arc after its input, so SET_B to Q_N was a ``preset``
       arc with a falling output. signoff's liberty and arcs checks passed it, but OpenSTA read
       only the two arcs to Q, with no warning, so a path through Q_N had no delay.
     - high
     - An arc is ``preset`` when it raises its own output and ``clear`` when it lowers it, as in
       the kit's flip-flops, and dlschar refuses to write one named the other way.
     - ``openroad_keeps_every_latch_arc`` in dlschar's Liberty tests, which counts the four
       set and reset arcs in OpenROAD's ``report_lib_cell`` and sees one dropped when a Q_N arc
       is misnamed; ``a_preset_arc_without_a_latch_or_with_both_edges_fails``
   * - C2
     - One ``min_pulse_width_low`` must hold for every slew and every load up to max_capacitance.
       At tt the shortest pulse that flips the latch is 0.13 s on RESET_B and 0.15 s on SET_B at
       the fastest slew into the least load, and 1.23 and 1.28 s at the slowest slew into 30.3 fF
       on both outputs, so the Liberty's 1.47 and 1.54 s are ten times what a lightly loaded
       latch needs.
     - low
     - None. A pulse-width constraint table is indexed by transition only, not by load, and a
       width that is short for some loads would let a real pulse fail. The four points'
       thresholds are written beside the runs, and reports/liberty.md gives the widths.
     - ``build/dlschar/CORNER/dls_srlatch_1/pulse_width.csv`` of ``make characterise``;
       dlschar's own check, which runs the worst point at the Liberty's width and at 70% of it
   * - C3
     - signoff's arcs check does not simulate ``min_pulse_width`` entries, and it leaves out the
       latch's energy because no allowed input sequence shows it, so a wrong pulse width or
       event energy would pass sign-off.
     - medium
     - dlschar runs its worst pulse-width point again at the Liberty's width and at 70% of it.
       tests/char bisects SET_B's worst point again with a ten times finer step, and compares
       both events' energy with the rising output's own capacitance times VDD².
     - ``tests/char/test_pulse_width.py`` (1.2808 s against dlschar's 1.2833 s at tt) and
       ``LatchHandChecks`` in ``tests/char/test_hand_checks.py`` (ratios 0.908 and 0.952), both
       in ``make char-test``
   * - C4
     - The latch's first Liberty had a ``latch (IQ, IQN)`` group with preset and clear and no
       ``data_in``, which the Liberty format allows. OpenSTA 3.1 crashed (segmentation fault) in
       ``report_power`` on a netlist holding the latch, and the routed block's flow, which runs
       ``report_power`` at every stage, crashed in its floorplan with one placement of the
       latches.
     - high
     - The latch is a statetable with two internal nodes, IQ and IQN, which Q and Q_N follow.
       signoff's liberty, logic and arcs checks pass it at both corners.
     - ``opensta_reports_the_latch_power`` in dlschar's Liberty tests, which runs ``sta`` on a
       netlist of the latch; ``make block``

Device mismatch
---------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - Under device mismatch one gate in five kept its output low after the edge that should
       raise it.
     - high
     - Each pull-down is two 0.175 um gates in series; NAND2 and NOR2 headers widened. The
       tail is ``library:mismatch_tail``.
     - ``*_mismatch_*`` rows
   * - V2
     - Documents promised Q low at power-up, 0.3 to 1.0 V at any corner, any temperature,
       and STA's SET_B to Q_N.
     - medium
     - Narrowed to what holds; sf, 100 C and the other output's load named as failing.
     - README
   * - V3
     - dls_nand2_1 at ss leaves Y low after B falls with A high, 0.8 to 1.0 V.
     - high
     - None yet: one A gate failed nand2_1_mismatch_a at tt; README range narrowed.
     - ``nand2_1_supply_states``, ``nand2_1_supply_drive``
