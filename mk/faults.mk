# Planted faults (issue 7): build/faults/<fault>/, table in build/faults/table.md; exit 1 if any escapes.
.PHONY: faults faults-test

faults: $(STAMP)
	$(PY) -m slab.faults --quiet

faults-test: $(STAMP)
	$(PY) -m pytest -ra -s tests/test_faults.py
