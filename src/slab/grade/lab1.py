"""Lab 1 grader: `slab grade 1 work/ana` grades the selectors in work/ana/dem.py.

The student's dem.py never runs in the grader's process: each selector is called in the sandbox
(slab.grade.sandbox: time and memory limits, no network, no view of the repository) on the
reference modulator's codes, and only its 0/1 selection array comes back. Checks: dem.py imports;
each selector valid (shape, 0/1, row sums = code); the lab's figures (slab.dem.run.lab1_checks):
DWA and VQ1 slope 20 +/- 4 dB/dec, VQ2 40 +/- 6, thermometer harmonics >= 20 dB over the floor.
"""
from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import click
import numpy as np

from slab.errors import SlabError
from slab.grade import pycall, sandbox
from slab.grade.common import (Check, Result, exit_code, grader_options, need_folder, run_checks)
from slab.paths import BUILD

CALL_TIMEOUT = 60.0
MEM_MB = 2048


def build_checks(folder: Path, samples: int = 2 ** 16, osr: int = 32, seed: int = 1,
                 mismatch: float = 1.0, timeout: float = CALL_TIMEOUT, mem_mb: int = MEM_MB,
                 staff_kit: bool = False) -> list[Check]:
    from slab.dem import run as R
    from slab.dem.metrics import selection_metrics
    from slab.dem.modulator import codes as mod_codes

    folder = Path(folder)
    pol = sandbox.student_policy(1, folder, timeout=timeout, mem_mb=mem_mb, staff_kit=staff_kit)
    st: dict = {}
    units = 15

    def c_import():
        have = pycall.names(pol, folder, "dem.py", R.LAB1_NAMES, timeout=timeout)
        st["names"] = have
        missing = [n for n in R.LAB1_NAMES if n not in have]
        return Result(True, f"{len(have)} of {len(R.LAB1_NAMES)} selectors", "",
                      "imports in the sandbox" + (f"; missing: {', '.join(missing)}" if missing else ""))

    def results() -> dict:
        if "res" in st:
            return st["res"]
        R.validate(osr, seed, mismatch, units, samples)
        c, info = mod_codes(samples, osr, seed, units=units, amp_dbfs=-3.0)
        w = R.weights_for(units, mismatch, seed)

        def one(name):
            if name not in st["names"]:
                return name, {"error": "missing from dem.py"}
            try:
                sel = pycall.call(pol, folder, "dem.py", name,
                                  (c.copy(), units, np.random.default_rng([seed, 1])), timeout=timeout)
                sel = R.check_selection(sel, c, units)
                return name, selection_metrics(sel, w, osr, fin_bin=info["fin_bin"], full=True)
            except NotImplementedError:
                return name, {"error": "not implemented"}
            except SlabError as e:
                return name, {"error": str(e)}
            except Exception as e:      # odd arrays the metrics choke on: still the student's
                return name, {"error": f"{type(e).__name__}: {e}"}
        with ThreadPoolExecutor(max_workers=2) as pool:
            st["res"] = dict(pool.map(one, R.LAB1_NAMES))
        st["checks"] = {c.name: c for c in R.lab1_checks(st["res"], mismatch)}
        return st["res"]

    def valid(name):
        def fn():
            m = results()[name]
            if "error" in m:
                return Result(False, m["error"][:200], "sum(sel)=code, 0/1")
            return Result(True, "valid", "sum(sel)=code, 0/1", f"{samples} samples")
        return fn

    def figure(cname):
        def fn():
            results()
            c = st["checks"][cname]
            return Result(c.passed, c.measured, c.limit)
        return fn

    pre = ["dem.py imports"]
    checks = [Check(pre[0], c_import)]
    checks += [Check(f"{n} valid", valid(n), needs=pre) for n in R.LAB1_NAMES]
    for n, sel in (("dwa slope", "dwa"), ("vq1 slope", "vq1"), ("vq2 slope", "vq2"),
                   ("thermometer harmonics", "thermometer")):
        checks.append(Check(n, figure(n), max_score=2.0, needs=pre))
    return checks


def grade(folder: Path, out: Path | None, samples: int = 2 ** 16, timeout: float = CALL_TIMEOUT,
          staff_kit: bool = False) -> dict:
    return run_checks(build_checks(folder, samples, timeout=timeout, staff_kit=staff_kit), out,
                      title=f"lab 1 DEM selectors: {folder}")


@click.command(context_settings=dict(help_option_names=["-h", "--help"]))
@click.argument("folder", required=False, type=click.Path(path_type=Path))
@click.option("--out", type=click.Path(path_type=Path), default=None,
              help="results.json path (default FOLDER/results.json)")
@click.option("--samples", type=int, default=2 ** 16, show_default=True, help="samples (power of two)")
@click.option("--timeout", type=float, default=CALL_TIMEOUT, show_default=True,
              help="seconds allowed per selector call")
@click.option("--staff-kit", is_flag=True,
              help="staff cases only: let dem.py import the reference package slab.dem")
@grader_options(1)
def cli(folder, out, samples, timeout, staff_kit):
    """Grade the lab 1 selectors in FOLDER/dem.py (run confined in the sandbox)."""
    folder = need_folder(folder)
    if out is None:
        out = folder / "results.json" if folder.is_dir() else \
            BUILD / "lab1" / "grade" / (folder.name or "unnamed") / "results.json"
    res = grade(folder, out, samples, timeout, staff_kit)
    sys.exit(exit_code(res))
