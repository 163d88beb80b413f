"""Sign-off of any reference cell: layout script -> GDS, kit DRC, kit LVS with pins, Magic extraction.

The DAC array has its own entry points (slab.signoff.__main__); this module is the general one,
used for the comparator and the sar4_core top: `python -m slab.signoff.cell STEP CELL`
(STEP: gds drc lvs pex area; CELL: comparator or sar4_core; area is sar4_core only; pex flattens sar4_core first). Outputs under build/<cell>/.

The kit's LVS reads plain element lines, so the cell's SPICE netlist (kit devices as subcircuit
calls, `X... sg13_hv_nmos`) is rewritten with M/C element letters before the compare.
"""
from __future__ import annotations

import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from slab.errors import SlabError, run_main
from slab.paths import CELLS, ROOT, build_dir

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
CAP_MODELS = ("cap_cmim",)


@dataclass
class CellInfo:
    name: str
    script: Path        # klayout.db script: `python SCRIPT OUT.gds`
    netlist: Path       # SPICE netlist with .subckt NAME
    pins: tuple[str, ...]


def cell_info(name: str) -> CellInfo:
    if name == "comparator":
        return CellInfo(name, CELLS / "comparator" / "comparator_layout.py",
                        CELLS / "comparator" / "comparator.spice",
                        ("inp", "inn", "clk", "outp", "outn", "vdd", "vss"))
    if name == "sar4_core":
        pins = ("TOP",) + tuple(f"B{k}" for k in range(15)) + ("inn", "clk", "outp", "outn", "vdd", "VSS")
        return CellInfo(name, CELLS / "sar4_core" / "sar4_core.py", CELLS / "sar4_core" / "sar4_core.spice",
                        pins)
    raise SlabError(f"unknown cell '{name}' (comparator, sar4_core)")


def gds_path(name: str) -> Path:
    return build_dir(name) / f"{name}.gds"


def build_gds(name: str, out: Path | None = None) -> tuple[Path, float]:
    """Run the cell's layout script; returns (gds, seconds)."""
    info = cell_info(name)
    out = Path(out) if out else gds_path(name)
    out.parent.mkdir(parents=True, exist_ok=True)
    t = time.time()
    p = subprocess.run([sys.executable, str(info.script), str(out)], cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0 or not out.is_file():
        raise SlabError(f"{info.script.name} failed: {(p.stderr or p.stdout).strip().splitlines()[-1:]}")
    return out, time.time() - t


def bbox_um(gds: Path, topcell: str | None = None) -> tuple[float, float]:
    """Width and height of the top cell's bounding box in um."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(topcell) if topcell else ly.top_cell()
    if c is None:
        raise SlabError(f"{gds}: no cell {topcell}")
    b = c.dbbox()
    return b.width(), b.height()


def _joined_lines(text: str) -> list[str]:
    """Lines of the netlist with continuation lines joined, comments dropped."""
    out = []
    for ln in text.splitlines():
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+") and out:
            out[-1] += " " + s[1:].strip()
        else:
            out.append(s)
    return out


def lvs_netlist(spice: Path, out: Path) -> Path:
    """Copy of a cell netlist for the kit LVS: `X.. d g s b sg13_hv_nmos ..` -> `M.. ...`,
    `X.. a b cap_cmim ..` -> `C.. ...`; subcircuit calls of own cells stay X lines."""
    lines = []
    for s in _joined_lines(Path(spice).read_text()):
        t = s.split()
        if t[0][0] in "Xx":
            pos = [w for w in t[1:] if "=" not in w]
            model = pos[-1].lower() if pos else ""
            if model in MOS_MODELS:
                s = "M" + s[1:]
            elif model in CAP_MODELS:
                s = "C" + s[1:]
        lines.append(s)
    out.write_text("\n".join(lines) + "\n")
    return out


def _dir(name: str, out: Path | None, sub: str) -> Path:
    d = (Path(out) if out else build_dir(name)) / sub
    d.mkdir(parents=True, exist_ok=True)
    return d


def run_drc(name: str, gds: Path | None = None, out: Path | None = None):
    """Kit DRC (extra rules on, density off) into OUT/drc (default build/<cell>/drc)."""
    from slab.signoff import drc
    gds = Path(gds) if gds else gds_path(name)
    return drc.run_drc(gds, _dir(name, out, "drc"), topcell=name)


def run_lvs(name: str, gds: Path | None = None, out: Path | None = None, netlist: Path | None = None):
    """Kit LVS plus the pin-name check, against the cell's netlist (or `netlist`)."""
    from slab.signoff import lvs
    info = cell_info(name)
    if netlist:
        info.netlist = Path(netlist)
    gds = Path(gds) if gds else gds_path(name)
    rd = _dir(name, out, "lvs")
    cdl = lvs_netlist(info.netlist, rd / f"{name}.cdl")
    if name == "sar4_core":
        # the sub-cells' netlists first: the array's at the current sizes, the comparator's
        from slab.labs import lab5
        dac = lvs.sized_netlist(lab5.REF_DIR / lab5.NETLIST, rd / "dac_array_sized.cdl",
                                lab5.sizes_params(lab5.SIZES))
        comp = lvs_netlist(cell_info("comparator").netlist, rd / "comparator.cdl")
        cdl.write_text(dac.read_text() + comp.read_text() + cdl.read_text())
    return lvs.run_lvs(gds, cdl, rd, topcell=name)


# ---------------------------------------------------------------- Magic extraction

@dataclass
class Extracted:
    netlist: Path       # bench-ready: .subckt NAME with the pins in the schematic's order
    raw: Path           # Magic's own output
    devices: int
    caps: int
    seconds: float


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18}


