"""LEF abstract of a GDS cell (pins, obstructions, size) with klayout.db, and a LEF reader.

    gds_abstract(gds, cell=None) -> Abstract     pins (label text -> pin-layer rectangles touching the
                                                 label), obstructions per routing layer (drawn metal
                                                 minus the pin shapes), size (prBoundary, else bbox),
                                                 all moved so the lower-left corner is 0,0
    write_lef(abstract, path, site=None)         MACRO CLASS BLOCK; units microns
    read_lef(path) -> Abstract                   the reader the test uses to compare with the GDS

Pins: a text on a layer's text (25) or pin (2) datatype names the pin; its shapes are the
rectangles on the pin datatype (2) of that layer that contain the text's point.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from slab.errors import SlabError

# LEF layer name -> (gds layer, drawing datatype); pins on datatype 2, texts on 25 (SG13G2 map)
ROUTING = {
    "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
    "TopMetal1": 126, "TopMetal2": 134,
}
PIN_DT, TEXT_DT, PRBOUNDARY = 2, 25, (189, 4)
POWER = re.compile(r"^(VDD\w*|VREF\w*|AVDD|DVDD)$", re.I)
GROUND = re.compile(r"^(VSS\w*|GND|AVSS|DVSS)$", re.I)

Rect = tuple[float, float, float, float]


@dataclass
class Abstract:
    name: str
    size: tuple[float, float]
    pins: dict[str, dict[str, list[Rect]]] = field(default_factory=dict)   # pin -> layer -> rects
    obs: dict[str, list[Rect]] = field(default_factory=dict)               # layer -> rects
    use: dict[str, str] = field(default_factory=dict)


def _rects(region, dbu: float, dx: int, dy: int) -> list[Rect]:
    """Manhattan region -> rectangles in microns, shifted by (dx, dy) database units."""
    out = []
    for poly in region.each_merged():
        for t in poly.decompose_trapezoids():
            b = t.bbox()
            out.append(((b.left - dx) * dbu, (b.bottom - dy) * dbu, (b.right - dx) * dbu, (b.top - dy) * dbu))
    return sorted(out)


def gds_abstract(gds: Path, cell: str | None = None) -> Abstract:
    import klayout.db as db
    gds = Path(gds)
    if not gds.exists():
        raise SlabError(f"GDS not found: {gds}")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell(cell) if cell else ly.top_cell()
    if top is None:
        raise SlabError(f"{gds}: no cell {cell}" if cell else f"{gds}: no top cell")
    dbu = ly.dbu

    def region(layer: int, dt: int):
        li = ly.find_layer(layer, dt)
        if li is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(li)).merged()

    bound = region(*PRBOUNDARY)
    box = bound.bbox() if not bound.is_empty() else top.bbox()
    dx, dy = box.left, box.bottom
    ab = Abstract(top.name, (box.width() * dbu, box.height() * dbu))
    for lname, gl in ROUTING.items():
        pin_reg = region(gl, PIN_DT)
        taken = db.Region()
        for dt in (TEXT_DT, PIN_DT):
            li = ly.find_layer(gl, dt)
            if li is None:
                continue
            it = top.begin_shapes_rec(li)
            while not it.at_end():
                sh = it.shape()
                if sh.is_text():
                    t = sh.text.transformed(it.trans())
                    pt = db.Point(t.x, t.y)
                    hit = db.Region([p for p in pin_reg.each() if p.inside(pt) or p.bbox().contains(pt)])
                    if hit.is_empty():
                        raise SlabError(f"{gds}: label {t.string} on {lname} is on no pin shape")
                    ab.pins.setdefault(t.string, {}).setdefault(lname, [])
                    ab.pins[t.string][lname] += _rects(hit, dbu, dx, dy)
                    taken += hit
                it.next()
        obs = region(gl, 0) - taken
        if not obs.is_empty():
            ab.obs[lname] = _rects(obs, dbu, dx, dy)
    if not ab.pins:
        raise SlabError(f"{gds}: no pin labels found on any routing layer")
    for p in ab.pins:
        ab.pins[p] = {k: sorted(set(v)) for k, v in ab.pins[p].items()}
        ab.use[p] = "GROUND" if GROUND.match(p) else "POWER" if POWER.match(p) and p.upper() != "VREF" else "SIGNAL"
    return ab


def _r(v: float) -> str:
    return f"{v:.3f}"


def write_lef(ab: Abstract, path: Path, source: str = "") -> Path:
    lines = [f"# LEF abstract of {ab.name}, written by slab.views.lef from {source}".rstrip(),
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", f"MACRO {ab.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  FOREIGN {ab.name} 0 0 ;", f"  SIZE {_r(ab.size[0])} BY {_r(ab.size[1])} ;", "  SYMMETRY X Y ;"]
    for pin in sorted(ab.pins, key=lambda p: (re.sub(r"\d+", "", p), int(re.sub(r"\D", "", p) or 0))):
        lines += [f"  PIN {pin}", "    DIRECTION INOUT ;", f"    USE {ab.use.get(pin, 'SIGNAL')} ;", "    PORT"]
        for lname, rects in ab.pins[pin].items():
            lines.append(f"      LAYER {lname} ;")
            lines += [f"        RECT {' '.join(map(_r, r))} ;" for r in rects]
        lines += ["    END", f"  END {pin}"]
    lines.append("  OBS")
    for lname, rects in ab.obs.items():
        lines.append(f"    LAYER {lname} ;")
        lines += [f"      RECT {' '.join(map(_r, r))} ;" for r in rects]
    lines += ["  END", f"END {ab.name}", "", "END LIBRARY", ""]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    return path


def read_lef(path: Path) -> Abstract:
    """Parse the subset of LEF we write (one MACRO): size, pins with layer rects, OBS rects."""
    path = Path(path)
    if not path.exists():
        raise SlabError(f"LEF not found: {path}")
    ab = None
    pin = None
    layer = None
    in_obs = False
    for raw in path.read_text().splitlines():
        tok = raw.replace(";", " ").split()
        if not tok or tok[0].startswith("#"):
            continue
        k = tok[0]
        if k == "MACRO":
            ab = Abstract(tok[1], (0.0, 0.0))
        elif ab is None:
            continue
        elif k == "SIZE":
            ab.size = (float(tok[1]), float(tok[3]))
        elif k == "PIN":
            pin, layer = tok[1], None
            ab.pins[pin] = {}
        elif k == "USE" and pin:
            ab.use[pin] = tok[1]
        elif k == "OBS":
            in_obs, pin = True, None
        elif k == "LAYER":
            layer = tok[1]
        elif k == "RECT":
            r = tuple(float(x) for x in tok[1:5])
            if in_obs:
                ab.obs.setdefault(layer, []).append(r)
            elif pin:
                ab.pins[pin].setdefault(layer, []).append(r)
        elif k == "END" and len(tok) > 1 and tok[1] == pin:
            pin = None
        elif k == "END" and in_obs and len(tok) == 1:
            in_obs = False
    if ab is None:
        raise SlabError(f"{path}: no MACRO")
    return ab
