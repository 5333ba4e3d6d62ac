=============
Design review
=============

The tables keep the faults that the design review found in the plan (R1 to R12), the cases of a
second reading of the plan and the specification (S1 to S3), cases found by probe runs while
the benches and libraries were built (S4 to S6), the findings made while building (B1 to B24) and
the faults found in the design of baselines and drift (D1 to D6). Each row
gives the failing case, its severity, the fix and what covers it. Figures quoted from the review came from the
review's own runs. Figures marked "here" come from the run that made the ring report unless the
row names another command. A finding whose part is not built yet names its row in
signoff/pending.

1. Findings on the plan
=======================

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 25 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - high
     - inv_4 ring at tt, 1.80 V, 25 C. The enable gate's slow edge also slows like stages 1 and 2
       (56.9 and 38.7 ps against 34.2 ps inside). Removing only the enable gate and the last stage
       gives 35.68 ps against 33.97 ps from the direct chain, 5.0% slow. These come from the ring
       report's run at b6ebc75, with a step of 1/5 of the stage delay.
     - d_stage also removes the first two like stages, (T/2 - t_nand2 - t_1 - t_2 - t_last)/(2n - 3).
       Here it reads 34.02 ps, +0.17%.
     - ``judro rings`` at the three corners in CI; the signoff rows ``CELL_stage_error`` of the six
       rings and ``pair_loaded_stage_error``; test_ring_measurement_on_synthetic_ring. Here every
       ring agrees with its direct chain within 1.12% at the three corners.
   * - R2
     - high
     - ss_as_tt moves inv_4 by 21% and the ratios of several cells by whole percent, so several
       cells are flagged while a ``says`` naming inv_4 still matches.
     - A move of inv_4 flags inv_4 alone and lists the other ratio moves beneath. Each fault's
       ``says`` is its whole closing line.
     - Built: the ss_as_tt fault (inv_4 flagged alone, "section tt -> ss" named, the other
       ratios listed, nand4_1 +3.30%), test_reference_and_other_moving_flag_the_reference_alone
       and test_ss_as_tt_pattern_flags_the_reference_alone_with_five_ratio_rows.
   * - R3
     - high
     - cap_x1000 on xnor2_1 stretches its period about 145 times, so three doublings of a fixed
       stop time fail and drift crashes or drops the cell.
     - The stop time is a count of periods estimated from a direct run at the same point, with at
       most two doublings, then a failure with its reason. Drift measures arcs and pins first.
     - Built: test_ring_needing_two_doublings_passes, test_ring_short_after_two_doublings_fails,
       test_chain_without_edges_fails_after_its_doublings, the cap_x1000 fault (xnor2_1's arcs do
       not settle and flag it alone), test_cell_slowed_145_times_keeps_its_ring_unrun and
       test_failed_figure_flags_its_cell.
   * - R4
     - medium
     - The load nfet on the 20 like stages only, divided by N = 21, reads 0.31 fF short at 1.95 V.
     - The load nfet hangs on all N outputs, the enable gate's included. Here Cg from the pair is
       6.298, 5.943 and 6.411 fF against 6.331, 5.908 and 6.471 fF from the charge run at tt,
       ss and ff, so the largest difference is 0.060 fF.
     - The signoff row ``pair_cg_error`` (at most 0.3 fF) at the three corners;
       test_loaded_deck_puts_one_gate_on_every_stage_output.
   * - R5
     - medium
     - nand4_1 leakage is 0.061 pW at gmin 1e-15 and 3.37 pW at 1e-12, and signoff simulates with
       its [spice] options alone.
     - The options live once in judro.toml, and signoff/judro.toml carries the same values.
     - test_signoff_options_equal_the_project_options, and signoff's ``arcs`` check of every
       written leakage state. The leakage run tightens abstol on top of these options (B5).
   * - R6
     - high
     - Rings priced as 3 ns runs. At 1.00 V and -40 C the inv_4 period is about 50 ns, and the full
       checkerboard playback alone would take 59 to 118 min on two cores.
     - Rings are priced in periods with a step that follows the stage delay. CI runs a fixed
       sample, and the full grid runs in ``judro sweep``.
     - Pricing in periods is built (section 2 of the method datasheet), and CI runs the sample of
       section 5 of the method datasheet as six playback benches. The price of a run was too low,
       which is finding B2.
   * - R7
     - high
     - signoff reloads the models for each bench and corner, 64 loads for 8 rings at 8 corners.
     - Ring benches run at the shipped tt, ss and ff corners only.
     - signoff/judro.toml has those three corners; the CI time of .ci/run.
   * - R8
     - medium
     - Liberty needs 22,528 transients and 432 s of loads if each template loads the models, and
       the drift reference point lay off the grid.
     - One session per cell and model section holds every template, and the drift point is a grid
       point.
     - One session per cell and corner is built: ``judro liberty`` at 44a5a06 from an empty cache,
       one corner at a time with 6 jobs, ran 11,212 transients with 24 model loads in 353 s
       (1154 s of processor time, 77.9, 65.9, 92.6 and 116.6 s for tt_025C_1v80, tt_100C_1v80,
       ss_n40C_1v60 and ff_n40C_1v95). One session serving every corner of a model section wrote the
       same libraries byte for byte with 18 model loads in place of 48, but ``judro liberty`` took
       2302 s on two cores against 1714 s with one session per corner (fresh clones of 9a496f2 and
       cfcb5e4, the second with other jobs on the other cores), so it was taken back. The drift
       point is the reference point of D3.
   * - R9
     - medium
     - With a 10 ps maximum step the inv_4 period spreads 2.3% over the option matrix, which sets a
       6.9% drift limit.
     - The maximum step is a fixed share of the estimated stage delay ([ring] step_per_delay),
       one tenth since B13, and the matrix uses one tenth and one twentieth.
     - The step rule is built (judro.toml ``step_per_delay``), and the study of section 7.3 of
       the method sets the limits (B13).
   * - R10
     - high
     - An alpha-power fit is 16% off at (1.10 V, -40 C), so inv_4 would be dropped.
     - Tensor-product cubic interpolation of log(d_stage), and at each point off the fit grid both
       the ring and the fit are compared with direct runs.
     - The signoff rows ``playback_CELL_ring`` and ``playback_CELL_fit`` at the four held-out points
       of the CI sample; test_fit_off_the_grid_in_both_axes. Over the 105 held-out points of the
       full sweep in the tracking report (``judro sweep`` at 6ed6fec), the worst fit error of
       inv_4 is +0.87% at (1.05 V, -15 C), and of the seven rings -1.61% (o21ai_2 at 1.05 V,
       -40 C).
   * - R11
     - high
     - The model section reads 22 files, so a changed model file left the key unchanged, and
       ``reset`` or a second ``source`` restored default options and 27 C without a word.
     - The key hashes every file read, recursively, and every command of the run. The session
       sends the whole option set and the temperature before every run and checks the temperature
       in force.
     - test_changed_included_model_file_misses, test_changed_option_misses,
       test_temperature_survives_reset, test_wrong_temperature_in_force_fails.
   * - R12
     - medium
     - Slopes of -0.002, 0 and +0.003 ps/C at 1.85, 1.90 and 1.95 V have no neighbouring pair of
       opposite sign, so the finder reports no inversion where inv_4 flips.
     - A slope smaller than its standard error counts as zero, and a run of zeros between opposite
       signs is one inversion at its middle.
     - test_zero_on_a_grid_point_between_opposite_signs, test_zero_on_a_grid_point_between_like_signs,
       test_run_of_zeros_between_opposite_signs_is_one_inversion, test_slope_just_inside_and_past_its_error.

