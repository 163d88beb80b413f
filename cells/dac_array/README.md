# dac_array: the 15-unit cap_cmim DAC array (lab 5 reference)

Files
- `dac_array.py`: klayout.db script, `python dac_array.py OUT.gds [SIZES.yaml]`. Takes the unit size
  from `cells/dac/sizes.yaml` (`unit_cap_w_um`, `unit_cap_l_um`) whatever the optimiser last wrote.
  Every rule value comes from `slab.layout.rules`, named after the kit's rules; the helpers are in `slab.layout.draw`.
- `dac_array.cdl`: schematic netlist. `.PARAM HALF_W HALF_L` is rewritten from the sizes before LVS
  (`slab.signoff.lvs.sized_netlist`), because the kit's netlist reader takes no parameters.
- `dac_array_rules.drc`: the project's own KLayout rule deck (RING.a/b/c, DUMMY.a, CC.a; see its header).

Arrangement
- Each unit capacitor is two equal halves (`half_unit`: split across the longer side, each half at least MIM.a wide).
  The 30 halves fill a 6 x 5 core. Half A of unit k sits at (row r, column c), half B at (4-r, 5-c):
  a point reflection through the array centre (the PLAN in the script).
- Why this cancels a linear gradient in both directions: if the capacitance per area varies as
  C0 (1 + gx x + gy y) with x, y measured from the centre, the two halves of a unit sit at (x, y)
  and (-x, -y). Their sum is 2 C0 A (1 + 0): both gradient terms cancel exactly, for every unit and any
  gradient direction. Only curvature (second-order) terms remain.
  The project deck checks this (CC.a: each unit's area centroid within 0.05 um of the core centre; the reference is exact).
- Routing is symmetric too. Each half's bottom plate drops on its own Metal4 lane under its column to
  a Metal3 bus per unit below the array. A half in core row r crosses r row gaps, its partner
  crosses 4-r, so every unit has the same length of lane under the top plate.
- A full ring of dummy halves surrounds the core (8 x 7 sites, 26 dummies). Dummies have both plates on VSS:
  the bottom plates are merged on Metal5 and the top plates on TopMetal1, joined by TopVia1 between
  neighbouring dummies and taken down a via stack to the guard ring on both sides. KLayout LVS drops
  them because both plates are on one net, so the schematic does not list them.
- The common top plate TOP is one TopMetal1 plate over the core. It reaches to the site boundary
  round every edge half, just as it covers the gaps between core halves. That is why the dummies sit one extra
  `TM1.b`-derived step further out: edge units then see almost the same top-plate overlap as
  interior ones. Extracted spread: -0.27..+0.26 %; edge rows and columns still differ by about 0.05 fF of fringe.
- Guard ring: a closed ptap ring (Activ + pSD, one row of contacts all round, Metal1 over it), 1 um
  outside everything; it carries the VSS pin.
- Pins: TOP (TopMetal1, array centre), B0..B14 (Metal3, left edge, outside the ring), VSS (Metal1, ring corner).

Switches
- Caps only: the unit switches are not in this cell. They belong to the quantizer (sar4), which
  connects to B0..B14 on the left edge. Each B<k> is that unit's bottom plate (both halves).

Sign-off (make targets in `mk/lab5.mk`, outputs under `build/dac_array/`)
- `make gds drc lvs pex` (plus `rules-dac_array`, `picture-dac_array`); the whole flow with a report
  and PNG: `slab lab 5 --ref` -> `build/dac_array/report.md`.
- Grading a student folder: `slab grade 5 work/ana` (same flow, `results.json`).
