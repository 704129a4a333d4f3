# The README's commands: `make first` (one setup point, minutes), `make lib` (the main job) and `make test`.
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
LF := $(VENV)/bin/lucidflop
CELLS := sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfrtp_4 sky130_fd_sc_hd__sdfxtp_1 sky130_fd_sc_hd__edfxtp_1 \
         sky130_fd_sc_hd__dlxtp_1 sky130_fd_sc_hd__dlclkp_1 \
         sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__fa_2 sky130_fd_sc_hd__a221oi_1 sky130_fd_sc_hd__xor2_1 \
         sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__nor2_1
FIRST := sky130_fd_sc_hd__dfxtp_1
SAMPLE := tests/cases/sample.toml

.PHONY: venv extract first lib rebuild test check signoff ci bench bench-snapshot bench-tmax bench-quiet bench-retry

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.installed

extract:
	signoff extract signoff/extracted.toml $(CELLS)

# the main job's command at one point: setup rise of dfxtp_1 at the first grid point, extracted netlist
first: venv
	signoff extract signoff/extracted.toml $(FIRST)
	$(LF) setup $(FIRST) --arc CLK:D --edge rise

# the main job: both libraries into lib/ (committed samples)
lib: venv extract
	$(LF) lib --netlist extracted --cells $(CELLS) --out lib/extracted
	$(LF) lib --netlist plain --cells $(CELLS) --out lib/plain

# the fixed sample of the committed figures solved again, the Liberty written afresh for [[rebuilt]]
rebuild: venv extract
	$(LF) lib --from-figures lib/extracted/lucidflop_extracted_tt_025C_1v80.json --rerun $(SAMPLE) --out build/lib/extracted
	$(LF) lib --from-figures lib/plain/lucidflop_plain_tt_025C_1v80.json --rerun $(SAMPLE) --out build/lib/plain

# the ngspice tests read the extracted netlists too
test: venv extract
	$(PY) -m pytest -q tests

# benchmarks, not tests: a constraint point's cost, both probe starts, and the runs that chose tmax and quiet time
bench: venv extract
	$(PY) -m lucidflop.bench point
	$(PY) -m lucidflop.bench snapshot

# both probe starts, snapshot and whole history, on every dfxtp_1 table of both netlists
bench-snapshot: venv extract
	$(PY) -m lucidflop.bench snapshot

bench-tmax: venv
	$(PY) -m lucidflop.bench tmax

bench-quiet: venv extract
	$(PY) -m lucidflop.bench quiet

# the CI sample solved again with each change of the "Timestep too small" ladder made to every step
bench-retry: venv extract
	$(PY) -m lucidflop.bench retry

# the project's gates: constraint tables at unseen points, the probe start, Yosys mapping
check: venv extract
	$(LF) check unseen --netlist plain
	$(LF) check unseen --netlist extracted
	$(LF) check start
	for f in lib/*/*.lib; do for d in registers counter; do $(LF) check mapping --lib $$f --design tests/cases/mapping/$$d.v || exit 1; done; done
	$(LF) check sta --lib lib/extracted/lucidflop_extracted_tt_025C_1v80.lib
	$(LF) check complete

signoff:
	signoff run signoff/extracted.toml
	signoff run signoff/plain.toml

ci:
	bash .ci/run
