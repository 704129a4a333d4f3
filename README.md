# lucidflop

Reference timing data for sky130 flip-flops, latches and clock gates, for STA code: Liberty that OpenSTA
and Yosys read, setup by two rules, and (in later build steps) metastability constants, mismatch Monte
Carlo and OpenSTA paths replayed in ngspice. Every number comes from lucidflop's own ngspice runs on the
kit under `$PDK_ROOT`; no table is copied from a shipped library.

Built now, at `tt_025C_1v80` on two netlists: the flops `sky130_fd_sc_hd__dfxtp_1` and
`sky130_fd_sc_hd__dfrtp_4`, the scan flop `sky130_fd_sc_hd__sdfxtp_1`, the enable flop
`sky130_fd_sc_hd__edfxtp_1`, the latch `sky130_fd_sc_hd__dlxtp_1`, the clock gate
`sky130_fd_sc_hd__dlclkp_1`, the path cells mux2i_1, fa_2, a221oi_1 and xor2_1 and the mapping cells
inv_1, buf_1, nand2_1 and nor2_1. The two netlists are the kit's plain SPICE and the Magic extraction that `signoff extract`
writes; CLK->Q `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` (the slowest data path
where a cell has several), dfrtp_4's RESET_B->Q `clear` arc (`cell_fall`, `fall_transition`), pin
capacitances, the `setup_rising` and `hold_rising` tables (`rise_constraint`, `fall_constraint`) of D,
SCD, SCE and DE, each point solved in every state of the cell's next_state, dfrtp_4's RESET_B
`recovery_rising` and `removal_rising` tables, the `min_pulse_width` of CLK (every cell) and RESET_B,
and sdfxtp_1's `test_cell` group; the latch's GATE->Q and D->Q, its `setup_falling` and `hold_falling`
tables and GATE's `min_pulse_width`, the clock gate's CLK->GCLK, its GATE `setup_rising` and
`hold_rising` and CLK's `min_pulse_width`; and every `combinational` arc of the eight gates, a pin whose
output follows it under some side inputs and opposes it under others with a `positive_unate` and a
`negative_unate` timing group. `lucidflop setup` (both rules) and `lucidflop hold` solve single
points. `lucidflop check unseen` holds each constraint table against direct searches at three points
off its grid and against every point its build measured off the grid, and `lucidflop check start`
holds the snapshot that every constraint probe starts from against the whole history it stands for. `lucidflop check mapping` has Yosys map two small designs of ours
with each written library, `lucidflop check sta` has OpenSTA time the pipeline tests/cases/pipe3.v on the
extracted library alone, and `lucidflop check complete` holds every catalogue arc to being written or
listed. CI does not rebuild the libraries: `lucidflop lib --from-figures --rerun`
solves a fixed sample of their committed figures again and writes each Liberty afresh from the
figures. Everything not built yet stands in `signoff/pending` with its reason.

## Set up a fresh machine

The machine needs `$PDK_ROOT` (holding `sky130A`), Python 3.11 or newer, ngspice, and `signoff` on PATH.

    make first   # the main job at one point: venv, `signoff extract` of dfxtp_1, one setup point on it
    make test    # the tests: venv, `signoff extract`, then pytest (unit tests and tests/ngspice)

`make first` runs `lucidflop setup sky130_fd_sc_hd__dfxtp_1 --arc CLK:D --edge rise` on the extracted
netlist at the first grid point (10 ps slews, 0.5 fF), both states and both rules. On a fresh clone with
an empty HOME and an empty cache, pinned to two cores by `taskset`, it took 46 s wall and 44 CPU-s, the
venv's installation from PyPI and the extraction included. Its bar counts the point's transients
against an estimate from the committed figures and says it is loading models for its first two steps
(13 s of the 21 s the command ran).

