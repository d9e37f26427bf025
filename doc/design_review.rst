Design review
=============

The plan in *cotally architecture* was given, with *cotally requirements*
and nothing else, to reviewers who had no part in writing it. Concrete cases
were worked through with the kit's rules and short schematic ngspice decks,
and the results are set out in *Design review of the architecture* (sections
Serious and Minor). The plan carries the fixes for R1 to R11 and M1 to M7. A
second set of cases (S1 to S4) was taken from a reading of the plan
and of *cotally requirements*, and nothing was simulated for them.

The library now holds the template, the steering-network generator, the
Hdl21 netlister, the stick compiler, the LEF writer, the characteriser with
its Liberty and Verilog writers, the swing and truth benches, the latch and
link-cut faults, the OpenROAD platform, a routed test block, the kit
references with their equal-load tables, the rings and the speed and area
study, the pin-access rule with OpenROAD's pin access on the cells under it,
and a dense multiplier routed by hand, with the cells ``cot_inv_1``,
``cot_buf_1``, ``cot_tie``, ``cot_tap``, the fill cells, ``cot_maj3_1``,
``cot_th35_1`` and ``cot_xor2_1``. Where a cover belongs to a part that is not built yet, the table
gives the step of *cotally architecture* (section Delivery order) that adds
it. Until then the finding stands in ``signoff/pending``, which CI prints, so
you can see at any time what is still open.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - MAJ3, T_3^5 and the Fibonacci gate are positive unate, so a
       single-rail kit netlist of one of them is non-inverting and an odd
       ring of it latches.
     - Serious
     - The kit references are mapped by Yosys and ABC from the complement of
       each function. Each ring's odd stage count is chosen from its
       fast-corner frequency, and rings are compared by stage delay.
     - The cycle-count rows of the three kit reference rings in
       ``signoff/rings.toml``, which ran 19 to 29 cycles at tt, ss, ff and
       sf with seven inverting stages, the ``sg13g2_nand2_1`` enable among
       them.
   * - R2
     - A five-stage ``cot_maj3u_1`` ring with crossed rails locks up soon
       after enable. The fast 0 overtakes the slow degraded 1, a stage sees
       A and A_N both high, and every output stays at VDD at tt, ss and ff.
     - Serious
     - Every CPL cell except ``cot_maj3u_1`` carries the latch. Its ring
       feeds Y_N to A and makes A_N with a local ``cot_inv_1``, and unlatched
       outputs never drive a CPL pair directly.
     - Cycle-count row of the ``cot_maj3u_1`` ring, with a stated minimum
       (step 8). It stands in ``signoff/pending`` until then.
   * - R3
     - A Liberty prediction with both rails of a pair switching together
       reads 8 to 12% slow, because in the ring the rising rail leads the
       falling one by about a third of a stage.
     - Serious
     - The prediction follows each stage's rising output, which is the edge
       that starts the next stage.
     - The prediction-error rows of ``signoff/rings.toml`` at tt and ss, and
       the unit test that works a three-stage ring out from straight tables.
       Following the rising outputs read 8 to 15% fast on the routed rings,
       so the MAJ3 and XOR2 rows stand in ``signoff/pending``.
   * - R4
     - Swapping A and B of the Fibonacci gate changes nothing, because
       E + D(C + AB) is symmetric in them. A swap planted in the vector also
       moves the Verilog and Liberty, so ``logic`` cannot fail.
     - Serious
     - The fault exchanges C and D (weights 2 and 3) in the stick file and in
       the netlister's pin binding. The Verilog and Liberty are written from
       the vector alone.
     - The Fibonacci ``[[fault]]`` entry that must fail ``logic`` (step 8).
       It stands in ``signoff/pending`` until then.
   * - R5
     - A diagonal link cut on one rail only is rebuilt by the latch from the
       other rail, so MAJ3 gives correct outputs in binary input order. Only
       the step from 011 to 010 exposes the cut.
     - Serious
     - The logic fault cuts the link on both rails. A cut on one rail in the
       stick file alone is kept as the ``lvs`` fault.
     - The ``[[fault]]`` entries ``tests/faults/th35_link_cut_lvs.patch``,
       which cuts the link from p3_1 into p4_2 of ``cot_th35_1`` in the stick
       file alone and fails ``lvs``, and
       ``tests/faults/th35_link_cut_logic.patch``, which cuts it with its
       mirror from q3_1 into q4_2 in the stick file and the netlister and
       fails ``logic``. The ``faults`` check of every ``signoff run`` plants
       both.
   * - R6
     - With active 0.15 um from the cell side, a pMOS has only 0.15 um of
       pSD enclosure at the edge (pSD.c), and an nMOS beside a tap's P+ tie
       implant is 0.15 um from it (pSD.d). Both rules require 0.18 um.
     - Serious
     - Active is kept at least 0.18 um from each side. The value is
       ``edges.active_to_side`` in ``spec/template.toml``, and the template
       loader refuses a smaller one.
     - ``drc`` and ``abutment`` on ``cot_inv_1``, ``cot_tap`` and
       ``cot_maj3_1``, and on every cell drawn since.
   * - R7
     - When each ring is routed on its own, ``cot_maj3_1``, ``cot_maj3u_1``,
       ``cot_xor2_1``, ``cot_fa_1`` and ``cot_fib5_1`` are missing from the
       routed block, so ``routed`` fails and the die has no rings.
     - Serious
     - The test block holds every ring. It is both the ``[routed]`` block of
       the cell configuration and the core of the die.
     - ``routed`` passes on the test block, which holds the ``cot_maj3_1``
       and ``cot_xor2_1`` rings and every drawn row cell. The rings of later
       cells join it as they are drawn.
   * - R8
     - Characterisation at tt and ss needs about 7,100 transients of about
       1 s each, which takes 59 minutes on 2 cores and about two hours if
       every side state is swept.
     - Serious
     - Both edges share one transient and grid points share a run. Each
       arc's slowest side state is found by a one-point scan, kit references
       get a 3 x 3 grid, and budgets are stated for 2 cores.
     - The characteriser's own wall-time line in CI's log. It runs both
       edges in one transient, many grid points in one ngspice run and the
       one-point scan. It took 881 s on 2 workers for the six cells with logic
       at tt and ss, and 274 s in the 2-core CI run after the step cap was
       changed (see R13), with 55 s more for the 14 kit cells of the
       references on their 3 x 3 grid.
   * - R9
     - The prediction row must hold at ff, which has no Liberty until late.
       Ring stage counts depend on the flip-flop's toggle limit at ff, which
       was planned after the rings.
     - Serious
     - Prediction rows run at tt and ss, and the ff row states why it is
       absent. A toggle bench on the extracted ``cot_dff_1`` sets the stage
       counts, and the flip-flop and divider come before the rings.
     - The toggle bench (step 5) and the prediction rows (step 6). They stand
       in ``signoff/pending`` until then.
   * - R10
     - The signed-off slow corner at 125 C is the kindest to a pass network.
       At 1.08 V an unlatched MAJ3 is still at 46% of VDD 10 ns after an edge
       at 25 C, and it never comes within 10% of a rail at 0 C or -40 C.
     - Serious
     - ``truth`` and ``swing`` run at -40 C and 125 C at both corners.
       Unlatched cells that fail stay listed, and their datasheets give the
       temperature range in which they work (see S4).
     - The ``maj3_truth``, ``xor2_truth``, ``maj3_latch_swing`` and
       ``xor2_latch_swing`` rows at tt and ss, each at -40, 25 and 125 C,
       which pass. The rows of later cells stand in ``signoff/pending``.
   * - R11
     - Writing the latch through the pass chain fails first at sf in the
       cold. A T_3^5 ring with a 0.9 um latch stopped at sf, 1.08 V, -40 C
       while tt and ss still ran.
     - Serious
     - Rings run at sf at -40 C and 125 C, and the speed study accepts a
       variant only if its ring runs there.
     - Cycle-count rows of the rings at sf (steps 6 and 7). They stand in
       ``signoff/pending`` until then.

