"""Shared grader machinery: checks, a printed table, a Gradescope-shaped results.json, exit code.

A grader builds a list of `Check`s (each a name, a max score and a function returning a `Result`);
`run_checks` runs them, turns any exception into a failed check (never a traceback) and writes
`results.json` beside the student's folder (or where asked).
"""
from __future__ import annotations

import fnmatch
import json
import os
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
    hidden: bool = False    # staff-only details: score shown, measured/limit/output withheld


HIDDEN_NOTE = "hidden check: details are withheld"


def hidden_patterns() -> list[str]:
    """Check names (shell patterns) staff hide: --hidden options, SLAB_HIDDEN (comma separated)."""
    return [p.strip() for p in os.environ.get("SLAB_HIDDEN", "").split(",") if p.strip()]


def is_hidden(c: Check, patterns: list[str]) -> bool:
    return c.hidden or any(fnmatch.fnmatchcase(c.name, p) for p in patterns)


def split_hidden(res: dict) -> tuple[dict, dict]:
    """(student copy, staff copy): in the student copy a hidden test keeps name and score, its
    output and extra data are withheld; Gradescope's `visibility` is set per test."""
    staff = json.loads(json.dumps(res))
    pub = json.loads(json.dumps(res))
    for t in pub["tests"]:
        if t.get("hidden"):
            t["output"] = HIDDEN_NOTE
            t["extra_data"] = {}
    for d in (pub, staff):
        for t in d["tests"]:
            t.pop("hidden", None)
    return pub, staff


MAX_OUTPUT = 300     # characters of a test's output (the full note stays in extra_data)


def short(text: str, n: int = MAX_OUTPUT) -> str:
    return text if len(text) <= n else text[:n - 5].rstrip() + " ..."


def run_checks(checks: list[Check], out: Path | None, title: str = "",
               hidden: list[str] | None = None) -> dict:
    """Run checks in order, print a table, write results.json; return the results dict.

    Checks marked hidden (Check.hidden, or names matching `hidden` / SLAB_HIDDEN) keep their score
    in results.json with the details withheld; the full record goes to results.staff.json beside it.
    """
    patterns = list(hidden or []) + hidden_patterns()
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
            "output": short("; ".join(x for x in (
                f"measured {r.measured}" if r.measured else "",
                f"limit {r.limit}" if r.limit else "",
                r.output) if x)),
            "extra_data": {"measured": r.measured, "limit": r.limit, "note": r.output, "seconds": round(time.time() - t, 2)},
            "visibility": "visible",
            "hidden": is_hidden(c, patterns),
        })
    res = {
        "score": sum(t["score"] for t in tests),
        "max_score": sum(t["max_score"] for t in tests),
        "execution_time": round(time.time() - t0, 1),
        "output": title,
        "tests": tests,
    }
    pub, staff = split_hidden(res)
    print_table(staff, title)
    if out is not None:
        out = Path(out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(json.dumps(pub, indent=2))
        click.echo(f"results: {out}")
        if any(t.get("hidden") for t in res["tests"]):
            sf = out.with_name(out.stem + ".staff.json")
            sf.write_text(json.dumps(staff, indent=2))
            click.echo(f"staff results (hidden details): {sf}")
    return staff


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


ROSTER_OPTS = {"roster", "jobs", "student_timeout", "results_dir", "summary", "hidden", "collect"}


def grader_options(lab: int):
    """Options every grader shares: --hidden PATTERN (repeatable), and the class run
    --roster DIR [--jobs N] [--student-timeout S] [--results-dir D] [--summary CSV].
    With --roster the grader grades each student folder under DIR (slab.grade.roster) and exits."""
    import functools

    def deco(f):
        @click.option("--hidden", multiple=True, metavar="PATTERN",
                      help="hide the details of checks whose name matches (score still shown); repeatable")
        @click.option("--roster", type=click.Path(path_type=Path), default=None,
                      help="grade every student folder under DIR in parallel")
        @click.option("--jobs", type=int, default=None, help="roster: workers (default: sized to the machine)")
        @click.option("--student-timeout", type=float, default=None,
                      help="roster: wall seconds allowed per student (default 3600)")
        @click.option("--results-dir", type=click.Path(path_type=Path), default=None,
                      help="roster: write DIR/<student>/results.json instead of into each folder")
        @click.option("--summary", type=click.Path(path_type=Path), default=None,
                      help="roster: class summary CSV (default ROSTER/labN_summary.csv)")
        @click.option("--collect", is_flag=True,
                      help="roster: grade nothing, only gather existing results.json into the summary")
        @functools.wraps(f)
        def wrapper(*a, hidden, roster, jobs, student_timeout, results_dir, summary, collect, **kw):
            if hidden:
                os.environ["SLAB_HIDDEN"] = ",".join(hidden_patterns() + list(hidden))
            if roster is None:
                return f(*a, **kw)
            from slab.grade import roster as R
            ctx = click.get_current_context()
            if kw.get("folder") is not None:
                raise SlabError("give either a student FOLDER or --roster DIR, not both")
            if jobs is not None and jobs < 1:
                raise SlabError("--jobs must be >= 1")
            args = R.passthrough(ctx, ROSTER_OPTS | {"out"})
            R.grade_roster(lab, roster, args, jobs, student_timeout or R.DEFAULT_STUDENT_TIMEOUT,
                           results_dir, summary, collect)
        return wrapper
    return deco


def need_folder(folder) -> Path:
    if folder is None:
        raise SlabError("give a student FOLDER (or --roster DIR for a whole class)")
    return Path(folder)
