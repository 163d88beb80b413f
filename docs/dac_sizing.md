# DAC unit sizing (`slab size dac --goal area --trials 40`)

Written by `slab.size.dac` on 2026-12-16 00:32 UTC;
40 trials (21 feasible) in 416 s, best trial 25.

Goal: minimise one unit's area (cap_cmim area + switch gate area) with every DAC row met at
tt_27_3v3, ss_125_3v0, ff_m40_3v6 and the unit-cap Monte Carlo (30 runs x 15 units, fixed seed
20261216) below 0.3 % at its one-sided 95 % upper bound. Switch lengths stay at the kit minimum.
SAR clock 12 MHz (slab.hand: 6 phases per 2 MS/s conversion), half clock
41.7 ns. LSB = settled full-scale top-plate step / 16 (Vref/16 input-referred).

| size | value |
|---|---|
| cap_cmim side | 3.58 um x 3.58 um (19.80 fF) |
| hv nmos switch | 0.65 / 0.45 um |
| hv pmos switch | 0.45 / 0.40 um |
| unit area (goal) | 13.29 um2 |
| unit-cap sigma (MC) | 0.280 % (upper 95 %: 0.295 %) |

| corner | settling error at T/2 (LSB) | LSB at top plate (mV) | DAC current at 2 MS/s (uA) |
|---|---|---|---|
| tt_27_3v3 | 1.83e-06 | 195.0 | 2.88 |
| ss_125_3v0 | 6.53e-07 | 178.6 | 2.63 |
| ff_m40_3v6 | 7.40e-07 | 210.6 | 3.30 |

The binding row is the unit-cap sigma: settling is met with orders of magnitude to spare even at
the smallest switches (time constant well under a nanosecond against a 41.7 ns half clock), so
the switch widths only cost area (about 0.47 um2 of the unit) and the cap side is the
smallest whose Monte Carlo sigma bound stays under 0.3 %.

![trials](dac_sizing.png)
