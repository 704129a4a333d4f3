Method
======

lucidflop measures every figure of its Liberty in ngspice transients of the cell on the kit's models,
at the corner's supply and temperature. A build (``make lib``) solves every point that a library needs,
writes the Liberty, and writes beside it a figures file with a record for each measured point. The
Liberty can be written again from the figures with no simulation, and CI does that after solving a
fixed sample of the figures again.

The build runs on a local process pool. Each worker keeps one ngspice process in pipe mode in its own
run folder (``build/runs/COMMAND-PID-TAG/wNN``, which the command removes when it ends), so the models
are loaded once a worker. A step is one transient. It sets every input source by ``alter``, runs
``tran``, saves only the measured vectors and ends with ``destroy all``. A step that leaves an input as the step before set it is refused, because its result
would then depend on the session and not on its own commands.


Thresholds and driver
---------------------

The thresholds, slew derate, units, operating conditions and index points come from the header and
cell groups of the shipped ``tt_025C_1v80`` library: input and output thresholds at 50%, slews between
20% and 80%, and ``slew_derate_from_library`` 1.0. No table value is taken from the shipped library.

Every input is driven by a straight ramp (the header's ``driver_model`` "ramp") whose 20-80% time is
the index slew times the slew derate, so its 0-100% time is that divided by 0.6. A ramp is placed by
the time at which it crosses the 50% input threshold. Every PWL corner and every ``tstop`` is rounded
to 1 fs, because ngspice-45 stopped with "Timestep too small" at corners that fell between
femtoseconds (dfxtp_1 setup at 0.255 ns slews, held in ``tests/ngspice/test_dfxtp_plain.py``). Edges
that only set up a state, such as the first clock edge and the data pin's move to its old level, ramp
at 10 ps whatever the tested slews are.

A crossing of a level is a passage from strictly one side of it to strictly the other. A delay runs
from the related pin's 50% crossing to Q's last 50% crossing towards the rail it ends at, because a
metastable Q may cross the threshold several times before it resolves. A transition is Q's last full
20-80% transit with no return through the first threshold, divided by the slew derate.

An output is settled when it lies within 10% of VDD of a rail. The time allowed for Q to make its swing
and settle is 1 ns plus 20 ns per pF of load. The slowest shipped delay point (1.5 ns slew into 162 fF)
takes about 2.5 ns from 0 to 100%, and this allows 4.2 ns there.


Offsets, clk_q and d_q
----------------------

A constraint probe places the constrained pin's edge at a signed offset from the rising clock edge,
50% to 50%. Setup and recovery use delta = t50(CLK) - t50(D), which is positive when D leads. Hold and
removal use eta = t50(D) - t50(CLK), which is positive when D lags. On both axes larger offsets pass,
and the edge may lie at a negative offset (the shipped dfxtp_1 hold reaches -518 ps).

clk_q runs from CLK's 50% crossing to Q's last 50% crossing, and d_q from the constrained pin's 50%
crossing to the same Q crossing, so d_q = delta + clk_q for setup. The constraint that a table holds is
the pass/fail edge of the criterion (rule B, found by the search below).

``lucidflop setup`` also gives setup by the D-Q minimum (rule A, from "Statistical Design Framework of
Submicron Flip-Flop Circuits Considering Process Variations", Section II.A) for each state whose Q
toggles. It scans delta in 4 ps steps from 8 ps below the rule B value until the least D-Q found has at
least 12 ps of scan above it, giving up 240 ps above the rule B value, and then fits a least-squares
parabola to 7 offsets over +-3 ps around that point. The fit needs at least 5 points over at least
+-2 ps, its least point inside them, a positive curvature and a vertex within the points. Otherwise
rule A has no answer there, and the command says so.


States from next_state
----------------------

Each constraint point is solved in every state of the cell's next_state (``lucidflop/cells.toml``), and
the largest value is written. A state is an assignment of the side inputs and of the starting Q under
which capturing the old and the new level of the tested pin give different Q. Each state has its own
criterion and its own reference, and each point's record names the state that set it. Asynchronous
pins are held at their released level (RESET_B high) in every sweep but their own.

For dfxtp_1's D the states are Q starting low and Q starting high. The pins of the scan and enable
flops get these states, each with every starting Q under which the two captures differ:

=================  ==========================================================  ================
Pin                Side inputs                                                 States a point
=================  ==========================================================  ================
sdfxtp_1 D         SCE=0, SCD at either level                                  4
sdfxtp_1 SCD       SCE=1, D at either level                                    4
sdfxtp_1 SCE       (D, SCD) = (0, 1) or (1, 0)                                 8
edfxtp_1 D         DE=1                                                        2
edfxtp_1 DE        D=1 with Q=0, or D=0 with Q=1                               2
=================  ==========================================================  ================

A state's history sets its starting Q with a first clock edge. Where the tested pin does not pass
straight to Q, that capture loads Q through other levels, chosen from next_state with the fewest moved
pins. For edfxtp_1's DE the capture has DE high with D at Q's level, and D and DE move to the state's
levels after the clock falls.

SCE picks which data path loads Q, and the cell keeps a trace of that path after it has settled, so
each SCE state is solved after both first captures and the larger is written. One capture has SCE low
with D at Q's level (via D), the other has SCE high with SCD at Q's level (via SCD), each moving the
fewest other pins, and every moved pin returns to the state's level after the clock falls. That makes
eight states a point, named with their path (``D=0 SCD=1 Q=0 via SCD``). On the plain netlist, at CLK
slew 0.0351 ns and SCE slew 1.185 ns, SCE setup rise of D=0 SCD=1 Q=0 is 243.5 ps via SCD and
239.2 ps via D. D and SCD do not pick the path, and their states keep the one capture above. At
that point a load through the other path moved no D setup or hold state by more than 0.23 ps, and the
SCD states from 3.5 ps lower to 3.4 ps higher, but never the largest state of a point by more than
0.08 ps, so it would not change their tables.

Recovery and removal of dfrtp_4 (``recovery_rising`` and ``removal_rising``, ``rise_constraint``,
index_1 the CLK slew and index_2 the RESET_B slew) hold RESET_B low from the history on, with D high so
that Q is cleared, and release RESET_B (rising) against CLK rising. Recovery passes where the clock
captures D = 1, and removal where Q stays cleared. Each point is solved in two states that differ in
their history. In one, a clock edge comes while RESET_B holds, 2 ns before the tested edges. In the
other, RESET_B holds from t = 0 with the clock idle, as after power-up. The larger is written, and both
are searched and refined as the setup and hold tables are.


Pass criteria
-------------

Each constraint names its criterion in ``lucidflop/cells.toml``, and each state takes the one that
fits what it must do (see Latch and clock gate for the last three).

===========  ======================  ===================================================================
Criterion    State                   Passes when
===========  ======================  ===================================================================
ff_pushout   flop, Q toggles         Q is captured at its new rail and clk_q is at most clk_q_ref times
                                     (1 + degrade_pct / 100)
q_still      flop, Q stays           Q stays within 10% of its rail over the whole window and ends there
latch_dq     latch, Q toggles        d_q is at most d_q_ref times (1 + degrade_pct / 100), with d_q_ref
                                     measured with GATE open, and the new value is held after GATE
                                     falls
gclk_pulse   clock gate, a 1         GCLK makes a full-swing pulse (from within 10% of 0 V to within
                                     10% of VDD and back) whose rise is within the pushout of its
                                     reference
gclk_low     clock gate, a 0         GCLK stays within 10% of 0 V over the whole window
===========  ======================  ===================================================================

degrade_pct is 10, the shipped header's ``violation_delay_degrade_pct``. Recovery uses ff_pushout and
removal uses q_still.

A captured probe of a state whose Q toggles has a margin, the pushout limit less its clk_q, which is
positive when it passes. A state whose Q stays has no margin, because Q either keeps its rail within
millivolts or toggles in full, so its excursion tells nothing of the distance to the edge.


Probe classification and references
-----------------------------------

At the end of its window a probe is captured (Q within 10% of VDD of the passing rail), not captured
(within 10% of the other rail) or unsettled (neither). Before the tested edges Q must lie within 1% of
VDD of its starting rail, or the probe raises, because an unsettled start would otherwise pass for a
wrong offset. In a search an unsettled probe fails. In a reference or delay run it is an error.

clk_q_ref is the clk-Q that the offset no longer moves, taken where two successive reference probes
agree to 0.1 ps. A state whose Q toggles is probed at the far offset (see Search and warm starts) and at
0.5, 1.0 and 1.5 ns past it, and takes the clk-Q of the passing capture. A state whose Q stays is probed
at the floor and at the same distances below it, and takes the clk-Q of the failing capture, where Q
moves the other way. No agreement within the four offsets is an error. The references of a table
column (one related slew) are measured once, at the smallest constrained slew.

The reference probes run for the related ramp plus the settle time after the later edge. Every later
probe runs for at least twice clk_q_ref after it, and for at least clk_q_ref plus Q's settling time
(CLK to Q's last exit from the 10% band), so that a probe at the pushout limit settles.


Probe start
-----------

Every constraint probe starts from a snapshot of its state's history instead of running the history
itself. Each state has one history for its Q load, run once in a second deck of the worker that also
saves the inner nodes, and cached like any step. The first clock edge captures the starting Q and D
moves to its old level, both on 10 ps ramps, and the run stops 2 ns after that clock edge. The voltage
there of every inner node of the instance (the nodes of the netlist's subcircuit that are not ports, 11
on dfxtp_1) is the state's snapshot. Q must lie within 1% of VDD of its rail there.

A probe starts with CLK low and D at its old level, and each inner node is held to its snapshot value
by a setter, a B-source ``i = 1m * v(lf_en) * (v(target) - v(node))``. The enable is 1 until 2 ps and
exactly 0 from 5 ps. The tested edges start at 10 ps, later only where an offset needs the room. Every
other step carries the same setters with the enable at 0 throughout, and idle setters move clk-Q by
less than 0.001 ps (``tests/ngspice/test_snapshot_plain.py``).

The DC operating point alone is not the history's state. The stack nodes between two off transistors
keep charge from the capture, and a_592_47# of the plain dfxtp_1 differs by more than 0.2 V between
the snapshots of Q high and Q low, as ``tests/ngspice/test_snapshot_plain.py`` asserts.

Note that the state's age matters. With the tested edge as early as the offsets allowed, extracted
dfxtp_1's setup rise with Q starting high came out 7.0 ps against 34.5 ps after 4 ns (run
bench-quiet-5f27904de1cb). From 2 to 32 ns of age the plain netlist's setup fall and hold fall with Q
starting low still moved 0.88 and 0.78 ps, the extracted netlist's 0.25 and 0.32 ps, and every other
state 0.22 ps or less (``make bench-quiet``, run bench-quiet-d30c6dfaeb89, 10 ps slews, 0.5 fF). The
tables hold the state 2 ns after its capture at every slew.

``lucidflop check start`` holds the snapshot to the history that it stands for. The unseen-point gate
cannot see a wrong snapshot, because its direct searches start from the same snapshots as the tables.
It solves the fixed pairs of ``lucidflop/checks/start.py`` cold, once from the snapshot and once with
the whole history run before the same probe, and each pair's two values must agree within 0.2 ps.


Latch and clock gate
--------------------

dlxtp_1 is a latch that is open while GATE is high. Its D constraints hold against GATE's fall
(``setup_falling`` and ``hold_falling``), with the offset signed as for a flop (setup: GATE's 50% less
D's; hold: D's less GATE's). dlclkp_1 is a clock gate whose latch is open while CLK is low, and GCLK is
CLK and the latch's node M0. Its GATE constraints hold against CLK's rise.

While the window is open, Q (or M0) follows the tested pin's old level, so that level starts every
probe and the logic leaves nothing else free. The cell still remembers the level it held before the
window opened: plain dlxtp_1 setup fall at (0.01, 0.01) ns came out 39.29 ps after holding 1 and 34.17
ps after holding 0 (``tests/ngspice/test_level_plain.py``). Each table point is therefore solved in two
states, one for each held level, and the larger is written. The clock gate's held level is the value its
latch captured at the previous CLK rise, since GCLK is low whenever CLK is and cannot show it.

A state's history captures the held level on 10 ps ramps, moves the tested pin to its old level and
opens the window. For the clock gate that is one CLK pulse, whose fall opens the latch. For the latch it
is a GATE pulse and then a second GATE rise, with the snapshot taken 2 ns after that rise. A latch probe
therefore starts with GATE high, and a clock-gate probe with CLK low.

=============  ==================  ======================================  ===========================
Cell, table    State               Passes when                             Reference
=============  ==================  ======================================  ===========================
dlxtp_1 setup  Q takes the new D   latch_dq                                d_q with GATE open, at the
                                                                           point's own D slew
dlxtp_1 hold   Q keeps the old D   q_still                                 the same
dlclkp_1       M0 captures a 1     gclk_pulse                              GCLK's rise delay with GATE
                                                                           far from the edge
dlclkp_1       M0 captures a 0     gclk_low                                the same
=============  ==================  ======================================  ===========================

d_q_ref is measured with GATE left open, so it cannot depend on the GATE pulse width. It depends
strongly on D's own slew, so each point takes its own, while GATE's slew does not enter it and the
columns share the runs through the cache. The clock gate's reference is taken as a flop's clk_q_ref:
where two probes 0.5 ns apart beyond the far offset agree to 0.1 ps, on the side of the offset where M0
captures a 1. In a clock-gate probe CLK stays high for 1 ns plus its own 0-100% ramp (50% to 50%), and
the window runs from CLK's fall. The pulse rule judges the rise delay and the full swing only, so the
table does not follow the CLK high time: hold_rising fall_constraint at (0.2, 0.3) ns moves less than
0.1 ps when CLK stays high 1 ns longer (``tests/ngspice/test_level_plain.py``).

The delay tables are GATE->Q (``rising_edge``, D moved in the middle of GATE's low phase) and D->Q
(``combinational``, GATE held high) of the latch, and CLK->GCLK (``combinational``, GATE held high) of
the clock gate. min_pulse_width of the latch is the narrowest GATE high pulse that passes either D to
Q with at most 10% GATE->Q pushout and holds it. That of the clock gate is the narrowest CLK low pulse
after which the latch holds either GATE level: a 1 gives a GCLK rise at most 10% past that of a wide
pulse, a 0 keeps GCLK low from CLK's fall on.


Combinational cells
-------------------

The path cells (mux2i_1, fa_2, a221oi_1, xor2_1) and the mapping cells (inv_1, buf_1, nand2_1, nor2_1)
have only ``combinational`` arcs. The senses of an input come from the output's function in
``lucidflop/cells.toml``: every level of the function's other inputs under which the output follows the
input gives the ``positive_unate`` group, and every level under which it moves against the input gives
the ``negative_unate`` group. A level under which the input does not move the output belongs to no
group. A pin with both (xor2_1's A and B, fa_2's SUM from each input, mux2i_1's S) is written as two
timing groups, as the kit's library does, and the catalogue's ``non_unate`` must agree with the
function, or the build stops.

===============  ===========  ==================================================
Arc              Sense        Side states
===============  ===========  ==================================================
nand2_1 A->Y     negative     B=1
xor2_1 A->X      positive     B=0
xor2_1 A->X      negative     B=1
mux2i_1 S->Y     positive     A0=1 A1=0
mux2i_1 S->Y     negative     A0=0 A1=1
fa_2 A->COUT     positive     B=0 CIN=1 and B=1 CIN=0
a221oi_1 C1->Y   negative     the nine levels of A1, A2, B1, B2 that keep Y free
===============  ===========  ==================================================

Each delay point of a group runs one transient a side state: the input rises and falls on its ramp with
the side inputs held, and the output's delays and transitions are read from its last 50% crossing and its
20-80% transit. Each of the four tables takes the slowest side state at that point, and the figures name
it. fa_2's other output carries 0.5 fF, the first load index. The output is given the flop's settle
time with its load scaled to the arc's last load index as 0.162 pF is dfxtp_1's, since the kit sizes
each cell's loads to its drive: xor2_1 at its last load, 77 fF, was still 11% short of its rail after
the unscaled 2.5 ns.


Search and warm starts
----------------------

A state's constraint is its smallest passing offset, found to 0.1 ps. The far offset is both ramps
(0-100%) plus 300 ps, and the floor is its mirror. Without the 300 ps, hold of extracted dfxtp_1 with Q
still at 10 ps slews passed at the floor of -33.3 ps.

A cold search probes the far offset, which must pass, and then steps towards the floor by a doubling
step (far - 16 ps, far - 48 ps, far - 112 ps and so on, the last clamped to the floor) until a probe
fails. A floor that passes is an error. Where the far offset fails, the offsets 0.5, 1.0 and 1.5 ns past
it are probed in turn, and the first that passes closes the bracket. edfxtp_1's extracted DE setup rise
(D=0, Q=1) needs this, since its edge lies at about 348 ps and the far offset at 333 ps for 10 ps slews.

The bracket is then closed to 0.1 ps in at most 40 steps. With margins at its ends it closes by false
position. The secant through the two probes whose margins lie nearest zero estimates the edge, and each
step aims past the estimate by at least 0.45 of the resolution, so that the farther end moves in too.
Where two steps did not halve the bracket, or where there are no margins, the step halves it. The
answer is the bracket's passing end.

A warm start gives the search a centre and a half-width. The probe at the centre plus the half-width
must pass and the one at the centre less the half-width must fail. Where either does not, the bracket
widens by doubling its distance from the centre, up to the far offset or the floor. A point of a table
takes its warm start from solved points of the same state:

1. between the nearest on either side in its column, their interpolation with a half-width of the
   larger of 2 ps and a tenth of their difference,
2. else between the nearest on either side in its row, in the same way,
3. else from the two nearest in its column or row, their linear prediction with a half-width of the
   larger of 8 ps and their difference (8 ps from a single neighbour).

A point with no solved neighbour is searched cold. A column (one related slew) is one job, solved in
increasing constrained slew, and the columns of the longest ramps go first.

At each point the states whose Q toggles are searched first, since their searches close by false
position. Each later state is probed once at the largest value so far. Where it passes there its own
constraint is no larger and the point is settled. Where it fails it is searched upwards from that value,
with a half-width of the larger of 2 ps and the distance to its own warm start. At the shipped index
points every state is searched in full, so that the figures hold each state's own value where the CI
sample solves them again.


Delay tables
------------

CLK->Q ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` come from one
transient a point with three clock edges. E1 captures D = 0, E2 captures D = 1 (Q rises) and E3
captures D = 0 (Q falls). D moves on 10 ps ramps midway between clock edges, half a period from every
rising clock edge, and half a period is the clock ramp plus the settle time. Each edge is read from
half a period before it, where Q must sit at its starting rail, and Q must reach its new rail.

A cell with several data paths is measured through each one with its side pins held (for sdfxtp_1, D
with SCE=0 and SCD at either level and SCD with SCE=1 and D at either level, for edfxtp_1, D with
DE=1). Each table takes the slowest path's figure, and the figures keep every path.

Each table is measured on the dense grid, the shipped 7x7 points and every midpoint of both axes, with
one cell instance a step. Starting from the shipped points, the worst midpoint that misses bilinear
interpolation by more than 2% adds its index point, on the axis whose addition removes the larger
error, and this repeats up to 9 points an axis. Where a midpoint still misses, the axes go on to every
dense point (13). Filling to 9 first keeps the tables that meet 2% within 9 points as they were, since
with more room the loop would grow a full axis instead of turning to the other. Under a slow input the
fall delay of a small gate is strongly convex at small loads (plain inv_1 ``cell_fall`` at 1.2452 ns
and 4.905 fF was 6.8% off with 9 points an axis), and those tables need the dense axes. The build then
holds every dense point off the written grid to 5% or 2 ps, whichever is larger, and stops with the
table's name where one misses. The library's comment header gives each table's added points and its
worst remaining midpoint. A deck of 49 instances, one a grid point, was tried once
(ngspice-45 batch run, deck not kept). It took 50 s to expand and 283 s for one 24 ns transient,
against about 1 to 2 s a point with one instance.


Constraint tables and refinement
--------------------------------

The ``setup_rising`` and ``hold_rising`` tables (``rise_constraint`` and ``fall_constraint``) and the
recovery and removal tables start from the shipped 3x3 index points (0.01, 0.5 and 1.5 ns on both
axes). Q is loaded by the first load index of the cell's delay tables (0.0005 pF).

Round 1 measures every shipped index point, every midpoint on every line and every cell centre. An
interval whose measured point misses bilinear interpolation by more than 1 ps is split at its midpoint
while its axis has fewer than 9 points. From 9 points up to 13 the limit is 1.5 ps, so that two edge
misses of one sign still leave a cell's centre within 3 ps. A miss at a cell centre splits the axis
whose split leaves the smaller error there, or both where neither split brings it within the limit.
The worst misses go first, at most two splits an axis a round.

A later round measures the new grid points, the midpoints of the new intervals on the shipped lines of
the other axis, and the centre of every cell whose four corners were set by more than one state of
next_state. We measure those centres because a state change inside a cell is where bilinear
interpolation fails. Rounds end when nothing is split and no such cell waits for its centre.

The midpoints of the intervals made by the splits that fill an axis (13 points) are not measured. The
library's comment header gives their number, each table's worst measured off-grid point and the number
of measured points past 1 ps. The 13 points and the 1 ps and 1.5 ps limits apply to constraint tables
only. Every measured point stays in the figures, whether the grid kept it or not.


Pin capacitance
---------------

Each input pin's capacitance is its charge over swing. The pin is ramped from 0 V to VDD and back on
50 ps slews while every other input holds a side state, and the charge its source delivers over each
edge, summed for the 2 ns to the next edge, divided by VDD is the rise or fall capacitance. Every
combination of the other inputs' levels is run, and ``rise_capacitance`` and ``fall_capacitance`` are
the largest over them. ``capacitance`` is their mean. Q is loaded by 0.5 fF.

A second method integrates the small-signal C(V) of a one-point ``ac`` analysis at 19 DC levels over
the swing. It omits the switching of inner nodes, so the two agree only roughly.
``tests/ngspice/test_dfxtp_plain.py`` holds them within 25% to catch a factor of 2 or a swapped pin.


Clear arc
---------

dfrtp_4's RESET_B->Q ``clear`` arc (``positive_unate``, ``cell_fall`` and ``fall_transition``) is
measured on its shipped 7x7 grid and refined as the delay tables are. A clock edge on 10 ps ramps
captures D = 1, CLK falls, and once Q has settled RESET_B falls at the index slew. The delay runs from
RESET_B's 50% crossing to Q's last 50% crossing, and Q must start high and end low.


min_pulse_width
---------------

A ``min_pulse_width`` table has one axis, the pulsed pin's own slew, and Q is loaded by the first load
index. The tables hold these pulses:

======================================  =============================================================
Table                                   Narrowest pulse that passes
======================================  =============================================================
CLK ``rise_constraint``                 a high pulse after which the flop still captures the new D
                                        with at most 10% clk-Q pushout against a pulse 2 ns wider
CLK ``fall_constraint``                 a low pulse whose rising edge still does so
RESET_B ``fall_constraint``             a low pulse that clears Q to within 10% of 0 V, where Q stays
======================================  =============================================================

Each CLK figure is the wider of capturing a 1 and capturing a 0. The probes of sdfxtp_1 and edfxtp_1
hold the first data path (SCE=0 and SCD=0, or DE=1).

The width runs between the pulse's two 50% crossings, and its edges ramp at the index slew. The
narrowest width that the two ramps allow (back to back) is probed first and is the answer where it
passes. Otherwise the width is bisected to 0.1 ps between it and the wide pulse, which is the
reference and must pass. A measured width more than 0.01 ps off the planned one is a broken stimulus
and raises. In the window the pulsed pin must make exactly one pulse and every other input must stay
put.

Each pulse probe runs its own history (a capture and 2 ns of quiet time) instead of starting from a
snapshot. Its cache key also holds the digest of the pulse readout, ``lucidflop/measure/pulse.py``.

The width is the larger of the cell's own need, which changes slowly with slew, and the two ramps back
to back (the floor), which grow as the slew does, so the table bends where the two meet. The table
starts from the shipped slew points and measures the midpoint of every interval. An interval is split
at its midpoint, the largest share first, up to 13 points, where one of two spans passes half of 5% or
2 ps (whichever is larger):

- the midpoint's miss from the straight line between the interval's ends;
- where one end is ramp-limited and the other is not, the bend lies inside. Where the need is monotone
  there, the widths and the straight line both lie between the floor at the left end and the larger
  end value, and that span is held to half the bound at that floor.

The midpoints of the new intervals are measured in the next round. The second rule is needed because
a need that curves into the floor can hide from the first: the midpoint then misses by far less than
the worst point. The build holds every measured midpoint that is not a table point to 5% or 2 ps,
and a table that still misses, or whose bend spans more than the bound, is left out of its library.


Largest time step
-----------------

Every deck runs with ``reltol=1e-4``. ngspice's default of 1e-3 gave the same dfxtp_1 delays to 0.1 ps
at two grid points, and the tighter one costs little.

The largest time step of a kind of step is the largest whose figures move less than 0.1 ps against a
run at half of it. ``make bench-tmax`` chose it at the first, middle and last diagonal points of the
setup and hold rise and fall tables (every state's value and reference) and of the CLK->Q table
(``cell_rise``, ``cell_fall`` and both transitions).

==========================================  ==========================
Step                                        Largest time step
==========================================  ==========================
constraint probe, history                   2 ps
CLK->Q and clear delay point, below 9 fF    2 ps
CLK->Q and clear delay point, from 9 fF     4 ps
pulse probe                                 2 ps
capacitance step                            1 ps
==========================================  ==========================


"Timestep too small"
--------------------

Every step sets its integration method (``option method=trap``) and its largest step (the ``tran``
command) in its own commands, so a change ends with its step. A step that ngspice-45 stops with
"Timestep too small", wherever it stops, runs again with one change at a time, in this order:

1. its tested edge 1 fs later, which is the last ramp of the source the step tests and everything
   after it (D or the constrained pin in a probe or history, CLK in a CLK->Q delay step, RESET_B in a
   clear step, the pulsed pin in a pulse probe, the ramped pin in a capacitance step),
2. its largest step halved,
3. its largest step quartered.

None of them moves an edge by more than 1 fs. The first change that runs through is recorded in the
figures (``retries``, with the change and the times the step stopped at) and in the cache under the
step's own commands, so a re-run repeats it. After the last change the step raises, and any other
failure raises at once.

We have seen the stop on the extracted dfrtp_4. D ``hold_rising`` ``rise_constraint`` at (1.1049,
1.4139) ns, 0.5 fF, stopped at 5.94375 ns with a 2 ps step and at 3.54475 ns with 1 ps, and ran through
with the D edge 1 fs later. RESET_B ``recovery_rising`` at (1.3662, 1.0157) ns stopped at 7.11117 ns
and, at 1 ps, at its tstop, and ran through at 0.5 ps.

``make bench-retry`` solves the CI sample again with each change made to every step, against the
committed figures. Each change must move no figure by more than 0.1 ps.


Result cache
------------

The measured numbers of every step are stored in the result cache (``build/cache``, or
``$LUCIDFLOP_CACHE``), one JSON file a step. Its key is the sha256 over these parts:

- the step as sent to ngspice (deck text, commands and vectors), with every file path replaced by the
  sha256 of the file's content,
- the ngspice version,
- the model fingerprint, the sha256 of every model file that the corner's section reads,
- the digest of ``lucidflop/measure/readout.py`` (crossings, classification and the readout of each
  kind of step) with the thresholds,
- the readout that read the step, with its arguments.

A setup probe and a hold probe can send the very same step, and before the readout was part of the key
a hold search read a setup probe's numbers. A copy of the project in another folder hits every entry,
a new extraction or a changed crossing rule misses, and a change to fitting code keeps the entries.
Only the numbers of passing runs are stored, never a waveform.


Unseen-point gate
-----------------

``lucidflop check unseen`` holds every written constraint table to points off its grid. Each table gets
three fixed points, placed by a rule on its written grid at fractions that halving never reaches: 0.3
into the first interval of both axes, 0.3 into the interval that holds each axis's arithmetic middle,
and 0.7 into the last interval of both axes. Each fixed point is solved directly, as the build solves a
point, every state from its own reference there and each search from the table's value +-8 ps. Every
point that the build measured off the written grid is held to the table as well, read from the figures
with no simulation. Each must lie within 3 ps of the table's bilinear value.

The inside and last points cost the most, because their ramps are long. The build solves them on every
table and keeps each in the figures (an ``unseen`` record: the point, the table's value that started
its searches, and every state's value and reference). The gate solves the first point of every table
afresh, reads the inside and last points from the figures, and solves those of one setup and one hold
table a cell again (the rise_constraint of the cell's first setup arc and of its first hold arc), from
their recorded starts, each state within 0.1 ps of its record. A record that is missing, or that lies
off the rule point of today's grid, fails the gate.

The fractions and the limit are ``[constraints]`` of ``spec/gates.toml``. A table that misses on a
netlist is left out of that netlist's library and listed by name with its measured error (``left_out``
in ``lucidflop/cells.toml``).


CI re-run
---------

A whole library is a build, committed with its figures, and CI does not repeat it.
``lucidflop lib --from-figures FILE --rerun tests/cases/sample.toml`` solves a fixed sample of the
committed figures again with today's code and writes the Liberty afresh from the figures, which
signoff's ``[[rebuilt]]`` compares with the committed one. The sample file lists its points, and its
``[[rare]]`` rules add points picked from the figures: the record with the widest bracket that had to
widen, the first record whose search met an unsettled probe, and the first record with a step that
needed a change of the "Timestep too small" ladder.

A delay point is measured as it was built. A constraint point measures its column's references again
and starts each state's search from its recorded start, so unchanged code repeats the very same
probes. Every state's value, each reference and each delay figure must lie within 0.1 ps of its
committed value, and every step must need the same changes of the ladder, or the command fails naming
the point and state and writes nothing. It also fails when the kit, ngspice or a netlist is not the one
the figures were measured with.

A change to measurement code that moves a committed figure therefore comes with ``make lib`` in the
same commit, and its note says what moved and by how much.
