# gunlay and the compute-in-memory column

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGURATIONS := signoff/gunlay.toml signoff/cim_column.toml

.PHONY: all layouts netlists tables sizing sizing-check bitline test pytest check-matching signoff pending clean

all: layouts netlists

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

layouts: $(VENV)/installed
	$(PY) -m gunlay.build build
	$(PY) -m cim.opamp_layout build
	$(PY) -m cim.column_layout build

# check that the committed schematics hold the derived sizes and the benches their schedules
netlists: $(VENV)/installed
	$(PY) -m cim.sizing --check-netlist
	$(PY) -m cim.schematics --check
	$(PY) -m cim.stimulus --check
	$(PY) -m cim.pattern --check

# sweep the kit's devices into the tables that the sizing code reads
tables: $(VENV)/installed
	$(PY) -m cim.tables

# write the schematics and the transfer bench, run the whole sizing study and write doc/sizing.rst
sizing: $(VENV)/installed
	$(PY) -m cim.sizing --netlist
	$(PY) -m cim.schematics
	$(PY) -m cim.stimulus
	$(PY) -m cim.pattern
	$(PY) -m cim.sizing

# extract the column and write its bitline capacitance and drain wiring into doc/column_layout.rst
bitline: layouts
	$(PY) -m cim.bitline

# run the sizing study into build/, failing on any miss that signoff/pending does not hold
sizing-check: $(VENV)/installed
	$(PY) -m cim.sizing --report build/sizing/sizing.rst

test: layouts netlists pytest check-matching sizing-check signoff pending

pytest: $(VENV)/installed
	$(PY) -m pytest -v

# run the matching checks on every cell with a matched group
check-matching: layouts
	$(PY) -m gunlay.checks $$($(PY) -m gunlay.library matched) build/gds/opamp.gds

# run every configuration, and fail on the first that fails
signoff: layouts netlists
	@for configuration in $(CONFIGURATIONS); do \
	  echo "signoff run $$configuration"; \
	  $(SIGNOFF) run $$configuration || exit 1; \
	done

pending:
	@test -f signoff/pending || { echo "signoff/pending is missing"; exit 1; }
	@echo "Open items in signoff/pending:"
	@grep -vE '^[[:space:]]*(#|$$)' signoff/pending || echo "(none)"

clean:
	rm -rf build