2. Cases from the second reading
================================

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 25 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - high
     - A fault in nand2_1 is blamed on inv_4, because every ring holds nand2_1. Here the inv_4 ring
       with every capacitor of nand2_1 scaled by 1000 fails at tt, 1.80 V, 25 C (its stage delays
       add up to twice half the period), so inv_4 would be flagged. Run:
       ``judro rings --cell inv_4 --point tt:1.8:25 --netlist COPY`` on the scaled copy.
     - Every ring builds its enable gate from the nand2_1 netlist frozen with the baseline and uses
       the committed netlist only for nand2_1's own stages and cell deck (D1). The case becomes a
       fault.
     - The frozen enable gate is built (D1), and the nand2_cap_x1000 fault flags nand2_1 alone.
   * - S2
     - high
     - ss_as_tt moves inv_4's figures far past their limit (here d_stage 41.64 ps at ss against
       34.25 ps at tt, +21.6%, at 1.80 V, 25 C), so the skip rule drops the inv_4 ring that every
       ratio needs. Run: ``judro rings --cell inv_4 --point ss:1.8:25 --point tt:1.8:25``.
     - The inv_4 ring always runs, and only the other cells' rings may be skipped. The ss_as_tt
       test also requires the other cells' ratios in the report.
     - Built: inv_4 runs in full before anything else
       (test_reference_runs_in_full_before_anything_else), every ring runs when inv_4 moves
       (test_moved_reference_runs_every_ring), and the ss_as_tt fault lists the five other cells.
   * - S3
     - medium
     - Delay d0 + a(T - Tm)^2 at the eight swept temperatures has a least-squares slope of -33.97a
       (standard error 19.62a) at Tm = 60 C and +10.03a (same error) at Tm = 38 C, worked out with
       numpy's least squares on those eight points. A run of zeros at the end of the supply range
       then reads as no inversion.
     - A run of zero slopes at either end of the range is reported as an inversion possible from
       that supply, unresolved, never as no inversion. Both ends get a test.
     - test_zeros_at_the_high_end_are_unresolved, test_zeros_at_the_low_end_are_unresolved,
       test_review_case_slopes_read_as_unresolved, test_parabola_of_the_review_case.
   * - S4
     - medium
     - Magic's extraction adds junction areas and wiring capacitance that the kit's schematic
       netlist lacks. At tt, 1.80 V, 25 C the direct stage delay of inv_4 is 33.97 ps extracted
       against 26.52 ps on the schematic (+28%), nand2_1's 56.72 against 41.06 ps (+38%), and
       inv_4's Cs 15.04 against 11.67 fF. Tables at light loads will sit far from the kit's, so the
       kit median of 10% is at risk. Run: ``judro rings --cell inv_4 --cell nand2_1 --point
       tt:1.8:25 --netlist`` with the kit's schematic netlist.
     - The tables follow the extracted netlists and are never pulled toward the kit. The median is
       taken over the whole grid, and a cell or corner that misses is left out of the library and
       listed with its error.
     - reports/kit_error.md (medians and histograms of every cell and corner), and the
       ``*:liberty:CELL/CORNER/present`` rows in signoff/pending for the cells left out
       (``liberty_all:`` for a corner outside the CI sample).
   * - S5
     - medium
     - nand2_1's rising edge at tt, 1.80 V, 25 C is about 19% slower than the kit's table, its
       falling edge 4% to 7%, and inv_4 agrees within 4%. A straight-line fit of delay against load
       at the smallest slew separates drive from load. nand2_1's self-load is the kit's within
       0.1 fF (3.75 against 3.83 fF on A), but its pull-up resistance is 7362 against 6157 ohm
       (1.196). Every change to the extraction or the deck moved only the self-load and left that
       ratio at 1.196 to 1.204: the kit's schematic netlist, diffusion areas removed or set by
       rule, all extracted capacitors removed, and the slew read as a 10-90% or 0-100% span. The
       kit's tables give one pfet_01v8_hvt finger (w=1, l=0.15) 5791 ohm in inv_1, 6364 in
       nand2_1, 7588 in inv_4 and 8192 in inv_8, where ngspice gives 7567 ohm in every cell. Adding
       sa and sb from the layout's diffusion strips closes a third of the gap and slows the
       falling edges by 5%. Run: batch ngspice decks over the kit's 7 by 7 grid with the committed
       netlists and each variant (not committed).
     - None in Judro. The difference lies in the kit's tables, which follow a finger resistance
       that changes with the number of fingers on a strip, a layout effect that the committed
       netlists (no sa, sb or wiring resistance) and the models do not show. The tables are not
       pulled toward the kit. A cell whose median misses is left out of that corner's library.
     - reports/kit_error.md, and the ``*:liberty:CELL/CORNER/present`` rows of signoff/pending
       (``liberty_all:`` for a corner outside the CI sample).
   * - S6
     - medium
     - At the kit's sixteen shipped corners the tables pass the kit median at tt and at
       ss_n40C_1v76 alone. At ss they are fast, mostly on the falling edge (pooled median
       -10.6% to -22.5%, against -1.2% to -7.0% rising), and at ff slow, mostly on the rising edge
       (+14.9% to +20.3%, falling +10.6% to +17.1%). The same arcs on the kit's schematic netlists
       move every corner by 7 to 17 points toward faster and miss the ss tables by more (falling
       -18.6% to -33.1%) and the ff rising edge by +5.9% to +11.0%, while at tt the extracted
       netlists lie within 3.7% and the schematic ones 4% to 8% fast. Run: ``judro liberty`` and
       ``judro liberty --netlists schematic`` at 8f4d2fd, ``signoff run signoff/kit_error.toml
       --only reference,arcs`` and ``signoff run signoff/kit_error_schematic.toml --only
       reference`` (the kit-error report, sections 5 and 7). The same runs at a1e6e73 gave the
       same figures.

       The hdll twins at the kit's three hdll corners read kit medians of 4.52% (tt_025C_1v80),
       12.68% (ss_n40C_1v44) and 12.22% (ff_100C_1v95), against 4.11%, 12.58% and 17.67% for the
       hd cells at the same corners. Their falling edge lies as far from the kit as the hd cells'
       (pooled median -16.87% against -17.62% at ss, +10.82% against +11.48% at ff), while their
       rising edge reads +2.87% against -7.02% at ss and +12.36% against +20.27% at ff, and both
       edges agree within 0.6 points at tt. Run: ``judro liberty`` for both libraries at abb14e3
       from the result cache (the hd arcs run at a1e6e73), ``signoff run signoff/kit_error.toml
       --only reference,arcs``, ``signoff run signoff/kit_error_hdll.toml --only reference,arcs``
       (signoff 1.6c) and ``judro histograms`` at abb14e3 (the kit-error report, sections 6 and 7).
     - None in Judro. The distance follows the model section and the device type (nfet at ss,
       pfet at ff), with the supply and the temperature, and not the extraction or the deck, so it
       lies between libs.tech/combined's ss and ff sections and the models of the kit's tables.
       The tables are not pulled toward the kit. Each cell whose median passes 10% is left out of
       its corner's library, five corners write no library, and six hold inv_4 alone. The nfet
       side of the distance is the same in both libraries, and the pfet side changes with the
       library, whose hdll pfets are 0.18 um long against 0.15 um. The twins follow the same rule:
       8 of their 18 corner pairs are left out, 7 of them at ss and ff.
     - reports/kit_error.md, the left-out rows of signoff/pending with their medians, and
       test_histograms.py's per-edge and two-library cases.

