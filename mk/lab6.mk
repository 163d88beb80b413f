# Lab 6: the 4-bit SAR quantizer (slab.labs.lab6, slab.grade.lab6, cells/sar4, rtl/sar4*.v).
.PHONY: lab6 lab6-codes lab6-fft lab6-long lab6-grade lab6-test lab6-test-long

# logic + cell benches + the 16 code centres and 15 transitions at tt (about 15 min on 2 cores)
lab6: $(STAMP)
	$(SLAB) lab 6 --ref --bench logic,cells,codes

lab6-codes: $(STAMP)
	$(SLAB) lab 6 --ref --bench codes --corner tt_27_3v3

# FFT: analog part at transistor level, SAR RTL co-simulated (d_cosim + Icarus)
lab6-fft: $(STAMP)
	$(SLAB) lab 6 --ref --bench fft --corner tt_27_3v3

lab6-long: $(STAMP)
	$(SLAB) lab 6 --ref --bench logic,cells,codes,fft --corner tt_27_3v3 --corner ss_125_3v0 --corner ff_m40_3v6

lab6-grade: $(STAMP)
	$(SLAB) grade 6

lab6-test: $(STAMP)
	$(PY) -m pytest -ra tests/test_sar4.py tests/test_lab6.py

lab6-test-long: $(STAMP)
	$(PY) -m pytest -ra --long tests/test_sar4.py tests/test_lab6.py
