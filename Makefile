# -----------------------------------------------------------------------------
# Makefile    Build and test the jerkfree library
# -----------------------------------------------------------------------------

VENV    := .venv
PYTHON  ?= $(VENV)/bin/python
SIGNOFF ?= signoff

COMBINATIONAL := je_maji3_fac_1 je_maji3_facpd_1 je_maji3_bdd_1 je_maj3_1 je_voterr_1
CELLS   := $(COMBINATIONAL) je_dfrtmr_1
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := build/lef/jerkfree.lef
SOURCES := $(wildcard jerkfree/*.py jerkfree/layout/*.py jerkfree/networks/*.py)

.PHONY: all install layout lef views networks bench-networks truth spacing test unit layout-stack-trial clean

all: install layout lef

# -----------------------------------------------------------------------------
# Python environment
# -----------------------------------------------------------------------------

# The package and pytest go into a project .venv, so a fresh clone needs no set-up of its own.
install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -e ".[test]"
	touch $@

# -----------------------------------------------------------------------------
# Layout and abstracts
# -----------------------------------------------------------------------------

layout: $(GDS)

build/gds/%.gds: cells/%/layout.py $(SOURCES) | $(VENV)/installed
	$(PYTHON) -m jerkfree.layout --out build/gds $*

lef: $(LEF)

$(LEF): $(GDS) jerkfree/views/lef.py
	$(PYTHON) -m jerkfree.views.lef --out $@ $(GDS)

# Committed views are copied from build/ by hand and never by CI.
views: all
	cp $(LEF) lef/jerkfree.lef

# -----------------------------------------------------------------------------
# Network generator over every 4-input P-class
# -----------------------------------------------------------------------------

networks: install
	$(PYTHON) -m jerkfree.networks classes --out build/networks --study tests/fixtures/study_figures.csv

# One core, for the figure in doc/networks.rst
bench-networks: install
	taskset -c 0 $(PYTHON) benchmarks/networks.py --out build/bench-networks

# -----------------------------------------------------------------------------
# Truth tables of the laid-out networks
# -----------------------------------------------------------------------------

# stage by stage, so only for cells whose stages compose without feedback
truth: layout
	$(SIGNOFF) extract signoff/jerkfree.toml $(COMBINATIONAL)
	$(PYTHON) -m jerkfree.truth --out build/truth $(COMBINATIONAL)

# -----------------------------------------------------------------------------
# Storage-node spacing of the voting flip-flop
# -----------------------------------------------------------------------------

spacing: build/gds/je_dfrtmr_1.gds
	$(PYTHON) -m jerkfree.study.spacing --gds build/gds/je_dfrtmr_1.gds --out build/study/storage_spacing.csv

# PDKMaster stack trial, never run by CI
layout-stack-trial:
	PYTHON=python3 SIGNOFF=$(SIGNOFF) bash scripts/layout_stack_trial.sh

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/jerkfree.toml

unit: install
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build $(VENV)
