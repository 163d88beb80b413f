"""sar4_analog: the quantizer's whole analog block laid out (klayout.db), matching
cells/sar4/sar4_analog.spice.

Usage: python sar4_analog_layout.py OUT.gds [SIZES.yaml]

Floorplan (y up):

    [ sar4_core: DAC array | comparator ]  |ports|  [ replica cap ]
    [ transistor strip: 15 x (ls_up + unit switch) | ls_up clk, samp | sampling switches |
      replica switch | ls_down x2 | NAND latch ]

* sar4_core (cells/sar4_core/sar4_core.py) is used as it is: the array, the comparator, their
  ground strap and the TOP route to the comparator's inp; its labels are dropped (its pins become
  internal nets of the block).
* The strip (slab.layout.mosrow) holds every other transistor: the ls_up / ls_down / samp_switch
  devices come from the cells' own layout scripts (cells/sar4/*_layout.py, segments()), the unit
  bottom-plate switches (sizes read from dac15's defaults and sar4_analog's XDAC overrides,
  pw=3.2u: the pmos as two 1.6u fingers), the replica's nmos
  (9u as five 1.8u fingers) and the decision latch (two NAND2 drawn here as lv transistors with the
  sizes of sg13g2_nand2_1; the kit cell is not copied).
  Slices alternate in mirror order so NWells of one net (VDDL, VDDH, VREF) merge across slices.
* Routes above the strip are Metal4 columns out of the strip's ports: B<k> up to the array's
  bottom-plate pins (Metal3 stubs to the left pins), the comparator nets up to its Metal3 tracks
  (extended past its right edge), the replica plates up to the capacitor.
* The replica cap (one square cmim, side from the XCR line): MIM on a Metal5 bottom plate (BR,
  Via4 tab below), TopMetal1 top plate (REFN) with a tab to a TopVia1 / Metal5 / Via4 landing.
* The trim cap XCT (TOP to VSS) is drawn by sar4_core, beside the TOP route.
"""
import importlib.util
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))
from slab.layout import rules as R  # noqa: E402
from slab.layout.draw import Drawer, instance_sizes, read_sizes  # noqa: E402
from slab.layout.mosrow import PADN, PITCH, WIRE, Seg, Strip  # noqa: E402

CELL = "sar4_analog"
N_UNITS = 15
MAX_FINGER = 2.0       # design choice: widest finger in the strip (um); wider devices are split
NAND_N = (0.74, 0.13)  # sg13g2_nand2_1 device sizes (kit netlist)
NAND_P = (1.12, 0.13)
# Design choices (um)
GAP_Y = 2.0            # strip top to the core's bottom
COL_GAP = 1.0          # comparator right edge / array pins to the first route column
CAP_GAP = 2.0          # last comparator column to the replica cap's Metal5


def _load(path, name):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


LS_UP = _load(ROOT / "cells/sar4/ls_up_layout.py", "ls_up_layout")
LS_DOWN = _load(ROOT / "cells/sar4/ls_down_layout.py", "ls_down_layout")
SAMP = _load(ROOT / "cells/sar4/samp_switch_layout.py", "samp_switch_layout")


def mapper(prefix, conn):
    return lambda n: conn.get(n, prefix + n)


def nand2(prefix, y, a, b, flip=False):
    """sg13g2_nand2_1 as transistors: series nmos (A next to Y), parallel pmos (VDDL well)."""
    n = [Seg(prefix + "n", NAND_N[0], NAND_N[1], [y, prefix + ".net1", "VSS"], [a, b], hv=False)]
    p = [Seg(prefix + "p", NAND_P[0], NAND_P[1], [y, "VDDL", y], [a, b], pmos=True, hv=False, bulk="VDDL")]
    return n, p


def _um(v):
    m = re.fullmatch(r"([0-9.eE+-]+)u?", v.strip())
    if not m:
        raise SystemExit(f"sar4_analog: cannot read the size '{v}'")
    return float(m.group(1))


