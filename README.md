# lucidflop

Reference timing data for sky130 flip-flops, latches and clock gates, for STA code: Liberty that OpenSTA
and Yosys read, setup by two rules, and (in later build steps) metastability constants, mismatch Monte
Carlo and OpenSTA paths replayed in ngspice. Every number comes from lucidflop's own ngspice runs on the
kit under `$PDK_ROOT`; no table is copied from a shipped library.

Built now (architecture build steps 1 and 2, first part): `sky130_fd_sc_hd__dfxtp_1` at `tt_025C_1v80` on
two netlists, the kit's plain SPICE and the Magic extraction that `signoff extract` writes; CLK->Q
`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`, pin capacitances, and the D
`setup_rising` and `hold_rising` tables (`rise_constraint`, `fall_constraint`), each point solved in
every state of the cell's next_state. `lucidflop setup` (both rules) and `lucidflop hold` solve single
points. `lucidflop check unseen` holds each constraint table against direct searches at fixed points off
its grid. `lucidflop check mapping` has Yosys map a small design of ours with each written library.
CI does not rebuild the libraries: `lucidflop lib --from-figures --rerun` solves a fixed sample of
their committed figures again and writes each Liberty afresh from the figures. Everything not built
yet stands in `signoff/pending` with its reason.

## Set up a fresh machine

The machine needs `$PDK_ROOT` (holding `sky130A`), Python 3.11 or newer, ngspice, and `signoff` on PATH.

    make lib     # the main job: venv, `signoff extract`, both libraries into lib/extracted and lib/plain
    make test    # the tests: venv, then pytest (unit tests and the ngspice tests of tests/ngspice)

