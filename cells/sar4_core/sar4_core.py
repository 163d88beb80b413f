"""sar4_core: the DAC array and the comparator side by side (the quantizer's analog core, first cut).

Usage: python sar4_core.py OUT.gds [SIZES.yaml]

Both cells are built by their own scripts (cells/dac_array/dac_array.py with the sizes of
cells/dac/sizes.yaml, cells/comparator/comparator_layout.py) and placed as instances: the comparator
right of the array, bottoms aligned, so that a Metal1 strap joins the array's guard ring (VSS) to the
comparator's substrate tie strip (vss): one ground for the block, pin VSS.

The comparator input inp is the DAC top plate: TOP is a TopMetal1 plate enclosed by the dummy
ring's (VSS) top plates, so the route climbs to TopMetal2 at the plate's centre (the TOP pin),
crosses the ring there, comes down a stack (TopVia2, TopVia1, Via4, Via3) in the gap between the
cells and runs on Metal3 to the left end of the comparator's inp track. inn (the reference side)
stays a pin.

The trim capacitor XCT (TOP to VSS, sized by slab.hand.top_plate_budget; its size is the XCT line
of sar4_core.spice) sits above the comparator, right of the TOP stack, centred on the TopMetal2
route, which drops onto its top plate by a TopVia2; its Metal5 bottom plate goes down a via stack
to a Metal1 strap into the array's guard ring (VSS). Drawn here, beside the route, it adds almost
no wiring of its own to TOP.
"""
import importlib.util
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from slab.layout import rules as R  # noqa: E402
from slab.layout.draw import Drawer, instance_sizes, read_sizes  # noqa: E402

CELL = "sar4_core"
GAP = 5.0      # design choice: array guard ring to the comparator's outermost shape (um); holds the TOP stack
STACK_X = 2.0  # design choice: array edge to the centre of the TOP via stack (um)
TRIM_X = 1.0   # design choice: comparator's left edge to the trim cap's Metal5 (um)
NETLIST = Path(__file__).with_name("sar4_core.spice")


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
    # one name per joined net: the array's VSS and TOP; the comparator's own vss and inp texts go
    txt = ly.layer(*R.METAL3_TEXT)
    inp = None
    for sh in list(cc.shapes(txt).each(db.Shapes.STexts)):
        if sh.text_string == "inp":
            inp = sh.dtext.transformed(t).position()
        if sh.text_string in ("vss", "inp"):
            cc.shapes(txt).erase(sh)
    top_lbl = [sh.dtext.position() for sh in cd.shapes(ly.layer(*R.TOPMETAL1_TEXT)).each(db.Shapes.STexts)
               if sh.text_string == "TOP"]
    if inp is None or not top_lbl:
        raise SystemExit("sar4_core: the comparator's inp pin or the array's TOP pin was not found")
    xs = R.snap(bd.right + STACK_X)
    route_top(Drawer(ly, top), top_lbl[0], xs, inp)
    trim_cap(Drawer(ly, top), trim_side(), R.snap(bc.left + dx + TRIM_X), top_lbl[0].y, xs,
             ring, bc.top + dy)
    return ly


def trim_side():
    """Side (um) of the square trim cap: the XCT line of sar4_core.spice."""
    c = instance_sizes(NETLIST, ("XCT",))["XCT"]
    if c["w"] != c["l"]:
        raise SystemExit(f"sar4_core: XCT is drawn square, {NETLIST} has w != l")
    return c["w"]


