Design review
=============

lucidflop's design went through one design review (findings R1 to R11), a second reading (S1 to S6), a
review of the changed design (T1 to T5), a review of the CI sample and the snapshot probe start (T6 to
T10), and a fourth review after the flop family landed, with the findings of second simulations of the
latch, the clock gate, the metastable tails and mismatch Monte Carlo (U1 to U22).
Building the first cell found three more faults (F1 to F3), the run of case S2 found a fourth (F4), the
benchmarks of issue 7 four more (F5 to F8), the first constraint tables one more (F9), the snapshot probe
start one more (F10), the scan and enable flops four more (F11 to F14), and direct runs between
the written points of the path cells, SCE and min_pulse_width tables four more (F15 to F18).
Each row below gives the failing case, how much it matters, what was done, and the test or run that
covers it. A row whose part is not built yet names the issue or build step that brings it, and the part
stands in ``signoff/pending`` until then.

Test node ids are pytest's. Runs are named by their run id (``lucidflop`` records) or by the deck and
the date of an ngspice batch run. The decks of the S rows are in ``tests/cases/review/`` and run as
``ngspice -b tests/cases/review/DECK.sp`` from the project's root.

.. list-table::
   :header-rows: 1
   :widths: 6 28 14 24 20 8

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - R1
     - The shipped dfxtp_1 hold reaches -518 ps and setup -97 ps, so a search on a positive offset axis
       found no failing end and every hold table failed.
     - high: no flop Liberty could be written
     - Signed offsets; the search steps from the far offset through zero; each probe is captured, not
       captured or unsettled.
     - ``tests/unit/test_measure_search.py::test_negative_edges_are_bracketed``,
       ``tests/unit/test_measure_search.py::test_edge_just_inside_and_just_past_the_floor``,
       ``tests/unit/test_waves.py::test_constraint_plan_puts_d_at_the_signed_offset``,
       ``tests/ngspice/test_dfxtp_plain.py::test_every_state_of_next_state_is_solved_and_the_larger_kept``
     - built
   * - R2
     - Near delta0 the retaining side's Q never leaves 0 V, so a two-sided tail fit raised "no crossing"
       and T0 summed a side that has no tail.
     - high: no tau for any flop, or a wrong T0
     - clk-Q is Q's last 50% crossing towards its final rail; a side with no excursion adds nothing.
     - ``tests/unit/test_measure_crossings.py::test_plateaus_at_30_and_70_percent_are_no_crossing``,
       ``tests/unit/test_measure_crossings.py::test_one_sided_tail_that_never_leaves_0v_has_no_crossing``,
       ``tests/unit/test_measure_crossings.py::test_t_last50_takes_the_last_crossing_towards_the_final_rail``
     - built for the crossing; the tail fit is not built yet (build step 5)
   * - R3
     - The kit's dfxtp_1 tables are 25-65% slower than ngspice on the plain netlist, so the plain
       library sits near its 25% median and correlate and a fault stood on it.
     - high: the cells that pipe3 and the swap fault need could be left out
     - The extracted library (10%) is the one that Yosys, OpenSTA and correlate read; the plain library
       keeps its own configuration at 25%, and a miss is listed by name with its median.
     - Both signoff configurations in CI. Kit medians by signoff 1.6c on the libraries of runs
       lib-92c52bfdbac9 (extracted, 5.18%; constraints 11.37%, recorded) and lib-473183902b0c (plain,
       24.80%; constraints 26.93%, recorded).
     - built
   * - R4
     - A latch's clk-Q moves 1 ps per ps, a clock gate's runt pulse passed on its rise delay, and removal
       keeps Q still, so rule B's pushout fits flops only.
     - high: wrong or failing constraints on three cells
     - A pass criterion per state group in ``cells.toml``: ff pushout, Q still by rail, latch D-Q on the
       transparent plateau, clock gate pulse.
     - ``tests/unit/test_measure_classify.py::test_latch_pass``,
       ``tests/unit/test_measure_classify.py::test_clock_gate_pass_and_the_runt_pulse``,
       ``tests/unit/test_measure_classify.py::test_still_pass_low_and_high``,
       ``tests/unit/test_cells.py::test_dfxtp_arcs_and_criteria``,
       ``tests/unit/test_flop_measure.py::test_a_still_probe_sees_a_glitch_and_an_unsettled_end``,
       ``tests/unit/test_clear.py::test_removal_holds_q_within_ten_percent_of_the_cleared_rail``,
       ``tests/ngspice/test_dfrtp_plain.py::test_the_search_agrees_with_a_dense_sweep``
     - built for the criteria and dfrtp_4's removal (issue 9); the latch and clock gate cells are not
       built yet (build step 3)
   * - R5
     - Device tables keyed by (model, W, L) give seven 0.42/0.15 pfets of the extraction one set of
       junctions, about 15% of the slave node's capacitance.
     - high: the own solver's tau misses the 5% gate
     - Intrinsic tables per (model, W, L, nf) with zero junction areas; each instance's junctions
       sampled with its own ad, as, pd and ps.
     - none yet
     - not built yet (build step 6)
   * - R6
     - With t measured from CLK's 50% point, a 1 ps difference in normal clk-Q between the two solvers
       moves T0 by 5%.
     - medium: the T0 gate fails on agreeing solvers
     - Resolution time beyond each solver's own clk_q_ref; T0 sums exp((a_side - clk_q_ref) / tau).
     - none yet
     - not built yet (build step 5)
   * - R7
     - Second differences of the shipped 3x3 constraint tables make bilinear interpolation miss by
       27-42 ps in the last interval, against a 3 ps gate.
     - high: no constraint table could pass the unseen-point gate
     - Grids keep the shipped points and add one where a measured midpoint misses by more than 1 ps
       (constraints) or 2% (delays), up to 9 an axis, and up to 13 where a miss past 1.5 ps or 2%
       remains; constraint points are warm-started from solved neighbours and each state's clk_q_ref
       is measured once a column. ``lucidflop check unseen`` holds every constraint table against direct searches at three off-grid points placed by a rule
       (U2, U10) and against every point its build measured off the grid (U1), within 3 ps.
     - ``tests/unit/test_grid.py::test_a_miss_just_past_the_limit_adds_a_point_and_one_just_inside_does_not``,
       ``tests/unit/test_table_refine.py::test_a_bent_table_gains_points_until_every_measured_midpoint_is_within_1_ps``,
       ``tests/unit/test_table_refine.py::test_the_worse_interval_is_split_first_in_either_order``,
       ``tests/unit/test_check_unseen.py::test_the_gate_just_inside_and_just_past_3_ps``,
       ``tests/ngspice/test_unseen_plain.py::test_setup_rise_at_an_unseen_point_against_a_1_ps_sweep``;
       the ``lucidflop check unseen`` stages of ``.ci/run`` on both netlists
     - built (issue 8)
   * - R8
     - Rebuilding every table, the unseen gate, MC, both solvers and signoff from an empty cache would
       take 108-163 minutes on 2 cores.
     - medium: CI past its 60 minutes
     - CI checks committed models against fresh runs and solves one fixed sample of the committed
       figures again (``lib --from-figures --rerun``) instead of rebuilding; a CPU-minute budget per
       stage.
     - ``.ci/run`` prints each stage's CPU and wall time and their total; the CI run of each landing.
       With dfxtp_1's constraint tables rebuilt on both netlists (issue 8) a clean clone took 55.7 min
       and 104.5 CPU-min on 2 workers pinned to two cores (commit ba558d4), the rebuild 95.5 CPU-min of
       it; with the sample re-run (issue 15, commit 584c72f) 8.5 min and 12.2 CPU-min, the re-run
       3.2 CPU-min
     - built (issue 15)
   * - R9
     - ngspice keeps about 2 MB of vectors a step, so a 150-sample MC worker would reach 11 GB.
     - high: workers run out of memory
     - Only the measured nodes are saved, and ``destroy all`` follows each step.
     - ``tests/unit/test_spice_session.py::test_fifty_steps_stay_under_200_mb``
     - built
   * - R10
     - Rule A by slope sign cost two transients a step, and a parabola through points 0.1 ps apart fits
       curvature below the simulator's noise.
     - medium: MC sigma inflated and 36 transients a sample
     - Rule A from a local fit over at least 5 points spanning +-2 ps; rule B bracketed near nominal in
       MC.
     - ``tests/unit/test_measure_setup.py::test_rule_a_repeated_with_shifted_sample_points_agrees_within_0p3_ps``,
       ``tests/ngspice/test_dfxtp_plain.py::test_rule_a_against_a_dense_second_sweep``
     - built for rule A; the MC budget is not built yet (build step 7)
   * - R11
     - A serial bisection with 0.2 ps steps in numpy costs at least 2.4 s a transient, slower than
       ngspice.
     - medium: the own solver misses its budget
     - delta0 by k-section over the batch axis (63 offsets a run), every tail point in one batch, 1 ps
       steps.
     - none yet
     - not built yet (build step 6)
   * - S1
     - A mismatch deck that loads ``tt`` instead of ``tt_mm`` gives every sample the nominal values, so
       both seeded sigmas are 0 and the 2 ps gap gate passes; halving every sigma passes too.
     - high: mean + 3 sigma ships as the nominal setup
     - A second method for sigma (each transistor shifted alone by its kit mismatch sigma, the changes
       root-sum-squared) that MC must meet within 30%; a sigma of zero fails.
     - Runs of ``s1_sigma_tt.sp`` and ``s1_s6_sigma_tt_mm.sp`` (ngspice-45, plain dfxtp_1, 2 fF,
       2026-12-19): eight seeded redraws give clk-Q 181.181 ps each on ``tt`` (sigma 0) and a sigma of
       5.40 ps on ``tt_mm``. The check that would catch it is not built yet.
     - not built yet (build step 7); the rule stands in the ``lucidflop:command:mc`` row
   * - S2
     - A 100 MHz synchroniser with t_r = 9.7 ns runs past CLK's fall, where the slave regenerates with
       its own tau; the master's tau alone overstates MTBF.
     - medium: on dfxtp_1 the master's tau alone errs by about e^5 on the safe side; other flops not run
     - Fit tau_s with CLK falling on an unresolved master; MTBF's exponent is piecewise at the clock's
       high time; both taus gated own solver against ngspice.
     - Run of ``s2_master_slave_tau.sp`` (ngspice-45, plain dfxtp_1, 2 fF, 20 ps ramps, 2026-12-19):
       tau_m 45.1 ps from 17 points (1e-12 to 1e-20 s off delta0); with CLK high for 290 ps, tau_s
       43.0 ps from Q's 90% crossing at 11 points (1e-15 to 1e-20 s). The slave has its own tau, but
       on this cell it is the shorter one. The tau command that would use it is not built yet.
     - not built yet (build step 5); the rule stands in the ``lucidflop:command:tau`` row
   * - S3
     - A corrected crossing rule or a new extraction leaves the deck text unchanged, so every step hits
       the cache and old figures ship under a new run id.
     - high: stale tables ship
     - The key holds the sha256 of the cell netlist and of the measurement sources with the thresholds.
     - ``tests/unit/test_context_key.py::test_a_changed_extraction_changes_the_key``,
       ``tests/unit/test_context_key.py::test_a_changed_measurement_source_or_threshold_changes_the_key``,
       ``tests/unit/test_spice_cache.py::test_each_part_changes_the_key``
     - built
   * - S4
     - Hold of dfxtp_1 (extracted, tt, 10 ps slews) is -31.5 ps with Q toggling and -41.0 ps with Q
       still; SCE of sdfxtp_1 and DE of edfxtp_1 each cover two captures with different setups.
     - high: STA accepts a path that fails in the other state
     - Every state in which the edge matters is solved and the largest is written, in the tables and in
       the unseen-point gate.
     - Run hold-ba005916c3f2 (the pair above);
       ``tests/unit/test_flop_search.py::test_worst_of_takes_the_larger_in_either_order``,
       ``tests/ngspice/test_dfxtp_plain.py::test_every_state_of_next_state_is_solved_and_the_larger_kept``,
       ``tests/unit/test_table_point.py::test_the_largest_of_the_eight_sce_states_is_written_wherever_it_stands``,
       ``tests/ngspice/test_sce_second_plain.py`` (SCE setup in its two states against a deck of its own)
     - built: every constraint point is solved in each state from next_state (issue 7), sdfxtp_1's D, SCD
       and SCE and edfxtp_1's D and DE with their side pins (issue 10)
   * - S5
     - dlxtp_1's clk-Q against GATE falling stops moving only where it equals the GATE-to-Q delay less
       the deck's pulse width, so a T0 built on it depends on the deck.
     - high: the latch's T0 and MTBF are arbitrary
     - Latches measure resolution on D-Q from d_q_ref on the transparent plateau; T0 is tested with two
       GATE pulse widths.
     - Run of ``s5_latch_reference.sp`` (ngspice-45, plain dlxtp_1, 2 fF, 2026-12-19): the far-offset
       clk-Q is -1799.5 ps with a 2 ns GATE pulse and -799.5 ps with 1 ns, while d_q on the transparent
       plateau is 222.8 to 223.1 ps at both widths. The constraint tables take d_q_ref with GATE open:
       tests/ngspice/test_level_plain.py::test_latch_d_q_ref_does_not_depend_on_the_gate_pulse_width
       (two GATE pulse widths 0.5 ns apart give the same D-Q as GATE open). T0's half comes with
       ``lucidflop tau``.
     - built for the tables; not built yet for T0 (build step 5, the ``lucidflop:command:tau`` row)
   * - S6
     - With the nominal clk_q_ref every MC sample gets the same clk-Q limit, so a slower sample is
       allowed less pushout and one over 10% slower never passes.
     - medium: setup sigma carries clk-Q spread, and a sample can fail its search
     - Each sample measures its own clk_q_ref after its draw; 17 transients a sample.
     - The ``tt_mm`` run of S1: the samples' own clk_q_ref spans 178.3 to 195.5 ps against 181.2 ps
       nominal, so the fixed limit of 199.3 ps allows the slowest sample 1.93% pushout and the fastest
       11.75% (arithmetic on the measured values).
     - not built yet (build step 7); the rule stands in the ``lucidflop:command:mc`` row
   * - T1
     - Near delta0 an MC probe's Q is still mid-swing 500 ps after CLK in about 0.34% of samples, and an
       unsettled probe stops the sweep.
     - medium: CI fails by chance (63% odds over 300 samples)
     - A constraint probe's window reaches at least twice clk_q_ref, and an unsettled probe counts as
       failing; it stays an error in reference and delay runs.
     - ``tests/unit/test_flop_search.py::test_search_solves_the_edge_counting_unsettled_probes_as_failing``,
       ``tests/unit/test_flop_search.py::test_reference_refuses_an_unsettled_far_probe``,
       ``tests/unit/test_flop_search.py::test_measure_delay_refuses_q_ending_mid_swing``,
       ``tests/unit/test_flop_search.py::test_reference_window_takes_the_longer_of_its_two_rules``
     - built (issue 7)
   * - T2
     - A neighbour's hold +-8 ps finds no failing end for the Q-still state, and shipped hold fall moves
       about 60 ps a grid step.
     - medium: table points fail with no bracket
     - Each state starts from its own neighbours' linear prediction, half-width max(8 ps, their
       difference), widened by doubling up to the full range.
     - ``tests/unit/test_measure_search.py::test_warm_starts_solve_a_table_whose_neighbours_differ_by_60_ps``,
       ``tests/unit/test_measure_search.py::test_warm_start_just_past_the_full_range_fails``,
       ``tests/unit/test_measure_search.py::test_warm_start_predicts_linearly_from_two_neighbours_in_either_order``
     - built for one point and its neighbours (issue 7); the tables that start each point warm come with
       issue 8
   * - T3
     - DE setup of edfxtp_1 with D equal to Q has no bracket, while D=1/Q=0 and D=0/Q=1 were merged into
       one state with one clk_q_ref.
     - medium: a point errs, or the slower state cannot pass
     - States come from next_state (the two captures differ), each with its own criterion and reference.
     - ``tests/unit/test_states.py::test_enable_states_skip_d_equal_to_q``,
       ``tests/unit/test_states.py::test_make_state_rejects_agreeing_captures_and_wrong_side``,
       ``tests/unit/test_states.py::test_dfxtp_d_has_one_state_per_starting_q``,
       ``tests/unit/test_flop_search.py::test_solve_point_searches_every_state_and_names_the_worst``,
       ``tests/unit/test_states.py::test_every_arc_of_the_scan_and_enable_flops_has_the_states_of_its_function``,
       ``tests/unit/test_states.py::test_the_named_side_states_of_the_scan_and_enable_flops``
     - built (issues 7 and 10)
   * - T4
     - The cache key held absolute paths, so the swap fault's copy of the project missed every dfrtp_4
       step and characterised the cell inside CI.
     - medium: CI past its budget
     - The key uses the canonical step (paths replaced by content digests); the fault's Liberty is
       written from the committed figures by ``lib --from-figures``, with no simulation.
     - ``tests/unit/test_cache_portable.py::test_a_copy_of_the_project_hits_every_entry``,
       ``tests/unit/test_cache_portable.py::test_readout_digest_follows_the_readout_alone``,
       ``tests/unit/test_from_figures.py::test_the_figures_write_the_committed_library_byte_for_byte``,
       ``tests/unit/test_faults.py::test_the_clk_q_swap_swaps_exactly_dfrtp_4_clk_q``; signoff's faults
       check on ``dfrtp4_clkq_swap``, whose build writes the extracted library from the committed figures
     - built (issues 7, 8 and 9)
   * - T5
     - CLK falling reopens dlxtp_1 and forces GCLK low, so no tau_s sweep exists there, and a latch MC
       sample's far-offset clk_q_ref is about -210 ps.
     - medium: tau and MC fail on the latch and the clock gate
     - Reference and sweeps by state group: ff clk_q_ref, tau_m and tau_s; latch d_q_ref and one tau;
       clock gate GCLK rise delay and one tau.
     - The constraint half: tests/unit/test_measure_level.py::test_latch_setup_passes_up_to_the_pushout_of_d_q_ref
       and tests/unit/test_measure_level.py::test_gclk_pulse_passes_up_to_the_pushout_of_its_rise_reference
       judge each cell against its own reference; the tau and MC halves come with their commands.
     - built for the tables; not built yet for tau and MC (build steps 5 and 7)
   * - T6
     - Once 38 constraint tables a netlist are built, the unseen-point gate alone costs about 56 CPU-min
       for both netlists at tt at dfxtp_1's 9 CPU-s a state solve, and the ss and ff corners would
       triple it.
     - medium: CI past its 60 minutes at build step 9
     - CI prints, from ``cells.toml``, the gate's CPU for every table of the six central cells at the
       CPU a state solve took in that run (38 tables, 116 state solves for one point of each). The gate is
       to run on every table at tt and on a fixed list at ss and ff; those corners are not built.
     - ``tests/unit/test_estimate.py::test_the_six_central_cells_give_38_tables_and_116_state_solves_a_point``,
       ``tests/unit/test_estimate.py::test_the_estimate_takes_the_measured_cpu_of_a_state_solve``;
       the ``lucidflop estimate`` line of ``.ci/run``'s summary
     - built (issues 15 and 16). From a snapshot a state solve took 2.0 (plain) and 3.0 (extracted)
       CPU-s at 10 ps slews and 22.7 and 28.9 CPU-s at 1.5 ns, against 8.0 to 8.9 and 33.6 to 38.7
       after the whole history (run start-2fe1c64f6aec). The budget of 3 CPU-s holds at 10 ps only: the
       gate's own points, near the long slews, took 9.4 CPU-s a solve in CI (commit 55986fb) and 11.4
       with dfrtp_4 (commit 6d92d2f), 36.5 CPU-min a netlist for the six central cells. Since issue 10 the
       gate solves each point as the build does (a later state probed once at the larger value, searched
       only where it fails there; ``tests/ngspice/test_unseen_plain.py`` holds that answer to the full
       search within 0.2 ps): 7.0 CPU-s a state with sdfxtp_1 and edfxtp_1 (CI of commit a6dbdcd),
       22.4 CPU-min a netlist for the six central cells, which stands in ``signoff/pending``
       (``lucidflop:budget:unseen_gate_cpu``)
   * - T7
     - The unseen-point gate starts its direct runs from the same snapshot as the tables, so a fault in
       the probe start cancels there; an MC sample that keeps the nominal history keeps nominal charge.
     - medium: a start fault of 0.5 to 2.0 ps passes every gate
     - ``lucidflop check start`` solves fixed pairs both ways, from the snapshot and after the whole
       history, at (0.01, 0.01) and (1.5, 1.5) ns, one state of dfxtp_1 a netlist, and fails past
       0.2 ps; CI runs it. A history probe is the snapshot probe with the history run before it, so the
       pair differs by the start alone. Each MC sample's own history comes with build step 7.
     - ``tests/unit/test_start_check.py::test_a_diff_above_the_limit_fails``,
       ``tests/unit/test_start_check.py::test_a_diff_below_the_limit_passes``,
       ``tests/unit/test_snapshot.py::test_missing_node_is_named_on_one_line``,
       ``tests/unit/test_snapshot.py::test_extra_node_is_named_on_one_line``,
       ``tests/unit/test_waves.py::test_a_history_probe_is_the_snapshot_probe_after_the_history``,
       ``tests/ngspice/test_snapshot_plain.py::test_idle_setters_leave_the_delays_alone``;
       the probe start stage of ``.ci/run`` (run start-2fe1c64f6aec, 8-core machine: the four pairs of
       setup rise with Q starting high within 0.001 ps)
     - built (issue 16); the MC part not built yet (build step 7)
   * - T8
     - A rare branch of the search (a warm bracket that had to widen, an unsettled probe) meets few
       committed records, so a change that breaks it leaves a fixed sample unchanged and fails the next
       build.
     - medium: a broken branch lands and the next ``make lib`` fails
     - Each state's record holds its bracket, how many probes it widened by and its unsettled probes; the
       sample file's rules add the record of the widest widened bracket and the first that met an
       unsettled probe, picked from the committed figures by a fixed order.
     - ``tests/unit/test_rerun.py::test_the_widest_widened_bracket_is_picked_in_either_order``,
       ``tests/unit/test_rerun.py::test_a_bracket_that_did_not_widen_is_never_picked_and_ties_take_the_first_point``,
       ``tests/unit/test_rerun.py::test_the_first_unsettled_probe_in_grid_order``,
       ``tests/unit/test_measure_search.py::test_a_warm_bracket_that_widens_counts_its_extra_probes``;
       the rerun stage of ``.ci/run``
     - built for the libraries (issue 15); the Monte Carlo records come with build step 7
   * - T9
     - The written grid was stored with the figures, so a change to the refinement rule (a midpoint miss
       compared in ns against 1 ps) would keep the committed grids in CI, and the next cell's build
       would write 3-point grids that miss by 27 to 42 ps.
     - medium: a broken grid rule lands unseen
     - The figures hold every measured point, kept or not, and the writer decides each grid again with
       today's rule; a rule that asks for a point the figures lack fails.
     - ``tests/unit/test_from_figures.py::test_a_refinement_rule_changed_in_a_copy_changes_the_written_grid``,
       ``tests/unit/test_from_figures.py::test_a_measured_point_missing_from_the_figures_fails``,
       ``tests/unit/test_from_figures.py::test_the_figures_write_the_committed_library_byte_for_byte``
     - built (issue 15)
   * - T10
     - signoff's ``[[rebuilt]]`` sees only the written largest state, so a change that moves the Q-still
       state of extracted dfxtp_1 setup rise (34.46 against 73.24 ps) by up to 38.8 ps leaves the
       Liberty equal.
     - medium: a wrong state passes CI
     - At every shipped index point the build searches each state in full; the re-run holds every
       state's value, each reference and each delay figure to its committed value within 0.1 ps.
     - ``tests/unit/test_rerun.py::test_a_state_moved_past_a_tenth_of_a_picosecond_fails_the_rerun``,
       ``tests/unit/test_rerun.py::test_a_state_that_changed_kind_fails_the_rerun``,
       ``tests/unit/test_rerun.py::test_a_moved_reference_or_delay_fails_the_rerun``,
       ``tests/ngspice/test_rerun_plain.py::test_a_committed_point_solved_again_from_its_recorded_starts``
     - built (issue 15)
   * - F1
     - The hold search floor of -(both ramps) was -33.3 ps on dfxtp_1 (extracted, tt, 10 ps slews), and
       the Q-still state still passed there, so it had no bracket.
     - high: no hold table for dfxtp_1
     - The floor is the far offset's mirror, -(both ramps + 300 ps); the Q-still hold is -41.0 ps.
     - Run hold-ba005916c3f2;
       ``tests/unit/test_measure_search.py::test_edge_just_inside_and_just_past_the_floor``
     - built
   * - F2
     - A delay deck of 49 dfxtp_1 instances took 50 s to expand and 283 s for one 24 ns transient
       (1.26 GB; ngspice-45 batch run with ``rusage all``, 2026-12-19, deck not kept).
     - medium: a library build of hours
     - One instance stepped by ``alter``, about 1-2 s a point.
     - ``make lib`` of runs lib-3af14888dbbf and lib-42833ceb6075
     - built
   * - F3
     - A cold rule-B search of dfxtp_1 runs 18 transients a state at the first grid point and 22 to 24
       at (0.5 ns, 0.5 ns), plus 2 for the state's reference (run bench-e01b8ed802bc), against a budget of
       16 a point.
     - low: a constraint table costs more than planned
     - None for the cold search, which only the first point of a table's column runs. In the tables
       (issue 8) a state whose Q toggles closes its bracket by false position on its clk-Q margin, each
       other state is probed once at that value, a column shares its references, and searches start
       from interpolations: 7.4 to 7.9 transients a point on average (runs lib-bed72b7b5898,
       lib-423192c37a8c, and again lib-473183902b0c, lib-92c52bfdbac9), while cold first points took 13
       to 31, and 17 to 47 once every state is searched in full at the shipped points (issue 15).
     - ``tests/unit/test_measure_search.py::test_cold_start_positive_edge_and_its_probe_count``,
       ``tests/unit/test_measure_search.py::test_margins_give_the_same_bracket_in_fewer_probes``, ``make
       bench`` (runs bench-e01b8ed802bc, bench-0d30c1b34e92)
     - built: the search and its counts; the budgets are not met and stand as
       ``lucidflop:budget:constraint_point_cold`` and ``lucidflop:budget:constraint_point_warm``
   * - F4
     - While the slave hangs after CLK falls on an unresolved master, Q drifts to about 0.89 V, next to
       its 50% level, on the retaining side too, so Q's last 50% crossing times the drift and a tau_s
       fit on it gives 30.6 ps with residuals up to 24 ps (run of ``s2_master_slave_tau.sp``).
     - high: a wrong tau_s and MTBF past the clock's high time
     - None yet: the tau_s sweep must time Q at a level that the hang does not reach (Q's 90% crossing
       gave 43.0 ps with 1.1 ps RMS residual in that run), and the report must say which level it used.
     - Run of ``s2_master_slave_tau.sp`` (2026-12-19)
     - not built yet (build step 5); listed in the ``lucidflop:command:tau`` row
   * - F5
     - ngspice-45 stopped with "Timestep too small" on a PWL corner that fell between femtoseconds
       (dfxtp_1 setup rise, Q=1, 0.255 ns slews, 1.3 fF, offset -1.15 ns, tmax 2 ps; found by ``make
       bench``). The same corners rounded to 1 fs ran.
     - medium: a sweep stops at an arbitrary point
     - Every PWL corner and tstop is rounded to 1 fs.
     - ``tests/ngspice/test_dfxtp_plain.py::test_a_probe_whose_pwl_once_stopped_ngspice_runs``,
       ``tests/unit/test_waves.py::test_every_pwl_corner_and_tstop_sits_on_the_femtosecond_grid``
     - built
   * - F6
     - ``wrdata`` printed 9 significant digits, so two time points 1e-17 s apart came out as one time
       and the reader refused the file (``make bench-tmax``, 1.5 ns slews at tmax 8 ps).
     - medium: a sweep stops at an arbitrary point
     - The session sets ``numdgt=15``; the session's set-up commands are part of every cache key.
     - ``tests/unit/test_spice_session.py::test_wrdata_prints_sixteen_digits``
     - built
   * - F7
     - ngspice-45 stopped with "Timestep too small" at the tstop itself on one probe of dfxtp_1
       (extracted, setup rise, Q=1, tstop 5.443333 ns), while tstops of 5.443, 5.4433, 5.44334 and
       5.444 ns ran the same stimulus.
     - medium: a sweep stops at an arbitrary point
     - A step stopped at its own tstop ran once more with tstop 1 ps later. The ladder of U4 replaced
       that retry: a trap at the tstop takes the same changes as one anywhere else, and any other
       failure raises.
     - ``tests/unit/test_context_run.py::test_the_ladder_runs_in_its_fixed_order_and_records_the_change``,
       ``tests/unit/test_context_run.py::test_any_other_failure_raises_at_once``
     - built (the ladder with issue 22)
   * - F8
     - With each probe's tested edge as early as its offset allowed, the probes of one point saw
       different histories, and inner nodes were still settling from the first capture and the D move:
       extracted dfxtp_1's setup rise with Q starting high came out 7.0 ps against 34.5 ps with the
       tested edge 4 ns after the first one, and hold rise with Q starting high -4.7 ps against -31.5 ps (run
       bench-quiet-5f27904de1cb, 10 ps slews).
     - high: wrong setup and hold in the Q-still states
     - The state is taken 2 ns after the first clock edge (every extracted state within 0.07 ps of
       4 ns); since issue 16 that is the snapshot every probe starts from (T7). The plain netlist's
       setup fall and hold fall with Q low still moved 0.31 and 0.25 ps between 2 and 4 ns, left as
       measured (F10).
     - ``make bench-quiet`` (run bench-quiet-5f27904de1cb);
       ``tests/unit/test_waves.py::test_a_history_probe_is_the_snapshot_probe_after_the_history``,
       ``tests/ngspice/test_dfxtp_plain.py::test_early_edge_placement_against_the_far_placement``
     - built
   * - F9
     - The cache key held the step, not the readout that read it. A hold probe and a setup probe send
       the very same step when the setup offset is minus the hold offset; solving setup rise and hold
       rise of dfxtp_1 side by side (plain, 0.38 ns and 0.01 ns slews, one cache), the hold search of
       the Q-still state read a setup probe's stored numbers and stopped on a missing ``still`` entry.
     - high: a wrong constraint where it does not stop
     - The key holds the readout's name and arguments (kind, edge, starting Q, captured level, the
       plan); ``cached_step`` requires it.
     - ``tests/unit/test_spice_cache.py::test_one_step_read_two_ways_keeps_two_entries``
     - built (issue 8)
   * - F10
     - A history probe placed its tested edges as early as its offset allowed, so at long slews, where
       the ramps need room, it tested an older state than at 10 ps. Stack charge of the plain netlist
       still drifts with the state's age: setup fall and hold fall with Q starting low moved 0.88 and
       0.78 ps from 2 to 32 ns (run bench-quiet-d30c6dfaeb89).
     - low: sub-picosecond, mixed state ages within one table
     - Every probe starts from its state 2 ns after the capture, at every slew, and the history probe
       of ``check start`` is the snapshot probe after that same history. The rebuilt tables moved by up
       to 0.58 ps (plain hold fall, runs lib-473183902b0c and lib-5f50b0095704). The drift itself is
       left as measured in ``signoff/pending`` (``lucidflop:method:quiet_time_plain``).
     - ``tests/unit/test_waves.py::test_a_history_probe_is_the_snapshot_probe_after_the_history``;
       ``make bench-quiet`` (run bench-quiet-d30c6dfaeb89), ``make bench-snapshot`` (run
       bench-snapshot-7c4a5dfb829e)
     - built
   * - F11
     - A state's history loaded its starting Q by clocking the tested pin at that level, which only works
       where the pin passes straight to Q. For edfxtp_1's DE (D=1, Q=0) DE low keeps the old Q and DE high
       captures 1, and for sdfxtp_1's SCE (D=1, SCD=0, Q=0) SCE low captures 1.
     - high: a history that starts from the wrong Q
     - ``states.first_capture`` picks the levels of the first capture from next_state (for either old Q),
       fewest moved pins first; every pin held elsewhere moves to its state's level right after the clock
       falls. The snapshot readout refuses a Q off its rail.
     - ``tests/unit/test_states.py::test_first_capture_loads_the_starting_q_from_either_old_q``,
       ``tests/unit/test_states.py::test_first_capture_moves_the_fewest_pins``,
       ``tests/unit/test_waves.py::test_history_moves_the_side_pins_held_elsewhere_with_the_tested_pin``
     - built (issue 10)
   * - F12
     - A session keeps each source's last PWL, while the cache keys a step by its own commands. A step of
       sdfxtp_1 that set only CLK and D would have run with SCE as the step before left it, and its
       cached result would stand for other sessions.
     - high: a cached figure that depends on the job order
     - ``Context.run`` refuses a step that leaves any input of the cell unset, before ngspice.
     - ``tests/unit/test_context_run.py::test_a_step_that_leaves_an_input_unset_fails_before_ngspice``
     - built (issue 10)
   * - F13
     - edfxtp_1's extracted DE setup rise (D=0, Q=1) is 348 ps at 10 ps slews, past the far offset
       of 333 ps (both ramps plus 300 ps), so the search had no passing end.
     - medium: a table that cannot be built
     - Where far fails, the search probes the reference offsets beyond it (0.5 ns apart) and closes the
       bracket from far; where far passes nothing changes, so the committed cells repeat their probes.
     - ``tests/unit/test_measure_search.py::test_an_edge_past_far_is_found_from_the_offsets_beyond``,
       ``tests/unit/test_measure_search.py::test_offsets_beyond_are_left_alone_while_far_passes``
     - built (issue 10)
   * - F14
     - ngspice-45 stopped with "Timestep too small" at the end of a 1.5 ns CLK ramp, a PWL corner on the
       1 fs grid (edfxtp_1 plain, D hold rise, 0.255 ns related slew, corner 2.9201 ns, tmax 2 ps), and
       the library build stopped with it.
     - medium: a build stops at an arbitrary point
     - A step stopped at one of its own PWL corners ran once more with its largest step halved. The
       ladder of U4 replaced that retry and the one past the tstop: it takes every trap wherever it stops.
     - ``tests/unit/test_context_run.py::test_the_ladder_runs_in_its_fixed_order_and_records_the_change``,
       ``tests/unit/test_context_run.py::test_the_largest_step_is_halved_or_quartered_and_the_stimulus_kept``
     - built (issue 10; the ladder with issue 22)
   * - F15
     - Plain inv_1 ``cell_fall`` at (1.2452 ns, 4.905 fF): direct 89.49 ps, table 83.40 ps.
     - high: STA sees the gate faster
     - Delay grids take points to 13 an axis.
     - ``tests/ngspice/test_gate_between_plain.py``
     - built (issue 33)
   * - F16
     - Plain sdfxtp_1 SCE setup rise, D=0 SCD=1 Q=0 after an SCD load: 243.5 ps, table 238.3 ps.
     - high: optimistic setup
     - Each SCE state solved after both loading paths.
     - ``tests/ngspice/test_sce_load_path_plain.py``
     - built (issue 34)
   * - F17
     - Plain edfxtp_1 CLK high pulse at 0.1 ns: direct 191.4 ps, table 315.6 ps.
     - medium: pessimistic pulse check
     - Slew points added where a midpoint misses.
     - ``tests/ngspice/test_pulse_between_plain.py``
     - built (issue 35)
   * - F18
     - Plain dfrtp_4 CLK high pulse at 0.0665 ns: direct 112.7 ps, table 118.8 ps.
     - medium: pessimistic pulse check
     - An interval where the need meets the ramps' floor is split until its span is within half the bound.
     - ``tests/ngspice/test_pulse_between_plain.py``
     - built (issue 38)
   * - U1
     - Three written tables missed 3 ps at midpoints that their own build had measured and left off the
       grid, because both axes were full at 9 points (plain sdfxtp_1 SCE hold rise 3.70 ps at (0.5,
       0.194) ns, plain edfxtp_1 DE setup fall 3.05 ps at (0.875, 0.5) ns, extracted edfxtp_1 DE hold
       rise 3.30 ps at (1.5, 0.439) ns), and ``check unseen`` passed them at its two fixed points.
     - high: a table off by more than the gate passes CI
     - ``check unseen`` also reads every constraint point that the build measured off the written grid
       from the figures, with no simulation, and holds it to 3 ps like a fixed point; its output names
       each table's worst such point. The library and its figures must come from one run.
     - ``tests/unit/test_check_unseen.py::test_the_figures_file_with_a_point_past_the_limit_fails_and_one_inside_passes``,
       ``tests/unit/test_check_unseen.py::test_off_grid_figure_points_are_held_and_grid_points_are_not``,
       ``tests/unit/test_check_unseen.py::test_figures_of_another_run_fail``,
       ``tests/unit/test_figures.py::test_a_record_at_odds_with_its_states_fails_naming_it``;
       the ``check unseen`` stages of ``.ci/run``
     - built (issue 22)
   * - U2
     - In a random draw of off-grid points (seed 20261220) the worst errors lay at the smallest slews
       (plain sdfxtp_1 D setup fall 2.66 ps at (0.0162, 0.0456) ns), where no fixed point went.
     - medium: the weakest region of every table went unchecked
     - A third fixed point a table, 0.3 into the first interval of both axes (spec/gates.toml).
     - ``tests/unit/test_check_unseen.py::test_rule_points_of_a_refined_table_lie_in_the_first_middle_and_last_intervals``,
       ``tests/unit/test_check_unseen.py::test_a_rule_of_two_fractions_against_three_points_a_table_fails``;
       the ``check unseen`` stages of ``.ci/run`` solve it on every table
     - built (issue 22)
   * - U3
     - The tables of U1 had full axes with measured midpoints past 3 ps, and splitting every interval
       past 1 ps up to 13 points would double every build.
     - medium: tables that cannot meet the gate
     - An axis of 9 points or more splits only where a measured point misses by more than 1.5 ps (U8),
       up to 13 points; delay and slew axes stay at 9.
     - ``tests/unit/test_table_refine.py::test_an_axis_of_9_points_splits_past_1_5_ps_only``,
       ``tests/unit/test_table_refine.py::test_an_axis_of_8_points_still_splits_past_1_ps``,
       ``tests/unit/test_table_refine.py::test_an_axis_stops_at_13_points_and_lists_what_still_misses``;
       the libraries of runs lib-05f776dc79e0 (plain) and lib-090d61d8c048 (extracted)
     - built (issue 22)
   * - U4
     - "Timestep too small" stopped probes away from the three cases the old retries covered: extracted
       dfrtp_4 D hold rise at (1.1049, 1.4139) ns, 0.5 fF, stopped at 5.94375 ns with a 2 ps step and at
       3.54475 ns with 1 ps; RESET_B recovery rise at (1.3662, 1.0157) ns stopped at 7.11117 ns and, at
       1 ps, at its tstop.
     - medium: a build or a gate stops at an arbitrary point
     - One ladder wherever the trap stops: the tested edge 1 fs later, the largest step halved, the
       largest step quartered, in that order, then a raise. The change is recorded in the figures and in
       the cache under the step's own commands, so a re-run repeats it. A replay of the two stopped
       steps alone (a one-off script, not kept) ran the first through with its D edge 1 fs later and the
       second at 0.5 ps. Each change, made to every step of the CI sample, moved no figure by more than
       0.09 ps against the committed figures of commit 91aada5 (run bench-retry-6e539a83a20d: 0.0018 ps
       the 1 fs move, 0.080 ps the halved step, 0.090 ps the quartered one).
     - ``tests/ngspice/test_trap_extracted.py::test_a_reference_that_stopped_is_measured_after_one_change``,
       ``tests/ngspice/test_trap_extracted.py::test_a_point_of_hold_rise_near_the_last_interval_is_solved_in_every_state``,
       ``tests/unit/test_context_run.py::test_the_ladder_runs_in_its_fixed_order_and_records_the_change``,
       ``tests/unit/test_context_run.py::test_a_step_stopped_under_every_change_raises_naming_each``;
       ``make bench-retry`` (run bench-retry-6e539a83a20d)
     - built (issue 22)
   * - U5
     - OpenSTA mixes two libraries that define the same cell without a word: ours read first gave every
       number from the kit's, the kit's read first gave a table our library leaves out from the kit's.
     - medium: a timing report of the wrong library
     - The path and mapping cells make our library enough for pipe3 and for Yosys's glue, and one Tcl file
       (lucidflop/sta/with_kit.tcl) reads the kit's library first and ours second for designs that also
       need kit cells; the README names the one warning it prints.
     - CI's ``lucidflop check sta`` (pipe3 on the extracted library alone, no warning);
       tests/unit/test_with_kit.py::test_every_warning_is_one_the_readme_explains and
       tests/unit/test_with_kit.py::test_our_flop_takes_our_clk_to_q
     - built
   * - U6
     - A retry inside a metastability sweep moves delta0 far more than the tail offsets, and a change
       made for one step could stay in the session for the next.
     - medium: a wrong tau, or a figure that depends on the step before it
     - Every step sets its integration method (``option method=trap``) and its largest step in its own
       commands, so a change ends with its step and is part of its cache key; a constraint record that
       met the ladder joins the re-run's rare branches. The restart of a metastability sweep after a
       trap comes with ``lucidflop tau``.
     - ``tests/unit/test_context_run.py::test_every_step_sets_its_method_first_and_keeps_its_own_tran``,
       ``tests/unit/test_context_run.py::test_a_cache_hit_repeats_the_change_and_its_record_without_the_stopped_step``,
       ``tests/unit/test_rerun.py::test_the_first_record_that_met_the_ladder_in_grid_order``,
       ``tests/unit/test_rerun.py::test_a_re_run_must_meet_the_very_changes_its_record_names``
     - built for the constraint steps (issue 22); the metastability sweeps not built yet (issue 26)
   * - U7
     - The unseen-point stage was costed at 25 CPU-min for three points a table on 38 tables and both
       netlists; at 2.5 CPU-s a first-interval solve and 4 to 6 for the others it is 33 to 39.
     - medium: CI past its 60 minutes at build step 9
     - CI prints each stage's CPU, and ``lucidflop estimate`` prices the gate on the six central cells
       with the CPU that each rule point took in the run. With three points a table solved afresh a clean
       clone took 47.1 min and 81.5 CPU-min on two pinned cores, the gate 22.4 (plain) and 23.2 CPU-min
       (extracted), and the estimate for the six central cells came to 57.7 CPU-min. Past 45 min, the
       inside and last points moved to the build: ``make lib`` solves them on every table and keeps them
       in the figures, the gate reads them, solves those of one setup and one hold table a cell again
       within 0.1 ps, and solves the first point of every table afresh.
     - ``tests/unit/test_estimate.py::test_the_estimate_takes_the_measured_cpu_of_a_state_solve``,
       ``tests/unit/test_check_unseen.py::test_a_build_point_that_moves_past_a_tenth_of_a_picosecond_fails``,
       ``tests/unit/test_check_unseen.py::test_the_build_point_at_the_rule_point_is_read_and_none_or_two_fail``,
       ``tests/unit/test_from_figures.py::test_a_build_solves_the_gates_inside_and_last_points_into_its_figures``;
       the stage summary and the estimate of ``.ci/run`` (CI runs of issue 22, before and after the move)
     - built (issue 22)
   * - U8
     - Past 9 points a 2 ps split rule leaves a cell whose two edge midpoints miss by 1.7 ps with one sign
       about 3.4 ps off at its centre, and a state change inside a cell misses by more than its
       midpoints show.
     - medium: a table off by more than the gate between measured points
     - Past 9 points an interval splits where a measured point misses by more than 1.5 ps, and a cell
       whose four corners were set by different states has its centre measured and kept in the figures.
     - ``tests/unit/test_table_refine.py::test_an_axis_of_9_points_splits_past_1_5_ps_only``,
       ``tests/unit/test_table_refine.py::test_the_centre_of_a_cell_with_two_states_at_its_corners_is_measured``,
       ``tests/unit/test_table_refine.py::test_one_state_everywhere_measures_no_extra_centre``
     - built (issue 22)
   * - U9
     - With our library alone, a left-out arc drops OpenSTA's checks and paths without a word.
     - medium: a timing report that misses a check
     - Every arc that cells.toml gives a built cell is written or listed in ``signoff/pending``
       (``lucidflop check complete``); the pipe3 check fails, naming the arc, when a linked cell lacks
       one. Correlate's half comes with build step 8.
     - tests/unit/test_sta_timing.py::test_an_arc_removed_from_a_pipe3_cell_fails_naming_it,
       tests/unit/test_complete.py::test_a_catalogue_arc_that_no_library_writes_fails; CI's ``check
       complete``
     - built for the libraries and pipe3; not built yet for correlate (build step 8)
   * - U10
     - Fixed points given as coordinates leave their intervals after a split, or land on the grid.
     - medium: the gate checks other regions than it claims
     - The points are a rule on the written grid, at fractions that halving never reaches (0.3 into the
       first interval, 0.3 into the interval holding each axis's middle, 0.7 into the last interval);
       the gate computes them and spec/gates.toml holds the fractions.
     - ``tests/unit/test_check_unseen.py::test_rule_points_of_a_refined_table_lie_in_the_first_middle_and_last_intervals``,
       ``tests/unit/test_check_unseen.py::test_a_middle_on_a_grid_point_takes_the_interval_that_starts_there``,
       ``tests/unit/test_check_unseen.py::test_a_rule_point_on_the_grid_fails``
     - built (issue 22)
   * - U11
     - An open latch remembers the level it held before its window opened: plain dlxtp_1 setup fall at
       (0.01, 0.01) ns is 39.3 ps after holding 1 and 34.1 ps after holding 0.
     - high: a latch table 5 ps too small
     - The states of a latch and a clock gate take both held levels, each with its own history.
     - tests/ngspice/test_level_plain.py::test_latch_setup_fall_keeps_the_larger_held_level (39.29 ps held
       1, 34.17 ps held 0, 39.29 written)
     - built
   * - U12
     - The clock gate's hold of a pulse may depend on how long CLK stays high.
     - medium: a table that depends on the deck
     - The pulse rule judges the rise delay and the full swing; a second CLK high time is run once.
     - tests/ngspice/test_level_plain.py::test_gate_hold_fall_does_not_depend_on_the_clk_high_time (-162.417 ps
       at 1 and 2 ns); each part failing alone in
       tests/unit/test_measure_level.py::test_a_runt_gclk_pulse_fails_however_early_its_rise and
       tests/unit/test_measure_level.py::test_gclk_pulse_passes_up_to_the_pushout_of_its_rise_reference
     - built
   * - U13
     - Q's 50% crossing stops moving while the master still hangs (dfxtp_1 D falling), so a 50%-timed
       tail gives tau 40.9 ps against 45.9 to 46.5 ps.
     - high: a wrong tau
     - Tails are timed at Q's last exit from the 10% band.
     - tau of plain dfxtp_1 for D rising and falling within 3%
     - not built yet (issue 26)
   * - U14
     - The tail still bends past the knee; a fit from clk_q_ref + 2 tau gave 44.92 ps.
     - medium: MTBF off by 1.5 times
     - Tail points start at tail_ref + 4 tau and span at least 8 tau.
     - a synthetic tail with a bend fitted within 1% of its deep slope
     - not built yet (issue 26)
   * - U15
     - Halving tmax from 1 ps moved extracted dfrtp_4's T0 by 5.5%, the own solver's whole tolerance.
     - medium: a tau gate that proves little
     - The sweep's tmax is the largest whose halving moves tau under 0.5% and T0 under 1%, recorded.
     - the recorded halving run
     - not built yet (issue 26)
   * - U16
     - The 90% level is undefined on a side whose Q sags and comes back.
     - medium: the two solvers disagree on a whole term of T0
     - A point's time is when Q last leaves the 10% band; a point inside the band has no excursion.
     - synthetic tails with sags of 0.17, 0.20 and 1.0 V
     - not built yet (issue 26)
   * - U17
     - The own solver's step was never held to the convergence rule.
     - medium: a healthy tau gate fails
     - Both solvers take the largest step of 1, 0.5, 0.25 and 0.125 ps whose halving moves tau under
       0.5% and T0 under 1%.
     - the recorded halving runs of both solvers
     - not built yet (issues 26 and build step 6)
   * - U18
     - Nothing checks a held-level snapshot against its full history.
     - medium: a start fault passes every gate
     - CI's snapshot-against-history pairs run both held levels of each latch and statetable cell.
     - CI's ``lucidflop check start`` (pairs of lucidflop/checks/start.py, each held level within 0.2 ps)
     - built
   * - U19
     - A 50% reference under a 90% tail carries Q's 50-to-90% time into t_r.
     - medium: T0 1.56 times too large
     - tail_ref is timed at the tail's level for every state group.
     - a synthetic tail whose transition doubles keeps T0 within 1%
     - not built yet (issue 26)
   * - U20
     - Held levels, the tmax search and the metastability re-run were missing from the budgets.
     - medium: CI past its 60 minutes
     - The budgets hold their rows; the metastability re-run starts delta0 from the committed value.
     - CI's stage summary and estimate: with both held levels of dlxtp_1 and dlclkp_1 in, CI of commit
       511a907 took 36.5 min and 59.8 CPU-min on two pinned cores (the unseen-point gate 9.1 and 11.7, the
       start pairs 7.9 CPU-min), and the gate's estimate for the six central cells is 16.7 CPU-min
     - built for the held levels; not built yet for the tmax search and the metastability re-run
       (issues 26 and 27)
   * - U21
     - Three ngspice behaviours make a Monte Carlo sample wrong without an error: the draw at load
       belongs to no seed, ``.option seed`` fixes every draw, and ``reset`` drops every ``alter``.
     - high: plausible, wrong sigmas
     - Nothing runs before the first ``setseed`` and ``reset``; no deck carries ``.option seed``; the
       sources and setters are set again after every ``reset``.
     - two samples of one seed in two processes equal to the last digit
     - not built yet (build step 7)
   * - U22
     - A 60-sample sigma scattered 27% from the single-device shifts by chance.
     - medium: a second-method check that fails a healthy run
     - The 30% bound is judged against the 200-sample run, with each sigma's 95% interval printed.
     - the report's interval at the sample count of the case above
     - not built yet (build step 7)