`make lib` rebuilds both libraries of the fourteen cells and costs far more: the four flops alone took
757.6 CPU-min on the plain netlist and 835.4 on the extracted one from an empty cache (runs
lib-05f776dc79e0 and lib-090d61d8c048, 8-core machine, 4 workers a netlist, 209 and 229 min wall). Before it starts,
`lucidflop lib` prints the points it will measure (delay points, pin capacitances, constraint points,
pulse widths) and its estimate of the CPU, the transients in the committed figures of the same netlist
times that build's CPU a transient (0.59 CPU-s plain, 0.71 extracted, in lucidflop/cost.py). A cell
that the figures lack gets no estimate.

`make check` runs the project's gates (`check unseen` on both netlists, `check start`, `check mapping` of
both designs on each Liberty file, `check sta`, `check complete`). CI runs `bash .ci/run`: install, `make test`, extract, `make rebuild` (the
fixed sample of tests/cases/sample.toml solved again on both netlists and each Liberty written afresh
into build/lib), both signoff runs, `lucidflop check unseen` on both netlists, `lucidflop check start`,
the Yosys mapping check of both designs on every Liberty file under lib/, `check sta` on the extracted
library, `check complete`, `signoff/pending`, with each stage's CPU time
and their total, and last the `lucidflop estimate` of the unseen-point gate for the six central cells.
On a clean clone with 2 workers pinned to two cores by `taskset` (commit 1ce51a3, all fourteen cells) it
took 35.4 min and 58.0 CPU-min: tests 13.8, the sample re-run 16.5 (8.5 min wall), signoff 2.3, the
unseen-point gate 7.8 (plain) and 9.8 CPU-min (extracted), the probe start pairs 7.4 CPU-min, the
mapping, pipe3 and completeness checks under 0.1 each. The CI of commit 6e7c67d, with the same sample and 8
fewer tests, took 43.4 min and 71.2 CPU-min. CI solves that sample again instead of running
`make lib`. The gate solves the first-interval point of every table and reads the inside and last
points that the build solved, solving those of one setup and one hold table a cell again. Its estimate
for every table of the six central cells is 6.1 CPU-min plain and 8.3 extracted in the CI of 1ce51a3 (116 state
solves for one point of each table, sdfxtp_1's SCE taking eight states).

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
    lucidflop lib --from-figures lib/plain/lucidflop_plain_tt_025C_1v80.json --unseen-points [--workers N]
    lucidflop lib --from-figures lib/plain/lucidflop_plain_tt_025C_1v80.json --remeasure min_pulse_width CELL:PIN
    lucidflop check unseen --netlist plain|extracted [--workers N]
    lucidflop check start [--netlist plain|extracted] [--workers N]
    lucidflop check mapping --lib LIB [--design tests/cases/mapping/registers.v --top registers]
    lucidflop check sta --lib LIB [--design tests/cases/pipe3.v --sdc tests/cases/pipe3.sdc --top pipe3]
    lucidflop check complete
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
to extracted (run `make extract` first). For the latch (`lucidflop setup sky130_fd_sc_hd__dlxtp_1 --arc
GATE:D --edge fall`) and the clock gate (`--arc CLK:GATE`) the states are the two levels the cell held
before its window opened, each judged against its own D-Q with GATE open or GCLK rise delay; the
latch's rule A, the end of its D-Q plateau, is not built yet, and a clock gate has none.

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
extracted), and edfxtp_1's first CLK pulse width on the extracted netlist; of dlxtp_1 and dlclkp_1, on
both netlists, the first and last points of GATE->Q and CLK->GCLK, the first of D->Q, the centre of
their setup rise and hold fall tables and the first point of their min_pulse_width tables; and, by the sample's
`[[rare]]` rules, the record with the widest bracket that had to widen, the first record whose search
met an unsettled probe, and the first record with a step that needed a change of the "Timestep too
small" ladder. A delay point is measured as it was built; a constraint point measures its column's
references again and starts each state's search from its recorded warm start, so unchanged code
repeats the very same probes. Every state's value, each reference and each delay figure must lie
within 0.1 ps of its committed value, and every record must meet the very ladder changes it names, or
the command fails naming the point and state and writes nothing; it also fails when the kit, ngspice
or a netlist is not the one the figures were measured with. The new values are put in place and the Liberty is written
afresh, which signoff's `[[rebuilt]]` compares with the committed one.