def trim_cap(d, side, x1, ty, xs, ring, y_floor):
    """The trim cap: Metal5 plate from x1, centred on the TOP route's height ty; MIM, Vmim array,
    TopMetal1 top plate; the TopMetal2 route carried on from the stack (xs) to a TopVia2 on the
    plate; the bottom plate's left edge down Via4..Via1 to a Metal1 strap into the ring."""
    m5 = R.snap(side + 2 * R.MIM_C)
    y1 = R.snap(ty - m5 / 2)
    if y1 < y_floor + R.MN_B:
        raise SystemExit(f"sar4_core: the trim cap (bottom {y1:.2f}) runs into the comparator ({y_floor:.2f})")
    mx1, my1 = x1 + R.MIM_C, y1 + R.MIM_C
    d.box(R.METAL5, x1, y1, x1 + m5, y1 + m5)
    d.box(R.MIM, mx1, my1, mx1 + side, my1 + side)
    d.via_grid(R.VMIM, mx1, my1, mx1 + side, my1 + side, R.TV1_A, R.VMIM_SPACE, R.MIM_D)
    ext = max(R.TV1_D - R.MIM_D, 0.0)
    d.box(R.TOPMETAL1, mx1 - ext, my1 - ext, mx1 + side + ext, my1 + side + ext)
    # TOP: TopMetal2 from the stack to the plate's centre, TopVia2 down
    cx = R.snap(mx1 + side / 2)
    tm2 = max(R.TM2_A, R.TV2_A + 2 * R.TV2_D) / 2
    d.box(R.TOPMETAL2, xs, ty - tm2, cx + tm2, ty + tm2)
    d.via(R.TOPVIA2, cx, ty, R.TV2_A)
    # VSS: via stack at the Metal5 plate's lower left corner (outside the MIM), Metal1 to the ring
    p = R.snap(max(R.VN_A / 2 + R.VN_C1, R.MN_D ** 0.5 / 2))
    vx, vy = R.snap(x1 + p), R.snap(y1 + p)
    for via, metal in ((R.VIA4, R.METAL4), (R.VIA3, R.METAL3), (R.VIA2, R.METAL2), (R.VIA1, R.METAL1)):
        d.via(via, vx, vy, R.VN_A)
        d.box(metal, vx - p, vy - p, vx + p, vy + p)
    d.box(R.METAL1, ring.right - R.M1_A, vy - p, vx + p, vy + p)


def route_top(d, top_pt, xs, inp_pt):
    """TopVia2 on the top plate at top_pt, TopMetal2 across to xs, stack down to Metal3, Metal3 to
    the inp track's left end (inp_pt: the comparator's label, one wire width inside the end)."""
    tx, ty = top_pt.x, top_pt.y
    tm2 = max(R.TM2_A, R.TV2_A + 2 * R.TV2_D) / 2
    tm1 = max(R.TM1_A, R.TV2_A + 2 * R.TV2_C) / 2
    d.via(R.TOPVIA2, tx, ty, R.TV2_A)
    d.box(R.TOPMETAL2, tx - tm2, ty - tm2, xs + tm2, ty + tm2)
    d.via(R.TOPVIA2, xs, ty, R.TV2_A)
    d.box(R.TOPMETAL1, xs - tm1, ty - tm1, xs + tm1, ty + tm1)
    d.via(R.TOPVIA1, xs, ty, R.TV1_A)
    m5 = R.snap(max(R.TV1_A / 2 + R.TV1_C, R.MN_D ** 0.5 / 2))
    d.box(R.METAL5, xs - m5, ty - m5, xs + m5, ty + m5)
    p = R.snap(max(R.VN_A / 2 + R.VN_C1, R.MN_D ** 0.5 / 2))
    for via, metal in ((R.VIA4, R.METAL4), (R.VIA3, R.METAL3)):
        d.via(via, xs, ty, R.VN_A)
        d.box(metal, xs - p, ty - p, xs + p, ty + p)
    w = R.snap(R.VN_A / 2 + R.VN_C1)      # half a track width, as the comparator's
    d.box(R.METAL3, xs - w, min(ty, inp_pt.y) - w, xs + w, max(ty, inp_pt.y) + w)
    d.box(R.METAL3, xs - w, inp_pt.y - w, inp_pt.x, inp_pt.y + w)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: python sar4_core.py OUT.gds [SIZES.yaml]")
    build(read_sizes(sys.argv[2] if len(sys.argv) > 2 else None)).write(sys.argv[1])
