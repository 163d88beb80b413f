"""Small klayout.db drawing helpers in micrometres: boxes, labelled pins, via arrays, a ptap ring.

Every number a helper needs comes from slab.layout.rules; callers pass geometry only.
"""
from __future__ import annotations

import math
import re
from pathlib import Path

import klayout.db as db
import yaml

from slab.errors import SlabError
from slab.layout import rules as R
from slab.paths import CELLS


def instance_sizes(netlist: Path, names: tuple[str, ...]) -> dict[str, dict[str, float]]:
    """{instance: {"w": um, "l": um}} read from the element lines of a cell netlist (`w=..u`,
    `l=..u`), so a layout script draws what the netlist says. Every name must be there."""
    out = {}
    for ln in Path(netlist).read_text().splitlines():
        t = ln.split()
        if t and t[0] in names:
            out[t[0]] = {k: float(v) for k, v in re.findall(r"\b([wl])=([0-9.]+)u\b", ln)}
    missing = [n for n in names if set(out.get(n, {})) != {"w", "l"}]
    if missing:
        raise SlabError(f"{netlist}: no w=..u l=..u on {', '.join(missing)}")
    return out


def read_sizes(path: str | Path | None = None) -> dict:
    """The DAC sizing output (cells/dac/sizes.yaml, rewritten by `slab size dac`)."""
    p = Path(path) if path else CELLS / "dac" / "sizes.yaml"
    try:
        d = yaml.safe_load(p.read_text())
        return {k: float(d[k]) for k in ("unit_cap_w_um", "unit_cap_l_um")} | {
            k: v for k, v in d.items() if k not in ("unit_cap_w_um", "unit_cap_l_um")}
    except FileNotFoundError:
        raise SlabError(f"sizes file {p} not found")
    except (KeyError, TypeError, ValueError, yaml.YAMLError) as e:
        raise SlabError(f"sizes file {p} lacks a numeric unit_cap_w_um/unit_cap_l_um ({e})")


def half_unit(w: float, l: float) -> tuple[float, float]:
    """Split one unit cap into two equal halves (for point-symmetric placement); returns (w, l).

    Split across the longer side so each half keeps the kit's minimum MIM width; sizes are snapped
    to the grid, so the schematic must use these same values.
    """
    if w >= l:
        hw, hl = R.snap(w / 2), R.snap(l)
    else:
        hw, hl = R.snap(w), R.snap(l / 2)
    if min(hw, hl) < R.MIM_A or hw * hl < R.MIM_F:
        raise SlabError(f"unit cap {w}x{l} um is too small to split in halves "
                        f"(MIM.a {R.MIM_A} um, MIM.f {R.MIM_F} um2)")
    return hw, hl


class Drawer:
    """Shapes into one cell, coordinates in um."""

    def __init__(self, layout: db.Layout, cell: db.Cell):
        self.ly, self.cell = layout, cell
        self._idx = {}

    def li(self, ld):
        if ld not in self._idx:
            self._idx[ld] = self.ly.layer(*ld)
        return self._idx[ld]

    def box(self, ld, x1, y1, x2, y2):
        self.cell.shapes(self.li(ld)).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def region(self, ld, region: db.Region):
        self.cell.shapes(self.li(ld)).insert(region)

    def label(self, ld_text, ld_pin, text, x1, y1, x2, y2):
        """A pin: shape on the pin layer and a text at its centre."""
        self.box(ld_pin, x1, y1, x2, y2)
        self.cell.shapes(self.li(ld_text)).insert(db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))

    def via(self, ld, cx, cy, size):
        h = size / 2
        self.box(ld, cx - h, cy - h, cx + h, cy + h)

    def via_grid(self, ld, x1, y1, x2, y2, size, space, inset):
        """As many vias as fit in the box (each `inset` from its edges), centred; returns their bbox."""
        nx = max(int(math.floor((x2 - x1 - 2 * inset + space) / (size + space) + 1e-9)), 0)
        ny = max(int(math.floor((y2 - y1 - 2 * inset + space) / (size + space) + 1e-9)), 0)
        if nx == 0 or ny == 0:
            raise SlabError(f"no room for a via in a {x2 - x1:.3f} x {y2 - y1:.3f} um box")
        wx, wy = nx * (size + space) - space, ny * (size + space) - space
        ox = x1 + R.snap((x2 - x1 - wx) / 2 - R.GRID / 2)
        oy = y1 + R.snap((y2 - y1 - wy) / 2 - R.GRID / 2)
        for i in range(nx):
            for j in range(ny):
                x, y = ox + i * (size + space), oy + j * (size + space)
                self.box(ld, x, y, x + size, y + size)
        return ox, oy, ox + wx, oy + wy

    def ptap_ring(self, x1, y1, x2, y2, min_width=0.0):
        """Closed substrate-tie ring whose inner edge is the given box: Activ+pSD, one row of
        contacts all round, Metal1 over all of it. Returns the outer box and the width."""
        w = R.snap(max(R.CNT_A + 2 * R.CNT_C, R.ACT_A, R.M1_A, min_width))
        ox1, oy1, ox2, oy2 = x1 - w, y1 - w, x2 + w, y2 + w
        act = db.Region(db.DBox(ox1, oy1, ox2, oy2).to_itype(self.ly.dbu)) - \
            db.Region(db.DBox(x1, y1, x2, y2).to_itype(self.ly.dbu))
        self.region(R.ACTIV, act)
        self.region(R.METAL1, act)
        self.region(R.PSD, act.sized(int(round(R.PSD_C1 / self.ly.dbu))))
        pitch = R.CNT_A + R.CNT_B
        for (ax, ay, bx, by) in ((ox1, oy1, ox2, y1), (ox1, y2, ox2, oy2),
                                 (ox1, y1 + R.CNT_B, x1, y2 - R.CNT_B), (x2, y1 + R.CNT_B, ox2, y2 - R.CNT_B)):
            self.via_grid(R.CONT, ax, ay, bx, by, R.CNT_A, pitch - R.CNT_A, R.CNT_C)
        return ox1, oy1, ox2, oy2, w


def merge_sites(sites: set, patch, centre) -> list[tuple]:
    """Boxes that join the patches of 4-adjacent sites into one shape.

    `sites` holds (col, row); `patch(s)` gives a site's own box; `centre(s)` its centre. A patch is
    stretched to the midline towards each neighbour in the set (and into the corner when the 2x2
    block is full), so neighbours' stretches meet.
    """
    out = []
    for s in sites:
        x1, y1, x2, y2 = patch(s)
        cx, cy = centre(s)
        c, r = s

        def mid(o, axis):
            return (centre(s)[axis] + centre(o)[axis]) / 2

        L, Rt = (c - 1, r) in sites, (c + 1, r) in sites
        D, U = (c, r - 1) in sites, (c, r + 1) in sites
        ex1 = mid((c - 1, r), 0) if L else x1
        ex2 = mid((c + 1, r), 0) if Rt else x2
        ey1 = mid((c, r - 1), 1) if D else y1
        ey2 = mid((c, r + 1), 1) if U else y2
        out.append((ex1, y1, ex2, y2))
        out.append((x1, ey1, x2, ey2))
        for dx, dy, hx, hy in ((-1, -1, L, D), (1, -1, Rt, D), (-1, 1, L, U), (1, 1, Rt, U)):
            if hx and hy and (c + dx, r + dy) in sites:
                out.append((x1 if dx < 0 else x2, y1 if dy < 0 else y2,
                            ex1 if dx < 0 else ex2, ey1 if dy < 0 else ey2))
    return out
