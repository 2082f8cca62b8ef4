.. ===========================================================================
.. design_review.rst          Review findings of the JOREL plan
.. ===========================================================================

=====================
JOREL design review
=====================

1. Review of the plan
=====================

The plan was reviewed before design work in three independent readings of the
requirements and the plan: ordinary operation, limits and mode changes, and
budgets. Each finding below gives the failing case that was shown, its
severity, the fix in the plan, and the test or run that covers it. Where that
test or run does not exist yet, the covering row of signoff/pending is named
instead.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 1
     - Five fault builds at full length take about 37 minutes on 2 cores and
       push CI past 60 minutes.
     - high
     - Each fault build remakes only what its patch touches. CI is budgeted at
       45 minutes.
     - the stage times that .ci/run prints; the five faults of
       signoff/jorel.toml, of which vddl_strap_on_met3 builds with
       ``make block-pdn`` and crossing_bypassed with ``make block-synth``
   * - 2
     - With A and ISO of jorel_clamp0_1 swapped, a strict characteriser stops
       the build, and signoff counts that as no catch.
     - high
     - The fault rebuilds the layout and CDL only, and logic catches the swap
       against the committed Liberty and Verilog.
     - the clamp0_swapped [[fault]] of signoff/jorel.toml, caught by
       logic:jorel_clamp0_1 in ``signoff run``
   * - 3
     - A CMLS that enters sleep from A = 1 settles with its output stage near
       mid-rail (729 nA against 1.7 pA from A = 0).
     - high
     - Reopened by finding 21, which showed that the first fix, one keeper
       nfet on A_H, left X_N held by leakage alone. Both central shifters now
       carry a keeper nfet on each latch node (A_H gated by X_N, X_N gated by
       A_H), so the latch keeps either value in sleep with every node held
       by a conducting device. The sleep bench and the characteriser find
       every stable state from both histories and report the worst.
     - benches/sleep.py, which signoff runs for the rows CELL_sleep_state,
       CELL_hold and CELL_sleep_leak; ``jorel check-sleep-nodes`` in
       ``make check``; tests/test_sleep_states.py, whose first-cut case must
       show the second state
   * - 4
     - A 3-site jorel_clamp0_1 must carry its inverter output across the
       middle rail, where the plan had whole li1, met1 and met2.
     - high
     - The middle li1 rail may have gaps for signal nets; met1 stays whole;
       check-rails accepts a signal gap and fails VDDL there.
     - tests/test_rails.py and tests/test_rails_cells.py; all four central
       cells cross on li1 only and pass drc and abutment
   * - 5
     - Committed .mag views carry the GDS write time, so a rebuild never
       equals them.
     - high
     - The GDS is written without timestamps. Setting the port order in Magic
       stamps the wall clock, so scripts/gds2mag.tcl puts back the stamp that
       Magic took from the GDS.
     - ``test_two_builds_are_byte_equal`` in tests/test_retarget.py; signoff
       rebuilt
   * - 6
     - Four low-to-high bits leave one of the four clamps unplaced, and the
       routed check fails.
     - high
     - A 6-bit counter, and a block build that fails where a library cell is
       missing.
     - ``jorel check-crossings --library signoff/jorel_cells.toml``, which
       ``make block`` runs on the synthesised netlist, and its tests in
       tests/test_crossings.py; routed in ``signoff run``
   * - 7
     - The kit has no sky130_fd_sc_hd Liberty at 1.20 or 1.08 V, so the low
       domain would be timed about twice too fast.
     - medium
     - The low domain's kit cells are characterised at the VDDL corners into
       lib/jorel_lowkit and signed off as kind models. Until then the block's
       timing report times the low domain on the kit's lowest-voltage views
       and says so.
     - reports/xdom_timing.md (``make block-timing``); ``plan:lib:lowkit``
   * - 8
     - Flexcell's 0.84 um minimum width folds each nfet in two, and the clamps
       grow past their area rows.
     - high
     - The class map sets the width per class, 0.42 um for inner stages.
     - ``test_class_map_of_clamp0``; both clamps are 3 sites (7.5072 um2) in
       jorel check-area
   * - 9
     - Longer L raises leakage in some model bins, and a bin check on L finds
       nothing because L bins have no gap.
     - medium
     - The fold step checks finger width. Each class keeps the source's
       length unless the class study finds a length that lowers the cell's
       leakage at its worst corner and raises it at no corner.
     - ``test_finger_under_the_narrowest_bin``, ``test_bad_glb`` and
       ``test_bad_widths``; the device sweep and the class study of
       ``make glb-classes`` (doc/glb_classes.rst), where nfet_01v8 at W
       0.65 um leaks 6.55 pW at ss with L 0.15 um and 8.17 pW with 0.21 um
   * - 10
     - A source edit with a failed c4m install falls back to an old table and
       rebuilds the old cell unnoticed.
     - medium
     - Tables carry the hash of every source file they depend on, and an
       unrequested fallback is an error under ``make check``.
     - ``test_unrequested_path_is_refused``, ``test_edited_source_module_is_refused``
       and the other tests of tests/test_fallback.py
   * - 11
     - The kit's pull-ups are already pfet_01v8_hvt, and at ss the output
       nfet of jorel_clamp1_1 alone leaks 0.82 of the kit's worst state.
     - high
     - None to the rows, which stay at parity. Longer L, stacking and width
       are the levers; a cell that misses a row stays pending with its figure.
     - the sleep_leak rows; with the pull-up pfets at L 0.17 um,
       jorel_clamp1_1 is 0.9941 of the kit at ss in the class study
       (doc/glb_classes.rst), where the 0.65 um output nfet leaks least at
       L 0.15 um and no longer L fits 3 sites
   * - 12
     - Two gates of L 0.18 um around a shared contact need 4 sites, past the
       9.39 um2 row of jorel_clamp0_1.
     - medium
     - None to the row. Long L goes only to devices of the sleep path, and a
       fourth site shows as an unmet area row.
     - ``test_long_pull_ups_need_a_fourth_site`` (pull-ups at scale 1.2 make
       jorel_clamp1_1 4 sites wide); jorel check-area; the class study, which
       builds every variant and simulates none that breaks its area row
       (doc/glb_classes.rst lists them by their width in sites)

