# Thin targets (architecture section 5). The README's two commands: `make lib` (the main job) and `make test`.
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
LF := $(VENV)/bin/lucidflop
CELLS := sky130_fd_sc_hd__dfxtp_1

.PHONY: venv extract lib rebuild test check signoff ci bench bench-tmax bench-quiet

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/.installed

extract:
	signoff extract signoff/extracted.toml $(CELLS)

# Both netlists build side by side, so that one fills the cores the other leaves idle at the end of each
# refinement round; each fails alone. $(1): the folder that gets extracted/ and plain/.
define BOTH_NETLISTS
	mkdir -p build
	$(LF) lib --netlist extracted --cells $(CELLS) --out $(1)/extracted > build/lib_extracted.txt 2>&1 & e=$$!; \
	$(LF) lib --netlist plain --cells $(CELLS) --out $(1)/plain > build/lib_plain.txt 2>&1 & p=$$!; \
	wait $$e; re=$$?; wait $$p; rp=$$?; \
	for f in build/lib_extracted.txt build/lib_plain.txt; do tr '\r' '\n' < $$f | grep -av '|'; done; \
	[ $$re -eq 0 ] && [ $$rp -eq 0 ]
endef

# the main job: both libraries into lib/ (committed samples)
lib: venv extract
	$(call BOTH_NETLISTS,lib)

# the fixed sample that signoff's [[rebuilt]] compares with lib/
rebuild: venv extract
	$(call BOTH_NETLISTS,build/lib)

test: venv
	$(PY) -m pytest -q tests

# benchmarks, not tests: a constraint point's cost, and the runs that chose the probes' tmax and quiet time
bench: venv
	$(PY) -m lucidflop.bench point

bench-tmax: venv
	$(PY) -m lucidflop.bench tmax

bench-quiet: venv extract
	$(PY) -m lucidflop.bench quiet

# the project's gates on the committed libraries: constraint tables at unseen points, Yosys mapping
check: venv
	$(LF) check unseen --netlist plain
	$(LF) check unseen --netlist extracted
	for f in lib/*/*.lib; do $(LF) check mapping --lib $$f || exit 1; done

signoff:
	signoff run signoff/extracted.toml
	signoff run signoff/plain.toml

ci:
	bash .ci/run
