"""Lab 4: the DWA pointer through the grader (reference, planted errors, bad input) and the lab CLI."""
import json
import subprocess
import sys
import time
from pathlib import Path

import pytest

from slab.grade.lab4 import grade
from slab.paths import RTL

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def slab(*args, timeout=1800):
    t0 = time.time()
    p = subprocess.run([sys.executable, "-c", "from slab.cli import main; main()", *args],
                       capture_output=True, text=True, cwd=ROOT, timeout=timeout)
    return p.returncode, p.stdout, p.stderr, time.time() - t0


def by_name(res):
    return {t["name"]: t for t in res["tests"]}


def student(tmp_path, case):
    d = tmp_path / case
    d.mkdir()
    src = RTL / "dwa.v" if case == "ref" else CASES / f"lab4_{case}" / "dwa.v"
    (d / "dwa.v").write_text(src.read_text())
    return d


@pytest.fixture(scope="module")
def ref_result(tmp_path_factory):
    """The reference through every check, transistor level at tt (the CI form)."""
    d = student(tmp_path_factory.mktemp("lab4"), "ref")
    t0 = time.time()
    res = grade(d, d / "results.json", corners="tt")
    return res, d, time.time() - t0


def test_reference_passes_every_check(ref_result):
    res, d, dt = ref_result
    t = by_name(res)
    assert all(x["status"] == "passed" for x in res["tests"]), [x["name"] for x in res["tests"] if x["status"] != "passed"]
    assert "transistor level tt_27_3v3" in t
    # measured figures are reported, not just pass marks
    assert t["synthesis"]["extra_data"]["measured"].endswith("um2")
    slope = float(t["gates: shaping slope"]["extra_data"]["measured"].split()[0])
    assert 18.0 <= slope <= 23.0
    assert t["transistor level tt_27_3v3"]["extra_data"]["measured"].startswith("0 of 360")
    assert json.loads((d / "results.json").read_text())["score"] == res["max_score"]


def test_stuck_pointer_fails_slope(tmp_path):
    res = grade(student(tmp_path, "stuck"), None, corners="tt")
    t = by_name(res)
    assert t["RTL: shaping slope"]["status"] == "failed"
    assert t["gates: shaping slope"]["status"] == "failed"
    assert float(t["RTL: shaping slope"]["extra_data"]["measured"].split()[0]) < 8
    # the selection count itself is right: the error is in the pointer only
    assert t["RTL: sum of sel = code"]["status"] == "passed"
    # no transistor-level run is spent on a design that already fails functionally
    assert t["transistor level tt_27_3v3"]["output"].startswith("not run")


def test_wrap_mod16_fails_wrap(tmp_path):
    res = grade(student(tmp_path, "wrap16"), None, corners="tt")
    t = by_name(res)
    assert t["RTL: pointer wrap mod 15"]["status"] == "failed"
    assert t["gates: pointer wrap mod 15"]["status"] == "failed"
    assert t["RTL: sum of sel = code"]["status"] == "passed"
    assert t["synthesis"]["status"] == "passed"


@pytest.mark.parametrize("case, check, words", [
    ("syntax", "parses", "syntax error"),
    ("ports", "ports", "sel is output of 16 bits"),
    ("latch", "no latches", "sg13g2_dl"),
    ("loop", "no combinational loops", "logic loop"),
    ("loop", "RTL simulation", "timeout"),
    ("system", "source screen", "$system"),
    ("fopen", "source screen", "$fopen"),
])
def test_bad_input_is_a_clear_failed_check(tmp_path, case, check, words):
    res = grade(student(tmp_path, case), None, corners="none", timeout=5)
    t = by_name(res)[check]
    assert t["status"] == "failed" and words in t["output"], t
    assert res["score"] < res["max_score"]
    assert not Path("/tmp/slab_lab4_pwned").exists()


def test_cli_exit_codes_and_starter(tmp_path):
    rc, out, err, _ = slab("grade", "4", str(student(tmp_path, "system")), "--corners", "none")
    assert rc == 1 and "FAIL" in out and "Traceback" not in err
    rc, out, err, _ = slab("grade", "4", str(tmp_path / "nowhere"))
    assert rc == 2 and err.startswith("slab: error:") and "Traceback" not in err
    rc, out, err, _ = slab("lab", "4", "--init", str(tmp_path / "s"))
    assert rc == 0 and "module dwa" in (tmp_path / "s" / "dwa.v").read_text()
    rc, out, err, _ = slab("lab", "4", "--init", str(tmp_path / "s"))
    assert rc == 2 and "not overwritten" in err
    # the starter parses and synthesises but selects nothing: it must not pass
    rc, out, err, _ = slab("lab", "4", str(tmp_path / "s"), "--corners", "none")
    assert rc == 1 and "PASS" in out and "FAIL" in out


@pytest.mark.slow
def test_reference_long_form_three_corners(tmp_path):
    """tt plus the extremes ss_125_3v0 (1.08 V) and ff_m40_3v6 (1.32 V) at transistor level."""
    rc, out, err, dt = slab("lab", "4", "--ref", "--corners", "ci", "--json", str(tmp_path / "s.json"))
    assert rc == 0, out + err
    s = json.loads((tmp_path / "s.json").read_text())
    assert set(s["transistor_level"]) == {"tt_27_3v3", "ss_125_3v0", "ff_m40_3v6"}
    for c, t in s["transistor_level"].items():
        assert t["wrong"] == 0 and t["undefined"] == 0 and t["lines_checked"] == 360, c
    assert 18 <= s["slope_db_dec_gate"] <= 23
