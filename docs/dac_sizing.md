# DAC and comparator-pair sizing (`slab size dac --goal area --trials 40`)

Written by `slab.size.dac` on 2026-12-16 04:18 UTC:
40 trials (23 feasible, 17 infeasible, kept below) in
273 s with 4 parallel trials; best trial 36. Study:
`build/size/dac_study.db` (SQLite, `--resume`); sizes: `build/size/dac_sizes.yaml`, accepted into
`cells/dac/sizes.yaml` by `slab size dac --accept` (the one file the netlists, layout and views read).

Goal: least area of the DAC array (15 units as 30 halves plus a dummy ring, site pitch from the
kit's MIM/TopMetal1 rules), its 15 switch pairs and the comparator's input pair (device footprints
from the Activ/contact/poly/ThickGateOx/NWell rules): `slab.size.area`, every rule value from
`slab.layout.rules`. Constraints, each from simulation at tt_27_3v3, ss_125_3v0, ff_m40_3v6: settling to 0.1 LSB
within half a SAR clock (41.7 ns at 12 MHz), DAC supply
current, kT/C noise (3 sigma within 0.1 LSB, the settling budget), decision time; and two
fixed-seed Monte Carlo sigmas at their one-sided 95 % upper bound: unit cap (30 runs x
15 units, seed 20261216) and comparator offset (30 runs, seed 1,
0.5 mV resolution). Search: cap side step
0.05 um, switch widths 0.05 um (lengths at the kit minimum), pair W 0.5 um, L
0.05 um; TPE from the hand analysis's point, the last quarter of the trials one-step moves down
from the best feasible point.

| size | value |
|---|---|
| cap_cmim unit | 3.55 um x 3.55 um |
| hv nmos switch | 0.30 / 0.45 um |
| hv pmos switch | 0.30 / 0.40 um |
| comparator input pair | 1.5 / 1 um (2 fingers) |
| area: array / switches / pair / total | 1162.7 / 96.2 / 11.9 / 1270.8 um2 |

| constraint | unit | value | limit | margin |
|---|---|---|---|---|
| dac_settling@tt_27_3v3 | LSB | 2.421e-06 | 0.1 | 100.00 % |
| supply_current@tt_27_3v3 | uA | 2.438 | 100 | 97.56 % |
| ktc_noise_3sigma@tt_27_3v3 | LSB | 0.003472 | 0.1 | 96.53 % |
| dac_settling@ss_125_3v0 | LSB | 4.424e-07 | 0.1 | 100.00 % |
| supply_current@ss_125_3v0 | uA | 2.297 | 100 | 97.70 % |
| ktc_noise_3sigma@ss_125_3v0 | LSB | 0.00521 | 0.1 | 94.79 % |
| dac_settling@ff_m40_3v6 | LSB | 1.059e-06 | 0.1 | 100.00 % |
| supply_current@ff_m40_3v6 | uA | 2.679 | 100 | 97.32 % |
| ktc_noise_3sigma@ff_m40_3v6 | LSB | 0.00247 | 0.1 | 97.53 % |
| unit_cap_sigma_upper95@mc | % | 0.2975 | 0.3 | 0.82 % |
| decision_time@tt_27_3v3 | ns | 0.775 | 20 | 96.13 % |
| decision_time@ss_125_3v0 | ns | 1.313 | 20 | 93.43 % |
| decision_time@ff_m40_3v6 | ns | 0.4906 | 20 | 97.55 % |
| offset_sigma_upper95@mc | mV | 9.999 | 10 | 0.01 % |

The binding constraint is `offset_sigma_upper95@mc` (margin 0.01 %). Settling, noise,
current and decision time hold with large margins, so the switches sit at or near the contacted
minimum width and the cap side is the smallest on the grid whose Monte Carlo bound is under 0.3 %.

## Why the reference comparator keeps 10u/2u
The optimiser's pair (1.5/1 um) meets the 10 mV offset row on its own, at a margin of
0.01 % on the
30-run bound. The reference comparator (cells/comparator, lab 3; used by the quantizer cells/sar4)
keeps its 10u/2u pair (30-run sigma about 3.1 mV) because the quantizer needs
the rest of that budget for what this sizing does not model: the comparator's kick of 0.1-0.2 V on
both inputs when it fires, the sampling switch's charge injection and the post-layout mismatch
(cells/sar4/sar4_analog.spice, cells/comparator/README.md); its layout and post-layout figures are
signed off with that pair. The saving would be small: the pair's footprint is
11.9 um2 here against 66.1 um2 for the reference, about
4.3 % of the total. For the same
reasons the quantizer overrides the DAC's pmos switch width (pw=3.2u in sar4_analog.spice: equal
on-resistance to VREF and VSS for the kick), while the sizes here are the least area for the
constraints above.

## Best feasible so far
| trial | phase | area (um2) | sizes |
|---|---|---|---|
| 0 | tpe | 1276.2 | cap 3.55x3.55 um, nmos 0.30/0.45 um, pmos 0.30/0.40 um, pair 3/1 um |
| 32 | polish | 1274.4 | cap 3.55x3.55 um, nmos 0.30/0.45 um, pmos 0.30/0.40 um, pair 2.5/1 um |
| 34 | polish | 1272.6 | cap 3.55x3.55 um, nmos 0.30/0.45 um, pmos 0.30/0.40 um, pair 2/1 um |
| 36 | polish | 1270.8 | cap 3.55x3.55 um, nmos 0.30/0.45 um, pmos 0.30/0.40 um, pair 1.5/1 um |

## Infeasible trials (kept)
| trial | area (um2) | missed |
|---|---|---|
| 2 | 1021.5 | unit_cap_sigma_upper95@mc 0.4062 > 0.3 |
| 7 | 1141.7 | unit_cap_sigma_upper95@mc 0.3985 > 0.3 |
| 8 | 1376.3 | unit_cap_sigma_upper95@mc 0.3061 > 0.3 |
| 14 | 1157.2 | offset_sigma_upper95@mc 12.45 > 10, unit_cap_sigma_upper95@mc 0.3353 > 0.3 |
| 15 | 1285.1 | unit_cap_sigma_upper95@mc 0.3061 > 0.3 |
| 19 | 1212.2 | unit_cap_sigma_upper95@mc 0.3201 > 0.3 |
| 20 | 1240.5 | offset_sigma_upper95@mc 10.64 > 10, unit_cap_sigma_upper95@mc 0.3153 > 0.3 |
| 21 | 1318.7 | offset_sigma_upper95@mc 11.97 > 10 |
| 22 | 1190.5 | unit_cap_sigma_upper95@mc 0.325 > 0.3 |
| 24 | 1316.1 | offset_sigma_upper95@mc 11.49 > 10, unit_cap_sigma_upper95@mc 0.3018 > 0.3 |
| 26 | 1290.6 | offset_sigma_upper95@mc 10.58 > 10, unit_cap_sigma_upper95@mc 0.3061 > 0.3 |
| 27 | 1574.5 | offset_sigma_upper95@mc 17.92 > 10 |
| 28 | 1217.0 | unit_cap_sigma_upper95@mc 0.3301 > 0.3 |
| 30 | 1240.0 | unit_cap_sigma_upper95@mc 0.3061 > 0.3 |
| 31 | 1256.5 | unit_cap_sigma_upper95@mc 0.3018 > 0.3 |
| 38 | 1270.5 | offset_sigma_upper95@mc 10.25 > 10 |
| 39 | 1149.7 | offset_sigma_upper95@mc 14.79 > 10, unit_cap_sigma_upper95@mc 0.3301 > 0.3 |

![trials](dac_sizing.png)
