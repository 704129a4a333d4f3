# lucidflop

Reference timing data for sky130 flip-flops, latches and clock gates, for STA code: Liberty that OpenSTA
and Yosys read, setup by two rules, and (in later build steps) metastability constants, mismatch Monte
Carlo and OpenSTA paths replayed in ngspice. Every number comes from lucidflop's own ngspice runs on the
kit under `$PDK_ROOT`; no table is copied from a shipped library.

Built now (architecture build step 1, the spine): `sky130_fd_sc_hd__dfxtp_1` at `tt_025C_1v80` on two
netlists, the kit's plain SPICE and the Magic extraction that `signoff extract` writes; CLK->Q
`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`, pin capacitances, and `lucidflop setup`
by both rules. `lucidflop check mapping` has Yosys map a small design of ours with each written library.
Everything not built yet stands in `signoff/pending` with its reason.

## Set up a fresh machine

The machine needs `$PDK_ROOT` (holding `sky130A`), Python 3.11 or newer, ngspice, and `signoff` on PATH.

    make lib     # the main job: venv, `signoff extract`, both libraries into lib/extracted and lib/plain
    make test    # the tests: venv, then pytest (unit tests and the ngspice tests of tests/ngspice)

CI runs `bash .ci/run`: install, `make test`, extract, rebuild the fixed sample, both signoff runs,
the Yosys mapping check on every Liberty file under lib/, `signoff/pending`, with each stage's CPU time.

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
    lucidflop check mapping --lib LIB [--design tests/cases/mapping/shift4.v --top shift4]
    lucidflop pending [--check]
    lucidflop cells

`setup` prints every probe (offset_ps, clk_q_ps, d_q_ps, captured), then setup by the D-Q minimum (the
first paper's rule, "Statistical Design Framework of Submicron Flip-Flop Circuits Considering Process
Variations", Section II.A) and by 10% clk-Q pushout (the shipped header's violation_delay_degrade_pct),
and writes a JSON record to build/records/. `hold` searches the signed eta axis for both starting
states of Q (Q toggles to the old value: 10% pushout; Q stays at it: within 10% of its rail) and keeps the
larger. `--netlist` defaults to extracted (run `make extract` first). Bad input (an unknown cell, an arc the cell lacks, a slew or
load off the grid, a missing `$PDK_ROOT`) gives one line and exit code 2; a failed run exit code 1.

`check mapping` runs our Yosys script (lucidflop/sta/map.ys: `synth`, `dfflibmap`, `abc` once the library
holds combinational cells, `stat`) on the design, here a 4-bit shift register. It fails when Yosys exits
non-zero or prints a warning or an error, or when an internal cell such as `$_DFF_P_` is left unmapped, and
prints the count of each library cell, the area that `stat` reports, and the library cell of each register.

## Method in brief

- Thresholds, slew derate, units and index points from the shipped `tt_025C_1v80` header; driver a
  straight ramp whose 20-80% time is the index slew; delays from CLK 50% to Q's last 50% crossing.
- One ngspice process per worker in pipe mode, one model load per sweep, each step by `alter` + `tran`,
  only the measured vectors saved, `destroy all` after each step; a local process pool, one run folder
  per worker (`build/runs/wNN`).
- Result cache (`build/cache` or `$LUCIDFLOP_CACHE`): key over the text sent to ngspice, the ngspice
  version, the model fingerprint, the cell netlist's content and the measurement code with its
  thresholds; measured numbers only; only passing runs stored.
- Delay tables: measured on the dense grid (the shipped 7x7 points and every midpoint), one instance per
  step; a point is added to an index where a midpoint misses bilinear interpolation by more than 2%, at
  most 9 points an axis. A deck of 49 instances (one per grid point) was tried once (ngspice-45 batch
  run with `rusage all`, 2026-12-19, deck not kept): 50 s to expand it and 283 s for one 24 ns
  transient, against about 1-2 s a point with one instance.
- Constraints: signed offsets, a doubling step from the far offset through zero to -(both ramps + 300 ps), then
  bisection to 0.1 ps (at most 40 steps); `clk_q_ref` where two far offsets agree to 0.1 ps.

doc/design_review.rst holds the design review's findings (R1-R11, the second reading's S1-S6, T1-T5 and
the faults found while building), each with its severity, fix and the test or run that covers it.
