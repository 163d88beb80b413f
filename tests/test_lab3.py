"""Lab 3 grader, driven by the CLI on the planted cases in tests/cases/lab3_*."""
import json
import subprocess
import sys
import time

import pytest

from slab.paths import BUILD, TESTS

CASES = TESTS / "cases"
OUT = BUILD / "lab3" / "test_grade"


def grade(case, *extra, timeout=900):
    out = OUT / f"{case}.json"
    out.unlink(missing_ok=True)
    t = time.time()
    p = subprocess.run([sys.executable, "-m", "slab.cli", "grade", "3", str(CASES / case), "--out", str(out),
                        *extra], capture_output=True, text=True, timeout=timeout)
    assert "Traceback" not in p.stderr, p.stderr
    res = json.loads(out.read_text())
    res["_rc"], res["_wall"] = p.returncode, time.time() - t
    res["_by"] = {t["name"]: t for t in res["tests"]}
    return res


def failed(res):
    return [t["name"] for t in res["tests"] if t["status"] == "failed"]


def test_reference_passes_everything():
    res = grade("lab3_ref")
    assert res["_rc"] == 0 and failed(res) == [], failed(res)
    mc = res["_by"]["MC offset sigma (30 runs)"]
    assert float(mc["extra_data"]["measured"].split()[0]) < 7.0
    assert res["_wall"] < 300
    print(f"reference graded in {res['_wall']:.1f} s")


@pytest.mark.slow   # the faults test (planted_lab3_shrunk_pair) covers it in CI
def test_shrunk_pair_fails_mc_only():
    res = grade("lab3_shrunk_pair")
    assert res["_rc"] == 1
    assert failed(res) == ["MC offset sigma (30 runs)"]
    sigma = float(res["_by"]["MC offset sigma (30 runs)"]["extra_data"]["measured"].split()[0])
    assert sigma > 15.0, sigma


@pytest.mark.parametrize("case, check, words", [
    ("lab3_missing", "netlist present", "not found"),
    ("lab3_wrong_pins", "subckt and pins", "6 pins"),
    ("lab3_wrong_name", "subckt and pins", "no '.subckt comparator'"),
    ("lab3_ideal", "kit devices only", "VCVS 'EBUF'"),
    ("lab3_control", "no control/shell/outside include", ".control block"),
    ("lab3_shell", "no control/shell/outside include", "shell command"),
    ("lab3_include_outside", "no control/shell/outside include", "outside the lab folder"),
])
def test_rejected_before_ngspice(case, check, words):
    res = grade(case)
    assert res["_rc"] == 1
    assert failed(res)[0] == check and words in res["_by"][check]["output"], res["_by"][check]
    # nothing simulated: every simulation check is blocked, no deck folder was written
    assert all(res["_by"][n]["output"].startswith("not run") for n in failed(res)[1:])
    assert not (BUILD / "lab3" / "grade" / case).exists()
    assert not list(CASES.rglob("slab_lab3_shell_ran")) and not list(BUILD.rglob("slab_lab3_shell_ran"))


def test_non_converging_netlist():
    res = grade("lab3_nonconv")
    assert res["_rc"] == 1
    msg = res["_by"]["decision time tt_27_3v3"]["output"]
    assert "Timestep too small" in msg and ".spice" in msg
    assert res["_by"]["MC offset sigma (30 runs)"]["output"].startswith("not run")


def test_floating_node():
    res = grade("lab3_floating")
    assert "singular matrix" in res["_by"]["offset tt_27_3v3"]["output"]


def test_hang_is_stopped_by_timeout():
    res = grade("lab3_hang", "--timeout", "4")
    assert res["_rc"] == 1
    assert "timed out after 4 s" in res["_by"]["decision time tt_27_3v3"]["output"]
    assert res["_wall"] < 90


def test_bad_folder_is_one_line_error(tmp_path):
    p = subprocess.run([sys.executable, "-m", "slab.cli", "grade", "3", str(tmp_path / "nope")],
                       capture_output=True, text=True)
    assert p.returncode == 1 and "Traceback" not in p.stderr + p.stdout
    assert not (tmp_path / "nope").exists()


def test_init_starter_then_grade(tmp_path):
    d = tmp_path / "ana"
    p = subprocess.run([sys.executable, "-m", "slab.cli", "lab", "3", "--init", str(d)],
                       capture_output=True, text=True)
    assert p.returncode == 0 and (d / "comparator.spice").is_file()
    text = (d / "comparator.spice").read_text()
    assert ".subckt comparator inp inn clk outp outn vdd vss" in text
    p = subprocess.run([sys.executable, "-m", "slab.cli", "lab", "3", "--init", str(d)],
                       capture_output=True, text=True)
    assert p.returncode == 2 and "exists" in p.stderr and "Traceback" not in p.stderr
    p = subprocess.run([sys.executable, "-m", "slab.cli", "grade", "3", str(d), "--out",
                        str(tmp_path / "r.json")], capture_output=True, text=True)
    res = json.loads((tmp_path / "r.json").read_text())
    assert p.returncode == 1 and "no devices" in {t["name"]: t for t in res["tests"]}["kit devices only"]["output"]


def test_include_inside_folder_is_simulated():
    """A cell split over two files of the folder passes the pre-checks and simulates like the reference."""
    from slab.grade.lab3 import read_cell_files, static_checks
    from slab.labs import lab3
    folder = CASES / "lab3_split"
    static_checks(folder)
    text = (folder / "comparator.spice").read_text()
    extra = read_cell_files(folder)[1]
    assert list(extra) == ["sub/latch.spice"]
    r = lab3.run_corners(text, ["tt_27_3v3"], "lab3/test_split", extra=extra)["tt_27_3v3"]
    assert 0.3 < r["decision_time"] < 1.0 and abs(r["offset_mv"]) < 0.1, r