Findings on the reordered steps
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Rings can power up stuck. A seven-stage XOR ring solved its operating
       point with every output at VDD and both rails of every pair near
       0.27 V, and MAJ3 and T_3^5 rings of extracted cells enabled from a
       1 ns supply ramp stuck at tt and at ff with both outputs low, while
       rings held disabled for 5 ns ran at tt, ss, ff and sf.
     - Serious
     - The ring bench starts every ring from a supply ramp with its enable
       held low for 5 ns. One more run of each ring starts it enabled from
       the ramp and reports whether it runs, as a figure for the datasheet,
       which tells you to hold the enables low at power-up.
     - The cycle-count rows of ``signoff/rings.toml`` (at least 10 cycles
       after the enable rises, at tt, ss, ff and sf) and its
       ``runs_from_ramp`` rows for all six rings. The test block's enables
       and ring select are inputs of the block, and the die that must hold
       them low at power-up is not built yet.
   * - R13
     - The stage budgets added up to exactly 60 minutes on 2 cores with no
       line for the installs, and the rings of step 6 add about 1,050
       CPU-seconds of transients. The six cells with logic took 881 s to
       characterise on 2 workers, so the whole library with the kit
       references would be near an hour on its own.
     - Serious
     - The budget has an install line and 10 minutes of slack. The
       characteriser lets the solver's error control place its time steps
       and caps the step by the load (30 ps, or 0.5 ns a pF), so it runs
       about three times faster. Every stage logs its wall time, and the
       whole CI is timed on 2 cores whenever a stage grows. Rings run at
       tt, ss, ff and sf in the cold only.
     - The 2-core timing of ``.ci/run`` in the README (section Commands),
       with each stage beside its budget. With the rings added, the two
       sign-off runs take 19.3 minutes on 2 cores, over their 16 minutes,
       which stands in ``signoff/pending``; the whole run took 38 minutes.

Review of the two-row layout
----------------------------

