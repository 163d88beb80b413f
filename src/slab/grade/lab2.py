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
from slab.grade.common import Check, Result, exit_code, run_checks

NAMES = ("vq3", "vq4", "sl_split", "isi1", "isi2")
OWN = {"highorder": ("vq3", "vq4"), "segmented": ("seg_",), "isi": ("isi1", "isi2")}


def _missing(name):
    def f(*a, **k):
        raise NotImplementedError(f"{name} missing from dem.py")
    return f


def grade(folder: Path, samples: int = 2 ** 15, seed: int = 1):
    from slab.dem import parts2 as P
    from slab.dem.run import load_student

    got = load_student(folder, NAMES)
    impl = {n: got.get(n) or _missing(n) for n in NAMES}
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
@click.argument("folder", type=click.Path(path_type=Path))
@click.option("--out", type=click.Path(path_type=Path), help="results.json path (default FOLDER/results.json).")
@click.option("--samples", type=int, default=2 ** 15, show_default=True)
def cli(folder, out, samples):
    """Grade lab 2 selectors in FOLDER/dem.py."""
    if samples < 2 ** 14 or samples & (samples - 1):
        raise SlabError("--samples must be a power of two >= 16384")
    checks = grade(folder, samples)
    res = run_checks(checks, out or folder / "results.json", title=f"lab 2: {folder}")
    sys.exit(exit_code(res))
