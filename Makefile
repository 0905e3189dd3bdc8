SHELL := /bin/bash
.DEFAULT_GOAL := all

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
CELLS := tap_1 ccs_4 bufv_2
SIGNOFF_CONFIG := signoff/ignis.toml

# wall time of each step, for the budget rows
timed = start=$$(date +%s); $(1); status=$$?; echo "[time] $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv gds cells ccs-study test pytest signoff pending clean

all: cells ccs-study

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

gds: venv
	@$(call timed,$(PY) -m ignis.cells $(CELLS),cells)

# committed LEF follows the drawn layout
cells: gds
	for cell in $(CELLS); do cp build/lef/$$cell.lef cells/$$cell/$$cell.lef; done
	cp build/site/ignis_unit.lef cells/ignis_unit.lef

ccs-study: venv
	@$(call timed,$(PY) -m ignis.ccs_study,ccs study)

test: gds
	@$(call timed,$(PY) -m pytest -q tests,pytest)
	@$(call timed,signoff run $(SIGNOFF_CONFIG),signoff)
	@$(MAKE) --no-print-directory pending

pytest: gds
	$(PY) -m pytest -q tests

signoff: gds
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
