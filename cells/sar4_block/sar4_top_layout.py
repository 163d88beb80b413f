"""sar4_top: the SAR logic block (placed and routed by OpenROAD-flow-scripts, cells/sar4_block/orfs)
joined to the analog block sar4_analog (klayout.db).

Usage: python sar4_top_layout.py LOGIC.gds OUT.gds [SIZES.yaml]

The logic sits above the left part of sar4_analog's transistor strip, its pins all on its bottom
edge (the flow's PLACE_PINS_ARGS). Each logic net of the block (SEL0..14, SAMP, CMPCLK, CMP) leaves
the strip as a Metal4 column straight under its logic pin, which is extended down out of the die on
Metal2 to a Via2/Via3 stack onto the column. Supplies: the flow's outer ring (VDD, TopMetal2 band at
its bottom) comes down on TopMetal2 and the inner ring (VSS) on TopMetal1, each onto a TopVia1 /
Metal5 / Via4 stack and a Metal4 column to the strip's VDDL / VSS tracks. Pins: clk, rst_n,
dout_0..3, valid (the logic's), VIN VCM VDDH VDDL VREF VSS (the strip's).
"""
import importlib.util
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from slab.layout import rules as R  # noqa: E402
from slab.layout.draw import Drawer, read_sizes  # noqa: E402
from slab.layout.mosrow import PADN, PITCH, WIRE  # noqa: E402

CELL = "sar4_top"
LOGIC_CELL = "sar4_logic"
# logic pin -> block net
LOGIC_NETS = {**{f"sel[{k}]": f"SEL{k}" for k in range(15)}, "samp": "SAMP", "cmp_clk": "CMPCLK", "cmp": "CMP"}
LOGIC_PINS = ("clk", "rst_n", "dout[0]", "dout[1]", "dout[2]", "dout[3]", "valid")
ANALOG_PINS = ["VIN", "VCM", "VDDH", "VDDL", "VREF", "VSS"]
# Design choices (um)
LOGIC_X = 10.0         # logic die's left edge from the strip's left end
LOGIC_GAP = 7.0        # strip top to the logic die's bottom
SIG_DROP = 1.0         # logic pin extended this far below the die to its via stack
SUP_DROP = 4.0         # supply stacks this far below the die
SUP_CLEAR = 3.0        # supply columns at least this far from any signal column


def _load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def logic_pins(lg: db.Layout):
    """{label: (x, y)} of the logic top's pin labels, and its ring bands {net: (x1, y1, x2, y2)}:
    the lowest TopMetal2 band of VDD and of VSS (the rings' bottom sides)."""
    top = lg.top_cell()
    pins = {}
    for li in lg.layer_indexes():
        for sh in top.shapes(li).each(db.Shapes.STexts):
            pins.setdefault(sh.text_string, (sh.dtext.position().x, sh.dtext.position().y,
                                             lg.get_info(li).layer))
    tm2 = lg.find_layer(*R.TOPMETAL2)
    bands = sorted((s.dbbox() for s in top.shapes(tm2).each()), key=lambda b: b.bottom)
    bands = [b for b in bands if b.width() > b.height()]
    if len(bands) < 2:
        raise SystemExit("sar4_top: the logic has no TopMetal2 ring bands")
    return pins, {"VDD": bands[0], "VSS": [b for b in bands if b.bottom > bands[0].top][0]}


