# DAC unit cell and the DAC + comparator-pair sizing (slab.size.dac).
.PHONY: dac-bench dac-bench-long dac-size dac-size-resume dac-size-accept dac-test dac-test-long

# benches at the accepted sizes (cells/dac/sizes.yaml), CI corners, 30-run MCs -> build/dac/results/*.json
dac-bench: $(STAMP)
	$(SLAB) size dac --bench
	$(SLAB) spec check build/dac/results/dac_*.json

dac-bench-long: $(STAMP)
	$(SLAB) size dac --bench --mc-runs 200

# optimiser: study in build/size/dac_study.db, sizes/report/plot in build/size/
DAC_TRIALS ?= 40
DAC_JOBS ?= 4
dac-size: $(STAMP)
	$(SLAB) size dac --goal area --trials $(DAC_TRIALS) --jobs $(DAC_JOBS)

dac-size-resume: $(STAMP)
	$(SLAB) size dac --goal area --trials $(DAC_TRIALS) --jobs $(DAC_JOBS) --resume

# copy build/size/dac_sizes.yaml to cells/dac/sizes.yaml (read by netlists, layout, views) and the report to docs/
dac-size-accept: $(STAMP)
	$(SLAB) size dac --accept

dac-test: $(STAMP)
	$(PY) -m pytest -ra tests/test_dac_cell.py tests/test_size_dac.py

dac-test-long: $(STAMP)
	$(PY) -m pytest -ra --long tests/test_dac_cell.py tests/test_size_dac.py
