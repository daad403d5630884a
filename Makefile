# Lixel MCML labs. Targets are the user's interface; the Python behind them is in mcml/.
VENV   ?= .venv
PY     := $(VENV)/bin/python
JOBS   ?= $(shell nproc)
export PDK := ihp-sg13g2
export OMP_NUM_THREADS := 1
# ngspice's OpenMP threads sleep, not spin: two parallel runs on two cores were 40x slower
export OMP_WAIT_POLICY := passive

.PHONY: all setup check-tools cells grade views corners lab2-study block block-full test clean

all: setup cells grade

$(VENV)/.installed: pyproject.toml
	python3 -m venv $(VENV)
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

# LEF + Liberty of every cell into views/ (committed; a test checks they regenerate byte for byte)
views: setup
	$(PY) -m mcml.cli views

# Delay lines of every logic cell between kit flip-flops, placed by the global placer on
# our bias grid (mcml/block/pdn.tcl); routing, bias grid, MCML nets, DRC, LVS, STA.
# block: the CI size (what the tests run) -> reports/block_ci.md;
# block-full: at least 96 MCML instances -> reports/block.md
block: setup
	$(PY) -m mcml.cli block

block-full: setup
	$(PY) -m mcml.cli block --full

# make corners LAB=lab1: the extracted reference at tt/ss/ff/sf/fs x -40/27/125 C -> reports/
corners: setup
	$(PY) -m mcml.reports.corners $(or $(LAB),lab1)

# Lab 2 study: I_SS sweep of extracted cells, the delay model fit, reports/lab2.md, build/lab2/*.png
lab2-study: setup
	$(PY) -m mcml.study.report

test: setup
	$(PY) -m pytest -n $(JOBS) -q tests

clean:
	rm -rf build