2. Second reading
=================

A second reading of the plan and the specification found the cases below.
The first is now covered by the swing and delay benches. The second waits
for the low-domain library and stands as a row of signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - Every corner keeps VDDL near 0.67 of VPWR. A shifter that just flips
       at ss may not flip with VPWR raised to 1.95 V and VDDL left at
       1.08 V, and no swing or delay row would see it.
     - high
     - The lowest VDDL at which shifters must switch is stated (1.08 V), and
       the swing and delay benches run it with VPWR at 1.95 V at every process
       and temperature, after a real transition, and report the worse of it
       and the corner's own supplies.
     - benches/swing.sp and benches/delay.sp, rows CELL_swing and CELL_delay
       of both shifters, met at tt, ss and ff
   * - R2
     - The low-domain library would hold no setup or hold arcs for the
       counter's flip-flops, so OpenSTA would check none of their data pins.
     - high
     - Setup and hold are characterised for clocked kit cells, with their own
       CI budget line, and the timing report fails where a register data pin
       has no check.
     - the timing report's check, in ``jorel block-timing`` and
       tests/test_block_timing.py; the lowkit arcs stay
       ``plan:review:lowkit_setup_hold``

3. Later findings
=================

The review gained findings 15 to 37 after the first two readings. The ones
below concern parts that are now built: the central four cells, their
characterisation, the retargeter, the gate-length study, the xdom block, the
cell lists, the view folders and the resolution rule of the leakage figures. Section 4 lists the
others.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 17
     - The kit's lsbuf_lh_isowell_tap_1 circuit with its VDDL-fed input pfet
       moved into the VPWR n-well falls 2.0 to 2.5 times slower than the kit's
       cell with VDDL at 1.08 V under VPWR at 1.95 V, because the pfet keeps
       only a third of its drive under that reverse bias.
     - high
     - The VDDL-fed pfet of both shifters drives only two 0.42 um gates (the
       kit's drives 2.6 um of nfet), so it is widened from 0.42 um to 1.0 um,
       one finger in the shared VPWR n-well, and no own VDDL well is needed.
       The cell table records the width.
     - ``test_shifter_classes``; rows jorel_lsbuf_lh_cmls_1_delay and
       jorel_lsbuf_lh_en_1_delay of benches/delay.sp, whose worst case is this
       condition
   * - 15
     - Leakage at the VPWR pin alone misses the GIDL of the off
       pfet_01v8_hvt devices into the n-well and sits at the current that gmin
       passes, so a figure moves 15% when gmin drops to 1e-17.
     - high
     - Every leakage figure is the total drawn from VPWR, VPB and VDDL, and it
       stands only where a hundredfold smaller gmin moves it by less than 5%.
       The characteriser takes a figure at gmin 1e-15, else at 1e-16 against
       1e-18, and fails an unresolved one. It reaches 1e-18 by a transient from
       the point at 1e-17, because an operating point there moved a node held
       by leakage alone with the other cells of the session.
     - ``test_resolved_*`` and ``test_vddl_current_counts_at_its_level`` in
       tests/test_characterise.py, and
       ``test_the_last_gmin_is_reached_by_a_transient_from_the_point_above``;
       the benches print no unresolved figure;
       ``test_clamp1_sleep_leakage_against_a_plain_operating_point`` in
       tests/test_glb.py, where VPB draws about 95% of jorel_clamp1_1's worst
       state at tt, and the device sweep's test against a plain operating
       point of an off pfet at ff, whose body current is about 10^5 times
       its source current
   * - 16
     - The clamps as first drawn are the kit's circuits at the kit's sizes, so
       jorel_clamp1_1 sits at leakage parity with lpflow_inputiso1p_1.
     - high
     - The length and width of each class come from measurement. ``make
       glb-classes`` sweeps single devices across the model bins, then
       retargets, extracts and measures variants that change one class at a
       time, and the cell tables take the chosen lengths. jorel_clamp1_1 keeps
       its 3 sites, so only its pull-up pfets could be lengthened (0.17 um).
       jorel_clamp0_1 keeps the source's lengths, although the study chose
       0.17 um for its output pfet and 0.18 um for its pull-ups, because with
       the longer output pfet the node between its NOR2 pfets has two
       operating points with VDDL on at ff (87.2 fW and 2.05 pW), and the
       characteriser rejects that state as unresolved.
     - the class study at a2ac15f (doc/glb_classes.rst): jorel_clamp1_1 at
       0.8665, 0.9941 and 0.8889 of the kit at tt, ss and ff, and
       jorel_clamp0_1 at 0.6551, 0.6977 and 0.6726 with the changes that it
       does not take; rows jorel_clamp0_1_sleep_leak and
       jorel_clamp1_1_sleep_leak of the signoff run that
       doc/kit_comparison.rst names; ``test_glb_classes.py``
   * - 18
     - Twelve variants at one L scale on every class change no class on its
       own and no width, yet each class's default was to be drawn from them.
       Width is the larger lever on GIDL at ff: an off hvt pfet falls from
       5.08 to 0.21 pA as L goes from 0.15 to 0.21 um at W 1.0 um, but only
       from 4.77 to 3.80 pA at W 0.42 um.
     - high
     - A device-level sweep across the model bins narrows each class, and
       variants that change one class at a time decide it from extraction.
       ``make glb`` keeps the three settings on every core cell.
     - ``make glb-classes`` (doc/glb_classes.rst), whose device sweep puts an
       off pfet_01v8_hvt at W 1.0 um and ff at 9.44 pW with L 0.15 um and
       0.77 pW with 0.21 um, and whose class variants gave the output pfet of
       jorel_lsbuf_lh_cmls_1 L 0.21 um (9.72 to 1.05 pW at ff); ``make glb``
       in CI, whose table [[rebuilt]] compares (doc/glb_study.rst);
       tests/test_glb.py, tests/test_glb_classes.py and
       tests/test_glb_devices.py
   * - 20
     - OpenSTA binds every instance of a cell name to the first library read
       that holds it, so the counter's sky130_fd_sc_hd__dfxtp_1 would be timed
       on the 1.8 V tables with the high domain's, about twice too fast, and
       a missing setup arc would still pass.
     - medium
     - After link_design each low-domain instance (VPWR pin on VDDL) is
       rebound to the low-voltage view's cell with replace_cell. The timing
       report lists each register's library and fails where it does not match
       the register's domain.
     - ``jorel block-timing`` (``make block-timing``) and its wrong-library
       cases, in both orders, in tests/test_block_timing.py
   * - 21
     - At the sleep tolerances (abstol 1e-18, vntol 1e-9, reltol 1e-5, gmin
       1e-17 and 1e-19) the extracted jorel_lsbuf_lh_cmls_1 that enters sleep
       from A = 1 at tt keeps A_H at 1.79 V and X_N at 0.617 V, where both
       devices on X_N are off, and its output stage draws 1.79 uW against
       2.89 pW in the designed state. jorel_lsbuf_lh_en_1 draws 0.62 uW
       there. The kit's lpflow_lsbuf_lh_isowell_tap_1 leaves a_620_911
       between off devices from A = 0.
     - high
     - A second keeper nfet on X_N, gated by A_H, in both shifters, so that
       each latch node is held through a channel in strong inversion from
       either history. The latch then keeps A's last value, and in the state
       from A = 1 the floating A_N (0.31 V at ss) opened A_N_nmos to 367 pW,
       so A_N_nmos now sits in series with an nfet gated by VDDL. The sleep
       method seeds every latch node at each rail and keeps the stable
       states. ``jorel check-sleep-nodes`` fails a node that drives a gate and
       is held by leakage alone.
     - tests/test_sleep_states.py (the first cut keeps its 1.79 uW state,
       confirmed by a plain seeded deck within 5%; the kit shifter from A = 0
       fails check-sleep-nodes at a_620_911); ``make check-sleep-nodes`` on
       every built cell; rows CELL_sleep_state and CELL_sleep_leak
   * - 22
     - The cell list stood in seven files: the Makefile,
       blocks/xdom/config.mk, jorel/source/__init__.py,
       jorel/retarget/table.py, jorel/study/comparison.py and two benches
       that looped over a fixed count of four. A new cell missed in one of
       them would be left unbenched without an error.
     - medium
     - Each cell is defined once, in the table of its source module. The
       Makefile, the block, the retargeter, the sleep bench and the kit
       comparison read the tables, and ``jorel bench-decks`` generates the
       delay, swing and sequence decks and the cell entries of the sign-off
       configuration (signoff/jorel_cells.toml, which signoff/jorel.toml
       includes) from them. blocks/xdom/domains.toml cannot read the tables,
       so a test holds its cell entries equal to them. The .mag views are
       kept in mag/, as in the kit.
     - ``test_signoff_entries_follow_the_tables``,
       ``test_configuration_names_its_cells_only_through_the_generated_entries``,
       ``test_crossing_cells_of_the_block_follow_the_tables``,
       ``test_committed_decks_and_entries_are_the_generated_ones`` and
       ``test_a_new_source_module_reaches_every_list`` (a throwaway
       jorel_clamp1_4 in a copy) in tests/test_cell_lists.py; the
       [[rebuilt]] entries for benches/\*.sp and signoff/jorel_cells.toml in
       signoff/jorel.toml
   * - 23
     - A rule that every node in sleep be held fails the node inside the NOR2
       pull-up stack of both clamps, and the cheapest device that would hold
       it leaks 2.9 times the kit at tt. A VDDL inverter's output could not
       pass at all.
     - high
     - Only a node that drives a gate (or is an output) and that channels
       join to rails at different potentials is judged. A stack node and a
       node that reaches only rails at 0 V are not.
     - tests/test_sleep_nodes.py (the clamp1 stack node and a VDDL
       inverter's output are not judged); both clamps pass
       ``make check-sleep-nodes``
   * - 24
     - The kit shifter has a stable floating-node state from A = 0 (about
       2.9 nW at tt in the extracted cell), so a ratio of our worst state to
       the kit's worst would pass a shifter that leaks a thousand times its
       designed state.
     - high
     - For the lsbuf_lh cells CELL_leak_ratio sets our worst stable state
       against the counterpart's lowest stable state. The clamps keep worst
       against worst. doc/kit_comparison.rst gives both of the kit's states.
     - the sleep bench's CELL_kit_low_pw and CELL_leak_ratio;
       ``test_lowest_*`` in tests/test_sleep.py, with unequal states in both
       orders
   * - 25
     - A 10 s stability transient at the sleep tolerances takes 3 to 14 s
       plus about 7 s of model load, so six seeds for every latch cell and
       two states for the others would take 5 to 22 minutes a corner on 2
       cores. A shifter took about 100 s to retarget on one core, 85% of it
       in the route search, so nine cells and the 18 variants of the GLB
       study would not fit the CI budget on 2 cores.
     - high
     - Seeds that meet are merged, and a state is stable when a 10 mV
       displacement of each latch node comes back within 1 mV. The kit's
       runs are shared between cells, and check-sleep-nodes reads the
       characteriser's operating points. The router's A* search and its walk
       over gate contact sets are C (jorel/retarget/search.c), with the same
       order of states as the Python search. The source build no longer
       builds c4m-flexio's IO library, and the placement search is bounded by
       counts of placements and attempts at each width. Each shifter now
       gets the full search over every row style.
     - ``test_seeds_*`` and ``test_stability_just_inside_and_just_past_its_limit``
       in tests/test_sleep.py; tests/test_route_search.py (the compiled
       search and contact walk against the Python ones); ``make
       bench-retarget``, whose table in the README gives each cell's time on
       one core; the retarget stage time that .ci/run prints
   * - 26
     - With gmin 1e-15 and the default abstol the sleep bench reported the
       designed state of the first-cut shifter, while the state at the sleep
       tolerances drew 1.79 uW. Setting the tolerances in signoff's [spice]
       options would also change signoff's own re-simulations.
     - medium
     - Each sleep deck sets abstol, vntol, reltol and gmin itself, and
       signoff's [spice] options stay at gmin 1e-15.
     - ``test_deck_sets_the_sleep_tolerances_and_both_gmins`` in
       tests/test_sleep.py; the first-cut case of tests/test_sleep_states.py
   * - 27
     - With the committed .mag views moved to mag/ while the retargeter still
       wrote cells/CELL.mag, the clamp0_swapped fault build would write its
       swapped layout where signoff does not read it, and the fault would
       count as not caught.
     - low
     - The .mag views take one path. The retargeter writes
       build/mag/CELL.mag (mag/ without ``--out``), signoff's [library]
       layout reads build/mag/{cell}.mag, and ``make views`` copies
       build/mag/ into mag/, where the views are committed.
     - the clamp0_swapped [[fault]] of signoff/jorel.toml, whose build
       ``make cells CELLS=jorel_clamp0_1`` writes
       build/mag/jorel_clamp0_1.mag, which the [library] layout reads;
       [[rebuilt]] of mag/\*.mag against build/mag/\*.mag
   * - 28
     - jorel_clamp0_1's leakage with VDDL on (state !A&!ISO at ff) moved from
       0.2440 to 0.2329 pW in the Liberty when only the shifters changed. Its
       1e-15 figure was the same in both sessions, but its move to 1e-17 grew
       from just under 5% to 5.03%, so the figure written switched from the
       1e-15 value to the 1e-16 one.
     - medium
     - The figure written is the one at the smaller gmin of the pair that
       resolves, 1e-17 or 1e-18 for leakage with VDDL on and 1e-19 in sleep.
       A figure at the edge of the band then moves by no more than one step
       of gmin when the pair that resolves changes.
     - ``test_figure_at_the_edge_of_the_band_moves_no_more_than_one_gmin_step``,
       ``test_resolved_just_past_five_percent_falls_to_the_next_pair`` and
       ``test_resolved_past_five_percent_in_every_pair_fails`` in
       tests/test_characterise.py; ``test_pickers_write_the_figure_at_the_smaller_gmin``
       in tests/test_sleep.py; ``test_clamp0_leakage_alone_equals_the_full_session``
       in tests/test_leakage_session.py (``make test-built``), which
       characterises jorel_clamp0_1 alone at ff and holds every leakage
       figure within 1% of the full session

4. Findings on parts not built yet
==================================

Findings 19 and 29 to 37 came from later readings of the plan, a second
simulation and a hand calculation. Each concerns a part that is not built
yet, so each is covered for now by the row of signoff/pending that stands for
that part. The row goes when the part is built, and the finding then names the
test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - 19
     - Setup and hold of one flip-flop, ten more gate arcs, twelve GLB
       variants and a lowkit sign-off run with no budget line came to about
       66 minutes of CI against 60.
     - high
     - Budget lines from measured unit costs, lowkit only for the cells that
       the synthesised low domain uses, a 6-step bisection, the GLB's 1.0
       setting taken from the default build, and a stated order of cuts.
     - ``plan:lib:lowkit``, whose stage prints its time in .ci/run when it
       is built; the glb stage of .ci/run for the GLB study
   * - 29
     - A plain cross-coupled shifter with its VDDL-fed input pfet (3 x 1.0 um)
       in the VPWR n-well, entering sleep from A = 1, keeps the inverter output
       at 316 mV (tt) and 440 mV (ff). That half-opens 2.6 um of latch
       pull-downs and draws 1.63 nA and 13.7 nA. The node rule exempted the
       node, because its channels reach only rails at 0 V.
     - high
     - A node with a diffusion in a well at a live supply is judged. It passes
       when it is held, or when every channel that it gates is in series with
       a device cut off at its source rail or, for a pfet, is in strong
       inversion. A cell with a VDDL-fed pfet in the VPWR well meets this
       rule or takes an own VDDL well.
     - ``plan:cell:jorel_lsbuf_lh_xc_1``, which brings the widened rule to
       ``jorel check-sleep-nodes`` with its failing case (finding 34)
   * - 30
     - The kit's lpflow_lsbuf_lh_hl_isowell_tap_1, taken into sleep as the
       low-to-high cells are, floats at 339 mV (tt) and 612 mV (ff) and draws
       1.34 nW and 1.02 uW. A high-to-low buffer at 5.5 and 19.8 pW would
       then show a ratio of 0.004 although it draws 2.0 times the kit when
       the kit cell is wired as a high-to-low buffer.
     - high
     - The counterpart is wired as the cell is used (VPWRIN on VPWR, VPWR and
       VPB on VDDL). jorel_lsbuf_hl_1 takes its own VDDL well by default.
     - ``plan:cell:jorel_lsbuf_hl_1``
   * - 31
     - A high-to-low buffer in sleep at ff with A = 1 draws 10.17 pA from VPB,
       of which 5.08 pA leaves through VDDL at 0 V. Summed as one signed
       current the total is 5.09 pA (9.9 pW), where the power is 19.8 pW.
     - medium
     - Every leakage figure is the signed sum of pin voltage times pin
       current. The characteriser and the sleep bench already sum power per
       pin.
     - ``test_power_is_vpwr_and_vpb_at_vdd_and_vddl_at_zero`` in
       tests/test_sleep.py for the sum today; the hand sum on a buffer
       netlist waits for ``plan:cell:jorel_lsbuf_hl_1``
   * - 32
     - jorel_lsbuf_lh_cmls_1 from its CDL (0.1 ns ramp, 5 fF) falls in
       0.464 ns at tt's own supplies and in 0.845 ns with VDDL at 1.08 V under
       VPWR at 1.95 V, and at ff in 0.292 against 0.840 ns. A Liberty at each
       corner's own supplies understates the shifter's delay up to 2.9
       times, and the block is timed on it.
     - high
     - A gap view per corner (lib/jorel__CORNER_gap.lib), and every crossing
       path of the block timed on the slower of the two views.
     - ``plan:lib:gap_view``
   * - 33
     - A high-to-low buffer with every pfet in its own VDDL well draws exactly
       0 W in sleep at both gmin settings, so the 5% rule cannot resolve it
       and its sleep row cannot pass. check-sleep-nodes finds no node to
       judge and reports a fault.
     - high
     - A figure is also resolved when it moves by less than 1 fW, and a
       resolved figure below 1 fW is written as 1 fW and marked as a bound,
       for a cell's own figure only. A cell with no node to judge passes
       check-sleep-nodes with the reason printed.
     - ``plan:cell:jorel_lsbuf_hl_1``
   * - 34
     - A plain cross-coupled shifter with the series VDDL-gated nfet but no
       keepers settles from A = 1 with X_N at 266 mV (tt, 204 pW) and 0.73 V
       (ff, 13 uW), held by neither device. Its planned failing case failed
       under the old node rule too, so it could not test the widened one.
     - high
     - jorel_lsbuf_lh_xc_1 carries the central shifters' keepers and differs
       from jorel_lsbuf_lh_cmls_1 only in the series contention pfets. The
       failing case of the widened rule is jorel_lsbuf_lh_cmls_1 without its
       VDDL-gated nfet, which holds every latch node and fails at A_N alone.
     - ``plan:cell:jorel_lsbuf_lh_xc_1``
   * - 35
     - The lock holds the gap corners, but no configuration judged the gap
       views and no budget line held their runs, so the block would be timed
       on Liberty that nothing compares with ngspice.
     - high
     - signoff/jorel_gap.toml includes the locked gap limits and judges the
       gap views on the extracted netlists (logic, liberty, arcs and rebuilt),
       with its own budget lines.
     - ``plan:lib:gap_view``
   * - 36
     - The kit's high-to-low buffer keeps A live in sleep, so its two states
       are two values of A (2.72 against 0.0725 pW at tt). Set against its
       lowest state, a buffer at 2.0 times the kit with A = 1 would score 76
       at tt and 900 at ff.
     - high
     - A cell whose A stays live in sleep is set against its counterpart at
       the same value of A, and its ratio is the worse of the two.
     - ``plan:cell:jorel_lsbuf_hl_1``
   * - 37
     - The frame allowed no tap inside a cell, so an own VDDL well would
       float while the CDL ties the pfet bodies to VDDL, and LVS fails. The
       own well was also costed at the 1.27 um well spacing, while a
       neighbour's VPWR well reaches 0.19 um into the cell at each side.
     - medium
     - One VDDL n-tap is allowed in a cell's own VDDL well, and the own well
       is costed at 1.46 um from each side plus the tap.
     - ``plan:cell:jorel_lsbuf_hl_1``