def build(logic_gds, sizes):
    lg = db.Layout()
    lg.read(str(logic_gds))
    lpins, bands = logic_pins(lg)
    for p in list(LOGIC_NETS) + list(LOGIC_PINS):
        if p not in lpins:
            raise SystemExit(f"sar4_top: the logic has no pin {p}")
    lb = lg.top_cell().dbbox()
    if any(abs(lpins[p][1] - lb.bottom) > 1.0 for p in LOGIC_NETS):
        raise SystemExit("sar4_top: the logic's block pins must all sit on its bottom edge")
    ana = _load(ROOT / "cells/sar4_block/sar4_analog_layout.py", "sar4_analog_layout")
    # strip geometry without the logic ports first: its left end, for the logic's x offset
    probe = {}
    ana.build(sizes, probe)
    st0 = probe["strip"]
    ox = R.snap(st0.x_lo + LOGIC_X - lb.left)
    sig_x = {LOGIC_NETS[p]: R.snap(lpins[p][0] + ox) for p in LOGIC_NETS}
    # supply columns: under the VSS/VDD bands, clear of the signal columns
    taken = sorted(sig_x.values())
    tm1 = lg.find_layer(*R.TOPMETAL1)
    tm1_x = [(b.left + ox, b.right + ox) for b in (s.dbbox() for s in lg.top_cell().shapes(tm1).each())]

    def free_x(x1, x2):
        x = x1
        while x < x2:
            if all(abs(x - t) >= SUP_CLEAR for t in taken) and \
                    all(x < a - SUP_CLEAR or x > b + SUP_CLEAR for a, b in tm1_x):
                taken.append(x)
                return R.snap(x)
            x += PITCH
        raise SystemExit("sar4_top: no room for a supply column under the logic")
    lx1, lx2 = lb.left + ox, lb.right + ox
    x_vdd = free_x(lx1 + 0.3 * (lx2 - lx1), lx2 - 20)
    x_vss = free_x(x_vdd + 5.0, lx2 - 20)
    ports = [(n, x) for n, x in sig_x.items()] + [("VDDL", x_vdd), ("VSS", x_vss)]
    info = {}
    ly = ana.build(sizes, info, extra_ports=ports, pins=ANALOG_PINS)
    st = info["strip"]
    got = dict(zip([n for n, _ in info["ports"]], st.port_x))
    for n, x in ports:
        if abs(got[n] - x) > 1e-6 and n not in ("VSS",):
            raise SystemExit(f"sar4_top: the strip could not put {n}'s column at x={x:.2f}")
    col_x = {}
    for (n, want), x in zip(info["ports"], st.port_x):
        if (n, want) in ports:
            col_x[n] = x
    top = ly.create_cell(CELL)
    top.insert(db.DCellInstArray(ly.cell("sar4_analog").cell_index(), db.DTrans()))
    # the logic: its top renamed, every text below the top dropped, the top's texts kept for pins
    logic = ly.create_cell(LOGIC_CELL)
    logic.copy_tree(lg.top_cell())
    for c in [logic] + [ly.cell(i) for i in logic.called_cells()]:
        for li in ly.layer_indexes():
            for sh in list(c.shapes(li).each(db.Shapes.STexts)):
                if c.cell_index() != logic.cell_index() or sh.text_string not in LOGIC_PINS:
                    c.shapes(li).erase(sh)
                else:
                    t = sh.text
                    t.string = re.sub(r"\[(\d+)\]$", r"_\1", t.string)
                    sh.text = t
    oy = R.snap(st.y_top + LOGIC_GAP - lb.bottom)
    top.insert(db.DCellInstArray(logic.cell_index(), db.DTrans(db.DVector(ox, oy))))
    d = Drawer(ly, top)
    h = WIRE / 2
    y_die = lb.bottom + oy
    # signals: Metal2 from the pin down out of the die, Via2 + Metal3 pad + Via3, Metal4 column
    yj = y_die - SIG_DROP
    p = PADN / 2
    for pin, net in LOGIC_NETS.items():
        x = col_x[net]
        d.box(R.METAL2, x - h, yj - p, x + h, y_die)    # meets the pin shape at the die edge
        d.via(R.VIA2, x, yj, R.VN_A)
        d.box(R.METAL3, x - p, yj - p, x + p, yj + p)
        d.via(R.VIA3, x, yj, R.VN_A)
        d.box(R.METAL4, x - h, st.y_top - h, x + h, yj + p)
    # supplies
    ys = y_die - SUP_DROP
    tm = R.snap(R.TV2_A / 2 + R.TV2_C)                # TopMetal1 round a TopVia2 (>= TM1.a / 2)
    tm = max(tm, R.TM1_A / 2)
    t2 = R.snap(max(R.TM2_A / 2, R.TV2_A / 2 + R.TV2_D))
    m5 = R.snap(max(R.TV1_A / 2 + R.TV1_C, R.MN_D ** 0.5 / 2))
    vdd_b, vss_b = bands["VDD"].moved(ox, oy), bands["VSS"].moved(ox, oy)
    # VDD: TopMetal2 down from the ring's bottom band, TopVia2 onto a TopMetal1 pad
    x = col_x["VDDL"]
    d.box(R.TOPMETAL2, x - t2, ys - t2, x + t2, vdd_b.center().y)
    d.via(R.TOPVIA2, x, ys, R.TV2_A)
    d.box(R.TOPMETAL1, x - tm, ys - tm, x + tm, ys + tm)
    # VSS: TopMetal1 up to the inner ring's band, TopVia2 there
    xs = col_x["VSS"]
    yv = vss_b.center().y
    d.box(R.TOPMETAL1, xs - tm, ys - tm, xs + tm, yv + tm)
    d.via(R.TOPVIA2, xs, yv, R.TV2_A)
    for x in (col_x["VDDL"], xs):
        d.via(R.TOPVIA1, x, ys, R.TV1_A)
        d.box(R.METAL5, x - m5, ys - m5, x + m5, ys + m5)
        d.via(R.VIA4, x, ys, R.VN_A)
        d.box(R.METAL4, x - h, st.y_top - h, x + h, ys + p)
        d.box(R.METAL4, x - p, ys - p, x + p, ys + p)
    return ly


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: python sar4_top_layout.py LOGIC.gds OUT.gds [SIZES.yaml]")
    build(sys.argv[1], read_sizes(sys.argv[3] if len(sys.argv) > 3 else None)).write(sys.argv[2])
