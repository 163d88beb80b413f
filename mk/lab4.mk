# Lab 4: DWA pointer, Verilog -> sg13g2 standard cells -> transistors (slab.labs.lab4, slab.grade.lab4).
.PHONY: lab4 lab4-long lab4-test lab4-test-long

lab4: $(STAMP)
	$(SLAB) lab 4 --ref --corners tt

lab4-long: $(STAMP)
	$(SLAB) lab 4 --ref --corners ci

lab4-test: $(STAMP)
	$(PY) -m pytest -ra tests/test_logic.py tests/test_lab4.py

lab4-test-long: $(STAMP)
	$(PY) -m pytest -ra --long tests/test_logic.py tests/test_lab4.py
