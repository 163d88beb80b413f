"""Lab 1: behavioural DEM for a unit-element DAC driven by a multi-level delta-sigma modulator.

`slab lab 1 --ref` runs the staff selectors (slab.dem.selectors); `slab lab 1 work/ana` runs the
selectors of work/ana/dem.py (signature in slab.dem.run); `slab lab 1 --init DIR` writes a starter.
Exit status: 0 when every check passes, 1 when one fails, 2 on bad input.
"""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

import click

from slab.errors import SlabError

STARTER = '''"""Lab 1 selectors. Each function: (codes, units, rng=None) -> sel.

codes: 1-D int numpy array, values 0..units (how many unit elements to turn on each sample)
units: number of unit elements (15 in the lab)
rng:   numpy.random.Generator; use it for any randomness so runs repeat
return: (len(codes), units) array of 0/1 with sel.sum(axis=1) == codes

Run `slab lab 1 {folder}`: the lab prints slopes, SNDR/SFDR and the checks
(DWA 20 +/- 4 dB/dec, vq2 40 +/- 6 dB/dec, thermometer shows harmonics).
Leave a function raising NotImplementedError until you write it.
"""
import numpy as np


def thermometer(codes, units, rng=None):
    """Worked example: always the first `code` elements."""
    return (np.arange(units)[None, :] < np.asarray(codes)[:, None]).astype(np.int8)


def random(codes, units, rng=None):
    """A random subset of `code` elements every sample."""
    raise NotImplementedError


def dwa(codes, units, rng=None):
    """Data-weighted averaging: start where the last selection ended, wrap around."""
    raise NotImplementedError


def vq1(codes, units, rng=None):
    """First-order vector-quantizer ESL: R = sx (reference 000, section 2.2)."""
    raise NotImplementedError


def vq2(codes, units, rng=None):
    """Second-order vector-quantizer ESL: R = sy + 4*sx (reference 000, section 2.2, Fig. 3.1/3.2)."""
    raise NotImplementedError
'''


def write_starter(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    f = folder / "dem.py"
    if f.exists():
        raise SlabError(f"{f} exists; not overwriting it")
    f.write_text(STARTER.replace("{folder}", str(folder)))
    return f


@click.command()
@click.argument("folder", required=False, type=click.Path(path_type=Path))
@click.option("--ref", is_flag=True, help="Run the staff reference selectors.")
@click.option("--init", "init_dir", type=click.Path(path_type=Path), help="Write a starter dem.py into DIR and stop.")
@click.option("--json", "json_out", type=click.Path(path_type=Path), help="Write results as JSON to FILE.")
@click.option("--plot", "plot_out", type=click.Path(path_type=Path), help="Draw the error spectra to FILE.png.")
@click.option("--osr", type=int, default=32, show_default=True, help="Oversampling ratio (>= 2).")
@click.option("--seed", type=int, default=1, show_default=True, help="Seed of mismatch and random selection.")
@click.option("--mismatch", type=float, default=1.0, show_default=True, help="Unit mismatch sigma in percent.")
@click.option("--units", type=int, default=15, show_default=True, help="Unit elements (modulator has units+1 levels).")
@click.option("--samples", type=int, default=2 ** 16, show_default=True, help="Samples (power of two).")
@click.option("--selector", "only", multiple=True, help="Run only this selector (repeatable).")
@click.option("--quiet", is_flag=True, help="No progress bar.")
def cli(folder, ref, init_dir, json_out, plot_out, osr, seed, mismatch, units, samples, only, quiet):
    """Behavioural DEM: thermometer, random, DWA and vector-quantizer ESL selectors."""
    from slab.dem import run as R
    from slab.dem import selectors as S

    if init_dir is not None:
        f = write_starter(init_dir)
        click.echo(f"wrote {f}; next: slab lab 1 {init_dir}")
        return
    if ref == (folder is not None):
        raise SlabError("give either --ref or a student folder (e.g. `slab lab 1 work/ana`)")
    if plot_out is not None and plot_out.suffix.lower() != ".png":
        raise SlabError(f"--plot wants a .png file, got {plot_out}")
    funcs = dict(S.REFERENCE) if ref else R.load_student(folder)
    if not ref:
        for n in R.LAB1_NAMES:
            funcs.setdefault(n, None)
    if only:
        bad = [o for o in only if o not in R.LAB1_NAMES]
        if bad:
            raise SlabError(f"unknown selector {bad[0]!r}; choose from {', '.join(R.LAB1_NAMES)}")
        funcs = {n: funcs[n] for n in only}
    missing = [n for n, f in funcs.items() if f is None]
    funcs = {n: f for n, f in funcs.items() if f is not None}
    t0 = time.time()
    res = R.run(funcs, osr=osr, seed=seed, mismatch=mismatch, units=units, samples=samples, progress=not quiet)
    for n in missing:
        res["results"][n] = {"error": "missing from dem.py"}
    dt = time.time() - t0
    pub = R.published()
    click.echo(("reference" if ref else f"student {folder}") + ": " + R.condition_line(res))
    click.echo(R.table(res, pub))
    checks = R.lab1_checks(res["results"], mismatch)
    if mismatch == 0:
        click.echo("note: --mismatch 0 leaves no error to shape; only validity is checked")
    if only:  # only judge what was asked for
        checks = [c for c in checks if c.name.split()[0] in only]
    click.echo("")
    for c in checks:
        click.echo(f"{'PASS' if c.passed else 'FAIL'}  {c.name:<24} {c.measured:>24}  limit {c.limit}")
    click.echo(f"run time {dt:.2f} s (modulator, {len(funcs)} selectors, metrics)")
    if json_out is not None:
        json_out.parent.mkdir(parents=True, exist_ok=True)
        json_out.write_text(json.dumps(R.to_json(res), indent=2) + "\n")
        click.echo(f"json: {json_out}")
    if plot_out is not None:
        from slab.dem.plot import plot_errors
        plot_errors(res, plot_out)
        click.echo(f"plot: {plot_out}")
    if not all(c.passed for c in checks):
        sys.exit(1)
