"""Shared runner of labs 1 and 2: modulator -> selectors -> metrics -> checks and table.

A student's selectors live in `<folder>/dem.py`; each is a function

    def <name>(codes, units, rng=None) -> sel

codes: 1-D int array, values 0..units (elements to turn on each sample); units: int;
rng: numpy.random.Generator (use it for any randomness, so runs repeat);
sel: (len(codes), units) array of 0/1 with sel.sum(axis=1) == codes.
Names looked for: thermometer, random, dwa, vq1, vq2 (lab 1). A missing or unfinished one
(raising NotImplementedError) is reported as such.
"""
from __future__ import annotations

import importlib.util
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import yaml

from slab.errors import SlabError
from slab.paths import SPEC_DIR

from . import selectors as S
from .metrics import selection_metrics
from .modulator import codes as mod_codes

LAB1_NAMES = ("thermometer", "random", "dwa", "vq1", "vq2")


def load_student(folder, names=LAB1_NAMES) -> dict:
    """Import <folder>/dem.py under a private module name; return {name: function} found."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SlabError(f"no such folder: {folder}")
    f = folder / "dem.py"
    if not f.is_file():
        raise SlabError(f"{folder} has no dem.py (run `slab lab 1 --init {folder}` for a starter)")
    modname = f"slab_student_dem_{abs(hash(str(f.resolve())))}"
    spec = importlib.util.spec_from_file_location(modname, f)
    mod = importlib.util.module_from_spec(spec)
    sys.path.insert(0, str(folder))
    try:
        spec.loader.exec_module(mod)
    except Exception as e:
        raise SlabError(f"{f} does not import: {type(e).__name__}: {e}")
    finally:
        sys.path.remove(str(folder))
    return {n: getattr(mod, n) for n in names if callable(getattr(mod, n, None))}


def check_selection(sel, c, units) -> np.ndarray:
    """Validate a selector's output; return it as int8, or raise SlabError saying what is wrong."""
    sel = np.asarray(sel)
    if sel.shape != (c.size, units):
        raise SlabError(f"returned shape {sel.shape}, expected {(c.size, units)}")
    if not np.all((sel == 0) | (sel == 1)):
        raise SlabError("returned values other than 0 and 1")
    bad = np.flatnonzero(sel.sum(axis=1) != c)
    if bad.size:
        raise SlabError(f"row sums differ from the code at {bad.size} samples (first at n={bad[0]})")
    return sel.astype(np.int8)


def weights_for(units: int, mismatch_pct: float, seed: int) -> np.ndarray:
    """Seeded unit weights 1 + sigma * N(0, 1)."""
    return 1.0 + mismatch_pct / 100.0 * np.random.default_rng(seed).standard_normal(units)


def validate(osr, seed, mismatch, units, samples):
    if osr < 2:
        raise SlabError(f"--osr must be >= 2 (got {osr})")
    if units < 2:
        raise SlabError(f"--units must be >= 2 (got {units})")
    if mismatch < 0:
        raise SlabError(f"--mismatch must be >= 0 % (got {mismatch})")
    if mismatch >= 30:
        raise SlabError(f"--mismatch is in percent; {mismatch} % leaves no meaningful unit element")
    if samples < 1024 or samples & (samples - 1):
        raise SlabError(f"--samples must be a power of two >= 1024 (got {samples})")
    if samples // (2 * osr) < 64:
        raise SlabError(f"--samples {samples} at --osr {osr} leaves {samples // (2 * osr)} bins in band; need >= 64")
    if seed < 0:
        raise SlabError(f"--seed must be >= 0 (got {seed})")


def run(funcs: dict, *, osr=32, seed=1, mismatch=1.0, units=15, samples=2 ** 16, order=4,
        amp_dbfs=-3.0, progress=True) -> dict:
    """Run each selector; returns {'info':..., 'weights':..., 'results': {name: metrics or error}}."""
    validate(osr, seed, mismatch, units, samples)
    c, info = mod_codes(samples, osr, seed, units=units, order=order, amp_dbfs=amp_dbfs)
    w = weights_for(units, mismatch, seed)
    results = {}
    items = list(funcs.items())
    try:
        from tqdm import tqdm
        it = tqdm(items, desc="selectors", disable=not progress, leave=False, file=sys.stderr)
    except ImportError:
        it = items
    sels = _select_all(funcs, c, units, seed)
    for name, fn in it:
        t0 = time.time()
        kind, val, dt = sels[name]
        try:
            if kind == "notimpl":
                raise NotImplementedError
            if kind == "err":
                raise SlabError(val)
            sel = check_selection(val, c, units)
            m = selection_metrics(sel, w, osr, fin_bin=info["fin_bin"], full=True)
            m["seconds"] = dt + time.time() - t0
            results[name] = m
        except NotImplementedError:
            results[name] = {"error": "not implemented"}
        except SlabError as e:
            results[name] = {"error": str(e)}
        except Exception as e:  # a student's bug is a result, not a crash
            results[name] = {"error": f"{type(e).__name__}: {e}"}
    return {"info": info, "weights": w, "codes": c, "results": results,
            "osr": osr, "seed": seed, "mismatch": mismatch, "units": units, "samples": samples}


_WORK: list = []      # filled before forking: workers inherit it, so nothing is pickled but an index


def _select_idx(i):
    return _select_one(_WORK[i])


