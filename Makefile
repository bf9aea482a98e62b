# gunlay and the compute-in-memory column

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIGURATIONS := signoff/gunlay.toml

.PHONY: all layouts test pytest check-matching signoff pending clean

all: layouts

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e '.[test]'
	touch $@

layouts: $(VENV)/installed
	$(PY) -m gunlay.build build

test: layouts pytest check-matching signoff pending

pytest: $(VENV)/installed
	$(PY) -m pytest -v

# run the matching checks on every cell with a matched group
check-matching: layouts
	$(PY) -m gunlay.checks $$($(PY) -m gunlay.library matched)

# run every configuration, and fail on the first that fails
signoff: layouts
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
