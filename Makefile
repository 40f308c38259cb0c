# Faiqua build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
PIP := $(PYTHON) -m pip install --quiet --disable-pip-version-check
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CORNERS := tt,slow_hot,slow_cold,fast_cold
.DEFAULT_GOAL := all

include mk/logic.mk
include mk/records.mk
include mk/layout.mk
include mk/model.mk

.PHONY: all deps test-deps main sim test pytest signoff pending flow full-range clean

# MAIN JOB
# the whole circuit at tt, from reset to lock, then its response and supply current
all: deps cosim model extracted main

deps:
	$(PIP) numpy scipy

main: deps cosim model extracted
	$(SIGNOFF) sim signoff/faiqua.toml top --corner tt

# ONE BENCH AT ONE CORNER
BENCH ?= top
CORNER ?= tt

sim: deps cosim model extracted
	$(SIGNOFF) sim signoff/faiqua.toml $(BENCH) --corner $(CORNER)

# TESTS
# pytest first, then every configuration
test: deps test-deps cosim model pytest signoff

test-deps:
	@$(PYTHON) -c "import pytest" 2> /dev/null || $(PIP) pytest

pytest: deps test-deps model extracted
	$(PYTHON) -m pytest -q

signoff: deps cosim model extracted
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

flow:
	flow/run_flow.sh

# FULL-RANGE SEARCH
# top from code 16 at every corner, failures included, into doc/full_range.md
full-range: deps cosim extracted
	-FAIQUA_TOP_CODE_INIT=16 $(SIGNOFF) sim -j 2 --out build/signoff/full_range \
	  signoff/faiqua.toml top --corner $(CORNERS)
	PYTHONPATH=. $(PYTHON) benches/top.py --table build/signoff/full_range $(CORNERS) doc/full_range.md

# DATASHEET
# from a finished signoff run of the models configuration, as for the results table
.PHONY: datasheet datasheet-deps

datasheet-deps:
	@$(PYTHON) -c "import matplotlib" 2> /dev/null || $(PIP) matplotlib

# DRIFT names the run folder of make drift whose table the datasheet gives; empty leaves it out
DRIFT ?= build/records/drift
# DRIFT_NAME says which make drift run that folder holds
DRIFT_NAME ?=

datasheet: datasheet-deps
	$(PYTHON) -m faiqua.datasheet $(RUN) --name "$(RUN_NAME)" --doc doc/datasheet.md \
	  $(if $(DRIFT),--drift $(DRIFT)) $(if $(DRIFT_NAME),--drift-name "$(DRIFT_NAME)")

clean:
	rm -rf build
