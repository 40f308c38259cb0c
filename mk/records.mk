# RECORDED RUNS
# Outside CI: each writes its table to doc/, misses and failed benches included.
RECORD_JOBS ?= 4

.PHONY: crossings mismatch

crossings: cosim layout
	$(PYTHON) -m faiqua.records crossings --jobs $(RECORD_JOBS) --doc doc/crossings.md

mismatch: cosim layout
	$(PYTHON) -m faiqua.records mismatch --jobs $(RECORD_JOBS) --doc doc/mismatch.md
