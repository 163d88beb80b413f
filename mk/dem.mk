# Labs 1 and 2: behavioural DEM (slab.labs.lab1, slab.labs.lab2).
.PHONY: lab1 lab1-test lab2 lab2-test

lab1: $(STAMP)
	$(SLAB) lab 1 --ref --json build/lab1/ref.json --plot build/lab1/spectra.png

lab1-test: $(STAMP)
	$(PY) -m pytest -ra tests/test_dem.py tests/test_lab1.py

lab2: $(STAMP)
	$(SLAB) lab 2 --ref --json build/lab2/ref.json --plot build/lab2/spectra.png

lab2-test: $(STAMP)
	$(PY) -m pytest -ra tests/test_lab2.py
