"""Shared grader machinery: checks, a printed table, a Gradescope-shaped results.json, exit code.

A grader builds a list of `Check`s (each a name, a max score and a function returning a `Result`);
`run_checks` runs them, turns any exception into a failed check (never a traceback) and writes
`results.json` beside the student's folder (or where asked).
"""
from __future__ import annotations

import json
import time
import traceback
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import click

from slab.errors import SlabError


@dataclass
class Result:
    passed: bool
    measured: str = ""      # measured figure, with unit
    limit: str = ""         # limit held against, with unit
    output: str = ""        # the check's own words


@dataclass
class Check:
    name: str
    fn: Callable[[], Result]
    max_score: float = 1.0
    needs: list[str] = field(default_factory=list)  # names of checks that must pass first


def run_checks(checks: list[Check], out: Path | None, title: str = "") -> dict:
    """Run checks in order, print a table, write results.json; return the results dict."""
    done: dict[str, Result] = {}
    tests = []
    t0 = time.time()
    for c in checks:
        t = time.time()
        blocked = [n for n in c.needs if n in done and not done[n].passed]
        if blocked:
            r = Result(False, output=f"not run: needs {', '.join(blocked)} to pass first")
        else:
            try:
                r = c.fn()
            except SlabError as e:
                r = Result(False, output=str(e))
            except Exception as e:  # a student input that breaks us is a failed check
                tb = traceback.format_exc(limit=2).strip().splitlines()[-1]
                r = Result(False, output=f"{type(e).__name__}: {e} ({tb})")
        done[c.name] = r
        tests.append({
            "name": c.name,
            "score": c.max_score if r.passed else 0.0,
            "max_score": c.max_score,
            "status": "passed" if r.passed else "failed",
            "output": "; ".join(x for x in (
                f"measured {r.measured}" if r.measured else "",
                f"limit {r.limit}" if r.limit else "",
                r.output) if x),
            "extra_data": {"measured": r.measured, "limit": r.limit, "note": r.output, "seconds": round(time.time() - t, 2)},
        })
    res = {
        "score": sum(t["score"] for t in tests),
        "max_score": sum(t["max_score"] for t in tests),
        "execution_time": round(time.time() - t0, 1),
        "output": title,
        "tests": tests,
    }
    print_table(res, title)
    if out is not None:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(res, indent=2))
        click.echo(f"results: {out}")
    return res


def print_table(res: dict, title: str = "") -> None:
    if title:
        click.echo(title)
    w = max([len(t["name"]) for t in res["tests"]] + [5])
    click.echo(f"{'check':<{w}}  {'result':6}  {'measured':>18}  {'limit':>16}  note")
    for t in res["tests"]:
        ed = t["extra_data"]
        note = ed.get("note", t["output"])
        click.echo(f"{t['name']:<{w}}  {'PASS' if t['status'] == 'passed' else 'FAIL':6}  "
                   f"{ed['measured']:>18}  {ed['limit']:>16}  {note[:160]}")
    click.echo(f"score {res['score']:g}/{res['max_score']:g} in {res['execution_time']} s")


def exit_code(res: dict) -> int:
    return 0 if all(t["status"] == "passed" for t in res["tests"]) else 1
