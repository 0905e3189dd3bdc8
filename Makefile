SHELL := /bin/bash
.DEFAULT_GOAL := all

PYTHON ?= python3.11
VENV := .venv
PY := $(VENV)/bin/python
SIGNOFF_CONFIG := signoff/ignis.toml

# wall time of each step, for the budget rows, with a line every TICK seconds while it runs and what the
# optional third argument prints. The step runs in a process group of its own, so that it can be stopped
# whole: on INT, TERM or HUP, and when make, or a process between the top make and the step, has gone,
# because make killed by SIGTERM only passes it to the recipe's shell. Once make has gone, a group that
# still runs 10 s after its TERM gets KILL. The ticker has a group of its own too, so that its sleep ends
# with it and holds no output or lock open. The step reads /dev/null, because a background group that
# reads the terminal is stopped.
TICK ?= 20
timed = ( start=$$(date +%s); watch=$$BASHPID; pid=$$PPID; chain=; \
	while [ $$pid -gt 1 ]; do chain="$$chain $$pid"; \
		[ "$$(ps -o comm= -p $$pid)" = make ] && watch="$$BASHPID$$chain"; \
		pid=$$(( $$(ps -o ppid= -p $$pid) + 0 )); done; \
	set -m; { $(1); } < /dev/null & step=$$!; \
	( next=$(TICK); stopping=0; while sleep 1; do \
		kill -0 $$step 2>/dev/null || exit 0; \
		if [ $$stopping -gt 0 ]; then stopping=$$(( stopping + 1 )); \
			[ $$stopping -le 10 ] || { kill -KILL -- -$$step 2>/dev/null; exit 0; }; continue; fi; \
		for pid in $$watch; do kill -0 $$pid 2>/dev/null || stopping=1; done; \
		if [ $$stopping -gt 0 ]; then kill -TERM -- -$$step 2>/dev/null; continue; fi; \
		elapsed=$$(( $$(date +%s) - start )); \
		if [ $$elapsed -ge $$next ]; then next=$$(( elapsed - elapsed % $(TICK) + $(TICK) )); \
			echo "[wait] $(2): $$elapsed s$(if $(3), $(3))"; fi; \
	done ) & ticker=$$!; set +m; \
	trap 'kill -TERM -- -$$step 2>/dev/null' INT TERM HUP; \
	trap 'kill -- -$$ticker 2>/dev/null' EXIT; \
	while wait $$step; status=$$?; kill -0 $$step 2>/dev/null; do :; done; \
	echo "[time] $(2): $$(( $$(date +%s) - start )) s"; exit $$status )

.PHONY: all venv gds cells lib lib-build bench-char ccs-study ccs-decap derate write-margin platform block block-locked block-flow test pytest signoff pending clean

all: cells lib ccs-study derate block

FLOW_HOME ?= /opt/orfs/flow
BLOCK := build/block
BLOCK_RESULTS := $(BLOCK)/orfs/results/ignis/block/base

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	@echo "make venv: $(VENV) with $(PYTHON), then pip install -e '.[test]' into it"
	@test -x $(PY) || $(call timed,$(PYTHON) -m venv $(VENV),venv)
	@$(call timed,$(PY) -m pip install -q --disable-pip-version-check -e '.[test]',pip install)
	@touch $@

# every cell of ignis.cells.LIBRARY and every row of ignis.cells.ROWS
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

# delays and constraints of the gated cells with VGND held at the bounce budget
derate: gds
	@$(call timed,$(PY) -m ignis.char.derate --report reports/derate.md,derate)

# cpff_1's write margin over mismatch samples at ss, where the sign-off samples tt only; run for the manual.
# WRITE_VIEW=--schematic runs it on the schematic. A sample that does not write still gets its report row,
# so the report script, not signoff sim's status, decides the result.
WRITE_CORNER ?= ss_100C_1v60
WRITE_SAMPLES ?= 30
WRITE_VIEW ?=
WRITE_RUN := build/write_margin
WRITE_SIM = signoff sim $(SIGNOFF_CONFIG) cpff_1_write --corner $(WRITE_CORNER) --samples $(WRITE_SAMPLES) -j 2 \
	$(WRITE_VIEW) --out $(WRITE_RUN)
write-margin: gds
	@$(call timed,$(WRITE_SIM),write margin); sim=$$?; \
	$(PY) benches/cpff_1_write_report.py $(WRITE_RUN) --corner $(WRITE_CORNER) --samples $(WRITE_SAMPLES) \
		--command "$(strip $(WRITE_SIM))" --revision "$$(git describe --always --dirty)" \
		--report reports/cpff_1_write.md; report=$$?; \
	[ $$sim -le 1 ] || { echo "make write-margin: signoff sim stopped with status $$sim"; exit 2; }; exit $$report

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

# the routed block of the row cells, through ORFS on flow/ignis; the lock keeps a second make block in this
# clone from deleting the first one's work. ORFS runs as one finish target, because each stage target run on
# its own redoes the stages before it.
BLOCK_LOCK ?= build/block.lock
BLOCK_STAGE = $$(grep -o 'stage [0-9][0-9a-z_]*' $(BLOCK)/orfs.log 2>/dev/null | tail -n 1)
ORFS = $(MAKE) --no-print-directory -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/flow/block/config.mk \
	WORK_HOME=$(abspath $(BLOCK))/orfs

block:
	@mkdir -p $(dir $(BLOCK_LOCK))
	@flock -n -o -E 75 $(BLOCK_LOCK) $(MAKE) --no-print-directory block-locked || \
		{ status=$$?; [ $$status -eq 75 ] && echo "make block: another make block holds $(BLOCK_LOCK) in this clone"; \
		  exit $$status; }

block-locked: gds platform
	@$(MAKE) --no-print-directory block-flow

block-flow:
	@rm -rf $(BLOCK) && mkdir -p $(BLOCK)
	@$(call timed,$(ORFS) finish > $(BLOCK)/orfs.log 2>&1,block,$(BLOCK_STAGE)) || \
		{ echo "make block: ORFS failed in $(BLOCK_STAGE); the last lines of $(BLOCK)/orfs.log:"; \
		  tail -n 40 $(BLOCK)/orfs.log; exit 2; }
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