def unit_switch_sizes():
    """(nw, nl, pw, pl) of the unit bottom-plate switches as the schematic has them: dac15's
    defaults (cells/dac/dac15.spice, written from cells/dac/sizes.yaml) with the overrides on
    sar4_analog's XDAC line (pw=3.2u)."""
    head = [ln for ln in (ROOT / "cells/dac/dac15.spice").read_text().splitlines()
            if ln.lower().startswith(".subckt dac15")]
    xdac = [ln for ln in (ROOT / "cells/sar4/sar4_analog.spice").read_text().splitlines()
            if ln.startswith("XDAC ")]
    if not head or not xdac:
        raise SystemExit("sar4_analog: no dac15 subckt line or XDAC instance to read the switch sizes from")
    par = dict(w.split("=", 1) for w in head[0].split() if "=" in w)
    par.update(dict(w.split("=", 1) for w in xdac[0].split() if "=" in w))
    return tuple(_um(par[k]) for k in ("nw", "nl", "pw", "pl"))


def netlist_sizes():
    """{instance: {"w", "l"} in um} of the replica cap XCR and its switch XMR in
    cells/sar4/sar4_analog.spice (the trim cap XCT is drawn by sar4_core from its own netlist)."""
    out = instance_sizes(ROOT / "cells/sar4/sar4_analog.spice", ("XCR", "XMR"))
    if out["XCR"]["w"] != out["XCR"]["l"]:
        raise SystemExit("sar4_analog: XCR is drawn square, the netlist has w != l")
    return out


def fingers(w):
    """(n, finger width): the fewest equal fingers on the grid, each at most MAX_FINGER."""
    for n in range(1, 64):
        f = w / n
        if f <= MAX_FINGER + 1e-9 and abs(round(f / R.GRID) * R.GRID - f) < 1e-9:
            return n, round(f, 6)
    raise SystemExit(f"sar4_analog: no finger split for W={w} um")


def slices():
    out = []
    sup = {"VDDL": "VDDL", "VDDH": "VDDH", "VSS": "VSS"}
    nw, nl, pw_tot, pl = unit_switch_sizes()
    nf, pw = fingers(pw_tot)
    nnf, nwf = fingers(nw)
    for k in range(N_UNITS):
        flip = k % 2 == 1
        n, p = LS_UP.segments(mapper(f"XLS{k}.", {"IN": f"SEL{k}", "OUT": f"DB{k}", "OUTB": f"DBN{k}", **sup}))
        strips = ["VREF" if i % 2 == 0 else f"B{k}" for i in range(nf + 1)]
        nstr = [f"B{k}" if i % 2 == 0 else "VSS" for i in range(nnf + 1)]
        n = n + [Seg(f"swn{k}", nwf, nl, nstr, [f"DB{k}"] * nnf)]
        p = p + [Seg(f"swp{k}", pw, pl, strips, [f"DB{k}"] * nf, pmos=True, bulk="VREF")]
        if flip:
            n.reverse()
            p.reverse()
        out.append((n, p))
    # odd count of unit slices: the next slice starts on the VREF side
    for name, inp, o, ob in (("XLSC", "CMPCLK", "CLKH", "CLKHB"), ("XLSS", "SAMP", "SH", "SHB")):
        n, p = LS_UP.segments(mapper(name + ".", {"IN": inp, "OUT": o, "OUTB": ob, **sup}))
        out.append((n, p))
    n1, p1 = SAMP.segments(mapper("XSW.", {"A": "VIN", "B": "TOP", "S": "SH", "SB": "SHB", "VDDH": "VDDH", "VSS": "VSS"}))
    n2, p2 = SAMP.segments(mapper("XSWR.", {"A": "VCM", "B": "REFN", "S": "SH", "SB": "SHB", "VDDH": "VDDH",
                                            "VSS": "VSS"}))
    mr_size = netlist_sizes()["XMR"]
    mf, mw = fingers(mr_size["w"])
    ml = mr_size["l"]
    mr = Seg("mr", mw, ml, ["BR" if i % 2 == 0 else "VSS" for i in range(mf + 1)], ["VDDH"] * mf)
    out.append((n1 + n2 + [mr], p1 + p2))
    n3, p3 = LS_DOWN.segments(mapper("XDP.", {"IN": "OUTP", "OUTB": "OUTPB", "VDDL": "VDDL", "VSS": "VSS"}))
    n4, p4 = LS_DOWN.segments(mapper("XDN.", {"IN": "OUTN", "OUTB": "OUTNB", "VDDL": "VDDL", "VSS": "VSS"}))
    na, pa = nand2("XNA", "CMP", "OUTPB", "CMPB")
    nb, pb = nand2("XNB", "CMPB", "OUTNB", "CMP")
    out.append((n3 + n4 + na + nb, p3 + p4 + pa + pb))
    return out


