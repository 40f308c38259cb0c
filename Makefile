# Faiqua build, tests and sign-off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

include mk/logic.mk
include mk/layout.mk

.PHONY: all test pytest signoff pending flow clean

# MAIN JOB
all: cosim

# TESTS
# pytest first, then every configuration
test: cosim pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff: cosim
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

flow:
	flow/run_flow.sh

clean:
	rm -rf build