`estimate` reads the records that `check unseen` writes (build/records/unseen-NETLIST.json: state
solves and CPU seconds of each rule point) and prints the CPU of the unseen-point gate for every
constraint table of the six central cells in lucidflop/cells.toml, three points a table, at the CPU a
state solve of each rule point took in this run (design review T6 and U7).

`check unseen` holds every constraint table of a committed library to points off its written grid
(index_1 the related pin's transition, index_2 the constrained pin's), each within `unseen_abs_ps` of
`spec/gates.toml` (3 ps) of OpenSTA's bilinear lookup. Three fixed points a table are placed by a rule on
that grid: 0.3 into the first interval of both axes, 0.3 into the interval of each axis that holds its
middle, and 0.7 into the last interval of both axes. The first is solved afresh on every table, as the
build solves a point. The inside and last points were solved by the build and are read from the figures;
those of one setup and one hold table a cell are solved again from their recorded starts and must repeat
within 0.1 ps. Every point that the build measured off the written grid is read from the figures as well
(a midpoint on a grid line counts as off the grid). The library and its figures must come from one build
run, and the figures reader fails on a constraint or point record whose value is not the largest of its
searched states or whose states hold anything but finite numbers. The command prints a row a fixed point
(its source: solved now, or the build's), each repeated build point, and for each table its worst fixed
point, its worst figure point and PASS or FAIL; it exits 1 on a miss. Its record
(build/records/unseen-NETLIST.json) keeps the state solves and CPU seconds of each rule point, which
`estimate` prices apart. A table that cells.toml leaves out of a netlist's library (`left_out`, with the
error that left it out) gets no point on that netlist. `lib --from-figures FILE --unseen-points` solves
the inside and last points of committed figures as a build does (doc/method.rst gives the rules).
`lib --from-figures FILE --remeasure` measures some tables again with today's code, as `make lib` would,
and keeps every other record: `min_pulse_width` takes every such table, and `CELL:PIN` every constraint
table of the pin with its unseen-gate points. The figures' inputs then list what was measured again
and the code digest it was measured with, and the run id follows them.

`check start` guards the probe start, which the unseen-point gate cannot see: its direct searches start
from the same snapshots as the tables, so a wrong snapshot would cancel there (design review T7). It
solves a fixed list of pairs (lucidflop/checks/start.py: setup rise of dfxtp_1 with Q starting high, at
(0.01, 0.01) and (1.5, 1.5) ns, on each netlist, 0.5 fF, and both held levels of dlxtp_1's setup fall
and dlclkp_1's hold fall, the held 1 at both points and the held 0 at the first, and sdfxtp_1's SCE setup
rise D=0 SCD=1 Q=0 via SCD at the first point on the plain netlist) twice, cold: from the state's snapshot, and
with the whole history run before the same probe. Each pair's two values must agree within 0.2 ps
(Method, Probe start). It prints each pair with the transients and CPU seconds of both searches
and writes build/records/start.json; a pair past the limit exits 1.

`check mapping` runs our Yosys script (lucidflop/sta/map.ys: `synth`, `dfflibmap`, `abc` once the library
holds combinational cells, `stat`) on the design, here a 4-bit shift register with a fifth register
cleared asynchronously, a sixth loaded through an enable and a latch open while `gate` is high
(tests/cases/mapping/registers.v), which Yosys maps to dfxtp_1, dfrtp_4, edfxtp_1 and dlxtp_1. It fails
when Yosys exits non-zero or prints a warning or an error, or when an internal cell such as `$_DFF_P_` is
left unmapped, and prints the count of each library cell, the area that `stat` reports, and the library
cell of each register. Yosys warns of every latch it infers, so the script turns that one warning into a
plain log line.