PINS = ["VIN", "VCM", "CMP", "SAMP", "CMPCLK"] + [f"SEL{k}" for k in range(N_UNITS)] + ["VDDH", "VDDL", "VREF", "VSS"]
# comparator pin -> block net, in column order left to right
CMP_NETS = [("clk", "CLKH"), ("outp", "OUTP"), ("outn", "OUTN"), ("vdd", "VDDH"), ("inp", "TOP"),
            ("vss", "VSS"), ("inn", "REFN")]


def core_layout(sizes):
    core = _load(ROOT / "cells/sar4_core/sar4_core.py", "sar4_core_script")
    cmp_ = _load(ROOT / "cells/comparator/comparator_layout.py", "comparator_script").build()
    # the comparator's pin labels (sar4_core drops some): left end of each pin track
    labels = {}
    txt = cmp_.layer(*R.METAL3_TEXT)
    for sh in cmp_.top_cell().shapes(txt).each(db.Shapes.STexts):
        labels.setdefault(sh.text_string, sh.dtext.position())
    return core.build(sizes), labels


def build(sizes, info=None, extra_ports=(), pins=None):
    """The block's layout; `info` (a dict) receives the strip object and the core's offset.
    extra_ports: [(net, x)] more Metal4 columns out of the strip's top (sar4_top: the logic's
    nets); pins: the nets labelled as pins (default PINS)."""
    core_ly, cmp_labels = core_layout(sizes)
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell(CELL)
    core = ly.create_cell("sar4_core")
    core.copy_tree(core_ly.cell("sar4_core"))
    # every text of the core goes: its pins are internal nets of the block
    for c in [core] + [ly.cell(i) for i in core.called_cells()]:
        for li in ly.layer_indexes():
            for sh in list(c.shapes(li).each(db.Shapes.STexts)):
                c.shapes(li).erase(sh)
    cb = core.dbbox()
    cmp_inst = [i for i in core.each_inst() if i.cell.name == "comparator"][0]
    arr_inst = [i for i in core.each_inst() if i.cell.name == "dac_array"][0]
    cmp_box = cmp_inst.dbbox()
    ring_left = arr_inst.dbbox().left
    # comparator tracks: Metal3 shapes holding the pin label points (in core coordinates)
    m3 = ly.layer(*R.METAL3)
    cmp_cell = cmp_inst.cell
    tracks = {}
    for pin, net in CMP_NETS:
        pt = cmp_labels[pin]
        hits = [s.dbbox() for s in cmp_cell.shapes(m3).each() if s.dbbox().contains(pt)]
        if not hits:
            raise SystemExit(f"sar4_analog: no Metal3 track under the comparator's {pin} label")
        tracks[pin] = max(hits, key=lambda b: b.width()).transformed(cmp_inst.dcplx_trans)

    # strip in its own cell, ports placed under the columns: first the geometry of the columns
    # relative to the core (core at the origin for now), then the strip under it
    x_cmp_cols = [R.snap(cmp_box.right + COL_GAP + i * PITCH) for i in range(len(CMP_NETS))]
    x_b_cols = [R.snap(ring_left - COL_GAP - (N_UNITS - 1 - k) * PITCH) for k in range(N_UNITS)]
    strip_slices = slices()
    # strip width is known after placement: build it once without ports to measure it
    probe = db.Layout()
    probe.dbu = 0.001
    ps = Strip(probe, probe.create_cell("probe"), slices(), ())
    ps.place()
    strip_w = ps.x_hi - ps.x_lo
    caps = netlist_sizes()
    rep_side = caps["XCR"]["w"]
    cap_x1 = R.snap(x_cmp_cols[-1] + CAP_GAP)               # replica Metal5 left edge (core coords)
    cap_m5 = R.snap(rep_side + 2 * R.MIM_C)
    right = cap_x1 + cap_m5 + 2 * PITCH + COL_GAP           # cap tabs' columns on its right
    # the strip's right end sits under the block's right end: shift the core so it does
    dx = R.snap(ps.x_lo + strip_w - right)
    if dx < 0:
        dx = 0.0
    ports = [(f"B{k}", x_b_cols[k] + dx) for k in range(N_UNITS)]
    ports += [(net, x + dx) for (_, net), x in zip(CMP_NETS, x_cmp_cols)]
    x_br = R.snap(cap_x1 + cap_m5 / 2 + dx)                 # under the cap: BR from its bottom tab
    x_refn = R.snap(cap_x1 + cap_m5 + COL_GAP + dx)         # right of the cap: REFN from the top plate tab
    ports += [("BR", x_br), ("REFN", x_refn)] + list(extra_ports)
    strip = ly.create_cell("sar4_strip")
    st = Strip(ly, strip, strip_slices, PINS if pins is None else pins, ports).build()
    for (net, want), got in zip(ports, st.port_x):
        if abs(want - got) > 1e-6:
            raise SystemExit(f"sar4_analog: port {net} moved from x={want:.2f} to {got:.2f}")
    # core above the strip
    dy = R.snap(st.y_top + GAP_Y - cb.bottom)
    top.insert(db.DCellInstArray(strip.cell_index(), db.DTrans()))
    top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(db.DVector(dx, dy))))
    d = Drawer(ly, top)
    h = WIRE / 2
    y0 = st.y_top
    # B<k>: column up to the array's bus height, Metal3 stub to the pin on the left of the ring
    for k in range(N_UNITS):
        x = st.port_x[k]
        yb, xpin = _array_pin(core_ly, k)
        yb += dy
        d.box(R.METAL4, x - h, y0 - h, x + h, yb + h)
        d.via(R.VIA3, x, yb, R.VN_A)
        d.box(R.METAL3, x - h, yb - h, xpin + dx + 2 * WIRE, yb + h)
    # comparator nets: track extended right to its column, column down to the strip
    for i, (pin, net) in enumerate(CMP_NETS):
        x = st.port_x[N_UNITS + i]
        tb = tracks[pin].moved(dx, dy)
        yc = tb.center().y
        d.box(R.METAL3, tb.right - WIRE, yc - h, x + h, yc + h)
        d.via(R.VIA3, x, yc, R.VN_A)
        d.box(R.METAL4, x - h, y0 - h, x + h, yc + h)
    # replica cap, bottom aligned with the core
    replica(d, rep_side, cap_x1 + dx, cb.bottom + dy, x_br, x_refn, y0)
    if info is not None:
        info.update(strip=st, core_offset=(dx, dy), ports=ports)
    return ly


