# Hand-over views (issue 8) and the generated datasheets.
.PHONY: views views-test datasheet

# xschem symbols/schematics, dac15.va, sar4_core.va, the LEFs; then the Verilog-A vs transistor benches
views: $(STAMP)
	$(PY) -m slab.views

# docs/datasheet_dac.md and docs/datasheet_sar4.md (+ PNGs) from the bench results under build/
datasheet: $(STAMP)
	$(PY) -m slab.datasheet

views-test: $(STAMP)
	$(PY) -m pytest -ra tests/test_views_va.py tests/test_views_core_va.py tests/test_views_xschem.py tests/test_views_lef.py tests/test_datasheet.py