The speed and area study (*cotally architecture*, section Swing and speed at
1.2 V, and ``doc/study.md``) proposed a layout with two nMOS rows under the
stepped NWell that the template allows: the true rail in the lower nMOS row
and the complement rail in an upper row inside y 1.63 to 2.32 um, node for
node in shared gate columns, with the step at least 0.62 um from each side
and the latch and output inverters at the right side on the template. The
proposal was given, with *cotally requirements* and the plan and nothing
else, to a reviewer who had no part in it. The reviewer drew test layouts
with klayout.db, ran the kit's DRC deck on them, searched every device order
of the MAJ3 rail for its Metal1 tracks, and ran schematic decks at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The pSD band stops at the VDD edge in both rows, so a stepped cell's
       pSD ends at its step on that edge, and a stepped cell in the flipped
       row above may start its pSD 0 to 0.31 um further along. Two such
       cells 0.20 um apart gave pSD.b (0.31 um) at the corners.
     - Serious
     - A pSD strip at y 2.63 to 2.94 um stays across the pass region, so
       every cell carries pSD along the whole VDD edge. The reviewer's row
       with the strip had no pSD marker.
     - ``abutment`` with each two-row study cell in its cell's place (run by
       hand, not in CI, since the cells are not adopted; see D5).
   * - N2
     - The rows share gate columns and their constants are exchanged, so
       wherever the lower row has a VDD terminal the upper row has VSS in
       the same column. The two must cross each other inside a contacted
       strip, where 0.35 um between pads leaves no room for a Metal1 wire
       (M1.b at 0.095 um). Constants occur in later columns too (MAJ3
       column 2, T_3^5 columns 2 and 3).
     - Serious
     - Constant columns go to strip ends, or reach their rails by Metal2
       drops declared as OBS.
     - ``drc`` and ``lvs`` of the two-row study cells in the study
       (``make study``), whose constants sit only at strip ends (``step`` and
       ``C!`` terms in ``doc/stick_format.md``), and the stick compiler's unit
       tests.
   * - N3
     - On the 0.42 um grid the rows have two and three Metal1 lines and the
       gate band one, and node straps cannot cross the gate band. An
       exhaustive search of the MAJ3 rail's device orders found that no
       unbroken strip fits; one diffusion break (0.51 um) uses every line.
       T_3^5 was not searched.
     - Serious
     - One diffusion break a MAJ3 rail, or Metal2 straps in the pass region
       declared as OBS.
     - ``drc`` and ``lvs`` of the two-row study cells in the study: MAJ3 is
       two strips a row with one break and Metal3 straps, and T_3^5 four
       strips a row with three Metal3 lines a row. Their routing is D5.
   * - N4
     - MAJ3 reaches the kit composite's area only at its bound: 24.0 um2
       (17 sites) with the 0.62 um strip and one break, against 23.6 um2.
     - Minor
     - The study reports the drawn cell's area beside the kit reference's.
       The drawn MAJ3 is 21 sites (29.6 um2), because its output pMOS need
       two strips side by side and the upper row's first column cannot start
       before x 1.35 um on the column grid; T_3^5 is 35 sites (49.4 um2),
       against the reviewer's 27-site bound, which assumed one unbroken strip.
     - The area column of ``doc/study.md``.
   * - N5
     - Upper-row contacts at the top of the active, with a vertical Metal1
       pad, come 0.14 um from a line on track 2.52 (M1.b).
     - Minor
     - Upper-row contacts are centred on y 2.10 um.
     - ``drc`` of the two-row study cells in the study, whose upper-row
       contacts the compiler centres on y 2.10 um.
   * - N6
     - The kit's LU.b passes an active polygon when any part of it lies
       within 20 um of a tie, so the far end of a long pass strip is held
       by the tap placement, not by the deck.
     - Minor
     - No change to the cells. The platform places ``cot_tap`` at both ends
       of every row and at most 40 um apart inside it (D2, D4), so no
       active of a cell narrower than the tap room is farther than 20 um
       from a tie. The reviewer's proposal quoted a 39 um pitch against the
       plan's 30 um; the project's pitch is 40 um since D4.
     - ``routed`` runs LU.a and LU.b on the block. A check of the largest
       distance from an active to a tie is not written, and the case stands
       as a known limit of the deck.
   * - N7
     - The plan's 55% is what extraction added to the schematic MAJ3 stage
       (116 to 180 ps), which is 36% of the extracted stage, not 55% of it.
       In a schematic stage with 3 fF a steering node, the wire holds 29%
       (last input) and 37% (first input) of the delay.
     - Minor
     - ``doc/study.md`` states the measured share from the extracted rings
       of both layouts.
     - The study's ring table.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The device height across the two rows was given as 1.69 um with the
       nMOS top at 0.96 um, although nMOS active may reach 0.99 um.
     - Minor
     - The nMOS band ends at 0.99 um (``nmos.top`` in
       ``spec/template.toml``), which gives the stated 1.72 um.
     - ``drc`` and ``abutment`` on ``cot_inv_1`` and ``cot_buf_1``, whose
       nMOS fills the band.
   * - M2
     - T_3^5 and the Fibonacci gate chain five pass devices, not three.
     - Minor
     - Each threshold cell states its chain depth and restoring stages in
       ``cells/library.toml``.
     - The cell-list loader refuses a depth that disagrees with the generated
       network, and the chain-depth unit test holds that check.
   * - M3
     - The steering nodes before p(n,T) and q(n,T) sit near 86% of VDD in a
       working latched cell, so a 95% row on them would fail.
     - Minor
     - Only p(n,T) and q(n,T) carry the swing row.
     - The ``maj3_latch_swing`` and ``xor2_latch_swing`` rows, which read
       p(n,T) and q(n,T) only. The ``cot_th35_1`` row waits for its layout.
   * - M4
     - An unlatched node draws about 10,000 times the leakage of
       ``sg13g2_inv_1``, not a million times. Its 0.80 V high is a 20 ns
       value that keeps creeping.
     - Minor
     - The plan's figures are corrected. No check is needed, because these
       figures are not limits.
     - None. The leakage per state of ``cot_maj3u_1`` will be written by the
       characteriser (step 8).
   * - M5
     - An unlatched cell takes about twice its 50% delay to settle within 10%
       of a rail, so the default logic step is too short for it.
     - Minor
     - The logic step is set for each unlatched cell instead of being left at
       the default.
     - ``logic`` and the ``truth`` row of ``cot_maj3u_1`` (step 8). They
       stand in ``signoff/pending`` until then.
   * - M6
     - With one nMOS row, MAJ3 needs about 38 um2 against 23.6 um2 for the
       kit composite. Only the stepped NWell with two nMOS rows reaches
       parity.
     - Minor
     - Area is part of the speed study, and a cell that misses the target
       stays on the printed list.
     - The speed and area study for MAJ3 and T_3^5 (step 7). It stands in
       ``signoff/pending`` until then. The drawn ``cot_maj3_1`` has one nMOS
       row and measures 46.6 um2 in the sign-off run, with six sites of gaps
       that leave Metal2 free for its pin vias.
   * - M7
     - The kit composite for MAJ3 was described with an OA21, but it is built
       with ``sg13g2_o21ai_1``.
     - Minor
     - The plan names ``sg13g2_o21ai_1``. No check is needed for a
       correction of the text.
     - None. The reference netlists are mapped by Yosys and ABC (step 6).

