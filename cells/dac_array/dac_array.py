"""dac_array: 15 unit cap_cmim capacitors, common centroid, dummy ring, ptap guard ring.

Usage: python dac_array.py OUT.gds [SIZES.yaml]

Each unit is drawn as two half capacitors placed point-symmetric about the array centre (PLAN
below), so every unit's centroid is the array centre. Caps only: the unit switches are the
quantizer's; each unit's bottom plate is routed to its own pin B<k> (Metal3, left edge).
Top plate TOP is one TopMetal1 plate over the core; dummies have both plates on VSS.
"""
import sys

import klayout.db as db

from slab.layout import rules as R
from slab.layout.draw import Drawer, half_unit, merge_sites, read_sizes

# Rows top to bottom; DD is a dummy, NN is unit NN. Point reflection through the centre maps
# every unit onto itself.
PLAN = """
DD DD DD DD DD DD DD DD
DD 11 06 01 10 05 00 DD
DD 13 08 03 12 07 02 DD
DD 04 09 14 14 09 04 DD
DD 02 07 12 03 08 13 DD
DD 00 05 10 01 06 11 DD
DD DD DD DD DD DD DD DD
"""
N_UNITS = 15
RING_CLEARANCE = 1.0    # design choice: space from array to guard ring inner edge (um)
PIN_LENGTH = 1.0        # design choice: bus stub outside the ring carrying the pin (um)


def parse_plan(text):
    rows = [ln.split() for ln in text.strip().splitlines()]
    rows.reverse()  # row 0 at the bottom
    sites = {}
    for r, row in enumerate(rows):
        for c, tok in enumerate(row):
            sites[(c, r)] = None if tok == "DD" else int(tok)
    return sites


