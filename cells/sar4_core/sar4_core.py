"""sar4_core: the DAC array and the comparator side by side (the quantizer's analog core, first cut).

Usage: python sar4_core.py OUT.gds [SIZES.yaml]

Both cells are built by their own scripts (cells/dac_array/dac_array.py with the sizes of
cells/dac/sizes.yaml, cells/comparator/comparator_layout.py) and placed as instances: the comparator
right of the array, bottoms aligned, so that a Metal1 strap joins the array's guard ring (VSS) to the
comparator's substrate tie strip (vss): one ground for the block, pin VSS.

Not yet drawn: the comparator input to the DAC top plate. TOP is a TopMetal1 plate enclosed by the
dummy ring's (VSS) top plates, so the route needs a gap in the dummy ring and a via stack down from
TopMetal1; until then TOP and inp are separate pins.
"""
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from slab.layout import rules as R  # noqa: E402
from slab.layout.draw import Drawer, read_sizes  # noqa: E402

CELL = "sar4_core"
GAP = 2.0      # design choice: array guard ring to the comparator's outermost shape (um)


def _load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def build(sizes):
    dac = _load(ROOT / "cells/dac_array/dac_array.py", "dac_array_script").build(sizes)
    cmp_ = _load(ROOT / "cells/comparator/comparator_layout.py", "comparator_script").build()
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    cells = {}
    for src in (dac, cmp_):
        c = ly.create_cell(src.top_cell().name)
        c.copy_tree(src.top_cell())
        cells[c.name] = c
    cd, cc = cells["dac_array"], cells["comparator"]
    bd, bc = cd.dbbox(), cc.dbbox()
    # bottoms aligned: the ring's bottom edge and the comparator's ptap strip share a y band
    dx = bd.right + GAP - bc.left
    dy = bd.bottom - bc.bottom
    t = db.DTrans(db.DVector(R.snap(dx), R.snap(dy)))
    top.insert(db.DCellInstArray(cd.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(cc.cell_index(), t))
    # Metal1 strap at the height of the comparator's tie strip, from inside the ring's right side
    # (the ring is one Metal1 polygon round the array) to inside the strip.
    m1 = ly.layer(*R.METAL1)
    ring = max((s.dbbox() for s in cd.shapes(m1).each()), key=lambda b: b.right)
    tie = [s.dbbox().transformed(t) for s in cc.shapes(m1).each()
           if abs(s.dbbox().bottom - bc.bottom) < 0.2 and s.dbbox().width() > 5]
    if not tie:
        raise SystemExit("sar4_core: the comparator's tie strip was not found for the ground strap")
    tb = min(tie, key=lambda b: b.bottom)
    if not (ring.bottom <= tb.bottom and tb.top <= ring.top):
        raise SystemExit("sar4_core: the ring's right side does not reach the tie strip's height")
    Drawer(ly, top).box(R.METAL1, ring.right - R.M1_A, tb.bottom, tb.left + R.M1_A, tb.top)
    # one ground pin for the block: the array's VSS; the comparator's own vss text would give the
    # joined net two names
    txt = ly.layer(*R.METAL3_TEXT)
    for sh in list(cc.shapes(txt).each(db.Shapes.STexts)):
        if sh.text_string == "vss":
            cc.shapes(txt).erase(sh)
    return ly


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: python sar4_core.py OUT.gds [SIZES.yaml]")
    build(read_sizes(sys.argv[2] if len(sys.argv) > 2 else None)).write(sys.argv[1])