Cases from the reading of the plan
----------------------------------

None of these cases could be simulated yet, because the parts they concern
are not built. Each fix states the rule that the part must follow when it is
built.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - In the ``cot_xor2_1`` and ``cot_fa_1`` sum rings, B = 0 makes the first
       stage non-inverting but forces no node, and the change injects a
       second edge. Re-enabling before the edges die can leave three, so the
       ring runs up to 210% of the divider's limit and the pad reading is
       wrong.
     - Serious
     - Disabling must force the loop to one state, for example through a
       non-inverting ``cot_maj3_1`` stage with C = 0 and B as the enable,
       with B = 1 kept in an odd number of XOR stages.
     - The block's XOR ring closes through a non-inverting ``cot_maj3_1``
       enable stage, and its gate-level test disables the running ring, checks
       that it stops, and re-enables it at its first period. On the extracted
       ring, the ``xor2_disable`` rows of ``signoff/rings.toml`` disable it at
       four moments within one period at tt, check that it holds one state
       8 periods later, and that it restarts within 5% of its period.
   * - S2
     - ``cot_d2s_1`` accepts reduced swing on A and A_N, but no level is
       given and no bench applies one. A cell of two plain inverters would
       meet every row, yet at A = 0.56 V (ss, 1.08 V, -40 C) it could give a
       slow or undefined Y and draw static current.
     - Serious
     - The lowest input high that ``cot_d2s_1`` accepts is stated for each
       corner. A bench drives both input states at that level, -40 C
       included, with limits on output level, delay and supply current.
     - The input-level bench of ``cot_d2s_1`` (step 8). It stands in
       ``signoff/pending`` until then.
   * - S3
     - A kit reference ring includes a ``sg13g2_nand2_1`` enable stage that
       is much faster than the composites. Its stage delay then reads 12% too
       fast with five stages and 20% with three, while the prediction row
       still passes.
     - Serious
     - Where the enable stage is a different cell, its simulated rise and
       fall delays are subtracted from the period before dividing by twice
       the remaining stage count. This applies to kit and cotally rings
       alike.
     - The ring bench takes the simulated delays of the ``cot_maj3_1``
       enable stage out of the XOR2 ring and those of the ``sg13g2_nand2_1``
       out of every kit reference ring. The ``cot_inv_1`` and ``cot_d2s_1``
       rings are not built yet and stand in ``signoff/pending``.
   * - S4
     - ``truth`` allows no failing pattern for a pass-network cell at ss,
       -40 C, where an unlatched gate fails by design. ``cot_maj3u_1`` must
       stay unlatched, so its rows would stay pending and no release could
       ever be cut.
     - Serious
     - ``cot_maj3u_1`` gets its own ``truth`` and ring limits over an
       operating range stated in its datasheet and in its own specification
       rows.
       Results outside that range are reported as figures, and latched cells
       keep every limit.
     - The ``truth`` and ring rows of ``cot_maj3u_1`` (step 8), with its
       datasheet at step 11. They stand in ``signoff/pending`` until then.

Review after the speed and area study
-------------------------------------

