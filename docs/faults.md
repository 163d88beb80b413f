# Planted faults (issue 7)

`make faults` (or `python -m slab.faults`) makes each fault from the clean sources into
`build/faults/<fault>/` (GDS never committed), runs the check named for it, and writes the
table to `build/faults/table.md`: fault, how it was made, the check that must catch it, caught
yes/no, and the first line of that check's own failure message. Exit 1 if a fault escapes or a
clean control fails. `tests/test_faults.py` (CI, not slow) runs the same and asserts each row.
Transistor-level jobs run alone (each uses two ngspice processes); the rest two at a time.

Layout faults edit the GDS that `cells/dac_array/dac_array.py` draws (into `build/faults/clean/`)
with klayout.db. The shapes to edit are found in the layout: the Metal3 routes under the `B<k>` pin
labels, the Via3s on each route, and a core MIM (the only MIM on its own Metal5 plate).

| fault | what it is | check that must catch it |
|---|---|---|
| clean_drc, clean_lvs | the untouched GDS (controls) | kit DRC 0 violations, kit LVS match |
| comparator_pair_missized | comparator input pair XMIP/XMIN 10u/2u → 0.6u/0.45u in the schematic | `slab spec check`: offset_sigma (30-run MC, seed 1) over 10 mV |
| unit_cap_missized | one half of a core unit's MIM drawn 20 % wider | kit LVS: `size differs`, naming the device and both widths |
| bottom_plate_short | Metal3 bridge across the gap between two neighbouring bottom-plate routes | kit LVS: the two nets merged (a cap on `B0,B1`) |
| bottom_plate_open | gap cut in one route between the Via3s of the unit's two halves | kit LVS: the halves on separate nets |
| open_pin_side | gap cut in one route between its pin and its first Via3 (the pin is left on a net without devices) | kit LVS + pin names: `pin B0: schematic net B0 is paired with layout net $17 (no pin on it)` |
| pin_labels_top_swapped | the `TOP` label (TopMetal1) and the `B0` label (Metal3) exchanged | kit LVS + pin names: `pin TOP: schematic net TOP is paired with layout net B0 (its pins: B0)` |
| metal3_spacing | one route (with its pin and Via3s) moved to 0.15 um from its neighbour (Mn.b 0.21) | kit DRC: `M3.b` |
| planted_lab1_stuck_dwa | `tests/cases/lab1_stuck_dwa` | `slab lab 1`: dwa slope |
| planted_lab3_shrunk_pair | `tests/cases/lab3_shrunk_pair` | grade 3: MC offset sigma |
| planted_lab4_stuck, planted_lab4_wrap16 | `tests/cases/lab4_*` | grade 4: shaping slope, pointer wrap mod 15 (RTL and gates) |
| planted_lab5_big_unit | unit 7 drawn 20 % wide (mutation of the reference) | grade 5: kit LVS with sizes |
| planted_lab5_no_ring | guard ring left out | grade 5: RING.a |
| planted_lab5_no_dummy_row | top dummy row left out | grade 5: DUMMY.a |
| planted_lab5_swapped_units | units 0 and 5 swapped | grade 5: CC.a |

## Pin names in LVS

The kit's KLayout LVS pairs nets by topology and does not hold pin names against the schematic, even
with `--top_lvl_pins`: on `open_pin_side` and `pin_labels_top_swapped` the kit alone says "netlists
match". `slab.signoff.lvs.check_pins` runs after its compare on the `.lvsdb`: every pin of the top
schematic circuit must be paired with a layout net that carries a pin of the same name, and every
layout pin must sit on the schematic net of its name. A pin the kit drops because no device is on it
(VSS of the dummies) must at least appear as a label in the layout. Each miss is one line naming the
pin and both nets, and it fails LVS (so also grade 5 "kit LVS with pins and sizes").

## Known gap (reported, does not fail the run)

- `gap_pin_labels_swapped`: the `B0` and `B1` labels exchanged. The units are identical, so the
  swapped layout is the same circuit with another placement plan: each label still names the net it
  sits on and both units are still common-centroid. No netlist check can see it ("netlists match");
  only a check of the layout against the student's `PLAN` could.
