# alevel: SKY130 analog blocks, generated in Python and signed off.
#   make ssls   - venv, generate the single-supply level shifter, DRC, LVS, R+C extraction,
#                 benches on schematic and extracted netlists, datasheet  (build/ssls/)
#   make prims  - every primitive: default instance (whole flow and characterization), 100 random
#                 instances (up to LVS), gallery (build/prims/gallery.md); no planted faults (make test)
#   make test   - the whole test suite (CI runs exactly this)
#   make drc | lvs | pex - one sign-off step of ssls (runs what it needs before it)
#   make cell CELL=latch PARAMS="nfa=2 nfb=4" - any cell through the same flow (build/CELL)
SHELL := /bin/bash
# hdl21 / sky130-hdl21 need Python < 3.13 (the kit notes); take the first suitable interpreter.
PYTHON ?= $(shell for p in python3.12 python3.11 python3; do \
	command -v $$p >/dev/null 2>&1 && $$p -c 'import sys; sys.exit(not (3,10) <= sys.version_info[:2] < (3,13))' 2>/dev/null \
	&& { echo $$p; break; }; done)
VENV := .venv
PY := $(VENV)/bin/python
BUILD := build

.PHONY: venv ssls prims cell drc lvs pex test clean

venv: $(VENV)/.stamp
$(VENV)/.stamp: pyproject.toml
	@test -n "$(PYTHON)" || { echo "error: no Python 3.10-3.12 found (hdl21 7.0.0 needs < 3.13)"; exit 1; }
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

ssls: venv
	$(PY) -m alevel.flow ssls --out $(BUILD)/ssls

prims: venv
	$(PY) -m alevel.prims --out $(BUILD)/prims --count 100

CELL ?= ring
PARAMS ?=
cell: venv
	$(PY) -m alevel.flow $(CELL) --out $(BUILD)/$(CELL) $(addprefix --param ,$(PARAMS))

drc lvs pex: venv
	$(PY) -m alevel.flow ssls --out $(BUILD)/ssls --upto $@

test: venv
	$(PY) -m pytest -q

clean:
	rm -rf $(BUILD)
