"""A whole class at once: `slab grade N --roster DIR` grades every student folder under DIR.

Each student is graded by its own `python -m slab.cli grade N FOLDER --out ...` process (own
session, wall-time limit), several side by side; a crash or timeout becomes that student's failed
`grader` test (score 0) and never stops the others. One results.json per student (in the student's
folder, or under --results DIR/<student>/), a class summary CSV, a tqdm bar.
"""
from __future__ import annotations

import csv
import json
import os
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import click

from slab.errors import SlabError
from slab.paths import BUILD, ROOT

# ngspice/yosys processes one student's grader keeps busy at once (slab.spice MAX_JOBS = 2)
CORES_PER_STUDENT = {1: 2, 2: 2, 3: 2, 4: 1, 5: 1, 6: 2}
DEFAULT_STUDENT_TIMEOUT = 3600.0


def default_jobs(lab: int) -> int:
    """Workers sized to the machine: cores / cores one student's grader uses."""
    return max(1, (os.cpu_count() or 1) // CORES_PER_STUDENT.get(lab, 2))


def students(roster: Path) -> list[Path]:
    roster = Path(roster)
    if not roster.is_dir():
        raise SlabError(f"roster folder {roster} not found")
    out = sorted(p for p in roster.iterdir() if p.is_dir() and not p.name.startswith((".", "_")))
    if not out:
        raise SlabError(f"no student folders under {roster}")
    return out


def _failed(lab: int, student: Path, why: str, seconds: float) -> dict:
    return {"score": 0.0, "max_score": 0.0, "execution_time": round(seconds, 1),
            "output": f"lab {lab}: {student.name}: not graded",
            "tests": [{"name": "grader", "score": 0.0, "max_score": 0.0, "status": "failed",
                       "output": why, "visibility": "visible", "extra_data": {}}]}


def grade_one(lab: int, student: Path, out: Path, args: list[str], timeout: float) -> dict:
    """Grade one student in a child process; never raises."""
    out.parent.mkdir(parents=True, exist_ok=True)
    if out.exists():
        out.unlink()
    log = BUILD / "grade" / "roster" / f"lab{lab}" / f"{student.name}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    cmd = [sys.executable, "-m", "slab.cli", "grade", str(lab), str(student.resolve()),
           "--out", str(out.resolve()), *args]
    env = dict(os.environ, PYTHONUNBUFFERED="1", TQDM_DISABLE="1")
    t0 = time.time()
    status = "graded"
    with open(log, "wb") as fh:
        p = subprocess.Popen(cmd, cwd=ROOT, stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                             env=env, start_new_session=True)
        try:
            rc = p.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)   # its sandboxes die with it (--die-with-parent)
            p.wait()
            rc, status = None, "timeout"
    dt = time.time() - t0
    res = None
    if out.is_file():
        try:
            res = json.loads(out.read_text())
        except ValueError:
            res = None
    if res is None:
        tail = [ln for ln in log.read_text(errors="replace").splitlines() if ln.strip()][-1:] or [""]
        if status == "timeout":
            why = f"grader stopped at the {timeout:g} s limit per student"
        else:
            status = f"error (exit {rc})"
            why = f"grader failed (exit {rc}): {tail[0][:200]}"
        res = _failed(lab, student, why, dt)
        out.write_text(json.dumps(res, indent=2))
    res["_status"], res["_seconds"], res["_results"] = status, round(dt, 1), str(out)
    return res


def grade_roster(lab: int, roster: Path, args: list[str], jobs: int | None = None,
                 timeout: float = DEFAULT_STUDENT_TIMEOUT, results_dir: Path | None = None,
                 summary: Path | None = None, collect: bool = False) -> Path:
    """Grade every student folder under roster; returns the summary CSV path.
    collect=True grades nothing: it only gathers the results.json already written (for example by
    the tasks of a Slurm job array) into the summary."""
    studs = students(roster)
    jobs = max(1, min(jobs or default_jobs(lab), len(studs)))
    summary = Path(summary or Path(roster) / f"lab{lab}_summary.csv")
    from tqdm import tqdm

    def out_for(s: Path) -> Path:
        return (Path(results_dir) / s.name / "results.json") if results_dir else s / "results.json"

    if not collect:
        click.echo(f"lab {lab}: {len(studs)} students, {jobs} workers, {timeout:g} s per student")
    t0 = time.time()
    rows: dict[str, dict] = {}
    if collect:
        for s in studs:
            f = out_for(s)
            try:
                rows[s.name] = json.loads(f.read_text())
                rows[s.name].update(_status="graded", _seconds=rows[s.name].get("execution_time", 0),
                                    _results=str(f))
            except (OSError, ValueError):
                rows[s.name] = _failed(lab, s, f"no readable {f}", 0.0)
                rows[s.name].update(_status="missing", _seconds=0.0, _results="")
        studs_todo = []
    else:
        studs_todo = studs
    with ThreadPoolExecutor(max_workers=jobs) as pool, \
            tqdm(total=len(studs_todo), desc=f"grading lab {lab}", unit="student", file=sys.stderr,
                 disable=not studs_todo) as bar:
        futs = {pool.submit(grade_one, lab, s, out_for(s), args, timeout): s for s in studs_todo}
        for f in as_completed(futs):
            s = futs[f]
            try:
                rows[s.name] = f.result()
            except Exception as e:  # our own bug for one student: recorded, the others go on
                rows[s.name] = _failed(lab, s, f"{type(e).__name__}: {e}", 0.0)
                rows[s.name].update(_status="error", _seconds=0.0, _results="")
            bar.set_postfix_str(s.name)
            bar.update(1)
    wall = time.time() - t0
    names = []
    for r in rows.values():
        for t in r["tests"]:
            if t["name"] not in names:
                names.append(t["name"])
    summary.parent.mkdir(parents=True, exist_ok=True)
    with open(summary, "w", newline="") as fh:
        w = csv.writer(fh)
        w.writerow(["student", "status", "score", "max_score", "seconds", "results"] + names)
        for s in studs:
            r = rows[s.name]
            by = {t["name"]: t["score"] for t in r["tests"]}
            w.writerow([s.name, r["_status"], r["score"], r["max_score"], r["_seconds"], r["_results"]]
                       + [by.get(n, "") for n in names])
    bad = sum(1 for r in rows.values() if r["_status"] != "graded")
    if collect:
        click.echo(f"collected {len(studs) - bad}/{len(studs)} results; summary: {summary}")
    else:
        click.echo(f"graded {len(studs) - bad}/{len(studs)} students in {wall:.1f} s "
                   f"({jobs} workers); summary: {summary}")
    return summary


def passthrough(ctx: click.Context, skip: set[str]) -> list[str]:
    """The grader's own options as given (those not at their default), for each student's run."""
    out: list[str] = []
    for p in ctx.command.params:
        if not isinstance(p, click.Option) or p.name in skip:
            continue
        v = ctx.params.get(p.name)
        if v == p.default or v is None:
            continue
        if p.is_flag:
            if v:
                out.append(p.opts[0])
        elif isinstance(v, (list, tuple)):
            for x in v:
                out += [p.opts[0], str(x)]
        else:
            out += [p.opts[0], str(v)]
    return out
