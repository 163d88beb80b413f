# Lab 5: DAC array layout and sign-off. Outputs under build/dac_array/.
# The generic targets only collect per-cell targets, so other cells can add theirs
# (e.g. `gds: gds-sar4_core` in another .mk file).
.PHONY: gds drc lvs pex gds-dac_array drc-dac_array lvs-dac_array rules-dac_array pex-dac_array \
        weights-dac_array picture-dac_array lab5-ref lab5-test lab5-test-long

DAC_ARRAY_DIR := build/dac_array
DAC_ARRAY_GDS := $(DAC_ARRAY_DIR)/dac_array.gds

gds: gds-dac_array
drc: drc-dac_array
lvs: lvs-dac_array
pex: pex-dac_array weights-dac_array

# Rebuilt whenever the script, the rule values or the optimiser's sizes change.
$(DAC_ARRAY_GDS): $(STAMP) cells/dac_array/dac_array.py cells/dac/sizes.yaml src/slab/layout/rules.py src/slab/layout/draw.py
	$(PY) -m slab.signoff gds

gds-dac_array: $(DAC_ARRAY_GDS)

drc-dac_array: $(DAC_ARRAY_GDS)
	$(PY) -m slab.signoff drc

lvs-dac_array: $(DAC_ARRAY_GDS)
	$(PY) -m slab.signoff lvs

rules-dac_array: $(DAC_ARRAY_GDS)
	$(PY) -m slab.signoff rules

pex-dac_array: $(DAC_ARRAY_GDS)
	$(PY) -m slab.signoff pex

weights-dac_array: $(DAC_ARRAY_GDS)
	$(PY) -m slab.signoff weights

picture-dac_array: $(DAC_ARRAY_GDS)
	$(PY) -m slab.signoff picture

# whole flow with report and picture: build/dac_array/report.md
lab5-ref: $(STAMP)
	$(SLAB) lab 5 --ref

lab5-test: $(STAMP)
	$(PY) -m pytest -ra tests/test_lab5*.py tests/test_signoff*.py

lab5-test-long: $(STAMP)
	$(PY) -m pytest -ra --long tests/test_lab5*.py tests/test_signoff*.py
