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
CHARZ   := $(wildcard jerkfree/charz/*.py) jerkfree/kit.py jerkfree/views/functions.py jerkfree/views/liberty_read.py

CORNERS := typ_1p20V_25C slow_1p08V_125C
LIBS    := $(CORNERS:%=build/lib/jerkfree_%.lib)
VERILOG := build/verilog/jerkfree.v

# kit cells of the composites, characterised by the same code
KITREF      := sg13g2_inv_1 sg13g2_nand2_1 sg13g2_o21ai_1 sg13g2_a21oi_1 sg13g2_xnor2_1
KITREF_LIBS := $(CORNERS:%=build/kitref/lib/kitref_%.lib)

.PHONY: all install layout lef liberty verilog kitref compare bench-charz bench-step views networks bench-networks truth \
        spacing test unit layout-stack-trial clean

all: install layout lef liberty verilog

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

# -----------------------------------------------------------------------------
# Characterisation and models
# -----------------------------------------------------------------------------

# The characteriser simulates the very netlists that signoff extract writes. The
# flop's searches start from the committed constraint values in lib/.
liberty: $(LIBS)

$(LIBS) &: $(GDS) $(LEF) $(CHARZ) $(wildcard lib/jerkfree_*.lib) signoff/jerkfree.limits.toml \
           | $(VENV)/installed
	$(SIGNOFF) extract signoff/jerkfree.toml $(CELLS) --to build/extracted
	$(PYTHON) -m jerkfree.charz --limits signoff/jerkfree.limits.toml --netlists build/extracted \
	    --lef $(LEF) --library jerkfree --out build/lib --runs build/charz --warm lib $(CELLS)

verilog: $(VERILOG)

$(VERILOG): $(LIBS) jerkfree/views/verilog.py jerkfree/views/liberty_read.py
	$(PYTHON) -m jerkfree.views.verilog --lib build/lib/jerkfree_typ_1p20V_25C.lib --out $@

kitref: $(KITREF_LIBS)

$(KITREF_LIBS) &: $(CHARZ) signoff/kitref.limits.toml | $(VENV)/installed
	$(SIGNOFF) extract signoff/kitref.toml --to build/kitref/netlists
	$(PYTHON) -m jerkfree.charz --kit --limits signoff/kitref.limits.toml --netlists build/kitref/netlists \
	    --library kitref --add-load 0.003 --out build/kitref/lib --runs build/kitref/runs $(KITREF)

# -----------------------------------------------------------------------------
# Cells beside their kit composites
# -----------------------------------------------------------------------------

# kitref extracts the kit cells that the composites are built from
compare: $(LIBS) $(KITREF_LIBS)
	$(PYTHON) -m jerkfree.study.compare --out build/compare --netlists build/extracted $(COMBINATIONAL)

# whole characterisation on every core and on two, for doc/characterisation.rst
bench-charz: $(LIBS)
	$(PYTHON) benchmarks/charz.py --out build/bench-charz

# every delay and transition of the built Liberty against 1 ps runs, never run by CI
bench-step: $(LIBS)
	$(PYTHON) benchmarks/charz_step.py --out build/bench-step

# Committed views are copied from build/ by hand and never by CI.
views: all
	cp $(LEF) lef/jerkfree.lef
	mkdir -p lib verilog
	cp $(LIBS) lib/
	cp $(VERILOG) verilog/jerkfree.v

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

test: all kitref
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/jerkfree.toml
	$(SIGNOFF) run signoff/kitref.toml

unit: install
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build $(VENV)
