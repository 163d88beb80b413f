"""Benches whose results only the datasheet shows; each writes a result JSON under build/datasheet/.

    dem_bench(weights=None) -> Path     lab-1 selectors (slab.dem) run with the DAC's unit weights:
                                        the extracted ones (Magic, build/dac_array/pex/dac_array.spice)
                                        when present, else none (returns None); spectra PNG beside
    lef_bench(lef_path) -> Path         pins and size read back from the LEF abstract
"""
from __future__ import annotations

import json
import time
from pathlib import Path

import numpy as np

from slab.errors import SlabError
from slab.paths import BUILD, build_dir

PEX_NETLIST = BUILD / "dac_array" / "pex" / "dac_array.spice"
SELECTORS = ("thermometer", "random", "dwa", "vq2")
OSR = 32
SAMPLES = 2 ** 16


def extracted_weights() -> tuple[list[float], str] | None:
    """Unit weights (mean 1) from the extracted DAC array, and where they came from."""
    if not PEX_NETLIST.exists():
        return None
    from slab.signoff.pex import parse_spice
    res = parse_spice(PEX_NETLIST)
    return res.weights(), str(PEX_NETLIST)


def dem_bench(weights=None, source: str = "") -> Path | None:
    from slab.dem import selectors as S
    from slab.dem.metrics import selection_metrics
    from slab.dem.modulator import codes
    from slab.dem.plot import plot_errors
    if weights is None:
        got = extracted_weights()
        if got is None:
            return None
        weights, source = got
    w = np.asarray(weights, float)
    if w.size != 15:
        raise SlabError(f"15 unit weights expected, got {w.size}")
    t0 = time.time()
    c, info = codes(SAMPLES, OSR, 1, units=15)
    res = {"info": info, "osr": OSR, "results": {}}
    for name in SELECTORS:
        sel = getattr(S, name)(c.copy(), 15, np.random.default_rng([1, 1]))
        res["results"][name] = selection_metrics(sel, w, OSR, fin_bin=info["fin_bin"], full=True)
    out = build_dir("datasheet")
    png = plot_errors(res, out / "dem_extracted.png",
                      title="Mismatch-error spectra with the extracted unit weights")
    keys = ("slope_db_dec", "sndr_db", "sfdr_db", "inband_err_dbfs")
    data = {"bench": "dem_extracted", "cell": "dac_array", "corner": "layout", "figures": {},
            "extra": {"source": source, "weights": w.tolist(),
                      "weight_sigma_pct": float(np.std(w / w.mean() - 1, ddof=1) * 100),
                      "osr": OSR, "samples": SAMPLES,
                      "selectors": {n: {k: float(m[k]) for k in keys} for n, m in res["results"].items()},
                      "png": str(png), "seconds": round(time.time() - t0, 3)}}
    path = out / "dem_extracted.json"
    path.write_text(json.dumps(data, indent=1))
    return path


def lef_bench(lef_path: Path, cell: str) -> Path:
    from slab.views.lef import read_lef
    ab = read_lef(lef_path)
    pins = {p: {"layers": sorted(d), "rects": [list(r) for rs in d.values() for r in rs], "use": ab.use.get(p)}
            for p, d in ab.pins.items()}
    data = {"bench": "lef_abstract", "cell": cell, "corner": "layout", "figures": {},
            "extra": {"lef": str(lef_path), "macro": ab.name, "width_um": ab.size[0], "height_um": ab.size[1],
                      "area_um2": ab.size[0] * ab.size[1], "pins": pins}}
    path = build_dir("datasheet") / f"lef_{cell}.json"
    path.write_text(json.dumps(data, indent=1))
    return path