def _array_pin(core_ly, k):
    """(y, x of the left end) of the array's B<k> pin, from the array's own labels."""
    arr = core_ly.cell("dac_array")
    txt = core_ly.layer(*R.METAL3_TEXT)
    for sh in arr.shapes(txt).each(db.Shapes.STexts):
        if sh.text_string == f"B{k}":
            p = sh.dtext.position()
            m3 = core_ly.layer(*R.METAL3)
            bx = [s.dbbox() for s in arr.shapes(m3).each() if s.dbbox().contains(p)]
            return p.y, min(b.left for b in bx)
    raise SystemExit(f"sar4_analog: the array has no B{k} pin")


def replica(d, side, x1, y1, x_br, x_refn, y_strip):
    """One cmim of this side: Metal5 bottom plate from (x1, y1 + tab room), MIM, Vmim array,
    TopMetal1 top plate with a tab right to a TopVia1 landing; columns down to the strip.
    """
    h = WIRE / 2
    m5 = R.snap(side + 2 * R.MIM_C)
    tab = R.snap(PADN + R.MN_B)                       # bottom tab height under the plate
    by1 = y1 + tab
    mx1, my1 = x1 + R.MIM_C, by1 + R.MIM_C
    d.box(R.METAL5, x1, by1, x1 + m5, by1 + m5)
    d.box(R.MIM, mx1, my1, mx1 + side, my1 + side)
    d.via_grid(R.VMIM, mx1, my1, mx1 + side, my1 + side, R.TV1_A, R.VMIM_SPACE, R.MIM_D)
    tm_ext = max(R.TV1_D - R.MIM_D, 0.0)
    tx2 = mx1 + side + tm_ext
    d.box(R.TOPMETAL1, mx1 - tm_ext, my1 - tm_ext, tx2, my1 + side + tm_ext)
    # BR: Metal5 tab down from the plate's bottom edge at x_br, Via4 to the column
    yv = y1 + PADN / 2
    d.box(R.METAL5, x_br - PADN / 2, yv - PADN / 2, x_br + PADN / 2, by1 + R.MIM_C / 2)
    d.via(R.VIA4, x_br, yv, R.VN_A)
    d.box(R.METAL4, x_br - h, y_strip - h, x_br + h, yv + PADN / 2)
    # REFN: TopMetal1 tab to the right of the Metal5 plate, TopVia1 onto a Metal5 landing
    tw = R.TM1_A
    land = R.snap(R.TV1_A + 2 * R.TV1_D)              # TopMetal1 round the TopVia1
    lx = R.snap(x1 + m5 + R.MN_E + R.TV1_A / 2 + R.TV1_C)
    ly_ = R.snap(my1 + side / 2)
    d.box(R.TOPMETAL1, tx2 - R.GRID, ly_ - tw / 2, lx + land / 2, ly_ + tw / 2)
    d.box(R.TOPMETAL1, lx - land / 2, ly_ - land / 2, lx + land / 2, ly_ + land / 2)
    d.via(R.TOPVIA1, lx, ly_, R.TV1_A)
    p5 = R.snap(max(R.TV1_A / 2 + R.TV1_C, R.MN_D ** 0.5 / 2))
    d.box(R.METAL5, lx - p5, ly_ - p5, max(lx + p5, x_refn + PADN / 2), ly_ + p5)
    d.via(R.VIA4, x_refn, ly_, R.VN_A)
    d.box(R.METAL4, x_refn - h, y_strip - h, x_refn + h, ly_ + PADN / 2)


def probe_points(st):
    """{net: (x, y)}: a point on a Metal3 track of each internal block-level net (no cell
    prefix, not a pin), for naming nets in the extracted netlist (TOP, REFN, DB<k>, B<k>, ...)."""
    out = {}
    for ch in (1, 2, 3, 0):
        for net, (k, a, b) in st.track_of[ch].items():
            if "." in net or net in PINS or net in out:
                continue
            out[net] = (round((a + b) / 2, 4), st.ty[(ch, net)])
    return out


if __name__ == "__main__":
    import json
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: python sar4_analog_layout.py OUT.gds [SIZES.yaml]")
    info = {}
    build(read_sizes(sys.argv[2] if len(sys.argv) > 2 else None), info).write(sys.argv[1])
    # beside the GDS: probe points of internal nets (used only to name nets in the extraction)
    Path(sys.argv[1]).with_suffix(".nets.json").write_text(json.dumps(probe_points(info["strip"]), indent=1))
