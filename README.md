# lucidflop

Reference timing data for sky130 flip-flops, latches and clock gates, for STA code: Liberty that OpenSTA
and Yosys read, setup by two rules, and (in later build steps) metastability constants, mismatch Monte
Carlo and OpenSTA paths replayed in ngspice. Every number comes from lucidflop's own ngspice runs on the
kit under `$PDK_ROOT`; no table is copied from a shipped library.

Built now (architecture build steps 1 and 2): `sky130_fd_sc_hd__dfxtp_1`, `sky130_fd_sc_hd__dfrtp_4`,
the scan flop `sky130_fd_sc_hd__sdfxtp_1` and the enable flop `sky130_fd_sc_hd__edfxtp_1` at
`tt_025C_1v80` on two netlists, the kit's plain SPICE and the Magic extraction that `signoff extract`
writes; CLK->Q `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` (the slowest data path
where a cell has several), dfrtp_4's RESET_B->Q `clear` arc (`cell_fall`, `fall_transition`), pin
capacitances, the `setup_rising` and `hold_rising` tables (`rise_constraint`, `fall_constraint`) of D,
SCD, SCE and DE, each point solved in every state of the cell's next_state, dfrtp_4's RESET_B
`recovery_rising` and `removal_rising` tables, the `min_pulse_width` of CLK (every cell) and RESET_B,
and sdfxtp_1's `test_cell` group. `lucidflop setup` (both rules) and `lucidflop hold` solve single
points. `lucidflop check unseen` holds each constraint table against direct searches at fixed points
off its grid, and `lucidflop check start` holds the snapshot that every constraint probe starts from
against the whole history it stands for. `lucidflop check mapping` has Yosys map a small design of ours
with each written library. CI does not rebuild the libraries: `lucidflop lib --from-figures --rerun`
solves a fixed sample of their committed figures again and writes each Liberty afresh from the
figures. Everything not built yet stands in `signoff/pending` with its reason.

## Set up a fresh machine

The machine needs `$PDK_ROOT` (holding `sky130A`), Python 3.11 or newer, ngspice, and `signoff` on PATH.

    make lib     # the main job: venv, `signoff extract`, both libraries into lib/extracted and lib/plain
    make test    # the tests: venv, then pytest (unit tests and the ngspice tests of tests/ngspice)

`make check` runs the project's gates (`check unseen` on both netlists, `check start`, `check mapping` on
each Liberty file). CI runs `bash .ci/run`: install, `make test`, extract, `make rebuild` (the
fixed sample of tests/cases/sample.toml solved again on both netlists and each Liberty written afresh
into build/lib), both signoff runs, `lucidflop check unseen` on both netlists, `lucidflop check start`,
the Yosys mapping check on every Liberty file under lib/, `signoff/pending`, with each stage's CPU time
and their total, and last the `lucidflop estimate` of the unseen-point gate for the six central cells.
On a clean clone with 2 workers pinned to two cores by `taskset` (commit a6dbdcd) it took 36.1 min and
64.7 CPU-min: tests 6.8, the sample re-run 14.5 (7.5 min wall), signoff 2.7 with the fault, the
unseen-point gate 17.5 (plain) and 18.5 CPU-min (extracted), the probe start pairs 4.3 CPU-min. The
whole rebuild it replaces took about 880 CPU-min for the four cells on the 8-core machine, the plain
build with its stopped first attempt (runs
lib-5c3d49dd12a4 and lib-f95d060d128e). The unseen-point gate took 7.0 CPU-s a state: its points lie
off the grid near the long slews, where the tested ramps are most of a probe, and each worker loads a
second deck for the histories. At that rate the gate on every table of the six central cells would
take 22.4 CPU-min a netlist.

## Sign-off