def build(sizes):
    hw, hl = half_unit(sizes["unit_cap_w_um"], sizes["unit_cap_l_um"])
    sites = parse_plan(PLAN)
    core = {s for s, u in sites.items() if u is not None}
    dummies = {s for s, u in sites.items() if u is None}
    units = sorted({sites[s] for s in core})
    if units != list(range(N_UNITS)):
        raise SystemExit(f"PLAN must hold units 0..{N_UNITS - 1}, has {units}")

    # TopMetal1 reaches past each MIM so it encloses Vmim by TV1.d (Vmim sits MIM.d inside).
    tm_ext = max(R.TV1_D - R.MIM_D, 0.0)
    gap = R.snap(max(R.TM1_B + 2 * tm_ext, R.MIM_B, 2 * R.MIM_C + R.MN_E, R.MIM_E + tm_ext))
    lane_w = R.snap(R.VN_A + 2 * R.VN_C1)
    lane_pitch = lane_w + R.MN_B
    core_rows = sorted({r for _, r in core})
    n_lanes = len(core_rows)
    pad = R.snap(max(lane_w, R.MN_D ** 0.5))
    px = R.snap_even(max(hw + gap, n_lanes * lane_pitch))
    py = R.snap_even(hl + gap)

    # The top plate runs to the site boundary round every core half, as it does between core
    # halves, so edge units see the same top-plate overlap; the dummies sit `extra` further out
    # to keep TM1.b from that plate.
    cols = [c for c, _ in core]
    rows = [r for _, r in core]
    extra_x = R.snap_even(max(R.TM1_B + tm_ext - (px - hw) / 2, 0.0))
    extra_y = R.snap_even(max(R.TM1_B + tm_ext - (py - hl) / 2, 0.0))

    def centre(s):
        c, r = s
        nx = (c >= min(cols)) + (c > max(cols))
        ny = (r >= min(rows)) + (r > max(rows))
        return round(c * px + nx * extra_x, 6), round(r * py + ny * extra_y, 6)

    def cell_box(s):
        cx, cy = centre(s)
        return cx - px / 2, cy - py / 2, cx + px / 2, cy + py / 2

    def mim_box(s, w, l):
        cx, cy = centre(s)
        return (R.snap(cx - w / 2 - R.GRID / 2), R.snap(cy - l / 2 - R.GRID / 2),
                R.snap(cx - w / 2 - R.GRID / 2) + w, R.snap(cy - l / 2 - R.GRID / 2) + l)

    def grow(b, d):
        return b[0] - d, b[1] - d, b[2] + d, b[3] + d

    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("dac_array")
    d = Drawer(ly, top)

    # Capacitors: MIM, Vmim array; core bottom plates separate, dummy plates merged.
    for s in sites:
        unit = sites[s]
        w, l = hw, hl
        mb = mim_box(s, w, l)
        d.box(R.MIM, *mb)
        d.via_grid(R.VMIM, *mb, R.TV1_A, R.VMIM_SPACE, R.MIM_D)
        if unit is not None:
            d.box(R.METAL5, *grow(mb, R.MIM_C))
    nominal = {s: mim_box(s, hw, hl) for s in sites}
    for b in merge_sites(dummies, lambda s: grow(nominal[s], R.MIM_C), centre):
        d.box(R.METAL5, *b)
    for b in merge_sites(dummies, lambda s: grow(nominal[s], tm_ext), centre):
        d.box(R.TOPMETAL1, *b)
    for b in merge_sites(core, cell_box, centre):
        d.box(R.TOPMETAL1, *b)
    # Dummy top plates to dummy bottom plates: TopVia1 midway between neighbouring dummies.
    for (c, r) in dummies:
        for nb in ((c + 1, r), (c, r + 1)):
            if nb in dummies:
                (x1, y1), (x2, y2) = centre((c, r)), centre(nb)
                d.via(R.TOPVIA1, (x1 + x2) / 2, (y1 + y2) / 2, R.TV1_A)

    # Bottom-plate routing: one Metal4 lane per core row under each column, down to one Metal3
    # bus per unit below the array. Both halves of a unit cross the same number of row gaps.
    all_plates = [grow(nominal[s], R.MIM_C) for s in sites]
    y_low = min(b[1] for b in all_plates)
    x_low = min(b[0] for b in all_plates)
    x_high = max(b[2] for b in all_plates)
    y_high = max(b[3] for b in all_plates)
    bus_y = {u: y_low - R.MN_E - lane_w / 2 - i * lane_pitch for i, u in enumerate(units)}
    bus_x2 = {u: None for u in units}
    for s in core:
        u = sites[s]
        cx, cy = centre(s)
        k = core_rows.index(s[1])
        lx = round(cx + (k - (n_lanes - 1) / 2) * lane_pitch, 6)
        lx = R.snap(lx - R.GRID / 2)
        d.via(R.VIA4, lx, cy, R.VN_A)
        d.box(R.METAL4, lx - lane_w / 2, cy + lane_w / 2, lx + lane_w / 2, bus_y[u] - lane_w / 2)
        d.via(R.VIA3, lx, bus_y[u], R.VN_A)
        bus_x2[u] = max(bus_x2[u] or lx, lx)
    y_bus_low = min(bus_y.values()) - lane_w / 2

    # Guard ring round everything; buses leave through it to their pins on the left.
    inner = (R.snap(x_low - RING_CLEARANCE), R.snap(y_bus_low - RING_CLEARANCE),
             R.snap(x_high + RING_CLEARANCE), R.snap(y_high + RING_CLEARANCE))
    ox1, oy1, ox2, oy2, ring_w = guard_ring(d, inner, pad)
    x_pin = ox1 - PIN_LENGTH
    for u in units:
        y = bus_y[u]
        d.box(R.METAL3, x_pin, y - lane_w / 2, bus_x2[u] + lane_w / 2, y + lane_w / 2)
        d.label(R.METAL3_TEXT, R.METAL3_PIN, f"B{u}", x_pin, y - lane_w / 2, ox1 - R.MN_B, y + lane_w / 2)

    # Dummy plates to VSS: Metal5 strap from the side dummy columns over the ring, via stack down.
    mid_rows = sorted({r for (c, r) in dummies if (c - 1, r) not in sites})
    r_mid = mid_rows[len(mid_rows) // 2]
    for side in (-1, 1):
        col = min(c for c, _ in sites) if side < 0 else max(c for c, _ in sites)
        if (col, r_mid) not in dummies:
            continue
        cx, cy = centre((col, r_mid))
        xr = (ox1 + ring_w / 2) if side < 0 else (ox2 - ring_w / 2)
        plate = grow(nominal[(col, r_mid)], R.MIM_C)
        xe = plate[0] if side < 0 else plate[2]
        d.box(R.METAL5, xr + side * pad / 2, cy - pad / 2, xe - side * R.MIM_C, cy + pad / 2)
        for via, metal in ((R.VIA4, R.METAL4), (R.VIA3, R.METAL3), (R.VIA2, R.METAL2), (R.VIA1, None)):
            d.via(via, xr, cy, R.VN_A)
            if metal:
                d.box(metal, xr - pad / 2, cy - pad / 2, xr + pad / 2, cy + pad / 2)

    # Top plate pin.
    cxs = [centre(s)[0] for s in core]
    cys = [centre(s)[1] for s in core]
    tx, ty = (min(cxs) + max(cxs)) / 2, (min(cys) + max(cys)) / 2
    h = R.TM1_A / 2
    d.label(R.TOPMETAL1_TEXT, R.TOPMETAL1_PIN, "TOP", tx - h, ty - h, tx + h, ty + h)
    return ly


def guard_ring(d, inner, width):
    """ptap ring (contacted, Metal1 covered, wide enough for the via-stack pads) with the VSS pin."""
    ox1, oy1, ox2, oy2, w = d.ptap_ring(*inner, min_width=width)
    d.label(R.METAL1_TEXT, R.METAL1_PIN, "VSS", ox1, oy1, ox1 + w, oy1 + w)
    return ox1, oy1, ox2, oy2, w


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        raise SystemExit("usage: python dac_array.py OUT.gds [SIZES.yaml]")
    build(read_sizes(sys.argv[2] if len(sys.argv) > 2 else None)).write(sys.argv[1])
