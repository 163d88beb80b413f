"""Extracted unit weights in the lab-1 DWA loop, held against a limit derived from the spec.

Limit derivation (the 0.3 % unit-sigma row of spec/spec.yaml): a DAC whose units scatter with
exactly the spec sigma is acceptable, so the limit is the worst in-band error of the same DWA loop
over LIMIT_SEEDS fixed random draws of weights 1 + sigma * N(0, 1). A layout passes when the
in-band error with its extracted weights is no larger.
"""
from __future__ import annotations

from functools import lru_cache

import numpy as np
import yaml

from slab.paths import SPEC_DIR

OSR = 32
SAMPLES = 2 ** 16
MOD_SEED = 1
LIMIT_SEEDS = tuple(range(1, 9))
UNITS = 15


def spec_sigma_pct() -> float:
    rows = yaml.safe_load((SPEC_DIR / "spec.yaml").read_text())["rows"]
    return float(rows["unit_cap_sigma"]["limit"])


@lru_cache(maxsize=1)
def _selection():
    from slab.dem.modulator import codes
    from slab.dem.selectors import dwa
    c, info = codes(SAMPLES, OSR, MOD_SEED, units=UNITS)
    return dwa(c, UNITS), info["fin_bin"]


def dwa_metrics(weights) -> dict:
    """selection_metrics of the DWA loop with these unit weights."""
    from slab.dem.metrics import selection_metrics
    sel, fin = _selection()
    return selection_metrics(sel, np.asarray(weights, float), OSR, fin_bin=fin)


@lru_cache(maxsize=4)
def inband_limit_dbfs(sigma_pct: float | None = None) -> tuple[float, list[float]]:
    """(limit, per-seed in-band errors) in dBFS for random mismatch of the spec sigma."""
    s = spec_sigma_pct() if sigma_pct is None else sigma_pct
    errs = []
    for seed in LIMIT_SEEDS:
        w = 1.0 + s / 100.0 * np.random.default_rng(seed).standard_normal(UNITS)
        errs.append(float(dwa_metrics(w)["inband_err_dbfs"]))
    return max(errs), errs


def check(weights) -> dict:
    """Measured in-band error of the extracted weights beside its limit."""
    w = np.asarray(weights, float)
    if w.size != UNITS:
        from slab.errors import SlabError
        raise SlabError(f"expected {UNITS} unit weights, got {w.size}")
    m = dwa_metrics(w)
    lim, errs = inband_limit_dbfs()
    spread = (w / w.mean() - 1.0) * 100
    return {"inband_err_dbfs": float(m["inband_err_dbfs"]), "limit_dbfs": lim,
            "limit_seed_errs_dbfs": errs, "sigma_pct": spec_sigma_pct(),
            "sndr_db": float(m["sndr_db"]), "sfdr_db": float(m["sfdr_db"]),
            "slope_db_dec": float(m["slope_db_dec"]),
            "weight_spread_pct": [float(spread.min()), float(spread.max())],
            "weight_sigma_pct": float(spread.std(ddof=1)),
            "passed": bool(m["inband_err_dbfs"] <= lim)}