`make check` runs the project's gates on the committed libraries (`check unseen` on both netlists, `check
mapping` on each Liberty file). CI runs `bash .ci/run`: install, `make test`, extract, `make rebuild` (the
fixed sample of tests/cases/sample.toml solved again on both netlists and each Liberty written afresh
into build/lib), both signoff runs, `lucidflop check unseen` on both netlists, the Yosys mapping check
on every Liberty file under lib/, `signoff/pending`, with each stage's CPU time and their total, and
last the `lucidflop estimate` of the unseen-point gate for the six central cells. On a clean clone with
2 workers pinned to two cores by `taskset` (commit 584c72f) it took 8.5 min and 12.2 CPU-min: tests
3.2, the sample re-run 3.2 (1.8 min wall), signoff 0.4, the unseen-point gate 2.4 and 2.6 CPU-min.
The whole rebuild it replaces took 95.5 CPU-min and 49.0 min of a 55.7 min run (commit ba558d4). At
that run's 9.4 CPU-s a state solve, the unseen-point gate on every table of the six central cells
would take 29.5 CPU-min a netlist.

## Sign-off

`signoff` is a tool this project needs: it judges the written Liberty against fresh ngspice runs (arcs,
logic, liberty, the kit-table median, rebuilt views). Its last line decides: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means all that failed stands in `signoff/pending`.

    signoff extract signoff/extracted.toml sky130_fd_sc_hd__dfxtp_1   # build/extracted/CELL.spice
    signoff run signoff/extracted.toml
    signoff run signoff/plain.toml

`signoff/*.limits.toml` and `spec/gates.toml` are the specification's locked files; the project keeps
equal copies (`signoff lock` compares them).

## Commands

    lucidflop setup sky130_fd_sc_hd__dfxtp_1 --arc CLK:D --edge rise [--related-slew 0.05ns]
                    [--constrained-slew 0.05ns] [--load 2fF] [--netlist plain|extracted]
    lucidflop hold  sky130_fd_sc_hd__dfxtp_1 --arc CLK:D --edge rise [same options as setup]
    lucidflop lib --netlist extracted|plain --cells sky130_fd_sc_hd__dfxtp_1 [--out DIR] [--workers N]
    lucidflop lib --from-figures lib/plain/lucidflop_plain_tt_025C_1v80.json [--out DIR]
    lucidflop lib --from-figures lib/plain/lucidflop_plain_tt_025C_1v80.json --rerun tests/cases/sample.toml --out DIR
    lucidflop check unseen --netlist plain|extracted [--workers N]
    lucidflop check mapping --lib LIB [--design tests/cases/mapping/shift4.v --top shift4]
    lucidflop estimate build/records/unseen-plain.json build/records/unseen-extracted.json
    lucidflop pending [--check]
    lucidflop cells

`setup` and `hold` solve the point in every state of the cell's next_state (for dfxtp_1: Q starting
low and Q starting high) and print each state's value, its criterion and its reference, then the larger
value, which is the one a table takes. A state whose Q toggles passes on 10% clk-Q pushout (the shipped
header's violation_delay_degrade_pct) against its own clk_q_ref; a state whose Q stays passes when Q keeps
within 10% of its rail. `setup` also gives setup by the D-Q minimum (the first paper's rule, "Statistical
Design Framework of Submicron Flip-Flop Circuits Considering Process Variations", Section II.A) for each
state whose Q toggles. Both write a JSON record to build/records/ with every probe. `--netlist` defaults
to extracted (run `make extract` first). Bad input (an unknown cell, an arc the cell lacks, a slew or
load off the grid, a missing `$PDK_ROOT`) gives one line and exit code 2; a failed run exit code 1.

`lib` writes the Liberty and, beside it, a JSON file of every figure it is written from, one record a
line so that a rebuild's diff names the points that moved: each point of the dense delay grid, each
pin capacitance, each column's references, and every constraint point measured by the refinement,
kept in the grid or not, with each state's value, probe count and the start of its search (the
neighbours' warm start, the bracket it closed from, how many probes it widened by). `lib --from-figures
FILE` decides every grid again from those records with today's rules and writes the Liberty with no
simulation (byte-equal on the committed files); a rule that asks for a point the figures lack fails
and names it.

`lib --from-figures FILE --rerun tests/cases/sample.toml` first solves a fixed sample of the figures
again with today's code: on the extracted netlist the first and the last point of every cell's delay
grid and the shipped centre point (0.5 ns, 0.5 ns) of every constraint table, on the plain netlist the
same for dfxtp_1, and, by the sample's `[[rare]]` rules, the record with the widest bracket that had
to widen and the first record whose search met an unsettled probe. A delay point is measured as it was
built; a constraint point measures its column's references again and starts each state's search from
its recorded warm start, so unchanged code repeats the very same probes. Every state's value, each
reference and each delay figure must lie within 0.1 ps of its committed value, or the command fails
naming the point and state and writes nothing; it also fails when the kit, ngspice or a netlist is
not the one the figures were measured with. The new values are put in place and the Liberty is written
afresh, which signoff's `[[rebuilt]]` compares with the committed one.

`estimate` reads the records that `check unseen` writes (build/records/unseen-NETLIST.json: state
solves and CPU seconds) and prints the CPU of the unseen-point gate for every constraint table of the
six central cells in lucidflop/cells.toml at this run's CPU a state solve (design review T6).

`check unseen` reads the committed library's constraint tables and the fixed points of
`tests/cases/unseen/points.toml` (two a table, off the grid in both axes, one inside the last interval of
both axes; a points file that names a grid point, a point outside the grid, or a table without its two
points fails). At each point it searches every state of next_state with its own reference and keeps the
larger, and compares the table's bilinear value (OpenSTA's lookup) with it: each table's worst
|table - direct| must be within `unseen_abs_ps` of `spec/gates.toml` (3 ps). It prints a row a point and
exits 1 on a miss. Each search starts from the table's value +-8 ps and widens by doubling until its
bracket holds; the answer is the bracket's passing end either way.

`check mapping` runs our Yosys script (lucidflop/sta/map.ys: `synth`, `dfflibmap`, `abc` once the library
holds combinational cells, `stat`) on the design, here a 4-bit shift register. It fails when Yosys exits
non-zero or prints a warning or an error, or when an internal cell such as `$_DFF_P_` is left unmapped, and
prints the count of each library cell, the area that `stat` reports, and the library cell of each register.

## Method in brief

A whole library is a build (`make lib`), committed with the figures it was written from. CI does not
repeat it: it solves a fixed sample of those figures again and writes every model afresh from them
(`lib --from-figures --rerun`). A change to measurement code that moves a committed figure therefore
comes with `make lib` in the same commit, and its note says what moved and by how much.

- Thresholds, slew derate, units and index points from the shipped `tt_025C_1v80` header; driver a
  straight ramp whose 20-80% time is the index slew; delays from CLK 50% to Q's last 50% crossing.
- One ngspice process per worker in pipe mode, each step by `alter` + `tran`, only the measured vectors
  saved, `destroy all` after each step; a local process pool, one run folder per worker
  (`build/runs/wNN`). A worker keeps its ngspice session from job to job, so a library build loads
  the models once a worker.
- Result cache (`build/cache` or `$LUCIDFLOP_CACHE`): the key holds the step as sent to ngspice with
  every file path replaced by the sha256 of the file's content, the ngspice version, the model
  fingerprint, the digest of lucidflop/measure/readout.py (crossings, classification and the readout
  of each kind of step) with its thresholds, and the readout that read the step with its arguments (a
  setup probe and a hold probe can send the very same step; before the readout was part of the key a
  hold search read a setup probe's numbers). A copy of the project in another folder therefore
  hits every entry, a new extraction or a changed crossing rule misses, and a change to fitting code
  keeps the entries. Measured numbers only; only passing runs are stored.
- Delay tables: measured on the dense grid (the shipped 7x7 points and every midpoint), one instance per
  step; a point is added to an index where a midpoint misses bilinear interpolation by more than 2%, at
  most 9 points an axis. A deck of 49 instances (one per grid point) was tried once (ngspice-45 batch
  run with `rusage all`, 2026-12-19, deck not kept): 50 s to expand it and 283 s for one 24 ns
  transient, against about 1-2 s a point with one instance.
- Constraints: the states of a point come from next_state in lucidflop/cells.toml. A state is an
  assignment of the side inputs and the starting Q under which capturing the old and the new level of
  the tested pin differ; each state has its own criterion and reference, and the largest value is
  written. Offsets are signed. The search steps from the far offset (both ramps + 300 ps) with a
  doubling step towards the floor (its mirror), then closes the bracket to 0.1 ps (at most 40 steps).
  A state whose Q toggles gives each captured probe a margin, the pushout limit less its clk-Q, and
  its bracket closes by false position on the margins (the secant through the two probes nearest the
  edge, each step aimed just past the estimate); without margins at both ends it halves. A state whose
  Q stays has no margin (Q keeps its rail within millivolts or toggles in full) and halves. A warm
  start takes the linear prediction of the state's two neighbouring points, half-width the larger of
  8 ps and their difference, and widens by doubling up to the full range.
- Constraint tables (`setup_rising`, `hold_rising`; `rise_constraint` and `fall_constraint`; Q loaded by
  the first load index, 0.0005 pF): the grid starts from the shipped 3x3 points (0.01, 0.5, 1.5 ns).
  Round 1 measures every index point, every midpoint on every line and every cell centre; a later round
  measures the grid points it lacks and the midpoints of the intervals split in the round before, on
  the shipped lines of the other axis. An interval whose measured midpoint misses bilinear interpolation
  by more than 1 ps is split there, the two worst misses an axis a round, up to 9 points an axis; what
  still misses when an axis is full is listed in the library's comment header and its figures. At each
  point the state whose Q toggles is searched first, and each other state is probed once at that value:
  if it passes there its own constraint is no larger and the point is settled, else it is searched
  too from there up. At the shipped index points every state is searched in full, so that the figures
  hold each state's own value where the CI sample solves them again. A state's `clk_q_ref` is measured
  once a column (related slew), at the smallest constrained slew. Warm starts interpolate between the nearest solved points on either side in the
  column (half-width the larger of 2 ps and a tenth of their difference), else in the row, else
  extrapolate as above.
- The committed tables (runs lib-473183902b0c plain and lib-92c52bfdbac9 extracted, which read every
  step from the cache filled by builds lib-58ea4e09c3e1 and lib-2aa38c588a94 of the same measurement
  code, 4 workers each, the two builds side by side on the 8-core machine): every table reached 9x9 (105 points measured a
  table); the worst measured midpoint is 1.43 to 1.58 ps on the plain netlist and 1.58 to 2.25 ps on
  the extracted one, with 5 to 16 midpoints a table still past 1 ps where both axes were full (each
  listed in the library's comment header). A point took 10.0 (extracted) and 10.6 (plain)
  transients on average over all its states, its column's references apart: 7.4 and 7.9 where the
  search started from an interpolation, 29.6 and 30.1 at the 36 shipped points where every state is
  searched in full (17 to 47). Build CPU: 47.5 CPU-min plain and 53.3 CPU-min extracted, delays and
  capacitances included, against 37 and 40 before the shipped points were searched in every state
  (runs lib-bed72b7b5898, lib-423192c37a8c). That change moved four plain points by at most
  0.028 ps and no extracted one. `lucidflop check unseen` on them: worst |table - direct| 0.12, 0.87,
  0.18 and 0.66 ps (plain; setup rise, setup fall, hold rise, hold fall) and 0.95, 0.25, 0.20 and
  0.25 ps (extracted), against 3 ps. Signoff 1.6c records the constraint tables at 26.93% (plain) and
  11.37% (extracted) from the kit's at the median, a goal with no bound; the kit's constraint
  definitions differ from ours.
- References: `clk_q_ref` where two far offsets agree to 0.1 ps. A state whose Q stays takes the clk-Q
  of the failing capture below the floor. A probe's window then reaches at least twice that reference
  past the later edge, so a probe whose Q is still between the 10% bands there counts as failing. In a
  reference or delay run such an output is an error.
- Probe stimulus: the first clock edge and the first D move, which only set the starting state, ramp at
  10 ps, and Q must sit within 1% of its rail before the tested edges. The tested clock edge comes at
  least 2 ns after the first one, later only where an offset needs the room (the far offsets at slews of
  0.5 ns and more), so the probes near the edge share one history. Some inner nodes settle for
  nanoseconds after the first capture and the D move: with the tested edge as early as the offsets
  allowed, extracted dfxtp_1's setup rise with Q starting high came out 7.0 ps against 34.5 ps with the
  tested edge 4 ns after the first one (`make bench-quiet`, run bench-quiet-5f27904de1cb, 10 ps slews,
  0.5 fF). From 2 ns every state of the extracted netlist was within 0.07 ps of its value at 4 ns, while
  two Q-still states of the plain netlist (setup fall and hold fall, Q low) still moved 0.31 and 0.25 ps
  between 2 and 4 ns.
- PWL corners and tstop are on a 1 fs grid, because ngspice-45 stopped with "Timestep too small" at a
  corner between femtoseconds. A step that ngspice stops at its own tstop runs once more with tstop
  1 ps later (the readout keeps the plan's window); every other failure raises.
- Largest time step, chosen by `make bench-tmax` (run bench-tmax-9e54a7aced28, plain dfxtp_1, tt): the
  largest tmax whose figures move less than 0.1 ps against a run at half of it, at the first, middle and
  last diagonal points of the setup and hold rise and fall tables (every state's value and reference)
  and of the CLK->Q table (cell_rise, cell_fall, both transitions). Constraint probes use 2 ps. Delay
  points use 2 ps below 9 fF and 4 ps from 9 fF.

  | table | (0.01 ns, 0.01 ns) | (0.5 ns, 0.5 ns) | (1.5 ns, 1.5 ns) |
  |---|---|---|---|
  | setup rise | 4 ps | 4 ps | 4 ps |
  | setup fall | 2 ps | 4 ps | 4 ps |
  | hold rise | 4 ps | 4 ps | 4 ps |
  | hold fall | 2 ps | 2 ps | 2 ps |
  | CLK->Q at (0.01 ns, 0.5 fF), (0.122 ns, 9.0 fF), (1.5 ns, 162 fF) | 2 ps | 4 ps | 4 ps |

  At 4 ps hold fall moved 0.188, 0.116 and 0.125 ps along the diagonal; at 8 ps every point moved
  0.17 ps or more.

## Benchmarks

`make bench` solves dfxtp_1 setup rise and hold rise (plain netlist, 1.3 fF) at the first grid point
and at (0.5 ns, 0.5 ns), every state, first cold on an empty cache and then warm from the linear
prediction of the two neighbouring points on the diagonal (0.01, 0.255 and 0.5 ns). It prints the
transients of each state (reference + search), CPU seconds per point and per transient, and the CPU of
one probe as a cached step (tran, wrdata, read, destroy) against ngspice's own `rusage time` for the
same bare `tran`. `make bench-tmax` and `make bench-quiet` run the halving and the quiet-time ladder
above. None of them is a test and none runs in CI.

Figures of run bench-0d30c1b34e92 (8-core machine, 4 workers, nothing else running). Transients are
reference + search a state, each state searched in full; CPU seconds are this process and its ngspice,
the model load (8.5 to 9.5 s a session) apart.

| point | state | value (ps) | cold | warm | CPU s cold | CPU s a transient |
|---|---|---|---|---|---|---|
| setup rise (0.01, 0.01) ns | Q=0 toggles | 35.41 | 2 + 16 | 2 + 9 | 7.46 | 0.415 |
| | Q=1 still | 23.90 | 2 + 18 | 2 + 11 | 7.61 | 0.381 |
| setup rise (0.5, 0.5) ns | Q=0 toggles | 76.04 | 2 + 20 | 2 + 11 | 11.40 | 0.518 |
| | Q=1 still | 67.48 | 2 + 22 | 2 + 12 | 12.12 | 0.505 |
| hold rise (0.01, 0.01) ns | Q=0 still | -29.60 | 2 + 18 | 2 + 11 | 9.58 | 0.479 |
| | Q=1 toggles | -20.57 | 2 + 17 | 2 + 11 | 9.39 | 0.494 |
| hold rise (0.5, 0.5) ns | Q=0 still | -72.12 | 2 + 24 | 2 + 12 | 16.68 | 0.642 |
| | Q=1 toggles | -63.59 | 2 + 21 | 2 + 10 | 14.84 | 0.645 |

The searches of the toggling states, which close by false position on their clk-Q margin, took 1 to 2
transients fewer than the halving of run bench-e01b8ed802bc (2 + 18 to 22 cold, 2 + 11 to 12 warm);
the Q-still states, which still halve, took as many. The state whose Q toggles set setup and hold at
all four points. A cold point costs 15.1 to 31.5 CPU s, or 24.5 to 40.0 s with its model load, against
58.9 s for one setup point (one state, both rules) before issue 7 (`lucidflop setup` of the previous
code at (0.01 ns, 0.01 ns), 1.3 fF: 32 transients of 5.1 ns at 1 ps). A step cost 1.02 to 1.05 times
ngspice's own analysis time for the same bare `tran` (the solved probe of the Q=1 state, ten
interleaved repeats). Three goals were set: at most 10 warm search transients a state (missed: 9 to
12, because the extrapolation from two diagonal neighbours 16 to 28 ps apart sets the half-width), at
most 15 CPU s a point with its model load (missed; the 2 ns quiet time before the tested edge doubled
the transient at 10 ps slews), and at most 1.2 times the bare `tran` (met). In a table build a point
costs less than here: one state is searched and each other one probed once at its value, the
references are shared by the column, and most searches start from an interpolation (7.4 to 7.9
transients a point on average over all its states in runs lib-bed72b7b5898 and lib-423192c37a8c). The
misses stand in `signoff/pending` as `lucidflop:budget:` rows.

doc/design_review.rst holds the design review's findings (R1-R11, the second reading's S1-S6, T1-T10 and
the faults found while building), each with its severity, fix and the test or run that covers it.
