# Lab 6: the 4-bit SAR quantizer (slab.labs.lab6, slab.grade.lab6, cells/sar4, rtl/sar4*.v).
.PHONY: lab6 lab6-codes lab6-fft lab6-long lab6-pex lab6-pex-partial lab6-readme lab6-grade lab6-test lab6-test-long

# logic + cell benches + the 16 code centres and 15 transitions at tt (about 15 min on 2 cores)
lab6: $(STAMP)
	$(SLAB) lab 6 --ref --bench logic,cells,codes

lab6-codes: $(STAMP)
	$(SLAB) lab 6 --ref --bench codes --corner tt_27_3v3

# FFT: analog part at transistor level, SAR RTL co-simulated (d_cosim + Verilator)
lab6-fft: $(STAMP)
	$(SLAB) lab 6 --ref --bench fft --corner tt_27_3v3 --corner ss_125_3v0 --corner ff_m40_3v6

# everything at tt, ss_125_3v0, ff_m40_3v6: 16 centres + 30 transition sides, supply at 2 MS/s,
# comparator/DAC in place, FFT; one JSON per bench and corner as each finishes (about 1.5 h on 2 cores)
lab6-long: $(STAMP)
	$(SLAB) lab 6 --ref --long
	$(SLAB) spec check build/sar4/results

# post-layout: the whole block's Magic extraction (slab.signoff.block) in place of sar4_analog
lab6-pex: $(STAMP)
	$(SLAB) lab 6 --ref --long --post-layout full
	$(SLAB) spec check build/sar4_pex/results

# partial post-layout: schematic sar4_analog with the extracted comparator only
lab6-pex-partial: $(STAMP)
	$(SLAB) lab 6 --ref --bench codes,block --corner tt_27_3v3 --post-layout partial

lab6-readme: $(STAMP)
	$(SLAB) lab 6 --readme

lab6-grade: $(STAMP)
	$(SLAB) grade 6

lab6-test: $(STAMP)
	$(PY) -m pytest -ra tests/test_sar4.py tests/test_lab6.py

lab6-test-long: $(STAMP)
	$(PY) -m pytest -ra --long tests/test_sar4.py tests/test_lab6.py