3. Findings while building
==========================

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 25 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - B1
     - medium
     - A second deck loaded into the same libngspice loads the models ever more slowly. A probe
       script that loaded the inv_4 ring deck three times in one process took 8, 22 and 39 s per
       load. The pair bench loads three decks, and the unit tests loaded three, so pytest took
       120 s on this 8-core machine, against 46 s with one deck per process.
     - Every deck runs in a worker process of its own. The pair bench runs its reference ring,
       loaded ring and charge run as three processes, and the tests run each deck on the kit's
       models through one isolated process.
     - The CI time of .ci/run; ``runner.run_tasks`` and ``runner.isolated``.
   * - B2
     - medium
     - The plan priced the CI sample (7 rings at 24 points) at 6 min on two cores, from about 2 s a
       ring run. Ring runs cost more. At tt, 1.80 V, 25 C an xnor2_1 ring run took 15.5 s and its
       chain 7.7 s, and inv_4's 4.9 s and 1.9 s, because each run also evaluates the idle half of
       the deck. ``judro sweep --sample`` at fa724b7 took 567 s on this 8-core machine with 38.8
       min of processor time, so about 20 min on two cores.
     - The sweep leaves out the chain with the added load, which only the corner report uses.
       Each cell's playback is a bench of its own, so signoff runs the seven sessions side by side.
       The CI time is measured on two cores.
     - .ci/run on a fresh clone of 76c2e77 held to two cores with taskset: 26 min 29 s in all,
       pytest 48 s, signoff's spec group 1502 s, while a sweep ran on the other six cores. The full
       sweep of the tracking report, ``judro benchmark --jobs 6`` at 6c32819, took 64.0 min on
       this machine for 1260 ring runs and 1645 chain runs, where the plan gave 12 min on eight
       cores.
   * - B3
     - low
     - signoff runs a bench with ``no_corners`` once for every corner, side by side. A probe bench
       that slept 3 s started at both corners of a two-corner configuration within 2 ms, so the
       playback would have run three times in parallel and tripled the CI's processor time.
     - Every playback row names the corner tt_025C_1v80 with its reason, so each playback bench
       runs once, on the tt section that the sweep uses. ``judro playback`` fails when signoff
       gives another process.
     - signoff/judro.toml; the note "commands that simulate no corner" in signoff's spec group.
   * - B4
     - high
     - In ``judro benchmark --jobs 6`` at fa724b7 the inv_4 ring at 1.65 V, 100 C failed with Cs
       of -9.1 fF, because IDDQ read 466 uA against an IDDA of 292 uA. ngspice's dynamic gmin
       stepping had reported success on a state with the last stage's output at 0 V while its
       input was also at 0 V, so its pfets drove 466 uA into a node held at ground. The same
       operating point with ``gminsteps`` 10 (SPICE3 gmin stepping, then source stepping) gives
       0.56 nA with every node at its rail. The failure reached the report as a failed point, so
       inv_4 had no held-out worst error.
     - The operating point is accepted only with every ring node within 5% of the supply from its
       rail. A wrong state is solved once more with ``gminsteps`` 10 and then fails with its
       reason. Every option command sends ``gminsteps``, so the retry leaves no state behind.
     - test_wrong_operating_point_is_tried_again_with_spice3_stepping,
       test_operating_point_wrong_after_the_retry_fails,
       test_static_state_just_inside_and_past_the_margin and
       test_every_option_command_sends_the_gmin_steps. In the full sweep of the tracking report
       (``judro benchmark --jobs 6`` at 6c32819) one ring point of 1260 took the second try, inv_4 at
       1.65 V, 100 C, with IDDQ 0.56 nA, and no point failed.
   * - B5
     - medium
     - Leakage operating points with the common options (abstol=1e-12) stop wherever Newton lands
       within the tolerance, and leakage currents lie far below it. nand4_1 at ss_n40C_1v60 with A
       and C high reads 0.0069 pW with them, and 2.86 pW at abstol=1e-16, vntol=1e-9,
       reltol=1e-6 (2.87 pW at abstol=1e-18). xnor2_1 at ff_n40C_1v95 with both inputs low reads
       0.026 against 5.42 pW. Run: batch ngspice operating points of the committed netlists at each
       tolerance.
     - The leakage run alone solves its operating point at abstol=1e-16, vntol=1e-9 and
       reltol=1e-6, and puts the common options back after it. signoff's own leakage deck keeps
       abstol=1e-9 and vntol=1e-5, so its reading of nand4_1's state at ss stands in
       signoff/pending with a 'tool:' reason.
     - test_libcheck.py (a second batch operating point of one state within 2%), and the pending
       row ``judro:arcs:sky130_fd_sc_hd__nand4_1/ss_n40C_1v60/leakage/A&!B&C&!D``.
   * - B6
     - medium
     - On the 8 by 8 grid, signoff's between-point check failed o21ai_2's B1 cell_fall at
       ff_n40C_1v95: the table gave 63.5 ps at 1117 ps slew and 9.874 fF, and ngspice 68.36 ps
       (-7.1%, 3.42 ps allowed). The falling delay bends down at slow input slews (83.1, 68.5 and
       47.2 ps at 733, 1117 and 1500 ps with A1 high), and the last slew interval is the widest.
       Run: ``signoff run signoff/judro.toml --only liberty,reference,arcs,logic`` on the first
       libraries.
     - Each slew and load interval gains its midpoint where a cubic through its neighbours leaves
       the chord by more than 2.5% or 1 ps, in one pass, up to 12 points on an axis.
     - test_bend_marks_its_interval and the cases beside it, and signoff's ``arcs`` check, which
       passes every delay and slew item of the written libraries.
   * - B7
     - low
     - Yosys's abc aborted on the first refined libraries (an assertion in Scl_LibertyScanTable),
       because their tables had 12 index points and the one template 8, and it maps onto no library
       of two cell classes, which the ss library is.
     - One delay and one energy template per grid size. A library that abc cannot take (fewer
       than three classes, or no inverter) is mapped with ``abc -g`` onto the gate types that its
       cells make, then by a techmap onto its cells, and every mapping is proven equal to its
       design (method 6.6).
     - test_sta.py on every committed library, ss_n40C_1v60 included, the small-library cases
       of one and two cell kinds, the refused libraries and the planted mismatch, and
       test_written_library_reads_back.
   * - B8
     - high
     - OpenSTA's graph-based analysis gives every pin the slowest slew of all arcs into it. On the
       adder at tt_n40C_1v20 the carry path enters an o21ai_2 on B1 (own output transition
       0.29 ns), but the pin takes the 0.80 ns of the A1 and A2 arcs through two series pfets.
       The next nand2_1 reads 484 ps against 244 ps at its own slew and 271 ps in ngspice, and
       the path's arrival reads 5343 ps against 4669 ps in ngspice (+14.4%), while the tables
       agree with ngspice at the path's own slews. Run: the paths_adder4 bench of ``signoff run
       signoff/judro.toml`` in CI at 0f2dfc6, a batch deck of the o21ai_2 and nand2_1 pair and
       OpenSTA scripts with case analysis alone and with the side arcs disabled (not committed).
     - The path found by the graph-based report is timed again in OpenSTA with the other inputs
       at the sensitising vector (``set_case_analysis``), the side arcs of its cells disabled and
       every pin named with its edge, and the 10% bound holds that arrival (4668 ps, -0.02%).
       Case analysis alone left the merged slew in place. The graph-based arrival and its error
       are reported beside it and gate nothing.
     - The signoff rows ``paths_parity8_error`` and ``paths_adder4_error``; test_paths.py
       (path_script, same_path); reports/liberty.md section 2.
   * - B9
     - medium
     - Leakage operating points at tt_n40C_1v20 do not settle. signoff's arcs check failed three
       leakage items there: nand4_1 with A, B and C high (the library's 6.473 pW against
       signoff's 0.0078 pW), nand4_1 with A and B high (0.0436 against 0.0057 pW) and mux2i_1 with
       every input high (0.0550 against 0.0221 pW). In batch ngspice at abstol=1e-16 every
       stepping method fails and the transient operating point gives 6.47 pW for the first state,
       a 10 ms transient reads 0.050 pW and is still falling, and the second state reads anywhere
       from 0.044 to 4.26 pW by method. Run: batch decks of libcheck's leakage deck (not
       committed).
     - The leakage op starts from a zero solution and may take 10000 Newton iterations (B12). Both
       nand4_1 states then converge (5.73 and 7.79 fW) and pass signoff's check. mux2i_1 with
       every input high still ends in ngspice's transient op (0.05527 pW), where a session op
       switched to the KLU solver converged to 0.02208 pW against signoff's 0.02214 pW (probe
       not committed). No value was put in place of a run.
     - The row ``liberty_all:arcs:sky130_fd_sc_hd__mux2i_1/tt_n40C_1v20/leakage/A0&A1&S`` of
       signoff/pending, and the arcs check of signoff/liberty_all.toml on the other states.
   * - B10
     - low
     - SDF carries one delay for each IOPATH and edge, so it drops the slew that OpenSTA derives
       from the tables, and xnor2_1 gets one IOPATH line for each sense. Read back onto the
       adder's netlist in the same OpenSTA, the written SDF moved the longest path from b[0]
       (0.7786 ns) to b[1] (0.8216 ns) at tt_025C_1v80. Run: an OpenSTA script that writes the SDF
       and reads it back with the committed library (not committed).
     - The SDF is read back in a fresh OpenSTA (sta/sdf.tcl) and must annotate every cell arc with
       no warning. Its delays are held to the tables at one IOPATH of a one-group arc, where the
       input slew is the port's.
     - test_sdf_written_and_read_back on every committed library, test_sdf.py and the signoff rows
       ``paths_DESIGN_sdf``.
   * - B11
     - medium
     - The first load of every table row had no transition to set its step, so the step was 1/20
       of the input ramp. At the 85.6 ps slew that is 7.1 ps, where inv_4's output falls in about
       16 ps at tt_025C_1v80. The fall transition read 17.65 ps against 16.53 ps at half the step,
       so the transitions of the narrowed repeatability study spread 7.4% and set a 22% limit.
       Run: ``judro repeatability --corner tt_025C_1v80 --cell nand2_1`` at 3cafe55 with the
       signature code not yet committed (files in build/, not committed).
     - A run whose output transition asks for a finer step than it ran with is run once more with
       the step taken from that transition (section 6.1 of the method datasheet). inv_4's fall
       transition then reads 16.33 ps at both steps within 0.6%.
     - test_run_faster_than_its_step_is_run_again_with_the_output_step (a transition just inside
       and just past the step's limit), and the transition limit of reports/repeatability.md.
   * - B12
     - high
     - ngspice's source stepping leaves gmin on every matrix diagonal, and only gmin stepping
       takes it off, so an operating point that converged at once solved with what an earlier op
       had left. nand4_1's leakage at ss_n40C_1v60 in state A&B&!C&D read 77.7 fW in a full build
       and 10.45 fW in a fresh session, which moved its cell_leakage_power by 1.4% with part of the
       cache removed. The o21ai_2 chain at ss_n40C_1v60 and reltol 1e-5 found its operating point
       or failed by what the session had run before. Runs: batch sessions of the leakage op in
       each order and a full build of nand4_1 (not committed), and ``judro repeatability`` at
       428ea6f, which failed on the o21ai_2 chain.
     - Every option set carries ``noopiter``, so every operating point starts with gmin stepping
       from a zero solution, and a leakage op sets the output load itself. At ngspice's 100 Newton
       iterations a leakage op often gave up and fell back to the transient op, whose last point
       is not a DC solution (nand4_1 at ss_n40C_1v60 in A&!B&C&!D: 2.86 pW, where signoff read
       0.00669 pW and a pending row had blamed signoff). The leakage op may now take 10000
       iterations at the same tolerances, and that state reads 6.92 fW. A figure that still comes
       from the transient op is marked and ``judro liberty`` notes it: mux2i_1 at tt_n40C_1v20
       (B9) and four states at ff_n40C_1v95, whose library is not written.
     - test_leakage_does_not_depend_on_the_runs_before_it (nand4_1 at ss_n40C_1v60 cold and again
       with every second leakage entry removed, 16 figures equal), and the completed
       repeatability study.
   * - B13
     - medium
     - The first whole repeatability study ran the signature's rings at one fifth of the estimated
       stage delay, with a matrix of one fifth and one tenth. The ratio limit came to 3.16%, over
       the 3% target: xnor2_1's ratio at ss_n40C_1v60 spread 1.05%, from 4.2927 (reltol 1e-5,
       gear) to 4.3380 (reltol 1e-3, trap), both at one fifth. At one tenth its settings lay
       within 0.50%, and at reltol 1e-5 both steps agreed within 0.1%, so the spread was the step
       at the looser reltols. Run: ``judro repeatability --jobs 8`` at f885e6e (report and limits
       not committed).
     - The signature's rings run at one tenth of the stage delay and the matrix at one tenth and
       one twentieth. The limit was not widened. The ring benches and the playback first kept one
       fifth, so CI ran every ring twice at each ring corner. They now run at the same tenth
       ([ring] step_per_delay), and drift and signoff's ring rows share one run of each ring.
     - reports/repeatability.md and baselines/limits.toml of the study at the new step.
   * - B14
     - medium
     - The first arc runs at the twelve new shipped corners lost mux2i_1 (extracted) and xnor2_1
       (schematic) at ss_n40C_1v76. ngspice ended one transient of each with "Timestep too small"
       at its own stop time (mux2i_1: ``tran 2e-12 6.65601e-09``, S falling), because a stop time
       a hair past a whole number of 2 ps steps leaves a last step of about 1e-17 s. The same
       deck ran to 6.656 ns and 6.658 ns. The corner's library was not written. Run: ``judro
       liberty`` at every corner on a copy of 701c81d (not committed), and ngspice in batch on the
       failing deck.
     - A run that ngspice ends at its stop time with "Timestep too small" is run once more with
       the stop time rounded up to a whole number of steps. Every other failure still fails the
       cell, and so does a second one.
     - test_run_ended_at_its_stop_time_goes_once_more_on_whole_steps,
       test_run_ended_before_its_stop_or_twice_fails, test_failure_at_the_stop_time_is_recognised.
   * - B15
     - high
     - The fix of B8 needs a vector that sensitises the path, and the first search held every
       side input still and tried every vector of the other inputs. On a 4 by 4 multiplier mapped
       onto the tt_025C_1v80 library it refused the design, because every a[i] feeds four
       partial products that meet again. No vector of the other 7 inputs sensitised the longest
       path (a[1] to p[6], 16 cells), most often because the first nand2_1's output held still.
       An 8-bit adder (17 inputs) was refused by the search's limit of 15 other inputs. Run:
       ``judro paths --corner tt_025C_1v80`` on designs/mult4.v and designs/adder8.v in a copy
       of 084b65b (not committed).
     - A side input may switch, provided it ends at a level under which its cell follows the
       path input and, in the ngspice run, crosses 50% before that input does. Yosys's ``sat``
       finds the vector on a miter of the netlist (no input limit), and OpenSTA's list of the
       2000 longest paths is searched in order for the first true one (method 6.7). mult4 times
       its 617th path at tt_025C_1v80, 1.51 ns against the longest path's 1.69 ns, with one
       side input switching, and adder8 its first.
     - test_vectors.py (the reconvergent case that only the new rule sensitises, false paths
       passed over to rank 3, the limits of the search), test_paths.py (a glitching path net and
       a late side input on synthetic waveforms) and the signoff rows ``paths_mult4_error`` and
       ``paths_adder8_error``.
   * - B16
     - medium
     - The arc, charge and path benches took their option line, pulse and transient commands from
       rings.py, but a bench's cache key held the text of its own module and of bench.py,
       session.py and waveform.py alone. A change to the option line would have left every arc,
       charge and path entry valid, and only the ring entries would have been run again. Found
       while the package was laid out by stage.
     - The shared helpers moved to judro/core/deck.py, and every bench's key holds deck.py beside
       its own module and core's bench.py, session.py and waveform.py.
     - test_cache.py (each bench module's key against the sources it must hold, and a key
       without deck.py that differs)
   * - B17
     - low
     - Reading the hdll library's gzipped corners only as far as their headers would pass a file
       cut after its header, which then fails in whichever later stage reads its tables. An
       empty file is read by Python's gzip as no data at all, without an error. A library name
       holding ``__`` was accepted, although a cell's full name is split at its first ``__``,
       so no cell of that library could be listed.
     - A gzipped corner is read to its end once a process, after its magic number is checked, and
       a library name may not hold ``__``.
     - test_kit.py (a gzip cut in half, one byte short, without its trailer, with a byte changed,
       empty, and plain text named .lib.gz; library names)
   * - B18
     - high
     - A first extraction of the hdll twins from the GDS wrote nand2_1 without port A, nand4_1
       without B, o21ai_2 without A2 and xnor2_1 without Y. Each label lies on li1's label layer
       just off its pin shape, 15 nm off and 25 nm for Y of xnor2_1, so Magic read it as a plain
       label, and the port order could not be matched to the CDL's.
     - extract/extract.tcl makes each port of the kit netlist that Magic did not find from its
       label (``findlabel``, ``port make``). A port with no label stays missing and the reorder
       fails.
     - test_twins.py (nand2_1 from the GDS with and without the script's port, a port missing
       from the layout) and ``judro extract --check`` in CI
   * - B19
     - high
     - signoff gives a bench of a cell outside its file's ``[library]`` the kit's schematic
       netlist, not the project's extracted one. A trial of the hdll inv_4 ring under
       signoff/judro.toml read d_stage 28.79 ps at tt_025C_1v80 against 39.10 ps on the extracted
       netlist, and said only "simulated from the SPICE netlist, with no layout extracted".
     - The twins' benches run under signoff/judro_hdll.toml, whose ``[library]`` holds the twins
       with the extracted netlists, and whose Liberty checks wait on the twins' Liberty (method
       section 14).
     - the note "run with the configured netlist" of every CI run of signoff/judro_hdll.toml
   * - B20
     - medium
     - Every shipped corner was written for every cell library. The hdll twins would have been
       written at the sixteen hd corners, with no hdll table to compare at thirteen, and a corner
       left out by a key such as ``"ff_100C_1v95"`` would have dropped the twins' library there
       too, though the hdll inv_4 and o21ai_2 meet the kit median at that corner (4.80% and 9.29%
       in the trial of ``signoff run signoff/kit_error_hdll.toml --only reference`` at 871586d).
     - Each cell library is written at its own shipped corners and the unshipped points, a whole
       corner is left out by a ``LIBRARY/CORNER`` key, the CI sample is kept by library, and a
       written library whose header or corner belongs to the other library is refused before any
       run (method sections 6.5 and 12).
     - test_config.py (the corners and sample of each library, garbled sample and left-out keys),
       test_liberty.py (an hd header for an hdll library and an hdll corner of the other library
       fail, in both orders), test_cli.py (the sample of each library)
   * - B21
     - medium
     - At tt_n40C_1v20 the hdll mux2i_1 and xnor2_1 already reach a 1.80 ns transition at the
       5 fF low end of the max_capacitance bracket (slowest slew 1.5 ns), so the search stopped
       and the corner's library was not written (``judro liberty`` at 871586d).
     - The bracket's low end halves down to the grid's smallest load, 0.5 fF, and a cell that
       still reaches 1.5 ns there fails its run. The two twins then find 3.76 fF and 3.74 fF. A
       cell that met the limit at 5 fF takes the same search as before, so no hd library changes.
     - test_arcs.py (a limit under the bracket, just over and just under the floor, a garbled
       floor), the rebuilt check of the committed hd libraries
   * - B22
     - high
     - o21ai_2 B1's rise_transition came from whichever near-tied state ran slowest, 17% under the
       slow-tailed state.
     - The largest transition over the side states.
     - test_side_states.py, test_liberty.py
   * - B23
     - high
     - inv_4's fall delay missed 5% or 2 ps between points at the slowest slews: the cubics marked
       the intervals, but the axis was full.
     - Passes until the cubics hold, 20 points an axis, runs at each group's worst cells.
     - test_between_points.py, test_between.py
   * - B24
     - high
     - Falling-input edges followed a hold of a few hundred picoseconds, so o21ai_2 and mux2i_1
       tables lay up to 21% under a settled cell.
     - Every edge is a transient of its own from the operating point.
     - test_settled_edges.py, test_arcs.py

