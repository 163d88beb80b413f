# sar4_block: the quantizer's whole analog block laid out (`sar4_analog`)

Issue 6, "the central block laid out whole": every device of `cells/sar4/sar4_analog.spice`
(17 `ls_up`, 2 `ls_down`, 2 `samp_switch`, the 15 unit bottom-plate switches of `dac15` with
`pw=3.2u`, the replica cap and its nmos, the comparator, the NAND SR latch) and the 15-unit DAC
array, in one layout drawn by klayout.db scripts. The SAR logic (`sar4_logic`) is not in it.

| file | what |
|---|---|
| `cells/sar4_block/sar4_analog_layout.py` | top: `python sar4_analog_layout.py OUT.gds [SIZES.yaml]` (also writes `OUT.nets.json`, probe points for naming internal nets in the extraction) |
| `cells/sar4/ls_up_layout.py`, `ls_down_layout.py`, `samp_switch_layout.py` | the leaf cells, each a script beside its netlist; `segments()` gives the devices to the block |
| `cells/sar4_core/sar4_core.py` | DAC array + comparator + TOP route + trim cap, placed whole |
| `src/slab/layout/mosrow.py` | transistor strips: two rows, four routing channels, left-edge track packing, Metal4 joins and ports |
| `src/slab/signoff/block.py` | sign-off: `python -m slab.signoff.block gds\|drc\|lvs\|pex\|netgen\|rules\|area\|leaves\|faults\|all` |
| `mk/sar4_block.mk` | `make sar4_block-gds/-drc/-lvs/-pex/-rules/-area/-leaves/-faults/-ref/-test` |
| `tests/test_sar4_block.py` | CI: DRC, LVS, extraction, Netgen, array rules, leaves' LVS, planted faults |
| `cells/sar4_block/orfs/` | ORFS configuration of the SAR logic as its own block (`make sar4_block-logic`) |
| `cells/sar4_block/sar4_top_layout.py` | the logic joined to sar4_analog (`make sar4_block-top`) |

## Floorplan

    [ sar4_core: DAC array | comparator, trim cap above it ] |7 columns| [ replica cap 37.24 um ]
    [ strip: 15 x (ls_up k + unit switch k) | ls_up clk, samp | 2 sampling switches |
      replica nmos | 2 ls_down | NAND latch ]

* **Strip** (`slab.layout.mosrow`): NMOS row below, PMOS row above, ThickGateOx over the hv runs, lv
  devices (shifter input inverters, the NANDs) outside it. PMOS NWells are grouped by bulk net
  (VDDL / VDDH / VREF, 1.8 um apart, NW.b1); unit slices alternate in mirror order so that wells
  of one net merge across slices. Four Metal3 channels (C0 NMOS gates, C1 NMOS S/D, C2 PMOS S/D,
  C3 PMOS gates); each terminal drops a Metal2 line to its net's track, tracks are packed by the
  left-edge rule, a net in several channels is joined by Metal4 columns. ptap strip under C0,
  one ntap strip per NWell group over C3.
