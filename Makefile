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
# Fragments go to build/demo so that the committed lib/ stays as it is.
demo: install
	$(BIN)/retrace-rc extract
	$(BIN)/retrace-rc characterize --corner $(CORNER) --out build/demo/$(CORNER) --summary build/demo/summary.json
	$(BIN)/retrace-rc merge --corner $(CORNER) --fragments build/demo/$(CORNER) \
	    --out build/demo/lib/retrace_$(CORNER).lib --work build/demo/work/retrace_$(CORNER)_work.lib

test: install
	$(BIN)/pytest -q

# COMMITTED FRAGMENTS
libs: install
	$(BIN)/retrace-rc extract
	$(BIN)/retrace-rc characterize --corner $(CORNER)
	$(BIN)/retrace-rc merge --corner $(CORNER)

signoff: install
	$(BIN)/retrace-rc merge --corner $(CORNER)
	signoff run signoff/retrace.toml

clean:
	rm -rf build

# traversal moments against a sparse MNA solve on 10^4 to 10^6 nodes; not a test
bench: install
	$(BIN)/python scripts/bench_moments.py
