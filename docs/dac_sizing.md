# DAC and comparator-pair sizing (`slab size dac --goal area --trials 40`)

Written by `slab.size.dac` on 2026-12-16 06:54 UTC:
40 trials (19 feasible, 21 infeasible, kept below) in
155 s with 6 parallel trials; best trial 37. Study:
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
| cap_cmim unit | 8.00 um x 8.00 um |
| hv nmos switch | 0.40 / 0.45 um |
| hv pmos switch | 1.85 / 0.40 um |
| comparator input pair | 1.5 / 1.6 um (2 fingers) |
| area: array / switches / pair / total | 3338.5 / 152.6 / 15.8 / 3507.0 um2 |

| constraint | unit | value | limit | margin |
|---|---|---|---|---|
| dac_settling@tt_27_3v3 | LSB | 1.124e-06 | 0.1 | 100.00 % |
| supply_current@tt_27_3v3 | uA | 11.23 | 100 | 88.77 % |
| ktc_noise_3sigma@tt_27_3v3 | LSB | 0.002856 | 0.1 | 97.14 % |
| dac_settling@ss_125_3v0 | LSB | 1.461e-06 | 0.1 | 100.00 % |
| supply_current@ss_125_3v0 | uA | 10.79 | 100 | 89.21 % |
| ktc_noise_3sigma@ss_125_3v0 | LSB | 0.004356 | 0.1 | 95.64 % |
| dac_settling@ff_m40_3v6 | LSB | 8.253e-07 | 0.1 | 100.00 % |
| supply_current@ff_m40_3v6 | uA | 11.78 | 100 | 88.22 % |
| ktc_noise_3sigma@ff_m40_3v6 | LSB | 0.001976 | 0.1 | 98.02 % |
| unit_cap_sigma_upper95@mc | % | 0.132 | 0.3 | 55.99 % |
| decision_time@tt_27_3v3 | ns | 1.063 | 20 | 94.68 % |
| decision_time@ss_125_3v0 | ns | 1.817 | 20 | 90.92 % |
| decision_time@ff_m40_3v6 | ns | 0.6544 | 20 | 96.73 % |
| offset_sigma_upper95@mc | mV | 8.654 | 10 | 13.46 % |
| top_plate_gain_spread |  | 0.02839 | 0.02857 | 0.63 % |

The binding constraint is `top_plate_gain_spread` (margin 0.63 %). Settling, noise,
current and decision time hold with large margins. The cap side is set by the tighter of the unit-cap
Monte Carlo bound (0.3 %) and the quantizer's top-plate gain budget (`top_plate_gain_spread`,
slab.hand: the layout's wiring on the top plate, absent from the schematic, must stay a small share
of 16 units; with 3.55 um units the extracted quantizer lost 10.7 % of gain and 7 of 16 codes).

## Why the reference comparator keeps 10u/2u
The optimiser's pair (1.5/1.6 um) meets the 10 mV offset row on its own, at a margin of
13.46 % on the
30-run bound. The reference comparator (cells/comparator, lab 3; used by the quantizer cells/sar4)
keeps its 10u/2u pair (30-run sigma about 3.1 mV) because the quantizer needs
the rest of that budget for what this sizing does not model: the comparator's kick of 0.1-0.2 V on
both inputs when it fires, the sampling switch's charge injection and the post-layout mismatch
(cells/sar4/sar4_analog.spice, cells/comparator/README.md); its layout and post-layout figures are
signed off with that pair. The saving would be small: the pair's footprint is
15.8 um2 here against 66.1 um2 for the reference, about
1.4 % of the total. For the same
reasons the quantizer overrides the DAC's pmos switch width (pw=3.2u in sar4_analog.spice: equal
on-resistance to VREF and VSS for the kick), while the sizes here are the least area for the
constraints above.

## Best feasible so far
| trial | phase | area (um2) | sizes |
|---|---|---|---|
| 4 | tpe | 4046.8 | cap 8.80x8.80 um, nmos 1.00/0.45 um, pmos 2.35/0.40 um, pair 2.5/0.85 um |
| 14 | tpe | 3511.1 | cap 8.00x8.00 um, nmos 0.40/0.45 um, pmos 1.90/0.40 um, pair 2/1.6 um |
| 32 | polish | 3508.7 | cap 8.00x8.00 um, nmos 0.40/0.45 um, pmos 1.90/0.40 um, pair 1.5/1.6 um |
| 37 | polish | 3507.0 | cap 8.00x8.00 um, nmos 0.40/0.45 um, pmos 1.85/0.40 um, pair 1.5/1.6 um |

## Infeasible trials (kept)
| trial | area (um2) | missed |
|---|---|---|
| 0 | 1276.2 | top_plate_gain_spread 0.1157 > 0.02857 |
| 1 | 2549.6 | top_plate_gain_spread 0.04188 > 0.02857 |
| 2 | 1218.5 | top_plate_gain_spread 0.1394 > 0.02857, unit_cap_sigma_upper95@mc 0.3301 > 0.3 |
| 3 | 2588.5 | top_plate_gain_spread 0.04188 > 0.02857 |
| 7 | 1340.6 | top_plate_gain_spread 0.1355 > 0.02857, unit_cap_sigma_upper95@mc 0.325 > 0.3 |
| 8 | 2160.2 | top_plate_gain_spread 0.05622 > 0.02857 |
| 10 | 2753.9 | top_plate_gain_spread 0.03872 > 0.02857 |
| 11 | 972.4 | top_plate_gain_spread 0.2256 > 0.02857, unit_cap_sigma_upper95@mc 0.4311 > 0.3 |
| 12 | 1094.0 | top_plate_gain_spread 0.1772 > 0.02857, unit_cap_sigma_upper95@mc 0.3772 > 0.3 |
| 15 | 2880.6 | top_plate_gain_spread 0.03728 > 0.02857 |
| 21 | 4407.5 | offset_sigma_upper95@mc 13.43 > 10 |
| 22 | 4013.6 | offset_sigma_upper95@mc 10.26 > 10 |
| 23 | 3785.8 | offset_sigma_upper95@mc 11.76 > 10 |
| 24 | 3165.2 | top_plate_gain_spread 0.03234 > 0.02857 |
| 25 | 3160.4 | top_plate_gain_spread 0.0327 > 0.02857 |
| 26 | 2957.7 | top_plate_gain_spread 0.03508 > 0.02857 |
| 27 | 2398.5 | top_plate_gain_spread 0.04681 > 0.02857 |
| 28 | 2976.6 | top_plate_gain_spread 0.03508 > 0.02857 |
| 30 | 3450.0 | top_plate_gain_spread 0.02899 > 0.02857 |
| 31 | 3483.3 | top_plate_gain_spread 0.02869 > 0.02857 |
| 36 | 3506.3 | offset_sigma_upper95@mc 10.26 > 10 |

![trials](dac_sizing.png)