A library with no cell that holds a `latch` group cannot map the latch, and `dfflibmap` would stop on
it, so the script hides the plain latches from `dfflibmap` (`chtype` to a type of our own and back). The
latch then stays `$_DLATCH_P_`, and the check passes with the latch named as a known gap:

    latched                          none ($_DLATCH_P_ left)
    known gap: the library holds no cell with a latch group, so latch latched ($_DLATCH_P_) stays unmapped

Once the library holds a latch cell, the latch must map to it like every other register.

tests/cases/mapping/counter.v, a 4-bit counter with a synchronous enable and an asynchronous active-low
clear, needs glue logic, which `abc` maps onto the library's gates. A library with no combinational cell
leaves that glue as internal cells and the check names them as a known gap; once the library holds
gates, every cell of the result must come from it. The script runs `libcache -scl -disable`: Yosys 0.69
converts the library to a cached SCL file named after its path alone, reused while it is newer than the
library, and when ABC refuses a library of fewer than three gate functions it only warns that a rename
failed. With the cache off a library rewritten in place is read afresh and a refusal fails the check
with ABC's own reason.

`check sta` has OpenSTA read one library alone, link tests/cases/pipe3.v (three ranks of dfxtp_1 whose
register-to-register paths run through mux2i_1, fa_2, a221oi_1 and xor2_1) with tests/cases/pipe3.sdc,
and run `report_checks -path_delay min_max`. It fails on any OpenSTA warning or error line, and, because
OpenSTA drops the checks and paths of a missing arc without a word, on any arc that lucidflop/cells.toml
gives a cell of the linked design and the library lacks, naming it. It prints the worst setup path as
OpenSTA reports it and the worst hold slack. `check complete` reads the catalogue, both libraries and
`signoff/pending`: every arc of a built cell must be written in each library or listed (a
`lucidflop:left_out` row of that arc, or a row naming the cell), and every input needs a capacitance.

A design that also instantiates kit cells we do not characterise (an `and2_1`, say) is timed with
lucidflop/sta/with_kit.tcl. The script reads the kit's library from `$PDK_ROOT` first and ours second,
then the design, and prints `report_checks -path_delay min_max`:

    LUCIDFLOP_DESIGN=top.v LUCIDFLOP_TOP=top LUCIDFLOP_SDC=top.sdc sta -no_init -no_splash -exit lucidflop/sta/with_kit.tcl

