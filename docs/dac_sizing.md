# DAC and comparator-pair sizing (`slab size dac --goal area --trials 40`)

Written by `slab.size.dac` on 2026-12-16 07:19 UTC:
40 trials (26 feasible, 14 infeasible, kept below) in
194 s with 6 parallel trials; best trial 38. Study:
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
| cap_cmim unit | 9.55 um x 9.55 um |
| hv nmos switch | 1.05 / 0.45 um |
| hv pmos switch | 0.70 / 0.40 um |
| comparator input pair | 4.5 / 2.1 um (2 fingers) |
| area: array / switches / pair / total | 4360.5 / 128.9 / 36.5 / 4525.9 um2 |

| constraint | unit | value | limit | margin |
|---|---|---|---|---|
| dac_settling@tt_27_3v3 | LSB | 4.493e-06 | 0.1 | 100.00 % |
| supply_current@tt_27_3v3 | uA | 15.15 | 100 | 84.85 % |
| ktc_noise_3sigma@tt_27_3v3 | LSB | 0.001905 | 0.1 | 98.09 % |
| dac_settling@ss_125_3v0 | LSB | 8.807e-07 | 0.1 | 100.00 % |
| supply_current@ss_125_3v0 | uA | 14.77 | 100 | 85.23 % |
| ktc_noise_3sigma@ss_125_3v0 | LSB | 0.002913 | 0.1 | 97.09 % |
| dac_settling@ff_m40_3v6 | LSB | 7.438e-07 | 0.1 | 100.00 % |
| supply_current@ff_m40_3v6 | uA | 15.59 | 100 | 84.41 % |
| ktc_noise_3sigma@ff_m40_3v6 | LSB | 0.001333 | 0.1 | 98.67 % |
| unit_cap_sigma_upper95@mc | % | 0.1106 | 0.3 | 63.13 % |
| decision_time@tt_27_3v3 | ns | 0.705 | 20 | 96.47 % |
| decision_time@ss_125_3v0 | ns | 1.138 | 20 | 94.31 % |
| decision_time@ff_m40_3v6 | ns | 0.4608 | 20 | 97.70 % |
| offset_sigma_upper95@mc | mV | 5.143 | 10 | 48.57 % |
| top_plate_gain_spread |  | 0.02847 | 0.02857 | 0.35 % |

The binding constraint is `top_plate_gain_spread` (margin 0.35 %). Settling, noise,
current and decision time hold with large margins. The cap side is set by the tighter of the unit-cap
Monte Carlo bound (0.3 %) and the quantizer's top-plate gain budget (`top_plate_gain_spread`,
slab.hand: the layout's wiring on the top plate, absent from the schematic, must stay a small share
of 16 units; with 3.55 um units the extracted quantizer lost 10.7 % of gain and 7 of 16 codes).

## Why the reference comparator keeps 10u/2u
The optimiser's pair (4.5/2.1 um) meets the 10 mV offset row on its own, at a margin of
48.57 % on the
30-run bound. The reference comparator (cells/comparator, lab 3; used by the quantizer cells/sar4)
keeps its 10u/2u pair (30-run sigma about 3.1 mV) because the quantizer needs
the rest of that budget for what this sizing does not model: the comparator's kick of 0.1-0.2 V on
both inputs when it fires, the sampling switch's charge injection and the post-layout mismatch
(cells/sar4/sar4_analog.spice, cells/comparator/README.md); its layout and post-layout figures are
signed off with that pair. The saving would be small: the pair's footprint is
36.5 um2 here against 66.1 um2 for the reference, about
0.7 % of the total. For the same
reasons the quantizer overrides the DAC's pmos switch width (pw=3.2u in sar4_analog.spice: equal
on-resistance to VREF and VSS for the kick), while the sizes here are the least area for the
constraints above.

## Best feasible so far
| trial | phase | area (um2) | sizes |
|---|---|---|---|
| 5 | tpe | 4991.5 | cap 10.10x10.10 um, nmos 1.95/0.45 um, pmos 1.45/0.40 um, pair 8.5/2.25 um |
| 22 | tpe | 4599.2 | cap 9.65x9.65 um, nmos 1.05/0.45 um, pmos 0.70/0.40 um, pair 5/2.1 um |
| 30 | polish | 4528.8 | cap 9.55x9.55 um, nmos 1.05/0.45 um, pmos 0.70/0.40 um, pair 5/2.1 um |
| 38 | polish | 4525.9 | cap 9.55x9.55 um, nmos 1.05/0.45 um, pmos 0.70/0.40 um, pair 4.5/2.1 um |

## Infeasible trials (kept)
| trial | area (um2) | missed |
|---|---|---|
| 0 | 1276.2 | top_plate_gain_spread 0.1664 > 0.02857 |
| 1 | 2549.6 | top_plate_gain_spread 0.05807 > 0.02857 |
| 2 | 1218.5 | top_plate_gain_spread 0.2013 > 0.02857, unit_cap_sigma_upper95@mc 0.3301 > 0.3 |
| 3 | 2588.5 | top_plate_gain_spread 0.05807 > 0.02857 |
| 4 | 4046.8 | top_plate_gain_spread 0.03277 > 0.02857 |
| 7 | 1340.6 | top_plate_gain_spread 0.1957 > 0.02857, unit_cap_sigma_upper95@mc 0.325 > 0.3 |
| 8 | 2160.2 | top_plate_gain_spread 0.0789 > 0.02857 |
| 10 | 2753.9 | top_plate_gain_spread 0.05351 > 0.02857 |
| 11 | 972.4 | top_plate_gain_spread 0.3298 > 0.02857, unit_cap_sigma_upper95@mc 0.4311 > 0.3 |
| 12 | 1094.0 | top_plate_gain_spread 0.2576 > 0.02857, unit_cap_sigma_upper95@mc 0.3772 > 0.3 |
| 14 | 3775.6 | top_plate_gain_spread 0.03627 > 0.02857 |
| 26 | 4460.5 | top_plate_gain_spread 0.02925 > 0.02857 |
| 36 | 4459.0 | top_plate_gain_spread 0.02899 > 0.02857 |
| 37 | 4490.6 | top_plate_gain_spread 0.02873 > 0.02857 |

![trials](dac_sizing.png)
