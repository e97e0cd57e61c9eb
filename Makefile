# -----------------------------------------------------------------------------
# Makefile    Build and test the jerkfree library
# -----------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff

CELLS   := je_maji3_fac_1 je_maj3_1
GDS     := $(CELLS:%=build/gds/%.gds)
LEF     := build/lef/jerkfree.lef
SOURCES := $(wildcard jerkfree/*.py jerkfree/layout/*.py)

.PHONY: all layout lef views test unit signoff clean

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
# Tests and sign-off
# -----------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/jerkfree.toml

unit:
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
