# Lixel MCML labs. Targets are the user's interface; the Python behind them is in mcml/.
VENV   ?= .venv
PY     := $(VENV)/bin/python
# nproc honours OMP_NUM_THREADS, which this Makefile exports as 1: ask it without that
JOBS   ?= $(shell env -u OMP_NUM_THREADS nproc)
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
# ngspice's OpenMP threads sleep, not spin: two parallel runs on two cores were 40x slower
export OMP_WAIT_POLICY := passive

.PHONY: all setup check-tools cells grade grade-cells views corners lab2-study lab4-table lab4-rbias block block-full pex-check extraction-reports test test-full clean bench-grading

all: setup cells grade

# klayout-pex needs Python >= 3.12: the first of these that runs and is new enough (pyenv
# shims may exist and fail). The kit's scripts keep running on $$PYTHON_EXE. A venv of an
# older Python is made anew.
VENV_PYTHON ?= $(shell for p in python3.13 python3.12 /usr/bin/python3.13 /usr/bin/python3; do \
  $$p -c 'import sys; sys.exit(sys.version_info < (3, 12))' 2>/dev/null && { command -v $$p; break; }; done)

$(VENV)/.installed: pyproject.toml
	@test -n "$(VENV_PYTHON)" || { echo "make: no python3.13 or python3.12 on PATH (klayout-pex needs >= 3.12)"; exit 2; }
	$(VENV)/bin/python -c 'import sys; sys.exit(sys.version_info < (3, 12))' 2>/dev/null || rm -rf $(VENV)
	$(VENV_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e '.[test]'
	touch $@

setup: $(VENV)/.installed check-tools

check-tools: $(VENV)/.installed
	$(PY) -m mcml.cli check-tools

cells: setup
	$(PY) -m mcml.cli cells

# make grade: every reference lab; make grade LAB=lab1 [GDS=student.gds]: one layout
grade: setup
ifdef LAB
	$(VENV)/bin/mcml-grade $(LAB) $(GDS)
else
	$(PY) -m mcml.cli grade-all
endif

# every logic cell of the registry graded as its own reference (the labs grade one each)
grade-cells: setup
	$(PY) -m mcml.cli grade-cells

# LEF + Liberty of every cell into views/ (committed; a test checks they regenerate byte for byte)
views: setup
	$(PY) -m mcml.cli views $(CELLS)

# Delay lines of every logic cell between kit flip-flops, placed by the global placer on
# our bias grid (mcml/block/pdn.tcl); routing, bias grid, MCML nets, DRC, LVS, STA.
# block: the CI size (what the tests run) -> reports/block_ci.md;
# block-full: at least 96 MCML instances -> reports/block.md
block: setup
	$(PY) -m mcml.cli block

block-full: setup
	$(PY) -m mcml.cli block --full

# make corners [LAB=lab1]: the extracted reference of one lab (default: every lab) at every
# cornerMOSlv x cornerRES section x -40/27/125 C, JOBS simulations at a time -> reports/
corners: setup
	$(PY) -m mcml.reports.corners $(or $(LAB),all) --jobs $(JOBS)

# Lab 2 study: I_SS sweep of extracted cells, the delay model fit, reports/lab2.md, build/lab2/*.png
lab2-study: setup
	$(PY) -m mcml.study.report --jobs $(JOBS)

# Lab 4: the ring DCO mcml_dco4_1 at every code, typical/slow, -40/27/125 C, drawn and
# extracted -> reports/lab4.md, reports/lab4_dco.csv, build/reports/lab4_dco.png
# (NETLIST=schematic: its hand CDL -> reports/lab4_schematic.md, lab4_dco_schematic.csv)
lab4-table: setup
	$(PY) -m mcml.reports.lab4 --netlist $(or $(NETLIST),extracted) --jobs $(JOBS)

# Lab 4: the replica-bias circuit for VBP on the schematic against the benches' ideal loop
# (DC swing, lab 1 buffer and ring swing, loop gain, settling) -> reports/lab4_replica_bias.md;
# exits 1 when a judge of issue 11 fails (swing drift over 5 %, phase margin, settling)
lab4-rbias: setup
	$(PY) -m mcml.study.replica_bias --jobs $(JOBS)

# Every cell by Magic (gates) and klayout-pex: reports/pex.md, then the tests that bound
# their agreement and guard Magic's R+C against the extresist double count
pex-check: setup
	$(PY) -m mcml.reports.pex
	$(PY) -m pytest -n $(or $(JOBS),3) -q tests/test_pex_lines.py tests/test_pex_check.py

# Everything that rests on the extraction, regenerated in one go (after a change to a cell
# or to the extraction): views, lab 1's report and corners, the extractor comparison
extraction-reports: setup
	$(PY) -m mcml.cli views
	$(PY) -m mcml.reports.lab1
	$(PY) -m mcml.reports.corners all --jobs $(JOBS)
	$(PY) -m mcml.reports.pex

# make test: the fast tier, what CI runs (tests/conftest.py tiered(): drive 1 of every
# family; Liberty, re-simulated arcs and extractor agreement on the buffers and fillers at
# typical); make test-full: every test, the slow ones too
PYTEST := $(PY) -m pytest -n $(JOBS) --dist loadgroup -q
test: setup
	$(PYTEST) -m "not slow" tests

test-full: setup
	$(PYTEST) tests

clean:
	rm -rf build

# Class-run throughput (a benchmark, not a test): a class of 30 on 2 and on 8 cores
BENCH_CORES ?= 0,1 0,1,2,3,4,5,6,7
bench-grading: setup
	$(PY) benchmarks/grading.py $(foreach c,$(BENCH_CORES),--cores $(c)) --report reports/grading.md