* **Devices as drawn**: unit switch pmos 3.2u as 2 x 1.6u fingers, replica nmos 15.75u as 9 x 1.75u
  (sizes read from the netlist's XMR line),
  NAND2 with the sizes of `sg13g2_nand2_1` (drawn here from lv transistors; the kit cell is not
  copied). KLayout LVS merges the parallel fingers, so sizes compare to the schematic's.
* **Routes out of the strip**: Metal4 columns from the strip's top channel: B0..B14 up to the
  array's bottom-plate pins (Metal3 stubs to its left pins), TOP/REFN/CLKH/OUTP/OUTN/VDDH/VSS up
  to the comparator's Metal3 tracks (extended past its right edge), BR and REFN to the replica
  cap (Metal5 tab; TopMetal1 tab -> TopVia1 -> Metal5 -> Via4).
* **Pins**: Metal3 pin + label on each pin net's track in the strip; the core's own labels are
  dropped (its pins are internal nets of the block).

## Sign-off (measured 16 Dec 2026, machine shared with other runs)

Figures with the present DAC sizes (9.55 um units, nmos 1.05u, pmos 0.70u; the quantizer's
`pw=3.2u` override) and the trim cap: block 318.21 x 119.66 um = 0.03808 mm2, DAC + comparator
95.08 x 90.60 um = 0.00861 mm2, kit DRC 0 (28-32 s), kit LVS clean with 249 devices (232 MOS + 15
unit caps + replica + trim cap, 5-7 s). The rows below are from the first sizing (3.55 um) where
not restated here; the layout reads the sizes, so it follows `slab size dac`.

| check | result | time |
|---|---|---|
| layout size | 314.89 x 78.37 um = 0.02468 mm2 (bounding box) | 0.4 s to draw |
| kit DRC, main + extra rules, no density (not a finished tile) | 0 violations | 22-56 s |
| kit LVS vs `sar4_analog.spice` flattened (+ leaf netlists, `sg13g2_nand2_1` from the kit netlist), pin-name check | netlists match, 248 devices (232 MOS + 15 unit caps + replica cap) with W/L | 6-16 s |
| leaf cells on their own (`ls_up`, `ls_down`, `samp_switch`) | DRC 0, LVS clean (10 / 2 / 2 devices) | about 25 s each |
| array's project rules (RING/DUMMY/CC, `dac_array_rules.drc`) | block's `dac_array` = script output (XOR 0 shapes), deck 0 violations | 2 s |
| Magic extraction | 254 transistors (fingers apart), 57 cap_cmim (incl. dummies), 1398 coupling caps | 1.2-2.2 s |
| Netgen: Magic's netlist (the one the benches simulate) vs the flat schematic | Circuits match uniquely | 0.4 s |

LVS schematic: `slab.signoff.block.schematic_cdl()` flattens the reference to kit devices,
evaluating the subckt parameters (`dac15 pw=3.2u`) and splitting each unit cap into the two
halves the array draws (`slab.layout.draw.half_unit`, as for sar4_core).

## For the post-layout benches

`slab.signoff.block.extract()` -> `build/sar4_block/pex/sar4_analog_pex.spice` (also
`make sar4_block-pex`): `.subckt sar4_analog VIN VCM CMP SAMP CMPCLK SEL0 .. SEL14 VDDH VDDL VREF VSS`,
kit devices as X lines with sizes, every coupling capacitance (`cthresh 0`). It builds the GDS
when missing and raises SlabError when the layout script is missing. Internal block nets are
named (TOP, REFN, BR, B0..B14, DB0..DB14, DBN0..DBN14, CLKH, CLKHB, SH, SHB, OUTP, OUTN, OUTPB,
OUTNB, CMPB) through labels added to the extraction's flat copy only.

The comparator's route columns are ordered CLKH, OUTP, OUTN, VDDH, TOP, VSS, REFN: with TOP
and REFN next to the clock column (first order) CLKH coupled 2.60 fF into REFN and 0.48 fF into
TOP; now 0.26 / 0.33 fF.

Extracted wiring capacitance (sum of coupling caps on the net, excluding cap_cmim), 9.55 um
units: TOP 94.8 fF, of which 59.6 fF to nets other than the units' own bottom plates (35.3 fF to
VSS, 7.2 fF to a comparator-internal node, 4.9 fF to OUTN, 4.8 fF to VDDH) and 2.3-2.4 fF to each
B<k> (fringe, adds to that unit); REFN 34.4 fF. The DAC's gain does not depend on these being
small: the units are sized and the trim cap XCT placed so that TOP carries 16 units with them
(cells/sar4/README.md, "Top-plate budget"); `slab.hand` keeps the straight-line fit of the
static part over unit sides 4-12 um (47.0 / 51.1 / 55.3 / 59.7 / 63.0 fF).

## Area

