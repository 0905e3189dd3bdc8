SHELL := /bin/bash
.DEFAULT_GOAL := all

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF_CONFIG := signoff/ignis.toml

# wall time of each step, for the budget rows
timed = start=$$(date +%s); $(1); status=$$?; echo "[time] $(2): $$(( $$(date +%s) - start )) s"; exit $$status

.PHONY: all venv gds cells lib lib-build bench-char ccs-study ccs-decap platform block test pytest signoff pending clean

all: cells lib ccs-study block

FLOW_HOME ?= /opt/orfs/flow
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/orfs/results/ignis/block/base

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	test -x $(PY) || $(PYTHON) -m venv $(VENV)
	$(PY) -m pip install -q --disable-pip-version-check -e '.[test]'
	touch $@

# every cell of ignis.cells.LIBRARY
gds: venv
	@$(call timed,$(PY) -m ignis.cells,cells)

# also the committed LEF, which follows the drawn layout
cells: venv
	@$(call timed,$(PY) -m ignis.cells --commit,cells)

# extraction and characterisation of every cell; lib writes lib/ and the specify blocks in cells/
lib: cells
	@$(call timed,$(PY) -m ignis.char --commit,characterisation)

lib-build: gds
	@$(call timed,$(PY) -m ignis.char,characterisation)

bench-char: gds
	$(PY) -m ignis.char --report reports/char.md

ccs-study: venv
	@$(call timed,$(PY) -m ignis.ccs_study,ccs study)

# the decoupling study of ccs_4, which the sign-off does not run
CCS_DECAP := build/ccs_decap/decap.toml
ccs-decap: gds
	mkdir -p $(dir $(CCS_DECAP))
	printf '%s\n' 'include = "$(SIGNOFF_CONFIG)"' '' '[[bench]]' 'name = "ccs_4_decap"' \
		'deck = "benches/ccs_4_decap.sp"' 'cell = "ccs_4"' > $(CCS_DECAP)
	signoff sim $(CCS_DECAP) ccs_4_decap
	signoff sim $(CCS_DECAP) ccs_4_decap --schematic

# build-time views of the ORFS platform flow/ignis
platform: venv
	$(PY) -m ignis.platform

# the routed block of the row cells, through ORFS on flow/ignis
block: gds platform
	@rm -rf $(BLOCK)
	@$(call timed,$(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk \
		WORK_HOME=$(CURDIR)/$(BLOCK)/orfs finish > $(BLOCK).log 2>&1,block) || { tail -40 $(BLOCK).log; exit 1; }
	cp $(addprefix $(BLOCK_RESULTS)/6_final.,odb gds def v) $(BLOCK)/

test: lib-build block
	@$(call timed,$(PY) -m pytest -q tests,pytest)
	@$(call timed,signoff run $(SIGNOFF_CONFIG),signoff)
	@$(MAKE) --no-print-directory pending

pytest: gds
	$(PY) -m pytest -q tests

signoff: lib-build block
	signoff run $(SIGNOFF_CONFIG)

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
