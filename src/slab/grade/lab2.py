"""Grader of lab 2: `slab grade 2 work/ana [--out results.json]`.

The student's work/ana/dem.py provides (signatures as in slab.dem):
  vq3(codes, units, rng=None) -> sel        third-order VQ ESL, R = sz + 16 sy + 64 sx (ref 000 s2.2)
  vq4(codes, units, rng=None) -> sel        fourth-order, R = sw + 16 sz + 64 sy + 512 sx
  sl_split(r, J, order, next_max) -> (v_k, r_next)   one SL stage (ref 000 s2.3), order 1..3
  isi1(codes, units, rng=None) -> sel       ISI-aware rule, first order (ref 001 s III)
  isi2(codes, units, rng=None) -> sel       second order (ref 001 s IV)
Checks per part: sum(sel) = code, slope, boundedness (states rebuilt from the selections),
segment split identity, transition-count independence and absence of ISI harmonics.
"""
from __future__ import annotations

import sys
from pathlib import Path

import click
import numpy as np

from slab.errors import SlabError
from slab.grade import pycall, sandbox
from slab.grade.common import Check, Result, exit_code, grader_options, need_folder, run_checks
from slab.paths import BUILD

NAMES = ("vq3", "vq4", "sl_split", "isi1", "isi2")
OWN = {"highorder": ("vq3", "vq4"), "segmented": ("seg_",), "isi": ("isi1", "isi2")}


def _missing(name):
    def f(*a, **k):
        raise NotImplementedError(f"{name} missing from dem.py")
    return f


CALL_TIMEOUT = 120.0


def grade(folder: Path, samples: int = 2 ** 15, seed: int = 1, staff_kit: bool = False,
          timeout: float = CALL_TIMEOUT):
    """The lab-2 checks; dem.py runs only in the sandbox (each call of a student function is a
    confined process: slab.grade.pycall), never in the grader."""
    from slab.dem import parts2 as P

    pol = sandbox.student_policy(2, folder, timeout=timeout, staff_kit=staff_kit)
    try:
        got = pycall.names(pol, folder, "dem.py", NAMES, timeout=timeout)
    except SlabError as e:
        msg = str(e)
        return [Check("dem.py imports", lambda: Result(False, output=msg), 1.0)]
    impl = {n: pycall.proxy(pol, folder, "dem.py", n, timeout) if n in got else _missing(n) for n in NAMES}
    cfg = dict(osr=32, seed=seed, mismatch=1.0, samples=samples, sweep=False)
    checks = []
    for part, pr, err in P.run_parts(list(OWN), cfg, impl):
        if pr is None:
            checks.append(Check(f"{part} runs", lambda err=err: Result(False, output=err), 1.0))
            continue
        own = OWN[part]
        for c in pr.checks:
            if not c.name.startswith(own):
                continue      # checks on reference selectors are not the student's
            checks.append(Check(c.name, lambda c=c: Result(c.passed, c.measured, c.limit), 1.0))
    return checks


@click.command()
@click.argument("folder", required=False, type=click.Path(path_type=Path))
@click.option("--out", type=click.Path(path_type=Path), help="results.json path (default FOLDER/results.json).")
@click.option("--samples", type=int, default=2 ** 15, show_default=True)
@click.option("--timeout", type=float, default=CALL_TIMEOUT, show_default=True,
              help="seconds allowed per call of a student function")
@click.option("--staff-kit", is_flag=True,
              help="staff cases only: let dem.py import the reference package slab.dem")
@grader_options(2)
def cli(folder, out, samples, timeout, staff_kit):
    """Grade lab 2 selectors in FOLDER/dem.py (run confined in the sandbox)."""
    folder = need_folder(folder)
    if samples < 2 ** 14 or samples & (samples - 1):
        raise SlabError("--samples must be a power of two >= 16384")
    if out is None:
        out = folder / "results.json" if folder.is_dir() else \
            BUILD / "lab2" / "grade" / (folder.name or "unnamed") / "results.json"
    checks = grade(folder, samples, staff_kit=staff_kit, timeout=timeout)
    res = run_checks(checks, out, title=f"lab 2: {folder}")
    sys.exit(exit_code(res))
