# Review table

Each finding of the plan's design review (lucidflop design review, R1-R11) and of the second review of
the plan (cases 1-6, filed as an issue), with the test or run that covers it, or "not built yet" with the
build step (architecture, section 11) that builds it. Not-built items also stand in `signoff/pending`.

## Design review

| finding | status | test or run |
|---|---|---|
| R1 negative setup, hold, recovery get no bracket | built | `tests/unit/test_measure_search.py`: edges at -97 ps and -518 ps found within 0.1 ps, an edge just past the floor fails; `tests/unit/test_waves.py`: probes place D at -97 and -518 ps; `tests/ngspice/test_dfxtp_plain.py::test_hold_search_runs_both_starting_states_and_keeps_the_larger`. The floor is -(both ramps + 300 ps), not -(both ramps): see "Found while building" below. |
| R2 one-sided metastable tail, last 50% crossing | crossing built; tail fit not built yet (step 5) | `tests/unit/test_measure_crossings.py`: plateaus at 30% and 70% of VDD, the last crossing towards the final rail, a tail that never leaves 0 V fails |
| R3 plain netlists cannot meet the kit's tables | built | both signoff configurations in CI (`.ci/run`). Kit medians measured by signoff 1.6c on the libraries of runs lib-3af14888dbbf (extracted) and lib-42833ceb6075 (plain): extracted 5.05% (limit 10), plain 24.9% (limit 25) |
| R4 rule B fits flops only | criteria built; latch and clock gate cells not built yet (step 3) | `tests/unit/test_measure_classify.py` (ff pushout, Q still, latch plateau, clock-gate runt pulse); criteria per arc in `lucidflop/cells.toml`, `tests/unit/test_cells.py`; `tests/unit/test_flop_measure.py::test_hold_still_probe_sees_a_glitch` |
| R5 device tables lose each instance's junctions | not built yet (step 6) | - |
| R6 T0 referenced to the clock edge | not built yet (step 5) | - |
| R7 shipped 3x3 constraint grids miss the unseen gate | midpoint rule built for delay tables; constraint tables and the unseen-point gate not built yet (step 2) | `tests/unit/test_grid.py` (a miss just past 2% adds a point, just inside does not; the larger miss wins in either order; full axes list their misses) |
| R8 CI time | built | `.ci/run` prints each stage's CPU and wall time |
| R9 ngspice keeps every transient's vectors | built | `tests/unit/test_spice_session.py`: 50 steps of dfxtp_1 in one process, VmRSS under 200 MB and growth under 1 MB from step 10 to 50 (80 MB measured, flat) |
| R10 rule A's vertex was noise; MC budget | rule A built; MC not built yet (step 7) | `tests/unit/test_measure_setup.py` (7-point plans centred at 69.0, 71.0 and 70.4 ps on a synthetic D-Q with fs noise agree within 0.3 ps); `tests/ngspice/test_dfxtp_plain.py::test_rule_a_against_a_dense_second_sweep` (0.5 ps steps over +-6 ps: discrete minimum within 1 ps of rule A, least D-Q within 0.2 ps) |
| R11 own solver's serial bisection | not built yet (step 6) | - |

## Second review of the plan (cases 1-6)

| case | status | where |
|---|---|---|
| 1 MC sigma gate passes at zero sigma or a factor of 2 | not built yet (step 7) | rule in the `lucidflop:command:mc` row of `signoff/pending`: an independent sigma from per-device kit mismatch shifts, root-sum-squared, within 30% of MC; zero sigma fails |
| 2 MTBF past the falling clock edge needs the slave's tau | not built yet (step 5) | rule in the `lucidflop:command:tau` row: fit the slave's tau with CLK falling on an unresolved master, MTBF piecewise over the clock's high time, both taus own against ngspice |
| 3 cache key omits the netlist and the measurement code | fixed (built so) | the key holds sha256 of the cell netlist and of `measure/` and `sweep/` with the thresholds: `tests/unit/test_context_key.py` (a changed extraction, a changed crossing rule, a changed threshold each change the key), `tests/unit/test_spice_cache.py` (each key part) |
| 4 constraint tables have no rule for the worst side state or starting Q | held for dfxtp_1's hold, fixed in its search; tables not built yet (step 2) | `lucidflop hold sky130_fd_sc_hd__dfxtp_1 --arc CLK:D --edge rise` (extracted, first grid point, run hold-ba005916c3f2): Q toggling to the old value -31.5 ps, Q staying at it -41.0 ps, so a deck fixing the second state writes a hold 9.5 ps too small. The search runs both starting-Q states (Q toggles to the old value: pushout; Q stays: still) and keeps the larger (`sweep/flop.py` `hold_states`, `worst_of`); `tests/unit/test_flop_measure.py::test_worst_of_takes_the_larger_in_either_order`, the ngspice hold test; setup needs Q opposite the new value only. Side states of sdfxtp_1 and edfxtp_1 in their `signoff/pending` rows |
| 5 the latch has no valid clk_q_ref | not built yet (step 3) | rule in the `lucidflop:cell:sky130_fd_sc_hd__dlxtp_1` row: t_r from d_q_ref on the transparent plateau; a test that T0 ignores the GATE pulse width |
| 6 MC samples reuse the nominal clk_q_ref | not built yet (step 7) | rule in the `lucidflop:command:mc` row: each sample's own clk_q_ref after its draw, at least 17 transients a sample |

## Found while building

- Hold search floor. The plan bounds the search at -(related ramp + constrained ramp). On dfxtp_1
  (extracted, tt, both slews 10 ps) the hold rise_constraint search with Q still at the old value found
  the floor, -33.3 ps, still passing (a run of the hold search on 2026-12-19 with that floor; the same
  search with the new floor is run hold-ba005916c3f2, -41.0 ps): a D edge 33 ps before CLK is not yet captured (setup there is about
  50 ps), so no bracket existed. The floor is now the far offset's mirror, -(both ramps + 300 ps).
- Delay deck. The plan's delay deck holds one instance per grid point. A deck of 49 dfxtp_1 instances
  took 50 s to expand and 283 s for one 24 ns transient in ngspice-45 (1.26 GB; one batch run with
  `rusage all` on 2026-12-19, deck not kept); one instance stepped by
  `alter` takes about 1-2 s a point, so delay tables use one instance per step.
- Constraint budget. A cold rule-B search of dfxtp_1 runs 18 to 19 transients at the first grid point (budget
  16); stands in `signoff/pending` as `lucidflop:budget:constraint_point_cold`.