`LUCIDFLOP_LIB` names our library (lib/extracted/lucidflop_extracted_tt_025C_1v80.lib by default). The
order matters. OpenSTA links each instance to the first library that holds its cell and times it with
the last library read that holds it, so every cell of ours takes our tables and pin capacitances and
every other cell takes the kit's. Read the other way round, the kit's timing would replace ours without a
word. Reports still name the kit's library for our cells (`report_dcalc` prints `Library:
sky130_fd_sc_hd__tt_025C_1v80`) although the numbers are ours. OpenSTA prints one kind of warning, twice
for each arc that lucidflop/cells.toml leaves out of our library (the arcs listed under Built libraries),
once for each of its two analysis points:

    Warning 1111: cell sky130_fd_sc_hd__tt_025C_1v80/sky130_fd_sc_hd__edfxtp_1 CLK -> DE timing group setup not found in cell lucidflop_extracted_tt_025C_1v80/sky130_fd_sc_hd__edfxtp_1.

It is printed while the libraries are read, whatever cells the design uses. For such an arc OpenSTA
keeps the kit's table, so a path through it is timed with the kit's numbers. A cell that our library
lacks altogether takes the kit's timing with no warning at all, which is why `check sta`, reading our
library alone, is what shows that our library covers a design. tests/unit/test_with_kit.py fails on any
other warning.

## Exit codes

| code | meaning |
|---|---|
| 0 | done |
| 1 | a run that failed or a gate that missed, or a cache, record, run or output folder that is full, read-only or missing |
| 2 | bad input: an unknown cell, arc or corner, a bad option, a missing or unreadable input file, a missing `$PDK_ROOT` or extraction, a missing tool (ngspice, yosys, signoff, magic, sta) |
| 130 | an interrupt (Ctrl-C) |

Every failure is one line on stderr that names the file or folder at fault where there is one. An
ngspice failure adds the last lines of its log. Each command runs ngspice and Yosys in a folder of its own,
build/runs/COMMAND-PID-RANDOM (a pool's workers in its wNN folders), with HOME pointed into it, so that
neither tool writes into the user's home folder. The folder is removed when the command ends, unless
the command failed and its message names a file in it. An interrupt ends every ngspice and worker of
the command, stores no half-done cache entry and removes the folder.

## Method

lucidflop measures every figure in ngspice on the kit's models, with each input driven by a straight
ramp at the index slew. CLK->Q delays and transitions come from one transient a grid point, and each
pin capacitance from the charge its source delivers over a swing. Setup, hold, recovery and removal
are the offset between the tested pin and the clock at which the flop stops capturing within 10% clk-Q
pushout (or stops keeping Q at its rail), searched to 0.1 ps. Each constraint point is solved in every
state of the cell's next_state function and the largest value is written, and each state of
sdfxtp_1's SCE after a load of Q through D and through SCD, since the cell keeps a trace of the path.
Each probe starts from a snapshot of its state's history rather than running the history again.
min_pulse_width is the narrowest pulse after which the flop still captures, or the clear still clears,
and its table gains slew points where the cell's own need meets the two ramps back to back. The latch (dlxtp_1) and
the clock gate (dlclkp_1) are solved after each level they held before their window opened, the larger
written. The latch's setup holds D-Q within 10% of D-Q with GATE open, and the clock gate's GCLK must
be a full-swing pulse whose rise is within 10% of its reference delay, or stay low. In a clock-gate
probe CLK stays high for 1 ns plus its ramp. A gate's delays are measured at every level of its other inputs that
lets the input move the output, each table taking the slowest, and a pin that moves the output both ways
(xor2_1's inputs, fa_2's SUM, mux2i_1's S) gets a `positive_unate` and a `negative_unate` timing group.

Each table starts from the shipped library's index points, and points are added where a measured
midpoint misses bilinear interpolation. Every measured point goes into the figures file beside the
library, so the Liberty can be written again from the figures with no simulation. A build is committed
with its figures, and CI solves a fixed sample of them again instead of rebuilding.

doc/method.rst gives the rules and their numbers.

## Built libraries

The committed libraries are runs lib-939ec432f99c (plain) and lib-f33cc891eabf (extracted): the figures
of runs lib-e6d8e82fb705 and lib-839a94521add with every min_pulse_width table measured again
(`lucidflop lib --from-figures FILE --remeasure min_pulse_width`, 4 workers a netlist, the two netlists
side by side, about 10 min wall each, from an empty cache), and every grid decided again from them. The
min_pulse_width tables now hold 241 (plain) and 219 (extracted) measured points from 3026 and 2957 probes;
the 153 and 139 points the earlier runs had measured came out equal to theirs. Runs lib-e6d8e82fb705 and
lib-839a94521add hold the figures of runs lib-032072a488b5 and lib-df529f62949f with every
min_pulse_width table and the four SCE tables of sdfxtp_1 measured again (`--remeasure min_pulse_width
sky130_fd_sc_hd__sdfxtp_1:SCE`, 3 and then 4 workers a netlist). A whole `make lib` from an empty cache
was not run for any of them. The SCE tables hold 979 (plain) and 867 (extracted) points, their states
searched in 26016 and 22589 probes. Runs lib-032072a488b5 and lib-df529f62949f were written by
`make lib` (2 workers a netlist, 31 and 35 min wall) from the cache of the earlier runs, every record of
the flops, the latch and the clock gate equal to theirs, with the eight gates measured afresh. Their
four flops were built from an empty cache in runs lib-05f776dc79e0 and lib-090d61d8c048, 4 workers a
netlist, the two builds side by side on the 8-core machine, and hold 5397 and 5084 constraint points
from 76587 and 70431 transients. The latch and the clock gate joined them with 3 workers a netlist (about
40 and 45 min wall, side by side), and `make lib` then wrote each library again from the cache: every
record of the four flops came out equal to that of the earlier runs. dlxtp_1 holds 516 (plain) and 552
(extracted) constraint points from 8626 and 9000 transients, dlclkp_1 553 and 634 from 8959 and 9412.

- Latch and clock gate. Every constraint table of both cells passed `lucidflop check unseen` (worst
  fixed point 0.25 to 1.23 ps plain, 0.21 to 0.87 ps extracted; worst off-grid point of the build 1.15 to
  1.42 ps and 1.25 to 1.42 ps), and signoff 1.6c passed every arc item of both (capacitance, setup,
  hold, delay, slew and pulse). Their delays and slews lie 20.3% (dlxtp_1) and 14.4% (dlclkp_1) from the
  kit's tables at the median on the plain netlist and 6.3% and 3.5% on the extracted one, computed from
  signoff's reference tables. At the first grid point (10 ps slews, 0.5 fF) the held level moved the
  plain tables by up to 5.1 ps:

  | table (plain) | held 0 | held 1 | written, state |
  |---|---|---|---|
  | dlxtp_1 setup_falling rise_constraint | 141.33 | 140.95 | 141.33, Q=0 held=0 |
  | dlxtp_1 setup_falling fall_constraint | 34.17 | 39.29 | 39.29, Q=1 held=1 |
  | dlxtp_1 hold_falling rise_constraint | -136.60 | -136.17 | -136.17, Q=0 held=1 |
  | dlxtp_1 hold_falling fall_constraint | -28.29 | -31.42 | -28.29, Q=1 held=0 |
  | dlclkp_1 setup_rising rise_constraint | 91.06 | 94.21 | 94.21, M0=0 held=1 |
  | dlclkp_1 setup_rising fall_constraint | 113.71 | 115.52 | 115.52, M0=1 held=1 |
  | dlclkp_1 hold_rising rise_constraint | -39.04 | -37.54 | -37.54, M0=0 held=1 |
  | dlclkp_1 hold_rising fall_constraint | -102.70 | -104.67 | -102.70, M0=1 held=0 |

  min_pulse_width at 0.01 ns: GATE high 118.7 ps (plain) and 178.1 ps (extracted), CLK low 157.0 and
  272.8 ps (the tables' slew points are given with the flops' below).
- Path and mapping cells. 56 timing groups a netlist (xor2_1's A and B, fa_2's SUM from each input and
  mux2i_1's S as a `positive_unate` and a `negative_unate` group each), every arc of the eight gates
  passing signoff's arc items. Their delays and slews lie 6.6% (nand2_1) to 17.1% (fa_2) from the kit's
  tables at the median on the plain netlist and 2.5% (nor2_1) to 9.7% (buf_1) on the extracted one, from
  signoff's reference tables of the runs above. The delay grids take points up to 9 an axis where a measured midpoint
  misses by more than 2%, and go on to every dense point (13) where one still does. 34 (plain) and 30
  (extracted) of the 112 gate tables went past 9, most of them `cell_fall` under slow inputs (plain
  inv_1's to 13x13), and no measured midpoint off a written grid is left past 2% (worst 1.997%).
  Direct runs between grid points (`tests/ngspice/test_gate_between_plain.py`) give plain inv_1
  `cell_fall` at (1.2452 ns, 4.905 fF) 89.48 ps against 86.35 ps from the table (3.5%, where the
  9-point grid gave 83.39 ps), and six more points of inv_1 and nor2_1 B within 1.1% to 3.6%.
- pipe3 on the extracted library alone (`lucidflop check sta`): no OpenSTA warning, every catalogue arc
  of its five cells present; worst setup path r1_a/CLK -> r1_a/Q (dfxtp_1, 0.320 ns) -> u_fa2/SUM
  (0.571) -> u_mux2i/Y (0.051) -> r2_picked/D, arrival 0.942 ns against a required 1.868 ns (setup
  0.132 ns, 2 ns clock), slack 0.926 ns; worst hold slack 0.248 ns. On the plain library the same path
  arrives at 0.584 ns.

- Constraint grids. 54 of the 60 tables of the four flops went past 9 points on an axis. The tables of
  SCE and DE, whose largest value is set by different states in different parts of the grid, reached
  13x13 on both netlists (but the extracted SCE hold fall, 10x9). The worst measured off-grid point of
  each table lies at 1.12 to 1.51 ps on every other table, and at 1.45 to 4.07 ps on those of SCE and DE.
- `lucidflop check unseen` on every written table (records unseen-7c3bee93aeb1 plain and
  unseen-f473c90d94ea extracted, 4 workers): worst fixed point 0.20 to 2.39 ps (plain) and 0.19 to
  2.85 ps (extracted), worst figure point 1.15 to 2.95 ps and 1.12 to 1.72 ps, 33 and 32 tables passing.
  Six arcs missed 3 ps and are left out of their library, both tables of each, and stand in
  `signoff/pending` with their errors: plain dfrtp_4 `recovery_rising` (3.81 ps at its last fixed point,
  in a last interval whose midpoint the full axis left unmeasured), plain sdfxtp_1 SCE `hold_rising`
  (3.26 ps), plain edfxtp_1 DE `setup_rising` (3.86 ps), extracted sdfxtp_1 SCE `setup_rising` (3.24 ps),
  extracted edfxtp_1 DE `setup_rising` (3.91 ps) and `hold_rising` (4.07 ps), the last five at points
  their own build measured. After the SCE tables were measured again the same two SCE arcs still miss,
  and plain SCE `setup_rising` passes at 2.95 ps.
- "Timestep too small" met 43 records of each netlist (40 references and 3 constraint points): 82 steps
  ran through with their tested edge 1 fs later, and 2 (plain) and 1 (extracted) with the largest step
  halved; none needed the quartered step. The first of them in grid order joins the CI sample.
- Signoff 1.6c judged 363 arc items (plain) and 362 (extracted), all passing, and recorded the kit's
  medians at 12.51% (plain) and 5.07% (extracted) for delays and slews, 25.08% and 13.07% for the
  constraints, min_pulse_width among them (signoff runs of the libraries above, before their CI).
- At the first grid point the plain SCE setup rise is 176.16 ps, set by D=1 SCD=0 Q=1 via SCD (173.33 ps
  via D, the other six states 55.15 to 136.83 ps), and the plain DE setup rise 192.26 ps, set by D=0 Q=1
  (73.92 ps with D=1 Q=0); the figures name the state at every point. Solving each SCE state after both
  loading paths raised the SCE setup rise tables by up to 5.09 ps (plain) and 7.25 ps (extracted) at
  the points both builds measured, every one of them then set by a load through SCD, and moved the
  hold tables by 0.91 ps at most; the setup fall tables did not move. CLK->Q of the four data paths of sdfxtp_1 lies
  within 0.6 ps of each other at every point measured.
- min_pulse_width at 0.01 ns: CLK high 96.4 ps (dfxtp_1), 119.3 ps (dfrtp_4), 96.3 ps (sdfxtp_1) and
  199.1 ps (edfxtp_1), CLK low 128.0, 125.1, 143.6 and 159.6 ps, RESET_B low 251.7 ps on the plain
  netlist; on the extracted one CLK high 161.6, 193.9, 160.0 and 302.6 ps, CLK low 234.4, 234.3, 262.0
  and 332.2 ps, RESET_B low 345.5 ps. The need changes little with slew while the two ramps back to back
  grow as it does, and from 0.06 to 0.12 ns (plain) and 0.11 to 0.23 ns (extracted) on, the ramps
  already pass every kind of the CLK and GATE tables (RESET_B from 0.305 and 0.408 ns). Each of the 22
  tables (runs lib-939ec432f99c and lib-f33cc891eabf) kept the shipped 0.01, 0.5 and 1.5 ns and took 6 to
  9 more slew points (9 to 12 a table), two of them bracketing the bend 0.96 to 3.83 ps (plain) and 1.91
  to 7.66 ps (extracted) of slew apart, a span of 0.25 to 0.43 of 5% or 2 ps. Their worst measured
  midpoint off the written points lies at 0.03 to 0.46 of that bound, the largest 9.22 ps on extracted
  dfrtp_4's RESET_B at 0.1325 ns (bound 21.6 ps). Direct runs of the build's pulse search on these
  tables (21 December 2026, script not kept) at the quarter points of the three intervals around each
  bend, and at 0.0645, 0.0665 and 0.0675 ns on plain dfrtp_4's CLK high, 135 points, lie within 0.10 of
  the bound, the largest 1.45 ps (extracted sdfxtp_1 CLK low at 0.1478 ns); plain dfrtp_4's CLK high at
  0.0665 ns is 112.66 ps direct and 112.65 ps from the table. `tests/ngspice/test_pulse_between_plain.py`
  runs that point and plain edfxtp_1's CLK high at 0.1 ns.
- dfrtp_4's removal: with only the history that clocks once while RESET_B holds, removal came out 427 ps
  at (0.255, 1.0) ns on the plain netlist, where signoff's run from RESET_B held at t = 0 still failed at
  449 ps; the clock-idle history fails up to about 500 ps there, so both histories are solved.
- Probe start: against the tables of runs lib-473183902b0c and lib-92c52bfdbac9, which ran each probe's
  whole history, the snapshot start moved the plain hold fall table of dfxtp_1 by up to 0.58 ps, plain
  hold rise by 0.21 ps, and every other table by 0.18 ps or less; no delay moved.
- Largest time step (`make bench-tmax`, run bench-tmax-9e54a7aced28, plain dfxtp_1, tt): the largest
  tmax at which each point's figures move less than 0.1 ps against half of it.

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
bench-quiet` run the halving and the quiet-time ladder above. `make bench-retry` solves the CI sample
again once with no change and once with each change of the "Timestep too small" ladder made to every
step, against the committed figures. None of them is a test and none runs in CI.

| netlist | change | figures compared | largest move |
|---|---|---|---|
| plain | none | 100 | 0.0000 ps |
| plain | tested edge 1 fs later | 100 | 0.0018 ps |
| plain | largest step halved | 100 | 0.0800 ps |
| plain | largest step quartered | 100 | 0.0896 ps |
| extracted | none | 148 | 0.0000 ps |
| extracted | tested edge 1 fs later | 148 | 0.0012 ps |
| extracted | largest step halved | 148 | 0.0665 ps |
| extracted | largest step quartered | 148 | 0.0830 ps |

(Run bench-retry-6e539a83a20d, against the figures of commit 91aada5, whose listed sample points the
committed build repeats to the last digit; the largest moves were CLK->Q transitions at 0.01 ns and
0.5 fF.)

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
tested ramps are more of the probe. The budget of 3 CPU-s a state at 10 ps
slews was met on the plain netlist and missed on the extracted one (7 of its 8 states); the cold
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
