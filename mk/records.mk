# RECORDED RUNS
# Outside CI: each writes its table to doc/, misses and failed benches included.
RECORD_JOBS ?= 4

.PHONY: crossings mismatch model-lock model-linearity tracking drift results

crossings: cosim extracted
	$(PYTHON) -m faiqua.records crossings --jobs $(RECORD_JOBS) --doc doc/crossings.md

mismatch: cosim extracted
	$(PYTHON) -m faiqua.records mismatch --jobs $(RECORD_JOBS) --doc doc/mismatch.md

model-lock: cosim model extracted
	$(PYTHON) -m faiqua.records model_lock --jobs $(RECORD_JOBS) --doc doc/model_lock.md

model-linearity: cosim model extracted
	$(PYTHON) -m faiqua.records model_linearity --jobs $(RECORD_JOBS) --doc doc/model_linearity.md

# LABELLED RECORDS
# Each run keeps the earlier runs' tables in its document and replaces only its own label.
TRACKING_JOBS ?= 3
LABEL ?= $(shell git rev-parse --short HEAD)

tracking: cosim extracted
	$(PYTHON) -m faiqua.tracking tracking --jobs $(TRACKING_JOBS) --label "$(LABEL)" --doc doc/tracking.md

drift: cosim extracted
	$(PYTHON) -m faiqua.tracking drift --jobs $(TRACKING_JOBS) --label "$(LABEL)" --doc doc/drift.md

# RESULTS TABLE
# from a finished signoff run of the models configuration; RUN_NAME says which run it was
RUN ?= build/signoff/faiqua
RUN_NAME ?= signoff run signoff/faiqua.toml in $(RUN)

results:
	$(PYTHON) -m faiqua.results $(RUN) --name "$(RUN_NAME)" --out doc/results.md