`signoff` is a tool this project needs: it judges the written Liberty against fresh ngspice runs (arcs,
logic, liberty, the kit-table median, rebuilt views). Its last line decides: only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means all that failed stands in `signoff/pending`.

    signoff extract signoff/extracted.toml sky130_fd_sc_hd__dfxtp_1   # build/extracted/CELL.spice
    signoff run signoff/extracted.toml
    signoff run signoff/plain.toml

signoff/extracted.toml plants the fault `dfrtp4_clkq_swap` (tests/faults/dfrtp4_clkq_swap.patch, a
deliberate test bug): its build writes the extracted library again from the committed figures, with the
writer's CLK->Q `cell_rise` and `cell_fall` of dfrtp_4 swapped, and signoff's faults check must see
its arcs check fail on that arc (it did, on CLK->Q fall, in the run before commit 8b75f42).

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
    lucidflop check start [--netlist plain|extracted] [--workers N]
    lucidflop check mapping --lib LIB [--design tests/cases/mapping/registers.v --top registers]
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
again with today's code: on the extracted netlist the first and the last point of every delay grid of
every cell, the shipped centre point (0.5 ns, 0.5 ns) of every constraint table of dfxtp_1 and
dfrtp_4, and the first point and the centre (0.01 and 0.5 ns) of their min_pulse_width tables, on the
plain netlist the same for dfxtp_1; of sdfxtp_1 and edfxtp_1, on both netlists, the first and last
delay points and the centre of one table each (SCE setup rise, and DE setup rise plain or D setup rise
extracted), and edfxtp_1's first CLK pulse width on the extracted netlist; and, by the sample's `[[rare]]` rules, the record with the widest bracket that had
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
points fails). At each point every state of next_state gets its own reference there, and the largest
constraint over the states is found as the build finds it: the states whose Q toggles are searched
first, and each later state is probed once at the larger value so far and searched only where it fails
there (passing there puts its own constraint at or below it). The table's bilinear value (OpenSTA's
lookup) is compared with that answer: each table's worst
|table - direct| must be within `unseen_abs_ps` of `spec/gates.toml` (3 ps). It prints a row a point and
exits 1 on a miss. Each search starts from the table's value +-8 ps and widens by doubling until its
bracket holds; the answer is the bracket's passing end either way. A table that cells.toml leaves out of a netlist's library (`left_out`, with the error that left it out) has no points on that netlist.

`check start` guards the probe start, which the unseen-point gate cannot see: its direct searches start
from the same snapshots as the tables, so a wrong snapshot would cancel there (design review T7). It
solves a fixed list of pairs (lucidflop/checks/start.py: setup rise of dfxtp_1 with Q starting high, at
(0.01, 0.01) and (1.5, 1.5) ns, on each netlist, 0.5 fF) twice, cold: from the state's snapshot, and
with the whole history run before the same probe. Each pair's two values must agree within 0.2 ps
(architecture section 2). It prints each pair with the transients and CPU seconds of both searches
and writes build/records/start.json; a pair past the limit exits 1.

`check mapping` runs our Yosys script (lucidflop/sta/map.ys: `synth`, `dfflibmap`, `abc` once the library
holds combinational cells, `stat`) on the design, here a 4-bit shift register with a fifth register
cleared asynchronously and a sixth loaded through an enable (tests/cases/mapping/registers.v), which
Yosys maps to dfxtp_1, dfrtp_4 and edfxtp_1. It fails when Yosys exits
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
- The clear arc of dfrtp_4 (RESET_B->Q `clear`, `positive_unate`: `cell_fall` and `fall_transition` on
  the shipped 7x7 grid and its added points): a clock edge on 10 ps ramps captures D = 1, CLK falls, and
  RESET_B falls at the index slew; the delay runs from RESET_B's 50% to Q's last 50% crossing. Every other
  sweep of dfrtp_4 holds RESET_B high (released).