The plan was revised from measurements of the study and of the routed rings:
rates compared input by input, rings placed over two rows, coupling counted
in the prediction, and a pin-access rule for new cells. One fresh reviewer
read *cotally requirements* and the revised plan, and its findings are set
out in *Design review of the architecture* (section After the speed and area
study landed). R17 is recorded with the rule it led to, in the section after
this one.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R14
     - Every ring ran from A, the slowest input of a CPL cell and the fastest
       of the NOT T_3^5 delay map (177.8 ps from A, 355.9 ps from E in the
       study's rings at tt), so CPL's worst arc was set against the kit's
       best one.
     - Serious
     - The study runs each library cell and each kit map from every input
       in every sensitising side state, at tt and ss. The headline ratio is
       slowest input against slowest input, beside fastest against fastest,
       with the faster map in each column. The kit reference rings run
       through the faster map's slowest input, which ``benches/ring_inputs.toml``
       carries from the study. The CPL rings stay on A, which the study
       found slowest for all three cells.
     - The tables of every input in ``doc/study.md`` and the kit rings of
       ``signoff/rings.toml``. On the slowest inputs the ratios at tt are
       0.99 (MAJ3), 1.02 (T_3^5) and 0.94 (XOR2), and the slowest kit arcs
       are C of both NOT maps and B of ``sg13g2_xor2_1`` with A at 0.
   * - R15
     - The folded one-row standalone rings gave the MAJ3 ring's rails 6.3 to
       15.8 fF of routed wire, while the same ring placed freely in the test
       block had 1.0 to 5.0 fF, so the simulated ring was about 1.5 times
       slower than the silicon ring.
     - Serious
     - ``flow/designs/place_loop.tcl`` fixes each ring's stages in loop
       order over two rows that share a rail, before global placement, in
       the test block and in every standalone ring, kit rings included. The
       lower row runs out and the upper row back, so every stage stands
       beside the stage it drives, and each cell is turned so that its
       outputs face the next stage where its symmetry allows. Each ring sits
       between spare rows, in the block and alone.
     - The ``wire`` rows of ``signoff/rings.toml``, which hold the mean wire
       of each CPL ring's stage nets within 0.5 fF of the same nets in the
       block (both from the flow's SPEF). In the build of this change the
       MAJ3 ring's stage nets carry 1.16 fF on average alone and 0.95 fF in
       the block, against 9.45 and 3.59 fF before.
   * - R16
     - The prediction and the lumped second simulation put all routed wire
       to ground. Grounding the coupling between the two rails of each MAJ3
       stage made the extracted ring 5.5% faster, and twice that coupling to
       ground gave its period back within 1%.
     - Serious
     - The prediction counts each coupling once on both of its nets, and
       twice between the two outputs of a stage, which switch the opposite
       way together. The lumped ring keeps each coupling as a capacitor
       between its nets, and a second lumped ring with the couplings
       grounded as the prediction counts them checks the double count at tt
       and ss. No factor is fitted.
     - ``test_three_stage_ring_with_coupling_worked_out_by_hand``, the
       prediction rows of ``signoff/rings.toml`` and the account of the
       remaining error in the README (section Rings).
   * - R18
     - About 15 rings are planned, and the budget had no line that grew with
       them (each ring took about 57 s of place and route and 56 s of
       sign-off on 2 cores at commit 1f5866a).
     - Serious
     - Kit reference rings run at tt and ss only, and the start from a
       supply ramp at tt and ff only. Each transient lasts one period more
       than its least cycle count at the expected period. Rings are placed
       and routed two at a time, on half the cores each. The ring bench
       solves its decks with KLU, which ran the kit T_3^5 ring through C
       in 29 s where the default solver took 246 s, with the same waveform.
     - The 2-core timing of ``.ci/run`` in the README (section Commands).

Review of the pin-access rule
-----------------------------

Before any cell is drawn under the pin-access rule of *cotally
architecture* (section Template, as revised after R17), a one-page proposal
was given, with *cotally requirements* and the plan and nothing else, to a
reviewer who had no part in it. The proposal stated the rule (a Via1 access
point for every signal pin on a vertical track kept free of the cell's own
Metal2, own Metal2 only centred on tracks that no pin uses, Metal3 straps,
all own Metal2 and Metal3 as OBS), a width floor of signal pins plus own
Metal2 tracks, and three arrangements for the two-row MAJ3 and T_3^5: own
Metal2 between pin columns, pins at the cell's ends, and the study's layouts
widened. The reviewer ran the kit's KLayout DRC deck on small test layouts,
OpenROAD's pin access and detailed route on synthetic LEF cells with the
kit's technology LEF, and an exhaustive search over the device orders of one
steering rail. The rule is now in ``spec/template.toml`` (``pin_access`` and
``channel``) and the stick compiler holds every cell drawn from now on to it;
``cot_maj3_1`` was redrawn under it in two nMOS rows and adopted. The compiler
tests named below are in ``tests/test_stick.py``, and OpenROAD's own pin
access runs in ``tests/test_pin_access.py``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R17
     - As first revised, the rule asked two free access tracks a pin and no
       Metal3 in a cell. The two-row MAJ3 needs 16 of its 21 tracks for its
       8 pins, and its steering straps need eight horizontal lines where two
       Metal1 lines fit between the rows, so with Metal3 gone they had no
       layer. The adopted one-row cells keep only 8 of 33 (MAJ3), 10 of 63
       (T_3^5) and 8 of 21 (XOR2) tracks free.
     - Serious
     - Each pin gets at least one free access track (two where its Metal1
       crosses two), own Metal2 and Via2 landings stay off the tracks that
       pins need, Metal3 straps stand on the in-cell lines, all own Metal2 and
       Metal3 is OBS, and the rule applies to cells drawn from now on. The
       one-row ``cot_th35_1`` and ``cot_xor2_1`` are listed in
       ``pin_access.drawn_before`` and stay until they are replaced.
     - The compiler's rule and its tests (below), and 0 detailed-route
       violations in the test block, the six rings and the dense multiplier.

The findings of the reviewer follow.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - A pin on a 0.16 um gate-band line beside a 0.21 um line 0.18 um away
       crosses four free tracks, but every Via1 of the technology LEF makes
       its Metal1 at least 0.21 x 0.29 um, which comes 0.155 or 0.115 um from
       the wide line (M1.b 0.18). OpenROAD stopped with ``DRT-0073 No access
       point`` on such a test cell in R0 and MX rows. Cutting the wide line
       back 0.325 um each side of one free track let a 20-cell block route
       with no violations.
     - Serious
     - An access point is a ``Via1_XY`` or ``Via1_YX`` of the technology LEF
       centred on a free track at a y that the router uses, whose Metal1
       clears every other own Metal1 by 0.18 um and whose Metal2 (0.20 x
       0.72 um) lies on the track. The compiler draws and checks it.
     - ``test_pin_via_beside_other_net_is_refused``, and
       ``python -m cotally.pin_access`` on every cell under the rule
       (``cot_inv_1``, ``cot_buf_1``, ``cot_tie``, ``cot_maj3_1``) in R0, MX,
       MY and R180, which reached every pin
       (``test_cells_under_the_rule_are_reached``).
   * - P2
     - The rule has no keep-out at the top and bottom edges. A VSS climb
       whose Via1 is centred on the rail reaches y = -0.145 on Metal2 and
       fails M2.b (0.155 um) against a drop of the flipped cell below. The
       platform's grid puts a 1.84 x 0.29 um Metal2 pad on every rail under
       a TopMetal1 stripe, which fails M2.b against an own Via2 landing on
       the Metal3 lines at 0.42 and 2.52 um.
     - Serious
     - Keep own Metal2 0.105 um from the top and bottom edges and own Metal3
       off y = 0 and 2.94, and either land the rail stacks on ``cot_tap``
       alone, under stripes placed over the tap columns, or keep own Via2
       off the 0.42 and 2.52 um lines.
     - ``abutment`` on every pair and flip of the library's cells, and the
       kit's DRC on the routed block (``routed``). The platform's grid joins
       the rails only to a ring outside the rows, so no stack lands on a
       cell, and the compiler keeps own Metal3 on the lines from 0.42 to
       2.52 um (``test_metal3_off_cell_lines_is_refused``).
   * - P3
     - Straps on one Metal3 line that end at drops on adjacent tracks are
       0.19 um apart (M3.b). A search of every device order of one rail
       (10,321,920 for MAJ3) needs three Metal3 lines a row region for MAJ3
       and four for T_3^5, so MAJ3 takes all six in-cell lines and T_3^5
       needs eight, which a cell does not have.
     - Serious
     - The compiler allows own Metal3 only on the six in-cell lines and
       refuses straps closer than 0.21 um. The plan overruled a Metal5 strap
       layer (cells draw nothing on Via3 or above), so T_3^5 splits its
       strips instead: four columns repeat the node before them on Metal1
       inside their own row and take no drop, so that no strap ends on the
       track next to another's start, and three lines a row hold all of
       them. A search over every strip split and order of the T_3^5 rail
       found no layout in three lines without such splits.
     - ``cot_th35_1`` (41 sites, 57.86 um2) compiles with the six lines and
       passes DRC, LVS, abutment and LEF, and the compiler's space check
       refuses two straps that end on adjacent tracks of one line.
   * - P4
     - Pins at the cell's ends reach only one pin a band line at each end
       (4 of MAJ3's 6 inputs), and the study's layouts widened keep their
       horizontal Metal2 at 2.60 um, which the rule forbids, so two of the
       three arrangements cannot be drawn. Choosing on violations and area
       alone, from one placement, ignores the speed that the two-row cells
       exist for.
     - Serious
     - Compare the rule-abiding two-row layout with the one-row cells on
       access points a pin and orientation, route violations over several
       placement seeds, ring stage delay at tt and ss, and area. The layout
       drawn puts every gate pin at a strip end, three strips a row, which
       neither of the two refused arrangements does.
     - Every pin of the two-row ``cot_maj3_1`` is reached in all four
       orientations (``python -m cotally.pin_access``). ``make dense`` routes
       an 8 x 8 multiplier of the library's cells at 55% utilisation with 0
       violations on three router seeds with either MAJ3 (13435 to 13471 um of
       wire against 13807 to 13834 um, on a core 17% smaller); the flow's
       seed reaches only the detailed router, so the placement is one. The
       study gives 171.9 ps at tt and 282.4 ps at ss against 190.3 and
       312.4 ps, in 35.28 against 46.57 um2 (``doc/study.md``).
   * - P5
     - A lower drop that must end below 1.13 um can land Via2 only on the
       0.42 and 0.84 um lines, and MAJ3's lower row needs three, so one node
       cannot share its track with the upper drop. The DRC condition is
       0.21 um between the two drop ends, which fails only for a lower
       1.26 um line with an upper 1.68 um line (0.13 um).
     - Minor
     - The compiler checks Metal2 and Metal3 spacing after every drop is
       lengthened to its least area, away from its neighbours on the track.
     - ``test_drops_to_neighbouring_lines_are_refused`` (1.26 with 1.68) and
       ``test_drops_to_distant_lines_share_a_track`` (1.26 with 2.10).
   * - P6
     - A drop moved off its diffusion column on its own contact stripe was
       clean at 0.12 and 0.145 um and failed M1.b from 0.15 um. Columns on a
       0.51 um pitch drift 0.03 um a column against the 0.48 um tracks, so
       about 40% of the columns of a long run are more than 0.145 um from a
       track.
     - Minor
     - ``shift`` lines realign the columns at diffusion breaks, the compiler
       refuses a drop more than 0.145 um (``pin_access.jog``) from its
       track, and ``pads narrow`` draws every pad as narrow as its contacts,
       so that a jog clears the neighbours' pads in every row.
     - ``test_drop_beyond_jog_is_refused`` (0.150 um) and
       ``test_drop_within_jog_lands_on_track`` (0.120 and 0.145 um), and the
       kit's DRC on ``cot_maj3_1``, whose drops jog up to 0.135 um.
   * - P7
     - Two access points "wherever the cell has twice as many free tracks as
       signal pins" applies to a 24-site MAJ3 with 8 own tracks and never to
       T_3^5, counts tracks that no pin crosses, and shrinks as own Metal2
       grows.
     - Minor
     - Two access points where a pin's Metal1 that can take a via crosses
       two free tracks, and one otherwise.
     - ``test_short_pin_takes_one_access_point`` and
       ``test_long_pin_with_one_access_point_is_refused``.
   * - P8
     - A drop with stacked Via1 and Via2 and no extension fails M2.d
       (0.058 um2), the 0.05 um endcaps are not in the rule, and rules 3 and
       4 are not enforced, so an off-track strap passes.
     - Minor
     - The least Metal2 and Metal3 areas are in ``spec/template.toml``, the
       compiler lengthens every drop to them, draws Via1 and Via2 with their
       endcaps along the track, refuses own Metal2 that is not a 0.20 um line
       on a track and Metal2 straps, and allows own Metal3 on lines 1 to 6
       only.
     - ``test_metal2_strap_is_refused``,
       ``test_metal3_off_cell_lines_is_refused`` and the area assertion of
       ``test_drops_to_distant_lines_share_a_track``.
   * - P9
     - The constants swap from rail to rail in the same columns, so the
       lower row's VDD descent and the upper row's VSS climb share a column
       and need two tracks. T_3^5 then needs at least 22 own tracks (16 drop
       columns, a latch track, 4 crossings and the Y join), not about 20,
       and MAJ3 needs 10.
     - Minor
     - The compiler prints each cell's own tracks, and the width floor comes
       from that count. A crossing column's lower VDD climbs on its own
       track and the upper VSS descends on Metal1 beside the strip, so a
       crossing costs one track.
     - ``test_maj3_takes_eleven_tracks``: the two-row ``cot_maj3_1`` takes 11
       of its 25 tracks (the reviewer's 10 and one for a crossing's climb),
       and the compiler prints 22 of 41 for ``cot_th35_1``.

Review after the rings moved to two rows
----------------------------------------

The plan was revised from the landed rings, schematic rings of MAJ3 over
output-inverter sizes and a dense multiplier of the library's cells, and one
fresh reviewer read *cotally requirements* and the revised plan and computed
from the project's numbers (*Design review of the architecture*, section
After the rings moved to two rows).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R19
     - Two strap lines, the gate-contact and pin row and their spaces need
       1.25 um between the nMOS rows, where two contacts a lower diffusion
       leave 1.02 um. With one contact it fits with 0.03 um to spare, and a
       second gate-contact row leaves room for one strap line only.
     - Serious
     - The channel's lines go into ``spec/template.toml`` (``channel``), and
       the compiler refuses Metal1 lines that overfill the channel their
       pads leave. ``cot_maj3_1`` and ``cot_th35_1`` keep only their pin row
       there and put their straps on Metal3, so T_3^5 did not have to stay
       in one row.
     - ``test_channel_fits_one_pin_row_and_two_straps``,
       ``test_channel_refuses_two_pin_rows`` and
       ``test_channel_refuses_two_contact_lower_pads``.
   * - R20
     - A new row cell must stand in the routed block before the test
       structures that use it exist.
     - Minor
     - Every step places its new row cells in the test block and adds their
       rings in the same landing.
     - ``routed`` on each landing; the redrawn ``cot_maj3_1`` stands in the
       block as its ring and as the XOR2 ring's enable stage.
   * - R21
     - The XOR2 tables read 10% fast against its lumped ring, the lag of its
       falling rail is 0.46 to 0.65 of a stage, and the named levers cannot
       bring its prediction within 10%.
     - Serious
     - The plan states the lag and keeps the XOR2 rows, and MAJ3's, as
       listed misses with this cause.
     - The prediction rows of ``signoff/rings.toml`` and their rows in
       ``signoff/pending``; with the two-row ``cot_maj3_1`` the MAJ3 rows
       miss at tt as well (-14.2% and -14.9%).
   * - R22
     - The ring budget lines were short for 15 rings, and the cells'
       sign-off grows with six more cells.
     - Minor
     - 9 and 11 minutes for the ring lines and 8 for the cells' sign-off,
       from the slack.
     - The 2-core timing of ``.ci/run`` in the README (section Commands).
   * - R23
     - XOR3 has no threshold vector, so one steering network pair cannot give
       the full adder's sum.
     - Minor
     - ``cot_fa_1`` is one cell with two networks on shared input wiring,
       the sum a parity network or the threshold form [1,1,1,2;3] over A, B,
       CI and the carry's complement, compared in the study.
     - The truth rows of both outputs over all 8 patterns, when ``cot_fa_1``
       is built (step 9); until then ``plan:cell:cot_fa_1`` stands in
       ``signoff/pending``.

Findings from the sign-off runs
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A tap whose pSD band stops at 2.12 um across its whole width leaves
       the bands of its neighbours and of the flipped row above touching only
       at corners, which the abutment run reported as pSD.a and pSD.b. Side
       strips of pSD up to the top edge still failed pSD.b when taps in the
       two rows stood 0.48 um apart.
     - Minor
     - The N+ tie of ``cot_tap`` moves down to y 1.90 to 2.34 um and the pSD
       band stays whole along the cell's edges, with a hole 0.08 um around the
       tie (``taps`` in ``spec/template.toml``). The tap is three sites wide.
       The change was given, with the requirements and the plan, to a reviewer
       who had no part in it, who worked NW.e, pSD.a, pSD.b, pSD.l, Cnt.g1 and
       LU.a against it and found them held.
     - ``abutment`` on every pair and flip of the library's cells, taps
       included, and ``drc`` on ``cot_tap``.
   * - D2
     - The tap policy bounds the distance between taps but not from a row's
       ends, so a 30 um row with one tap at its start leaves active about
       28 um from a tie, past LU.a.
     - Minor
     - The platform closes both ends of every row with ``cot_tap`` and places
       it at most 40 um apart inside the row, offset by half that in
       alternate rows (see D4). The kit's latch-up rules judge it on every
       routed block.
     - ``routed`` runs the kit's latch-up rules (LU.a, LU.b) on the block,
       whose taps alternate between rows, and they pass.
   * - D3
     - With Metal1 and Metal2 alone, ``cot_th35_1`` does not close in one
       nMOS row, because seven to eight steering nets run side by side in its
       middle against five tracks, and a stepped-NWell layout with two nMOS
       rows leaves only one free Metal1 track in its 1.29 um channel.
     - Serious
     - Cells that cannot close otherwise route steering nodes on Metal3 straps
       on the row's Metal3 tracks between y 1.26 and 2.10 um, reached by a
       Metal2 drop and a Via2 whose Metal3 pad runs along the strap, and
       declared as Metal3 OBS. The change was given, with the requirements and
       the plan, to a reviewer who had no part in it. It held for Metal3 and
       Via2 widths, spaces and enclosures, abutment and density, and its
       findings were that a pin must still be reachable from the router
       (the stick compiler refuses a pin without a Via1 spot whose Metal2 pad
       is 0.21 um clear of the cell's Metal2), that the Via2 pad must run
       along the strap, that straps keep off track 2.52 beside the Metal2
       strap, and that straps stay on tracks.
     - ``drc``, ``lvs``, ``abutment`` and ``lef`` on ``cot_th35_1``, and
       ``routed`` on the block that holds its ring.
   * - D4
     - ``cot_th35_1`` is 30.24 um wide, but taps 29.04 um apart leave
       27.6 um between them, so detailed placement of the test block failed.
     - Serious
     - The template's tap pitch goes from 30 um to 40 um, which leaves
       37.44 um between taps. The change was given, with the requirements and
       the plan, to a reviewer who had no part in it, who found interior rows
       within 19.4 um of their own ties and about 10 um of the paired row's,
       but an unpaired well at a row end 38.9 um from a tie, past LU.a. The
       fix, taken, is a tap at both ends of every row (``-endcap_master``),
       which keeps every case within 19.4 um of the row's own ties.
     - ``routed`` with its latch-up rules on the test block, which now holds
       the ``cot_th35_1`` ring.
   * - D5
     - The two-row ``cot_maj3_1`` and ``cot_th35_1`` passed DRC, LVS,
       abutment and the LEF check, but OpenROAD's detailed route of the test
       block kept 365 Metal2 spacing violations and shorts after nine
       iterations, and the ``cot_maj3_1`` ring 105, all at the pins of the
       two-row cells, whose Metal2 stubs and drops leave the router's
       vertical tracks no clear way out.
     - Serious
     - The two-row cells stay study variants, held back in
       ``benches/study.toml``. A two-row layout must keep a whole vertical
       track free of the cell's own Metal2 at each pin before it is adopted,
       which the pin-access rule (P1 to P9) now makes the compiler hold.
     - ``routed`` on the test block with the adopted cells, among them the
       two-row ``cot_maj3_1`` redrawn under the rule, which routes with 0
       violations in the block, its ring and the dense multiplier.
   * - D6
     - Study variants with 0.75 um output pMOS broke Gat.d (gate poly 0.07 um
       from the wider active), and those with a 0.22 um latch broke Cnt.c
       (a contact needs 0.30 um of active). Extraction and LVS passed on
       them, so only the DRC run found it.
     - Minor
     - The study runs the kit's DRC on every variant, and a variant that
       breaks a rule cannot be adopted. 0.70 um output pMOS pass.
     - The DRC column of ``doc/study.md`` and ``test_winner_needs_a_clean_layout``.
   * - D7
     - A latch-write transient of the study stopped with 'Transient solution
       failed' at some latch widths of ``cot_th35_1``, which first ended the
       whole study.
     - Minor
     - A write run that stops, or leaves a level unmeasured, counts as a
       failed write, never as a pass, so the margin it gives is a lower bound.
     - ``test_a_run_that_failed_is_run_again`` and the study's write runs.
   * - D8
     - Four 12.96 um stages of the first rule-abiding ``cot_maj3_1`` did not
       fit the 64.8 um rows that the loop share of 0.8 gave the MAJ3 ring,
       and ``place_loop.tcl`` stopped. An inner row's taps stand 38.88 um
       apart, and a stage cannot straddle one.
     - Minor
     - ``src/cotally/rings.py`` widens the rows until every half-loop packs
       between the taps of its own row, the first tap 19.20 um in on an even
       row and 38.88 um in on an odd one.
     - ``test_even_row_needs_room_for_stages_pushed_past_a_tap`` and
       ``test_standalone_rows_hold_each_half_loop_between_the_taps``, and
       the rings' place and route.
   * - D9
     - The README forbade a pair's inputs high together past an edge, which
       every CPL-to-CPL connection breaks, and left unsaid that the tables
       are optimistic there.
     - Minor
     - Sections Views and Cells restate both.
     - The rings' lag rows.
