PYTHON ?= python3.11
VENV := .venv
DAPWIS := $(VENV)/bin/python -m dapwis
# Processors this process may run on. nproc would follow OMP_NUM_THREADS, which signoff sets.
JOBS ?= $(shell $(PYTHON) -c "import os; print(len(os.sched_getaffinity(0)))")
LIB := build/lib/tt/dapwis__tt_025C_1v80.lib

.PHONY: install library library-cells library-delays ci-liberty test unit ci-build verify liberty cell cell-delays verify-arc signoff clean

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@

install: $(VENV)/installed

# MAIN JOB

library: install
	$(DAPWIS) --jobs $(JOBS) run --set library
	$(DAPWIS) --jobs $(JOBS) verify pulse --set library
	$(DAPWIS) --jobs $(JOBS) verify nominal --set library
	$(DAPWIS) verify limits --set library
	$(DAPWIS) verify map
	cp $(LIB) liberty/dapwis__tt_025C_1v80.lib

# The CI sample's Liberty, which signoff's rebuilt check compares with what make test builds.
ci-liberty: ci-build
	mkdir -p liberty/ci
	cp $(LIB) liberty/ci/dapwis__tt_025C_1v80.lib

# Between library builds, the CI sample's pulse cells of a CI build replace theirs in the
# committed library, which names them in its first line.
library-cells: ci-build
	$(DAPWIS) liberty-cells $(LIB) liberty/dapwis__tt_025C_1v80.lib

# Between library builds, the delay and transition tables of a nominal build replace those of the
# committed library, whose pulse tables stay; its first line says so, and verify nominal judges it.
library-delays: install
	$(DAPWIS) --jobs $(JOBS) run --set library --stages netlist,arcs,nominal
	$(DAPWIS) liberty-delays liberty/dapwis__tt_025C_1v80.lib
	mkdir -p $(dir $(LIB))
	cp liberty/dapwis__tt_025C_1v80.lib $(LIB)
	$(DAPWIS) --jobs $(JOBS) verify nominal --set library

# CI

test: unit ci-build verify signoff

unit: install
	$(VENV)/bin/pytest -q

ci-build: install
	$(DAPWIS) --jobs $(JOBS) run --set ci

verify: install
	$(DAPWIS) --jobs $(JOBS) verify pulse --set ci
	$(DAPWIS) --jobs $(JOBS) verify nominal --set ci
	$(DAPWIS) verify limits --set ci
	$(DAPWIS) verify map

signoff: install
	$(DAPWIS) pending signoff/pending
	signoff run signoff/dapwis.toml
	signoff run signoff/dapwis-library.toml

# SINGLE STAGES

liberty: install
	$(DAPWIS) run --set ci --stages liberty

cell: install
	$(DAPWIS) --jobs $(JOBS) run --stages netlist,arcs,nominal,pulse,width,fit $(CELL)
	$(DAPWIS) run --set ci --stages liberty

# The delay and transition tables of one cell, and the Liberty again; its pulse tables stay as built.
cell-delays: install
	$(DAPWIS) --jobs $(JOBS) run --stages netlist,arcs,nominal $(CELL)
	$(DAPWIS) run --set ci --stages liberty

verify-arc: install
	$(DAPWIS) --jobs $(JOBS) verify pulse --arc $(ARC)

clean:
	rm -rf build
