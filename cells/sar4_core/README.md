# sar4_core: DAC array + comparator layout, comparator post-layout, the area row

First cut of the quantizer's central block (issue 6): the 15-unit DAC array (`cells/dac_array`)
and the StrongARM comparator (`cells/comparator`) side by side, drawn by klayout.db scripts.
Unit switches, sampling switch, level shifters and the SAR logic are not placed yet.

| file | what |
|---|---|
| `cells/comparator/comparator_layout.py` | comparator layout, plain shapes, `python comparator_layout.py OUT.gds` |
| `cells/sar4_core/sar4_core.py` | top: both cells, ground strap, TOP -> inp route |
| `cells/sar4_core/sar4_core.spice` | top netlist for LVS (the cells' netlists are put in front of it) |
| `src/slab/signoff/cell.py` | general sign-off: `python -m slab.signoff.cell gds\|drc\|lvs\|pex\|area CELL` |
| `src/slab/signoff/comparator_pex.py` | lab-3 benches on the Magic netlist: `python -m slab.signoff.comparator_pex [--mc N]` |
| `mk/sar4_core.mk` | `make sar4_core-ref` (all of it), `gds/drc/lvs/pex` hooks, `sar4_core-test` |

## Comparator layout
32.90 x 26.06 um (857 um2). Two thick-oxide rows (NMOS below, PMOS in one NWell above), ptap strip
at the bottom, ntap strip at the top. The input pair is two segments with fingers A B | B A (common
centroid, the xn strips facing each other); the rest is the p/n mirror image about the centre line
(inp<->inn, xp<->xn, ln<->lp, outp<->outn), routing included: Metal3 tracks in four channels in
orders that read the same mirrored, Metal2 drops that cross their whole channel, Metal4 spines
left and right. This symmetry is what keeps the layout from adding offset: the first drawing
(tracks in order of appearance, spines on one side) had -73 mV of extracted offset, a mirrored one
-9 mV, the ln/lp tracks kept off the taps -5.7 mV, and the present one -0.28 mV.

Pins (Metal3 pin + label at the left end of a track): inp inn clk outp outn vdd vss.

## Sign-off (measured 16 Dec 2026)
| check | comparator | sar4_core |
|---|---|---|
| kit DRC, main + extra rules, no density | 0 violations, 12-16 s | 0 violations, 12-19 s |
| kit LVS + pin-name check | clean, 15 devices with W/L, 4 s | clean, 31 devices (15 unit caps, trim cap, 15 MOS), 4 s |
| Magic extraction | 18 devices (3 two-finger devices split), 66 caps, 0.4 s | - |

Tests plant faults LVS must catch: a wrong W of XMIN, outp/outn labels swapped, the TopMetal2
crossing removed (open TOP route).

## Post-layout comparator (Magic netlist, lab-3 benches, 10 mV overdrive, 20 fF loads)
| corner | decision time | offset | supply current |
|---|---|---|---|
| tt_27_3v3 | 2.04 ns (pre-layout 0.54) | -0.28 mV | 14.5 uA (pre 4.7) |
| ss_125_3v0 | 3.31 ns | -0.22 mV | 12.6 uA |
| ff_m40_3v6 | 1.34 ns | -0.28 mV | 16.8 uA |
| MC, 30 runs, tt | offset sigma 3.41 mV (pre-layout 3.12), mean 0.33 mV | | |

The slower decision and the higher current are the wiring capacitance (ln/lp about 67 fF each with
the full-width tracks); all within the spec (20 ns, 100 uA, 10 mV) with wide margins. Results:
`build/comparator_pex/results/comparator_pex_*.json` (benches `comparator_pex`, `comparator_mc_pex`).
Run time: corners 9-14 s, with the 30-run Monte Carlo 51 s.

## Area row
`{"bench": "layout_area", "cell": "sar4_core", "corner": "layout", "figures": {"area": 0.008615}}`
in `build/sar4_core/results/layout_area_layout.json`: bounding box of the top, 95.08 x 90.60 um =
0.00861 mm2 (limit 0.015 mm2, margin 43 %) with the 9.55 um units the top-plate budget needs. The
array alone is 57.18 x 90.60 um (5181 um2), the comparator 857 um2; the trim cap sits above the
comparator inside the bounding box. (With the 3.55 um units of the first sizing: 0.00347 mm2.)

## The joined top
- Ground: a Metal1 strap from the array's guard ring to the comparator's ptap strip; one pin VSS
  (the comparator's own `vss` text is dropped in the top so the net has one name).
- Comparator input: the array's top plate is TopMetal1 inside the dummy ring's TopMetal1 (VSS), so
  the route climbs on a TopVia2 at the plate centre (the TOP pin), crosses the ring on TopMetal2,
  comes down a TopVia2/TopVia1/Via4/Via3 stack in the gap and runs on Metal3 to the left end of the
  comparator's inp track. inn (the reference side) stays a pin.
- Trim cap XCT (TOP to VSS, 7.26 um cmim; size from the XCT line of `sar4_core.spice`, the same
  as in `cells/sar4/sar4_analog.spice`): above the comparator, centred on the TopMetal2 route,
  which drops onto its top plate by a TopVia2; its Metal5 bottom plate goes down Via4..Via1 to a
  Metal1 strap into the array's guard ring. It brings the top plate to 16 units with the wiring
  (cells/sar4/README.md, "Top-plate budget"); drawn beside the route it adds 1.6 fF of its own.

## Tests (CI short form, measured)
`tests/test_comparator_layout.py` 43 s (DRC, LVS, two planted LVS faults, centroid, devices vs
netlist, post-layout benches at tt and both extremes with the spec check);
`tests/test_sar4_core.py` 24 s (DRC, LVS, open-route fault, area vs spec). Long form adds a 30-run
post-layout Monte Carlo (about 45 s).
