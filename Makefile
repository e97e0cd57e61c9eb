# -----------------------------------------------------------------------------
# Makefile    Build and test the jerkfree library
# -----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff

CELLS   := je_maji3_fac_1 je_maj3_1
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := build/lef/jerkfree.lef
SOURCES := $(wildcard jerkfree/*.py jerkfree/layout/*.py)

.PHONY: all layout lef views networks bench-networks test unit signoff clean

all: layout lef

# -----------------------------------------------------------------------------
# Layout and abstracts
# -----------------------------------------------------------------------------

layout: $(GDS)

build/gds/%.gds: cells/%/layout.py $(SOURCES)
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

networks:
	$(PYTHON) -m jerkfree.networks classes --out build/networks --study tests/fixtures/study_figures.csv

# One core, for the figure in doc/networks.rst
bench-networks:
	taskset -c 0 $(PYTHON) bench/networks.py --out build/bench-networks

# -----------------------------------------------------------------------------
# Tests and sign-off
# -----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/jerkfree.toml

unit:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
