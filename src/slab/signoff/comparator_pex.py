"""Post-layout comparator: the lab-3 benches on the Magic-extracted netlist of the drawn layout.

`python -m slab.signoff.comparator_pex [--mc N] [--corners a,b]` builds the layout if needed,
extracts it (slab.signoff.cell.run_pex: devices with diffusion areas, every coupling and ground
capacitance) and runs decision time, offset and supply current at the CI corners (tt and the two
extremes), optionally the mismatch Monte Carlo offset. One JSON per (bench, corner) under
build/comparator_pex/results/, bench names ending `_pex`, for `slab spec check`.
"""
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from pathlib import Path

from slab.errors import SlabError, run_main
from slab.paths import build_dir

GROUP = "comparator_pex"


def results_dir() -> Path:
    return build_dir(GROUP, "results")


def extract(rebuild: bool = False):
    from slab.signoff import cell
    gds = cell.gds_path("comparator")
    if rebuild or not gds.is_file():
        cell.build_gds("comparator")
    return cell.run_pex("comparator")


def run(corners: list[str] | None = None, mc_n: int = 0, rebuild: bool = False,
        outdir: Path | None = None) -> tuple[dict, dict | None, list[Path], object]:
    """(per-corner figures, MC figures or None, result files, extraction)."""
    from slab.labs import lab3
    from slab.spice import ci_corners
    ex = extract(rebuild)
    text = ex.netlist.read_text()
    corners = corners or [c.name for c in ci_corners()]
    res = lab3.run_corners(text, corners, GROUP)
    mc = lab3.run_mc_offset(text, GROUP, n=mc_n) if mc_n else None
    outdir = outdir or results_dir()
    paths = write(outdir, res, mc, ex)
    return res, mc, paths, ex


def write(outdir: Path, res: dict, mc: dict | None, ex) -> list[Path]:
    """lab3's result files, renamed to the post-layout bench names."""
    from slab.labs import lab3
    outdir.mkdir(parents=True, exist_ok=True)
    for old in outdir.glob("*.json"):
        old.unlink()
    tmp = build_dir(GROUP, "tmp_results")
    paths = []
    for p in lab3.write_results(tmp, res, mc):
        d = json.loads(p.read_text())
        d["bench"] = d["bench"] + "_pex"
        d["extra"]["netlist"] = str(ex.netlist)
        d["extra"]["extracted_devices"] = ex.devices
        d["extra"]["extracted_caps"] = ex.caps
        q = outdir / p.name.replace("comparator_", "comparator_pex_", 1)
        q.write_text(json.dumps(d, indent=2))
        paths.append(q)
        p.unlink()
    return paths


def main(argv: list[str]) -> int:
    ap = argparse.ArgumentParser(prog="python -m slab.signoff.comparator_pex")
    ap.add_argument("--mc", type=int, default=0, help="Monte Carlo offset runs (0: none)")
    ap.add_argument("--corners", default=None, help="comma-separated corner names (default: CI corners)")
    ap.add_argument("--rebuild", action="store_true", help="rebuild the GDS first")
    a = ap.parse_args(argv)
    t0 = time.time()
    corners = a.corners.split(",") if a.corners else None
    res, mc, paths, ex = run(corners, a.mc, a.rebuild)
    print(f"extracted: {ex.devices} devices, {ex.caps} capacitors ({ex.netlist})")
    print(f"{'corner':<14} {'t_dec ns':>9} {'offset mV':>10} {'I uA':>8}")
    ok = True
    for c, r in res.items():
        if "error" in r:
            print(f"{c:<14} error: {r['error']}")
            ok = False
            continue
        print(f"{c:<14} {r['decision_time']:9.3f} {r['offset_mv']:10.3f} {r['supply_current']:8.2f}")
        ok &= math.isfinite(r["decision_time"])
    if mc:
        print(f"MC offset sigma {mc['offset_sigma']:.2f} mV, mean {mc['mean_mv']:.2f} mV, n={mc['n']}")
    print(f"results ({time.time() - t0:.1f} s): " + " ".join(str(p) for p in paths))
    from slab.spec import check_results
    passed, table = check_results(paths)
    print(table)
    return 0 if ok and passed else 1


if __name__ == "__main__":
    run_main(main, sys.argv[1:])
