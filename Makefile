PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
CORNER ?= tt

.PHONY: install demo test libs signoff clean bench

install: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e ".[test]"
	touch $@

# DEMO
# The main job at tt on the committed fragments, with inv_1 characterised afresh. Merge needs the held-out check
# of the committed constraint tables, so that runs too. The path report goes to build/demo so that nothing
# committed is written.
DEMO := build/demo

demo: install
	$(BIN)/retrace-rc extract
	$(BIN)/retrace-rc characterize --corner tt --cells inv_1 --out $(DEMO)/tt --summary $(DEMO)/tt/summary.json
	$(BIN)/retrace-rc constraints --corner tt
	$(BIN)/retrace-rc merge --corner tt
	$(BIN)/retrace-rc spef --netlist designs/datapath/datapath_mapped.v --out build/spef/datapath_mapped --sta
	$(BIN)/retrace-rc sta --corner tt
	$(BIN)/retrace-rc paths --corner tt --report $(DEMO)/paths_tt.md
	@echo "inv_1 characterised afresh: $(DEMO)/tt/inv_1.lib"
	@echo "path report: $(DEMO)/paths_tt.md"

test: install
	$(BIN)/pytest -q

# COMMITTED FRAGMENTS
libs: install
	$(BIN)/retrace-rc extract
	$(BIN)/retrace-rc characterize --corner $(CORNER)
	$(BIN)/retrace-rc constraints --corner $(CORNER)
	$(BIN)/retrace-rc merge --corner $(CORNER)

signoff: install
	$(BIN)/retrace-rc merge --corner $(CORNER)
	signoff run signoff/retrace.toml

clean:
	rm -rf build

# traversal moments against a sparse MNA solve on 10^4 to 10^6 nodes; not a test
bench: install
	$(BIN)/python scripts/bench_moments.py
