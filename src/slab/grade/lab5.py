"""Grader for lab 5: `slab grade 5 work/ana`.

Runs the student's dac_array.py (subprocess, timeout) and the lab-5 flow on the GDS: kit DRC,
kit LVS with sizes, the project rule deck (guard ring, dummies, common centroid), Magic
extraction and the extracted-weight DWA loop; each a check with its figure. results.json goes
into the student's folder (or --out); outputs under build/lab5/grade/<folder>/.
"""
from __future__ import annotations

import sys
from pathlib import Path

import click

from slab.errors import SlabError
from slab.grade import sandbox
from slab.grade.common import Check, Result, exit_code, grader_options, need_folder, run_checks
from slab.labs import lab5
from slab.paths import BUILD


def _gds_problem(gds: Path) -> str:
    """A short reason a GDS the student's script wrote cannot be used, or ''."""
    if not gds.is_file():
        return ""
    import klayout.db as db
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except Exception as e:
        return f"{gds.name} is not readable GDS: {str(e)[:120]}"
    tops = ly.top_cells()
    if not tops:
        return f"{gds.name} has no top cell (no cells at all)"
    if len(tops) > 1:
        return f"{gds.name} has {len(tops)} top cells ({', '.join(c.name for c in tops[:4])}); needs one: dac_array"
    return ""


def grade(folder: Path, out: Path | None, sizes: Path = lab5.SIZES, picture: bool = True) -> dict:
    if not folder.is_dir():
        raise SlabError(f"{folder} is not a folder")
    work = BUILD / "lab5" / "grade" / (folder.resolve().name or "unnamed")
    cache: dict = {}

    def steps():
        if "s" not in cache:
            try:
                cache["s"] = lab5.flow(folder, work, sizes, picture=picture)
            except SlabError:
                raise
            except Exception as e:   # the flow choked on the student's GDS: say on what
                raise SlabError(_gds_problem(work / "dac_array.gds") or
                                f"lab 5 flow stopped: {type(e).__name__}: {str(e)[:160]}")
            lab5.report(cache["s"], work, f"Lab 5 grade: {folder}")
        return cache["s"]

    def from_step(name):
        def fn():
            s = steps()[name]
            return Result(s.passed, s.measured, s.limit, s.output)
        return fn

    def rule(names, what):
        def fn():
            s = steps()["rules"]
            if "errors" not in s.data:
                return Result(False, output=s.output)
            bad = {k: v for k, v in s.data["errors"].items() if k in names}
            meas = ", ".join(f"{k} {v}" for k, v in bad.items()) or "0 violations"
            note = what + ("" if not bad else f"; {s.output}")
            return Result(not bad, meas, "0 violations", note)
        return fn

    checks = [
        Check("layout script builds the GDS", from_step("gds")),
        Check("kit DRC, extra rules, no density", from_step("drc"), 2.0, needs=["layout script builds the GDS"]),
        Check("kit LVS with pins and sizes", from_step("lvs"), 2.0, needs=["layout script builds the GDS"]),
        Check("guard ring closed, contacted, Metal1 covered",
              rule(("RING.a", "RING.b", "RING.c"), "RING.a/b/c of the project deck"), 1.0,
              needs=["layout script builds the GDS"]),
        Check("dummy neighbour on every side of every unit",
              rule(("DUMMY.a",), "DUMMY.a of the project deck"), 1.0, needs=["layout script builds the GDS"]),
        Check("common centroid of every unit",
              rule(("CC.a",), "CC.a of the project deck"), 1.0, needs=["layout script builds the GDS"]),
        Check("Magic extraction of unit capacitances", from_step("pex"), 1.0,
              needs=["layout script builds the GDS"]),
        Check("extracted weights in the DWA loop: in-band error", from_step("weights"), 2.0,
              needs=["Magic extraction of unit capacitances"]),
    ]
    if picture:
        checks.append(Check("layout picture", from_step("picture"), 0.0,
                            needs=["layout script builds the GDS"]))
    # the layout script runs confined: it sees the kit and slab.layout, not the repository
    pol = sandbox.Policy(work=work, read=[folder], timeout=lab5.BUILD_TIMEOUT, python_kit=True)
    with sandbox.confine(pol, ("slab.labs.lab5",)):
        res = run_checks(checks, out, title=f"lab 5: {folder}")
    if "s" in cache:
        click.echo(f"report: {work / 'report.md'}")
    return res


@click.command(context_settings=dict(help_option_names=["-h", "--help"]))
@click.argument("folder", required=False, type=click.Path(path_type=Path))
@click.option("--out", type=click.Path(path_type=Path), default=None,
              help="results.json path (default FOLDER/results.json)")
@click.option("--sizes", type=click.Path(path_type=Path), default=lab5.SIZES, show_default=True)
@click.option("--no-picture", is_flag=True, help="skip the PNG")
@grader_options(5)
def cli(folder, out, sizes, no_picture):
    """Grade the lab 5 DAC array in FOLDER (dac_array.py, dac_array.cdl)."""
    folder = need_folder(folder)
    if out is None:
        out = folder / "results.json" if folder.is_dir() else None
    res = grade(folder, out, sizes, picture=not no_picture)
    sys.exit(exit_code(res))
