# Comparator layout and the sar4_core top (DAC array + comparator): layout, sign-off, post-layout
# comparator benches, the area row. Outputs under build/comparator/, build/comparator_pex/,
# build/sar4_core/. Generic targets only collect per-cell ones (as in mk/lab5.mk).
.PHONY: pex-sar4_core gds-comparator drc-comparator lvs-comparator pex-comparator post-comparator \
        gds-sar4_core drc-sar4_core lvs-sar4_core area-sar4_core sar4_core-ref \
        sar4_core-test sar4_core-test-long

COMPARATOR_GDS := build/comparator/comparator.gds
SAR4_CORE_GDS := build/sar4_core/sar4_core.gds

gds: gds-comparator gds-sar4_core
drc: drc-comparator drc-sar4_core
lvs: lvs-comparator lvs-sar4_core
pex: pex-comparator post-comparator pex-sar4_core

$(COMPARATOR_GDS): $(STAMP) cells/comparator/comparator_layout.py src/slab/layout/rules.py src/slab/layout/draw.py
	$(PY) -m slab.signoff.cell gds comparator

$(SAR4_CORE_GDS): $(STAMP) cells/sar4_core/sar4_core.py cells/comparator/comparator_layout.py \
                  cells/dac_array/dac_array.py cells/dac/sizes.yaml src/slab/layout/rules.py src/slab/layout/draw.py
	$(PY) -m slab.signoff.cell gds sar4_core

gds-comparator: $(COMPARATOR_GDS)
gds-sar4_core: $(SAR4_CORE_GDS)

drc-comparator: $(COMPARATOR_GDS)
	$(PY) -m slab.signoff.cell drc comparator

lvs-comparator: $(COMPARATOR_GDS)
	$(PY) -m slab.signoff.cell lvs comparator

# Magic extraction, then decision time / offset / current at tt and the two extremes on the
# extracted netlist, plus a 30-run mismatch Monte Carlo offset (about 50 s in all)
# -> build/comparator_pex/results/*.json (benches comparator_pex, comparator_mc_pex)
pex-comparator: $(COMPARATOR_GDS)
	$(PY) -m slab.signoff.cell pex comparator

post-comparator: $(COMPARATOR_GDS)
	$(PY) -m slab.signoff.comparator_pex --mc 30

# the joined core, flattened first (build/sar4_core/pex/sar4_core_pex.spice)
pex-sar4_core: $(SAR4_CORE_GDS)
	$(PY) -m slab.signoff.cell pex sar4_core

drc-sar4_core: $(SAR4_CORE_GDS)
	$(PY) -m slab.signoff.cell drc sar4_core

lvs-sar4_core: $(SAR4_CORE_GDS)
	$(PY) -m slab.signoff.cell lvs sar4_core

# the spec row "DAC plus comparator area" -> build/sar4_core/results/layout_area_layout.json
area-sar4_core: $(SAR4_CORE_GDS)
	$(PY) -m slab.signoff.cell area sar4_core
	$(SLAB) spec check build/sar4_core/results/layout_area_layout.json

# everything, then the spec check of the post-layout figures and the area
sar4_core-ref: drc-comparator lvs-comparator post-comparator drc-sar4_core lvs-sar4_core area-sar4_core
	$(SLAB) spec check build/comparator_pex/results/*.json build/sar4_core/results/*.json

sar4_core-test: $(STAMP)
	$(PY) -m pytest -ra tests/test_comparator_layout.py tests/test_sar4_core.py

sar4_core-test-long: $(STAMP)
	$(PY) -m pytest -ra --long tests/test_comparator_layout.py tests/test_sar4_core.py
