# Lab 3: clocked comparator (cells/comparator), benches (slab.labs.lab3), grader (slab.grade.lab3).
.PHONY: lab3 lab3-long lab3-grade lab3-test lab3-test-long spice-test

# reference benches: tt + two extremes, 30-run MC -> build/lab3/ref/*.json, then the spec check
lab3: $(STAMP)
	$(SLAB) lab 3 --ref
	$(SLAB) spec check build/lab3/ref/*.json

# long form: 5 process corners x 3 temperatures, 200-run MC -> build/lab3/ref_long/
lab3-long: $(STAMP)
	$(SLAB) lab 3 --ref --long --out build/lab3/ref_long
	$(SLAB) spec check build/lab3/ref_long/*.json

# grade a student folder: make lab3-grade LAB3_DIR=work/ana
LAB3_DIR ?= work/ana
lab3-grade: $(STAMP)
	$(SLAB) grade 3 $(LAB3_DIR)

spice-test: $(STAMP)
	$(PY) -m pytest -ra tests/test_spice.py

lab3-test: $(STAMP)
	$(PY) -m pytest -ra tests/test_spice.py tests/test_comparator.py tests/test_lab3.py

lab3-test-long: $(STAMP)
	$(PY) -m pytest -ra --long tests/test_comparator.py
