"""`slab grade N --roster DIR`: a class at once (worker pool, one results.json per student, a
summary CSV; one student's failure or timeout never stops the others)."""
import csv
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

from slab.grade import roster, sandbox

ROOT = Path(__file__).resolve().parents[1]
BAD = ROOT / "tests" / "cases" / "bad"

pytestmark = pytest.mark.skipif(sandbox.backend() == "none", reason="SLAB_SANDBOX=off")


def grade_roster(*args, timeout=600):
    p = subprocess.run([sys.executable, "-m", "slab.cli", "grade", *args], cwd=ROOT,
                       capture_output=True, text=True, timeout=timeout)
    return p.returncode, p.stdout + p.stderr


def lab1_class(tmp_path) -> Path:
    """Four students: two good (self-contained selectors), one hangs, one handed in nothing."""
    cls = tmp_path / "class"
    good = (BAD / "l1_wrong_name" / "Dem.py").read_text()
    for name in ("ana", "ben"):
        (cls / name).mkdir(parents=True)
        (cls / name / "dem.py").write_text(good)
    shutil.copytree(BAD / "l1_infinite_loop", cls / "cy")
    (cls / "dee").mkdir()
    return cls


def test_roster_lab1(tmp_path):
    cls = lab1_class(tmp_path)
    t0 = time.time()
    rc, out = grade_roster("1", "--roster", str(cls), "--jobs", "2", "--samples", "16384",
                           "--timeout", "6")
    assert rc == 0, out
    rows = {r["student"]: r for r in csv.DictReader(open(cls / "lab1_summary.csv"))}
    assert set(rows) == {"ana", "ben", "cy", "dee"}
    assert all(r["status"] == "graded" for r in rows.values())
    # the same program gets the same marks; the hang costs cy its dwa checks only
    assert rows["ana"]["score"] == rows["ben"]["score"]
    assert float(rows["ana"]["dwa slope"]) == 2.0 and float(rows["cy"]["dwa slope"]) == 0.0
    assert float(rows["cy"]["thermometer harmonics"]) == 2.0
    assert float(rows["dee"]["score"]) == 0.0
    for s in rows:
        res = json.loads((cls / s / "results.json").read_text())
        assert res["tests"] and "score" in res
    cy = {t["name"]: t for t in json.loads((cls / "cy" / "results.json").read_text())["tests"]}
    assert "longer than 6 s" in cy["dwa valid"]["output"]
    assert "4/4 students" in out and time.time() - t0 < 240


def test_roster_student_timeout_does_not_stop_others(tmp_path):
    cls = lab1_class(tmp_path)
    rc, out = grade_roster("1", "--roster", str(cls), "--jobs", "4", "--samples", "16384",
                           "--timeout", "60", "--student-timeout", "12",
                           "--results-dir", str(tmp_path / "res"), "--summary", str(tmp_path / "s.csv"))
    rows = {r["student"]: r for r in csv.DictReader(open(tmp_path / "s.csv"))}
    assert rows["cy"]["status"] == "timeout" and float(rows["cy"]["score"]) == 0
    assert rows["ana"]["status"] == "graded" and float(rows["ana"]["score"]) > 0
    res = json.loads((tmp_path / "res" / "cy" / "results.json").read_text())
    assert res["tests"][0]["name"] == "grader" and "12 s limit" in res["tests"][0]["output"]
    assert not (cls / "ana" / "results.json").exists()      # --results-dir keeps folders clean


def test_roster_bad_usage(tmp_path):
    rc, out = grade_roster("3", "--roster", str(tmp_path / "nope"))
    assert rc == 2 and "roster folder" in out
    (tmp_path / "x").mkdir()
    rc, out = grade_roster("3", str(tmp_path / "x"), "--roster", str(tmp_path))
    assert rc == 2 and "not both" in out
    rc, out = grade_roster("3")
    assert rc == 2 and "FOLDER" in out


def test_default_jobs_sized_to_machine():
    import os
    assert roster.default_jobs(4) == max(1, os.cpu_count())
    assert roster.default_jobs(3) == max(1, os.cpu_count() // 2)


@pytest.mark.slow
def test_roster_20_copies_lab4(tmp_path):
    """The figure of issue 10: 20 copies of the lab-4 reference DWA (RTL + synthesis + gate-level
    Icarus, no transistor level) graded with 4 workers; prints the wall time."""
    cls = tmp_path / "class"
    for i in range(20):
        (cls / f"s{i:02d}").mkdir(parents=True)
        shutil.copy(ROOT / "rtl" / "dwa.v", cls / f"s{i:02d}" / "dwa.v")
    t0 = time.time()
    rc, out = grade_roster("4", "--roster", str(cls), "--jobs", "4", "--corners", "none", timeout=1800)
    wall = time.time() - t0
    print(f"\n20 copies of lab 4 (--corners none), 4 workers: {wall:.1f} s")
    assert rc == 0, out
    rows = list(csv.DictReader(open(cls / "lab4_summary.csv")))
    assert len(rows) == 20 and all(r["score"] == r["max_score"] for r in rows)


def test_roster_collect_only(tmp_path):
    cls = lab1_class(tmp_path)
    shutil.rmtree(cls / "cy")
    rc, out = grade_roster("1", str(cls / "ana"), "--samples", "16384", "--out", str(cls / "ana" / "results.json"))
    assert rc == 1, out          # graded (vq1/vq2 are missing from this student's dem.py)
    rc, out = grade_roster("1", "--roster", str(cls), "--collect")
    assert rc == 0 and "collected 1/3" in out, out
    rows = {r["student"]: r for r in csv.DictReader(open(cls / "lab1_summary.csv"))}
    assert rows["ana"]["status"] == "graded" and float(rows["ana"]["score"]) > 0
    assert rows["ben"]["status"] == "missing"
