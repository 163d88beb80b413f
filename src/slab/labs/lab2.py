"""Lab 2: higher-order, segmented and ISI-aware DEM (behavioural), `slab lab 2 --ref`.

Parts (select with --part, repeatable; default all):
  highorder  third/fourth-order VQ ESL, boundedness sweep     ref 000 s2.2, Fig. 2.6-2.9, 3.1-3.2
  segmented  segmented DAC with SL (modular quantizer, J = 4)  ref 000 s2.3, Fig. 2.12-2.14, 3.7
  segdwa     coarse/fine DWA with noise-shaped requantization  ref 003 s III-V
  isi        ISI-aware selection and switching-error model     ref 001 s II-IV, ref 002 s2-3
  bandpass   fs/4 VQ with no-consecutive-use restriction       ref 002 s3-4.2
Students' selectors are graded with `slab grade 2 work/ana` (slab.grade.lab2).
Exit status 0 when every check passes, 1 when one fails, 2 on bad input.
"""
from __future__ import annotations

import json
import sys
import time
from pathlib import Path

import click

from slab.errors import SlabError


def fmt(x):
    if isinstance(x, str):
        return x
    if x is None:
        return "-"
    if isinstance(x, (int,)) or (hasattr(x, "is_integer") and float(x).is_integer() and abs(x) < 1e6):
        return f"{int(x)}"
    return f"{float(x):.3g}" if abs(float(x)) >= 1e4 else f"{float(x):.1f}"


def print_part(pr):
    click.echo(f"\n== {pr.name}: {pr.title}")
    rows = [pr.header] + [[fmt(x) for x in r] for r in pr.rows]
    w = [max(len(str(r[i])) for r in rows) for i in range(len(pr.header))]
    for r in rows:
        click.echo("  " + "  ".join(str(v).rjust(w[i]) if i else str(v).ljust(w[i]) for i, v in enumerate(r)))
    for n in pr.notes:
        click.echo(f"  note: {n}")
    for c in pr.checks:
        click.echo(f"  {'PASS' if c.passed else 'FAIL'}  {c.name:<40} {c.measured:>24}  limit {c.limit}")


def run_parts(parts, cfg, impl=None, quiet=False):
    """Run the parts (two at a time, see slab.dem.parts2.run_parts); a part that breaks is a user error."""
    from slab.dem import parts2 as P
    impl = impl if impl is not None else P.reference_impl()
    if not quiet:
        click.echo(f"running {', '.join(parts)} ...", err=True)
    out = []
    for p, pr, err in P.run_parts(parts, cfg, impl):
        if pr is None:
            raise SlabError(f"part {p} failed: {err}")
        out.append(pr)
    return out


@click.command()
@click.option("--ref", is_flag=True, help="Run the staff reference (required; students use `slab grade 2`).")
@click.option("--part", "parts", multiple=True, help="highorder, segmented, segdwa, isi, bandpass (repeatable; default all).")
@click.option("--json", "json_out", type=click.Path(path_type=Path), help="Write results as JSON to FILE.")
@click.option("--plot", "plot_out", type=click.Path(path_type=Path), help="Error spectra, one panel per part, FILE.png.")
@click.option("--osr", type=int, default=32, show_default=True)
@click.option("--seed", type=int, default=1, show_default=True)
@click.option("--mismatch", type=float, default=1.0, show_default=True, help="Unit mismatch sigma in percent.")
@click.option("--samples", type=int, default=2 ** 16, show_default=True, help="Samples (power of two).")
@click.option("--no-sweep", is_flag=True, help="Skip the amplitude sweep of the highorder part.")
@click.option("--quiet", is_flag=True, help="No progress bar.")
def cli(ref, parts, json_out, plot_out, osr, seed, mismatch, samples, no_sweep, quiet):
    """Higher-order, segmented and ISI-aware DEM."""
    from slab.dem import parts2 as P
    from slab.dem.run import validate

    if not ref:
        raise SlabError("lab 2 runs the reference with --ref; grade your selectors with `slab grade 2 work/ana`")
    bad = [p for p in parts if p not in P.PARTS]
    if bad:
        raise SlabError(f"unknown part {bad[0]!r}; choose from {', '.join(P.PARTS)}")
    if plot_out is not None and plot_out.suffix.lower() != ".png":
        raise SlabError(f"--plot wants a .png file, got {plot_out}")
    validate(osr, seed, mismatch, 15, samples)
    if samples < 2 ** 14:
        raise SlabError("--samples must be >= 16384 for lab 2 (the slope fits need the low band)")
    cfg = dict(osr=osr, seed=seed, mismatch=mismatch, samples=samples, sweep=not no_sweep)
    t0 = time.time()
    res = run_parts(list(parts) or list(P.PARTS), cfg, quiet=quiet)
    dt = time.time() - t0
    click.echo(f"reference, OSR {osr}, {samples} samples, seed {seed}, unit mismatch {mismatch} % (sigma)")
    for pr in res:
        print_part(pr)
    checks = [c for pr in res for c in pr.checks]
    per = ", ".join(f"{pr.name} {pr.extra['seconds']} s" for pr in res)
    click.echo(f"\n{sum(c.passed for c in checks)}/{len(checks)} checks pass; run time {dt:.1f} s ({per})")
    if json_out is not None:
        sels = {}
        for pr in res:
            sels.update(pr.json)
        doc = {"osr": osr, "seed": seed, "selectors": sels,
               "parts": {pr.name: {"title": pr.title,
                                   "checks": {c.name: {"passed": c.passed, "measured": c.measured, "limit": c.limit}
                                              for c in pr.checks},
                                   "extra": pr.extra, "notes": pr.notes} for pr in res}}
        json_out.parent.mkdir(parents=True, exist_ok=True)
        json_out.write_text(json.dumps(doc, indent=2, default=float) + "\n")
        click.echo(f"json: {json_out}")
    if plot_out is not None:
        from slab.dem.plot import plot_panels
        plot_panels([(pr.name, pr.spectra) for pr in res], plot_out, samples, osr)
        click.echo(f"plot: {plot_out}")
    if not all(c.passed for c in checks):
        sys.exit(1)
