Planted error (lab 1): `dwa` never advances its pointer, so it is thermometer coding in disguise.
Expected: `slab lab 1 tests/cases/lab1_stuck_dwa` FAILS the `dwa slope` check (measured about
2 dB/dec against 20 +/- 4) and exits 1; all other checks pass.