def _value(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    if not m:
        raise SlabError(f"cannot read the number '{s}' in the extracted netlist")
    suf = m.group(2).lower()
    return float(m.group(1)) * (_SI.get(suf[:1], 1.0) if suf else 1.0)


def bench_netlist(raw: Path, name: str, pins: tuple[str, ...], out: Path) -> tuple[int, int]:
    """Rewrite Magic's netlist as `.subckt NAME pins...` in the schematic's pin order, with the
    kit device lines kept as subcircuit calls (as the benches expect). Returns (devices, caps)."""
    lines = _joined_lines(Path(raw).read_text())
    body, ports, ndev, ncap = [], None, 0, 0
    inside = False
    for s in lines:
        t = s.split()
        key = t[0].lower()
        if key == ".subckt" and t[1] == name:
            ports = [w for w in t[2:] if "=" not in w]
            inside = True
            continue
        if key == ".ends":
            inside = False
            continue
        if not inside or key.startswith("."):
            continue
        if t[0][0] in "Xx" and any(m in t for m in MOS_MODELS):
            ndev += 1
        elif t[0][0] in "Cc":
            ncap += 1
            if _value(t[3]) <= 0:
                continue
        body.append(s)
    if ports is None:
        raise SlabError(f"{raw}: no .subckt {name} in Magic's netlist")
    missing = [p for p in pins if p not in ports]
    if missing:
        raise SlabError(f"extracted {name} lacks ports {', '.join(missing)} (labels not on their nets?)")
    out.write_text(f"* {name}: extracted by Magic from the layout ({Path(raw).name})\n"
                   f".subckt {name} {' '.join(pins)}\n" + "\n".join(body) + f"\n.ends {name}\n")
    return ndev, ncap


def _flat_gds(gds: Path, name: str, out: Path) -> Path:
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.cell(name)
    if top is None:
        raise SlabError(f"{gds}: no cell {name}")
    ly.flatten(top.cell_index(), -1, True)
    ly.write(str(out))
    return out


def run_pex(name: str, gds: Path | None = None, out: Path | None = None, timeout: float = 300) -> Extracted:
    """Magic: devices with their sizes and every coupling and ground capacitance (cthresh 0)."""
    info = cell_info(name)
    gds = Path(gds).resolve() if gds else gds_path(name).resolve()
    if not gds.is_file():
        raise SlabError(f"no layout {gds}: run `make gds-{name}` first")
    rd = _dir(name, out, "pex")
    if name != "comparator":  # a hierarchical top: flatten so the subcells' labels become its ports
        gds = _flat_gds(gds, name, rd / f"{name}_flat.gds")
    from slab.signoff.pex import magic_extract
    raw, secs = magic_extract(gds, name, rd, rd / f"{name}_magic.spice", timeout,
                              after="ext2spice lvs\next2spice format ngspice\n")
    out = rd / f"{name}_pex.spice"
    ndev, ncap = bench_netlist(raw, name, info.pins, out)
    return Extracted(out, raw, ndev, ncap, secs)


def write_area(gds: Path | None = None, outdir: Path | None = None) -> tuple[Path, dict]:
    """The spec row `area` (mm2, corner "layout"): bounding box of the sar4_core top, which holds
    the DAC array and the comparator. The sub-cells' own boxes go in `extra`."""
    import json
    import klayout.db as db
    gds = Path(gds) if gds else gds_path("sar4_core")
    if not gds.is_file():
        raise SlabError(f"no layout {gds}: run `make gds-sar4_core` first")
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("sar4_core")
    if top is None:
        raise SlabError(f"{gds}: no cell sar4_core")
    subs = {}
    for name in ("dac_array", "comparator"):
        c = ly.cell(name)
        if c is None:
            raise SlabError(f"{gds}: sar4_core lacks the {name} cell")
        b = c.dbbox()
        subs[name] = {"w_um": round(b.width(), 3), "h_um": round(b.height(), 3), "area_um2": round(b.area(), 2)}
    b = top.dbbox()
    res = {"bench": "layout_area", "cell": "sar4_core", "corner": "layout",
           "figures": {"area": round(b.area() * 1e-6, 7)},
           "extra": {"w_um": round(b.width(), 3), "h_um": round(b.height(), 3), "area_um2": round(b.area(), 2),
                     "cells": subs, "sum_of_cell_boxes_mm2": round(sum(v["area_um2"] for v in subs.values()) * 1e-6, 7),
                     "definition": "bounding box of the sar4_core top (DAC array + comparator)",
                     "gds": str(gds)}}
    out = (Path(outdir) if outdir else build_dir("sar4_core", "results")) / "layout_area_layout.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=2))
    return out, res


def main(argv: list[str]) -> int:
    import click
    if len(argv) != 2:
        raise SlabError("usage: python -m slab.signoff.cell gds|drc|lvs|pex|area CELL")
    step, name = argv
    if step == "gds":
        gds, secs = build_gds(name)
        w, h = bbox_um(gds, name)
        click.echo(f"gds: {gds} {w:.2f} x {h:.2f} um = {w * h:.0f} um2 ({secs:.1f} s)")
        return 0
    gds = gds_path(name)
    if not gds.is_file():
        raise SlabError(f"{gds} missing: run `make gds-{name}` first")
    if step == "drc":
        r = run_drc(name)
        click.echo(f"drc {name}: {r.summary()} ({r.seconds:.1f} s) {r.report}")
        return 0 if r.total == 0 else 1
    if step == "lvs":
        r = run_lvs(name)
        click.echo(f"lvs {name}: {r.summary()}, {r.devices} devices ({r.seconds:.1f} s) {r.lvsdb}")
        for p in r.problems:
            click.echo(f"  {p}")
        return 0 if r.clean else 1
    if step == "pex":
        r = run_pex(name)
        click.echo(f"pex {name}: {r.devices} devices, {r.caps} capacitors ({r.seconds:.1f} s) {r.netlist}")
        return 0
    if step == "area":
        if name != "sar4_core":
            raise SlabError("the area step measures sar4_core (DAC array + comparator)")
        out, res = write_area()
        e = res["extra"]
        click.echo(f"area sar4_core: {e['w_um']:.2f} x {e['h_um']:.2f} um = {res['figures']['area']:.5f} mm2 {out}")
        return 0
    raise SlabError(f"unknown step '{step}'")


if __name__ == "__main__":
    run_main(main, sys.argv[1:])
