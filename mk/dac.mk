# DAC unit cell: benches and sizing (slab.size.dac).
.PHONY: dac-bench dac-bench-long dac-size dac-test

# benches at the committed sizes, CI corners, 30-run unit-cap MC -> build/dac/results/*.json
dac-bench: $(STAMP)
	$(SLAB) size dac --bench
	$(SLAB) spec check build/dac/results/*.json

dac-bench-long: $(STAMP)
	$(SLAB) size dac --bench --mc-runs 200

# optimiser: rewrites cells/dac/sizes.yaml and docs/dac_sizing.md
DAC_TRIALS ?= 40
dac-size: $(STAMP)
	$(SLAB) size dac --goal area --trials $(DAC_TRIALS)

dac-test: $(STAMP)
	$(PY) -m pytest -ra tests/test_dac_cell.py tests/test_size_dac.py