- Recovery and removal of dfrtp_4 (`recovery_rising`, `removal_rising`, `rise_constraint`; index_1 the
  CLK slew, index_2 the RESET_B slew): the state holds RESET_B low from its history on, with D high, so Q
  is cleared, and releases RESET_B (rising) against CLK rising. Recovery is how far the release must
  lead CLK (50% to 50%) for the clock to capture D = 1 with at most 10% clk-Q pushout against its own
  clk_q_ref; removal is how far the release must lag CLK for Q to stay within 10% of 0 V. Each point is
  solved in two states that differ in their history: a clock edge while RESET_B holds, 2 ns before the
  tested edges, and RESET_B held from t = 0 with the clock idle, as after power-up; the larger is
  written, as for the states of next_state. Both are searched and refined as the setup and hold tables
  are.
- Scan and enable flops. sdfxtp_1's D, SCD and SCE and edfxtp_1's D and DE take their states from
  next_state like dfxtp_1's D: D of sdfxtp_1 with SCE=0 and SCD at either level, SCD with SCE=1 and D
  at either level, SCE with (D, SCD) = (0, 1) or (1, 0), D of edfxtp_1 with DE=1, and DE with D=1 and
  Q=0 or D=0 and Q=1, each with every starting Q under which the two captures differ (four states a
  point for sdfxtp_1, two for edfxtp_1). Each point's record names the state that set it. Where the
  tested pin does not pass straight to Q, the history loads the starting Q through other levels (DE
  high with D at Q's level, then D and DE move to the state's levels after the clock falls; SCE at its
  new level where SCD holds Q's level), chosen from next_state with the fewest moved pins. CLK->Q is
  measured through every data path (D with SCE=0 and SCD at either level, SCD with SCE=1 and D at
  either level; D with DE=1) and each table takes the slowest path's figure; the figures keep every
  path. The min_pulse_width probes hold the first of those paths (SCE=0 and SCD=0, or DE=1). The search
  probes the reference offsets beyond the far offset where the far offset fails (edfxtp_1's extracted
  DE setup rise reaches about 348 ps at 10 ps slews).
- min_pulse_width (one axis, the pulsed pin's own slew; Q loaded by the first load index): CLK's
  `rise_constraint` is the narrowest high pulse after which the flop still captures the new D with at
  most 10% clk-Q pushout against a pulse 2 ns wider, its `fall_constraint` the narrowest low pulse whose
  rising edge still does so, each the wider of capturing a 1 and capturing a 0, and RESET_B's `fall_constraint` the narrowest low pulse that clears Q to
  within 10% of 0 V. The width runs between the pulse's two 50% crossings, its edges ramp at the index
  slew, and it is bisected to 0.1 ps from the narrowest width the two ramps allow (back to back), which
  is the answer where it passes already; each probe runs its own history (a capture and 2 ns of quiet
  time), and its steps' cache key holds the digest of the pulse readout.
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
- The committed tables (runs lib-5f50b0095704 plain and lib-61328895510c extracted, 4 workers each, the
  two builds side by side on the 8-core machine): every table reached 9x9 (105 points measured a
  table); the worst measured midpoint is 1.44 to 1.58 ps on the plain netlist and 1.57 to 2.25 ps on
  the extracted one, with 5 to 16 midpoints a table still past 1 ps where both axes were full (each
  listed in the library's comment header). A point took 10.0 (extracted) and 10.6 (plain) transients
  on average over all its states, its column's references apart; a state whose search started from an
  interpolation took 6.4 and 6.7, and the 36 shipped points, where every state is searched in full,
  29.7 and 30.2 (17 to 47). Build CPU: 37.2 CPU-min plain and 43.2 CPU-min extracted (11.0 and
  12.5 min wall), delays and capacitances included, against 47.5 and 53.3 with every probe running its
  state's history (builds lib-58ea4e09c3e1, lib-2aa38c588a94). Against those tables (runs
  lib-473183902b0c, lib-92c52bfdbac9) the snapshot start moved the plain hold fall table by up to
  0.58 ps, plain hold rise by 0.21 ps, and every other table by 0.18 ps or less; no delay moved. The
  history probes placed their tested edges as late as long ramps needed, so they saw an older state
  there, and the plain netlist's stack charge still drifts with the state's age (see Probe start).
  `lucidflop check unseen` on them (CI of commit 55986fb): worst |table - direct| 0.12, 0.87, 0.17
  and 0.66 ps (plain; setup rise, setup fall, hold rise, hold fall) and 0.92, 0.25, 0.20 and 0.25 ps
  (extracted), against 3 ps. Signoff 1.6c records the constraint tables at 26.93% (plain) and 11.37%
  (extracted) from the kit's at the median, a goal with no bound; the kit's constraint definitions
  differ from ours.
- dfrtp_4 (runs lib-beef031dc67c plain and lib-a67c5e7938e8 extracted, the same builds as dfxtp_1's
  tables above, which they read from the cache): every constraint table reached 9x9 (105 points measured a
  table), its worst measured midpoint 1.43 to 2.64 ps. `lucidflop check unseen` on them: worst
  |table - direct| 0.20, 0.81, 0.19 and 0.60 ps on the plain netlist (D setup rise, setup fall, hold rise,
  hold fall), 1.50 ps removal, and 5.23 ps recovery at (1.3, 1.4) ns, past 3 ps, so the plain library
  leaves dfrtp_4's `recovery_rising` out (cells.toml `left_out`; the figures keep it and the library's
  comment header names the error); on the extracted netlist 0.88, 0.27, 0.78, 1.07, 2.61 (recovery) and
  1.44 ps (removal). Signoff 1.6c judged every arc of both cells (40 items extracted, 39 plain) and
  recorded the kit's medians at 3.57% (extracted) and 20.80% (plain) for delays and slews, 8.98% and
  32.21% for the constraints. With only the history that clocks once while RESET_B holds, removal came
  out 427 ps at (0.255, 1.0) ns on the plain netlist, where signoff's run from RESET_B held at t = 0
  still failed at 449 ps; the clock-idle history fails up to about 500 ps there, so both histories are
  solved now.
- sdfxtp_1 and edfxtp_1 (runs lib-5c3d49dd12a4 plain and lib-f95d060d128e extracted, which took
  dfxtp_1 and dfrtp_4 from the cache unchanged): every constraint table reached 9x9 (105 to 111 points
  measured a table), its worst measured midpoint 1.19 to 3.70 ps. At the first grid point the plain
  SCE setup rise is 173.33 ps, set by D=1 SCD=0 Q=1 (the other states 131.52, 75.58 and 55.15 ps), and
  the plain DE setup rise 192.26 ps, set by D=0 Q=1 (73.92 ps with D=1 Q=0); the figures name the state
  at every point. `lucidflop check unseen` on them: on the plain netlist every new table within
  0.83 ps but DE hold rise (2.81 ps) and SCE setup rise (3.28 ps at (0.3, 0.7) ns, past 3 ps, so the
  plain library leaves sdfxtp_1's SCE `setup_rising` out); on the extracted netlist within 1.44 ps but
  DE setup rise (3.16 ps at (1.3, 1.4) ns, so the extracted library leaves edfxtp_1's DE
  `setup_rising` out). Both stand in `signoff/pending` with their errors. Signoff 1.6c judged every arc
  of the four cells (85 items extracted, 84 plain) and recorded the kit's medians at 4.50% (extracted)
  and 21.65% (plain) for delays and slews, 9.96% and 24.62% for the constraints. CLK->Q of the four
  data paths of sdfxtp_1 lies within 0.6 ps of each other at every point measured (0.54 ps the most,
  extracted cell_rise at 0.01 ns). The builds took
  about 477 (extracted) and 407 CPU-min (plain, stopped once by F14 of doc/design_review.rst and resumed
  from the cache) on the 8-core machine with 4 workers each, 128 and 113 min wall.
- min_pulse_width at 0.01 ns (the same runs): CLK high 96.4 ps (dfxtp_1) and 119.3 ps (dfrtp_4), CLK
  low 128.0 and 125.1 ps, RESET_B low 251.7 ps on the plain netlist; 161.6, 193.9, 234.4, 234.3 and
  345.5 ps on the extracted one. Capturing a 0 set the low pulses and dfrtp_4's plain high pulse. At
  0.5 and 1.5 ns the two ramps back to back (833.3 and 2500 ps) already pass every kind.
- References: `clk_q_ref` where two far offsets agree to 0.1 ps. A state whose Q stays takes the clk-Q
  of the failing capture below the floor. A probe's window then reaches at least twice that reference
  past the later edge, so a probe whose Q is still between the 10% bands there counts as failing. In a
  reference or delay run such an output is an error.
- Probe start: each state of a cell (and Q load) has one history, run once and cached like any step:
  the first clock edge captures the starting Q and D moves to its old level, both on 10 ps ramps, and
  the run stops 2 ns after that clock edge. The voltage of every inner node of the instance there (the
  nodes of the netlist's subcircuit that are no port, 11 on dfxtp_1) is the state's snapshot. A probe
  starts with CLK low and D at its old level, and each inner node held to its snapshot value by a
  setter, a B-source `i = 1m * v(lf_en) * (v(target) - v(node))` whose enable is 1 until 2 ps and
  exactly 0 from 5 ps; its tested edges start at 10 ps, later only where an offset needs the room, and
  Q must sit within 1% of its rail before them. The DC operating point alone is not the history's
  state: the stack nodes between two off transistors keep charge from the capture (a_592_47# of the
  plain dfxtp_1 differs by more than 0.2 V between the snapshots of Q high and Q low, as
  tests/ngspice/test_snapshot_plain.py asserts). `make bench-snapshot` (run
  bench-snapshot-7c4a5dfb829e) solved every dfxtp_1 table at its first grid point and at (0.5 ns,
  0.5 ns) on both netlists from the snapshot and after the whole history, each probe the same but for
  its start: every state agreed within 0.001 ps. Idle setters (enable 0) move clk-Q by less than
  0.001 ps (tests/ngspice/test_snapshot_plain.py). Some states still drift with the state's age: from 2 to 32 ns
  the plain netlist's setup fall and hold fall with Q starting low moved 0.88 and 0.78 ps and the
  extracted netlist's 0.25 and 0.32 ps, every other state 0.22 ps or less (`make bench-quiet`, run
  bench-quiet-d30c6dfaeb89, 10 ps slews, 0.5 fF). The tables hold the state 2 ns after its capture at
  every slew. Before the snapshot start a tested edge as early as the offsets allowed gave extracted
  dfxtp_1's setup rise with Q starting high 7.0 ps against 34.5 ps (run bench-quiet-5f27904de1cb).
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
same bare `tran`, then runs `make bench-snapshot`. `make bench-snapshot` solves every dfxtp_1 table
(setup and hold, rise and fall) at its first grid point and at (0.5 ns, 0.5 ns) on both netlists, 0.5 fF,
cold on an empty cache, once from each state's snapshot and once after its whole history, and prints
each state's value both ways, its transients and its CPU seconds. `make bench-tmax` and `make
bench-quiet` run the halving and the quiet-time ladder above. None of them is a test and none runs in
CI.

Figures of run bench-snapshot-7c4a5dfb829e (8-core machine, 4 workers, beside run bench-quiet-d30c6dfaeb89
on 4 more). CPU seconds are this process and its ngspice, the model loads apart; a point's histories
took 0.6 to 1.0 CPU-s more, once for all its points.

| netlist | point | search transients a state | CPU-s a state, snapshot | CPU-s a state, history |
|---|---|---|---|---|
| plain | first grid point (0.01, 0.01) ns | 15 to 18 | 2.30 to 2.78 | 8.16 to 10.19 |
| plain | (0.5, 0.5) ns | 20 to 24 | 9.34 to 12.09 | 17.28 to 21.96 |
| extracted | first grid point (0.01, 0.01) ns | 12 to 18 | 2.58 to 4.16 | 7.76 to 10.46 |
| extracted | (0.5, 0.5) ns | 18 to 24 | 10.15 to 13.39 | 16.12 to 22.17 |

Both starts ran the very same probes and every state's value agreed within 0.001 ps. The snapshot cut a
state's CPU to 0.26 to 0.46 of the history's at 10 ps slews and to 0.52 to 0.67 at 0.5 ns, where the
tested ramps are more of the probe. The budget of architecture section 8, 3 CPU-s a state at 10 ps
slews, was met on the plain netlist and missed on the extracted one (7 of its 8 states); the cold
searches took up to 24 transients against 16. Both misses stand in `signoff/pending`.

Figures of run bench-1cb994a870e7 (8-core machine, 4 workers, nothing else running), every probe from
its state's snapshot. Transients are reference + search a state, each state searched in full; CPU
seconds are this process and its ngspice, the model loads of the two decks (probes and histories,
17.1 to 19.0 s a worker) apart.

| point | state | value (ps) | cold | warm | CPU s cold | CPU s a transient |
|---|---|---|---|---|---|---|
| setup rise (0.01, 0.01) ns | Q=0 toggles | 35.38 | 2 + 17 | 2 + 9 | 3.60 | 0.190 |
| | Q=1 still | 23.90 | 2 + 18 | 2 + 11 | 3.04 | 0.152 |
| setup rise (0.5, 0.5) ns | Q=0 toggles | 76.04 | 2 + 20 | 2 + 11 | 10.52 | 0.478 |
| | Q=1 still | 67.54 | 2 + 22 | 2 + 12 | 10.69 | 0.446 |
| hold rise (0.01, 0.01) ns | Q=0 still | -29.60 | 2 + 18 | 2 + 11 | 3.54 | 0.177 |
| | Q=1 toggles | -20.57 | 2 + 17 | 2 + 11 | 3.18 | 0.168 |
| hold rise (0.5, 0.5) ns | Q=0 still | -72.12 | 2 + 24 | 2 + 12 | 12.57 | 0.484 |
| | Q=1 toggles | -63.68 | 2 + 20 | 2 + 10 | 10.78 | 0.490 |

A cold point costs 6.7 to 23.4 CPU s, or 24.3 to 42.5 s with the two model loads, against 15.1 to
31.5 s (24.5 to 40.0 s with one load) after each state's whole history in run bench-0d30c1b34e92, and
58.9 s for one setup point (one state, both rules) before issue 7. A step cost 1.11 to 1.28 times
ngspice's own analysis time for the same bare `tran` (the solved probe of the Q=1 state, ten
interleaved repeats): the step's own work (wrdata, read, destroy) weighs more in a 0.37 ns probe than
in one that ran the whole history first (1.02 to 1.05 in run bench-0d30c1b34e92). All three goals were missed: at most 10 warm search transients
a state (9 to 12, because the extrapolation from two diagonal neighbours 16 to 28 ps apart sets the
half-width), at most 15 CPU s a point with its model load (the second deck's load counts here once a
worker), and at most 1.2 times the bare `tran` (1.28 and 1.21 at 10 ps slews). In a table build a point
costs less than here: one state is searched and each other one probed once at its value, the
references are shared by the column, the model loads are paid once a worker, and most searches start
from an interpolation. The misses stand in `signoff/pending` as `lucidflop:budget:` rows.

doc/design_review.rst holds the design review's findings (R1-R11, the second reading's S1-S6, T1-T10 and
the faults found while building), each with its severity, fix and the test or run that covers it.