`python -m slab.signoff.block area` -> `build/sar4_block/results/layout_area_block.json`:
`block_area` 0.03808 mm2 (whole block, 318.21 x 119.66 um) and `area` 0.00861 mm2 (the DAC +
comparator part, 95.08 x 90.60 um, trim cap included: the sar4_core instance inside the block,
the same cell as `cells/sar4_core`). Limit 0.015 mm2: margin 43 %. With the 3.55 um units of the
first sizing it was 0.00345 mm2; the top-plate budget costs the difference.

## Planted faults (`python -m slab.signoff.block faults`, tests)

| fault | caught by |
|---|---|
| `ls_out_short`: ls_up 3's OUT and OUTB shorted (a Via3 where the DBN3 column crosses the DB3 track) | LVS (8 problems) |
| `missing_switch`: unit 5's bottom-plate nmos without its Activ | LVS (unmatched device) |
| `m3_space`: a Metal3 piece 0.06 um under Mn.b from a track | kit DRC (M3.b) |
| `missing_switch`, extracted by Magic | Netgen (no unique match) |

## Tests (`tests/test_sar4_block.py`)
CI form 15 tests, 70-94 s here (block DRC, block LVS with device count, extraction pins and total
W per model and cap area against the schematic, Netgen on the extraction and on a planted missing
switch, array rules, leaves' LVS, 3 faults, missing-layout error). `--long` adds the leaves' own
DRC (3 x about 25 s), the ORFS logic block's DRC/LVS and sar4_top's DRC/LVS.

## SAR logic by OpenROAD-flow-scripts, joined at the top (`sar4_top`)

`make sar4_block-logic` runs ORFS (ihp-sg13g2, `cells/sar4_block/orfs/config.mk`: clock 83.2 ns,
core utilisation 40 %, every pin on the bottom edge 2 um apart) on `rtl/sar4.v` in
build/sar4_block/orfs (6-7 min on 2 cores), then `python -m slab.signoff.block logic`:
122.61 x 122.61 um = 0.01503 mm2, kit DRC 0 violations (73 s), kit LVS against the flow's own
gate netlist `6_final.v` (as SPICE with the kit pin order, the placed decaps added, the flow's
clock-load inverters given an output net each) clean, 2038 devices (8 s).

`make sar4_block-top` (`cells/sar4_block/sar4_top_layout.py LOGIC.gds OUT.gds`) joins it to
sar4_analog: the logic die above the left part of the strip; SEL0..14, SAMP, CMPCLK and CMP
leave the strip as Metal4 columns straight under the logic pins (Metal2 pin extension, Via2/Via3
stack); the flow's outer ring (VDD) comes down on TopMetal2 and its inner ring (VSS) on
TopMetal1 onto TopVia1/Via4 stacks and Metal4 columns to the strip's VDDL and VSS. Pins: clk
rst_n dout_0..3 valid VIN VCM VDDH VDDL VREF VSS.

| sar4_top | result | time |
|---|---|---|
| size | 318.21 x 160.66 um = 0.05113 mm2 (bounding box; the logic die is mostly its PDN rings and margin) | |
| kit DRC, no density | 0 violations | 94-99 s |
| kit LVS against ORFS gates (nets renamed to the block's) + sar4_analog flattened + kit stdcell netlists, pin check | netlists match, 2287 devices (with the trim cap; 9.55 um units) | 9-13 s |

The LVS reference is the ORFS gate netlist, not `cells/sar4/sar4.spice`'s Yosys netlist (the
flow synthesises and buffers on its own); both come from `rtl/sar4.v`. Long-form tests only
(`--long`; skipped when the flow has not been run). Not extracted by Magic (the benches use
sar4_analog's extraction with the logic as RTL or Yosys gates).

## Not done
* sar4_top is not compact (0.0511 mm2 bounding box, much of it empty) and not extracted.
* The strip is one long row (315 um): folding it into two strips beside the core would about
  halve the bounding box; the DAC + comparator area row does not depend on it.
* No density fill (not a finished tile).
