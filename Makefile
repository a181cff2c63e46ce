# ---------------------------------------------------------------------------
# Makefile   views, tests and sign-off of the seawall blocks
# ---------------------------------------------------------------------------

VENV    := .venv
PYTHON  := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
SEAWALL := PYTHONPATH=src $(PYTHON) -m seawall.cli
SPEC    := specs/bandgap.py
BLOCK   := bandgap
WORKERS := $(shell nproc)

.PHONY: all tables plot-tables table-rate size netlist layout lef views-build views check test signoff clean

# ---------------------------------------------------------------------------
# gm/ID tables
# ---------------------------------------------------------------------------

tables: $(VENV)/bin/python
	$(SEAWALL) tables --workers $(WORKERS)

plot-tables: tables
	$(SEAWALL) plot-tables

table-rate: $(VENV)/bin/python
	$(SEAWALL) table-rate

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

all: tables
	$(SEAWALL) build $(SPEC) --workers $(WORKERS)

size:
	$(SEAWALL) size $(SPEC)

netlist:
	$(SEAWALL) netlist $(BLOCK)

layout:
	$(SEAWALL) layout $(BLOCK)

lef:
	$(SEAWALL) lef $(BLOCK)

# the planted faults rebuild through this target after patching the writers
views-build: netlist layout lef

# refresh the committed views after a change of sizing or layout
views: all
	cp build/$(BLOCK)/*.spice build/$(BLOCK)/*.lef views/$(BLOCK)/

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

check:
	$(SEAWALL) check $(BLOCK)

test: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q

signoff:
	signoff run signoff/$(BLOCK).toml

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'

clean:
	rm -rf build