def _select_one(args):
    """Run one selector; never raises (the outcome is a tagged tuple, so it can cross processes)."""
    name, fn, c, units, seed = args
    t0 = time.time()
    try:
        sel = fn(c.copy(), units, np.random.default_rng([seed, 1]))
        return name, ("ok", np.asarray(sel), time.time() - t0)
    except NotImplementedError:
        return name, ("notimpl", None, time.time() - t0)
    except Exception as e:
        return name, ("err", f"{type(e).__name__}: {e}", time.time() - t0)


def _select_all(funcs, c, units, seed) -> dict:
    """Selections of all selectors, two at a time in forked workers (SLAB_JOBS, default 2):
    the VQ loops are sequential in time, so the only speed-up left is to run them side by side."""
    import os
    jobs = int(os.environ.get("SLAB_JOBS", "2"))
    work = [(n, f, c, units, seed) for n, f in funcs.items()]
    if jobs > 1 and len(work) > 1 and c.size >= 2 ** 14:
        try:
            import multiprocessing as mp
            ctx = mp.get_context("fork")
            # slowest first (the ESLs), so the two workers finish together
            work.sort(key=lambda a: a[0] not in ("vq1", "vq2"))
            _WORK[:] = work
            try:
                with ctx.Pool(min(jobs, len(work))) as pool:
                    return dict(pool.map(_select_idx, range(len(work)), chunksize=1))
            finally:
                _WORK.clear()
        except (ValueError, OSError, ImportError):
            pass                     # no fork here: run in this process
    return dict(_select_one(a) for a in work)


JSON_KEYS = ("slope_db_dec", "sndr_db", "sfdr_db", "inband_err_dbfs")


def to_json(res: dict) -> dict:
    """The lab JSON shape: {"osr","seed","selectors":{name:{slope_db_dec,sndr_db,sfdr_db,inband_err_dbfs}}}."""
    sels = {}
    for n, m in res["results"].items():
        sels[n] = {k: (round(m[k], 3) if k in m else None) for k in JSON_KEYS}
    return {"osr": res["osr"], "seed": res["seed"], "selectors": sels}


def published() -> dict:
    p = SPEC_DIR / "published.yaml"
    return yaml.safe_load(p.read_text()) if p.is_file() else {}


@dataclass
class CheckOut:
    name: str
    passed: bool
    measured: str
    limit: str


def lab1_checks(results: dict, mismatch: float = 1.0) -> list[CheckOut]:
    """Lab 1 checks on whatever selectors ran (missing ones fail).

    With zero mismatch there is no error to shape: only validity is checked."""
    out = []
    if mismatch == 0:
        return [CheckOut(f"{n} valid", False, m["error"], "sum(sel)=code, 0/1")
                for n, m in results.items() if "error" in m]

    def slope(name, target, tol):
        m = results.get(name)
        if m is None or "error" in m:
            why = "missing" if m is None else m["error"]
            out.append(CheckOut(f"{name} slope", False, why, f"{target}+/-{tol} dB/dec"))
            return
        k = m["slope_db_dec"]
        out.append(CheckOut(f"{name} slope", abs(k - target) <= tol, f"{k:.1f} dB/dec", f"{target}+/-{tol} dB/dec"))

    slope("dwa", 20, 4)
    slope("vq1", 20, 4)
    slope("vq2", 40, 6)
    m = results.get("thermometer")
    if m is None or "error" in m:
        out.append(CheckOut("thermometer harmonics", False, "missing" if m is None else m["error"],
                            ">= 20 dB over local floor"))
    else:
        # largest in-band harmonic over the median of its own neighbourhood (noise alone: 5-8 dB)
        h = m["harmonic_excess_db"]
        out.append(CheckOut("thermometer harmonics", h >= 20, f"{h:.1f} dB over local floor",
                            ">= 20 dB over local floor"))
    for n, m in results.items():
        if "error" in m:
            out.append(CheckOut(f"{n} valid", False, m["error"], "sum(sel)=code, 0/1"))
    return out


def table(res: dict, pub: dict | None = None) -> str:
    pubsel = (pub or {}).get("selectors", {})
    hdr = (f"{'selector':<12} {'slope':>8} {'SNDR':>7} {'SNR':>7} {'SFDR':>7} {'err':>8} {'time':>6}"
           f"  | published (ref 001, other conditions)")
    unit = f"{'':<12} {'dB/dec':>8} {'dB':>7} {'dB':>7} {'dB':>7} {'dBFS':>8} {'s':>6}  |"
    lines = [hdr, unit]
    for n, m in res["results"].items():
        p = pubsel.get(n, {})
        ptxt = "  ".join(f"{k.replace('_db', '').upper()} {v:g}" for k, v in p.items() if k != "note")
        if "error" in m:
            lines.append(f"{n:<12} ERROR: {m['error']}")
            continue
        lines.append(f"{n:<12} {m['slope_db_dec']:8.1f} {m['sndr_db']:7.1f} {m['snr_db']:7.1f} {m['sfdr_db']:7.1f} "
                     f"{m['inband_err_dbfs']:8.1f} {m['seconds']:6.2f}  | {ptxt}")
    return "\n".join(lines)


def condition_line(res: dict) -> str:
    i = res["info"]
    lo, hi = next((m["low_band"] for m in res["results"].values() if "low_band" in m), (8, i["n_samples"] // (2 * res["osr"])))
    n = i["n_samples"]
    return (f"{res['units']} units, {i['levels']} levels, OSR {res['osr']}, {n} samples, seed {res['seed']}, "
            f"mismatch {res['mismatch']} % (sigma), tone bin {i['fin_bin']} at {i['amp_dbfs']} dBFS; "
            f"{i['engine']}; slope fit over f/fs = {lo / n:.2e}..{hi / n:.2e}")
