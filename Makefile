# ---------------------------------------------------------------------------
# Makefile   views, tests and sign-off of the seawall blocks
# ---------------------------------------------------------------------------

VENV         := .venv
KPEX         := .kpex
KPEX_VERSION := 0.11.1
KPEX_CELLS   := bandgap_core
PYTHON       := $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
SEAWALL      := PYTHONPATH=src $(PYTHON) -m seawall.cli
SPEC         := specs/bandgap.py
BLOCK        := bandgap
SHUNT_SPEC   := specs/shunt.py
SHUNT        := shunt
WORKERS      := $(shell nproc)
DATASHEETS   := doc/datasheets

.PHONY: all tables plot-tables table-rate size netlist layout lef views-build views model check model-check lvs area extract extract-signed kpex-corners crossings datasheet record test signoff clean shunt shunt-views-build budget-check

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
	$(MAKE) --no-print-directory shunt

# the module instantiates the bandgap, so it is sized after it
shunt:
	$(SEAWALL) build $(SHUNT_SPEC) --workers $(WORKERS)
	$(SEAWALL) nodesets $(SHUNT) --workers $(WORKERS)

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

# the module's planted fault rebuilds its netlist and the nodesets of its working point
shunt-views-build:
	$(SEAWALL) netlist $(SHUNT)
	$(SEAWALL) nodesets $(SHUNT) --workers $(WORKERS)

# refresh the committed views after a change of sizing or layout
views: all
	$(MAKE) --no-print-directory model
	cp $(filter-out %.kpex.spice,$(wildcard build/$(BLOCK)/*.spice)) build/$(BLOCK)/*.lef views/$(BLOCK)/
	cp build/$(BLOCK)/$(BLOCK).va views/$(BLOCK)/
	cp build/$(SHUNT)/$(SHUNT).spice views/$(SHUNT)/

# ---------------------------------------------------------------------------
# Verilog-A model
# ---------------------------------------------------------------------------

model:
	$(SEAWALL) model $(BLOCK) --workers $(WORKERS)

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

check:
	$(SEAWALL) check $(BLOCK)
	$(SEAWALL) check $(SHUNT)

lvs:
	$(SEAWALL) lvs $(BLOCK)

# The mismatch budget against 600 sample runs and its ten-sigma runs, some
# minutes a core, so it stays out of check and out of CI.
budget-check:
	PYTHONPATH=src $(PYTHON) -m seawall.budget $(BLOCK) --workers $(WORKERS)

model-check:
	$(SEAWALL) model-check $(BLOCK) --workers $(WORKERS)

extract: $(KPEX)/bin/kpex
	$(SEAWALL) extract $(BLOCK) --kpex $(KPEX)/bin/kpex

# VREF and IDD of the whole block's KLayout extraction, which signoff refuses
kpex-corners:
	$(SEAWALL) kpex-corners $(BLOCK)

# area table of the sizing record from the GDS; COMMIT names an older layout
area:
	$(SEAWALL) area $(BLOCK) --record doc/$(BLOCK).rst $(if $(COMMIT),--commit $(COMMIT))

# KPEX_CELLS are those whose KLayout extraction signoff takes, extracted again after a fault
extract-signed: $(KPEX)/bin/kpex
	$(SEAWALL) extract $(BLOCK) --kpex $(KPEX)/bin/kpex $(foreach cell,$(KPEX_CELLS),--cell $(cell))

test: $(VENV)/bin/python
	$(VENV)/bin/python -m pytest -q -n $(WORKERS) --dist loadgroup

signoff:
	signoff run signoff/$(BLOCK).toml
	signoff run signoff/$(SHUNT).toml

# ---------------------------------------------------------------------------
# Datasheet
# ---------------------------------------------------------------------------

# CI writes into build/ with DATASHEETS=build/datasheets and leaves the committed
# one alone. COMMIT names the commit of an older run once the tree has moved on.
datasheet:
	$(SEAWALL) datasheet $(BLOCK) --run build/signoff/$(BLOCK) --out $(DATASHEETS) --workers $(WORKERS) $(if $(COMMIT),--commit $(COMMIT))

# ---------------------------------------------------------------------------
# Sizing record
# ---------------------------------------------------------------------------

# rewrites the generated tables of doc/BLOCK.rst from the build and the run,
# and leaves the record as it was when any of them cannot be written
record:
	$(SEAWALL) record $(BLOCK) --run build/signoff/$(BLOCK) $(if $(COMMIT),--commit $(COMMIT))

# ---------------------------------------------------------------------------
# Crossings, outside CI
# ---------------------------------------------------------------------------

CROSSINGS := tt ss_cold_high ff_hot_low ss_res_bcs ff_res_wcs

# the report is written beside its target and moved in only when whole
crossings: all
	mkdir -p build/crossings
	for corner in $(CROSSINGS); do \
	    for bench in dc tran; do \
	        signoff sim benches/bandgap/crossings.toml $$bench --schematic --corner $$corner \
	            > build/crossings/$$bench.$$corner.txt || exit 1; \
	    done; \
	done
	$(PYTHON) benches/bandgap/crossings_report.py build/crossings $$(git rev-parse --short HEAD) > build/crossings/crossings.rst
	cp build/crossings/crossings.rst doc/crossings.rst

# klayout-pex needs Python 3.12 or later, so it lives apart from the package
$(KPEX)/bin/kpex:
	python3.13 -m venv $(KPEX)
	$(KPEX)/bin/pip install --quiet klayout-pex==$(KPEX_VERSION)

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -e '.[test]'

clean:
	rm -rf build