4. Findings on baselines and drift
==================================

.. list-table::
   :header-rows: 1
   :widths: 4 6 30 25 25

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - D1
     - high
     - A change to the committed nand2_1 netlist moved every ring, because every ring's enable
       gate came from it, so a nand2_1 fault would be blamed on inv_4.
     - Every ring builds its enable gate from baselines/sky130_fd_sc_hd__nand2_1.spice, the copy
       that ``judro baseline`` writes, renamed in the deck so that it sits beside the committed
       nand2_1 of nand2_1's own ring. The nand2_1 ring at tt, 1.80 V, 25 C gave the same period,
       d_stage and Cs to the last digit as with the committed gate.
     - test_enable_gate_comes_from_the_frozen_copy_with_a_replacement and
       test_enable_gate_stays_frozen_when_the_committed_nand2_1_changes, each for the inv_4 and
       the nand2_1 ring; test_missing_or_garbled_frozen_enable_gate_fails;
       test_committed_baseline_holds_every_figure_of_every_cell (every row's enable digest is the
       frozen copy's). The nand2_cap_x1000 fault flags nand2_1 alone.
   * - D2
     - high
     - ss_as_tt with arcs measured first: every cell's arcs move +20% to +28%, all six are
       flagged at the arc step and their rings skipped, so no ratio is left to list and the
       closing line reads "flagged 6 cells".
     - inv_4 runs in full, with the other cells' arcs, before anything is decided. When it moves,
       every ring runs, inv_4 alone is flagged and the other cells' moves over it are listed. A flagged cell's ring is skipped only where its arc
       delay grew past ring_budget (4) times the baseline's, and its row says so.
     - The ss_as_tt fault, test_ss_as_tt_pattern_flags_the_reference_alone_with_five_ratio_rows
       (inv_4 +21.5%, arcs +20% to +28.4%), test_cell_slowed_145_times_keeps_its_ring_unrun (for
       nand4_1 and xnor2_1) and test_reference_runs_in_full_before_anything_else.
   * - D3
     - medium
     - A reference point of the fourth slew and the third load is a different load in every cell
       and moves with max_capacitance, so a signature would move for a reason that is not the
       cell.
     - Every arc figure is read at one absolute point of every cell's grid, the fourth slew of the
       Liberty axis before refinement (85.6 ps) and the first load (0.5 fF), set once in
       judro.toml [drift] and written into every row. The run is the first of its table row, so
       ``judro liberty``'s cache serves it.
     - test_reference_point_is_on_the_grid_of_every_cell,
       test_every_baseline_row_carries_the_same_reference_point,
       test_committed_baseline_holds_every_figure_of_every_cell and
       test_reference_point_delay_against_the_written_library (a fresh run against the committed
       tt_025C_1v80 table at that slew and load, both edges).
   * - D4
     - medium
     - A signature that records only the section, the model digest, the options and the cell's
       netlist digest can't name a change of supply or temperature, and limits that do not record
       their bench can be read by another one.
     - Every row records the corner's section, supply and temperature, the digest of the resolved
       model text, the options, the digests of the cell's netlist and of the frozen enable gate,
       the digests of both deck templates and the ngspice version. ``judro signature`` and
       ``judro drift`` print every field that differs from the baseline, and drift calls a move
       of inv_4 with no differing field unexplained. baselines/limits.toml records the deck
       templates' digests and the bench settings, and a limits file measured on another bench
       stops the command.
     - test_each_provenance_field_is_named and test_each_recorded_field_is_named_as_the_cause
       (one case per field each), test_move_with_no_differing_field_is_unexplained,
       test_garbled_or_foreign_limits_file_fails
       (a changed bench setting, a missing one) and test_limits_of_another_deck_template_fail.
   * - D5
     - high
     - The budget priced eight Liberty corners at 7 minutes and the CI ring sample at 6 minutes on
       two cores. Measured on two cores, fresh clones: ``judro liberty`` at eight corners took
       1714 s (cfcb5e4), each ring's playback held one core for 178 to 727 s (8fe7cb0), and
       .ci/run took 4424 s at cfcb5e4 and 3470 s at 8fe7cb0 (four Liberty corners, no drift).
       With drift, the loosened case and the four faults it took 4084 s at ab47ee9 (three Liberty
       corners, three playbacks), where one core idled while the last playback ran alone.
     - CI writes a fixed sample of Liberty corners (tt_025C_1v80 and ss_n40C_1v60, judro.toml
       ``[liberty] sample``) and plays back a sample of rings (inv_4 with the loaded ring, and
       nand4_1). signoff/liberty_all.toml and the full sweep judge the rest outside CI. The
       playbacks start first, and a ring alone on more cores than rings is split into sessions.
       Drift pools its corners at each step and takes its arcs from ``judro liberty``'s cache
       where the corner is in the sample. Every issue that adds to CI reports .ci/run measured on
       two cores.
     - .ci/run on two cores (taskset -c 0,1) at a4f26e3: 2451 s (40.9 min), with another CI on
       the other six cores for its last 23 minutes. Its signoff failed only on a pending row
       that no longer matched (mended in 43c288d, whose CI passed in 1242 s on six cores).
   * - D6
     - medium
     - The drift limits came from the spread of absolute figures, while ``judro drift`` compares
       every cell but inv_4 as its figures over inv_4's. A quotient spreads less than its figures
       where the cell and inv_4 move together under a setting and more where they move apart, so
       the limits held other figures than those compared. The limits file named a tree with
       changes that were never committed (2334570), a run that cannot be repeated.
     - The study measures the figures that drift compares (``compared_rows``, method 7.3), and the
       whole study refuses a tree with changes not committed. At 6ed6fec every limit but the
       ratio's came out tighter (d_stage 1.96% to 0.694%, transition 4.23% to 2.79%), and none
       was widened.
     - test_repeatability.py (a cell moving with and against inv_4, in both orders of the
       settings), and the four planted faults and the loosened case of CI under the new limits.
