"""Lab 6 command line and grader: user errors, a broken student design, the reference."""
import json
import shutil
import subprocess

import pytest

from slab.paths import CELLS, ROOT, TESTS

SLAB = str(ROOT / ".venv" / "bin" / "slab")
OWN = ("ls_up.spice", "ls_down.spice", "samp_switch.spice", "sar4_analog.spice", "sar4.spice")


def run(*args, timeout=1800):
    return subprocess.run([SLAB, *args], capture_output=True, text=True, timeout=timeout)


def test_bad_bench_is_one_line_error():
    p = run("lab", "6", "--bench", "nonsense")
    assert p.returncode == 2
    assert "unknown bench" in p.stderr and "Traceback" not in p.stderr


def test_bad_analog_netlist_is_one_line_error(tmp_path):
    p = run("lab", "6", "--ref", "--analog-netlist", str(tmp_path / "none.spice"))
    assert p.returncode == 2 and "no such analog netlist" in p.stderr and "Traceback" not in p.stderr
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt sar4_analog VIN VCM\n.ends\n")
    p = run("lab", "6", "--ref", "--bench", "codes", "--analog-netlist", str(bad))
    assert p.returncode == 2 and "pins" in p.stderr and "Traceback" not in p.stderr


def test_post_layout_grades_reference_only(tmp_path):
    d = student_folder(tmp_path, "lab6_stuck_bit")
    p = run("grade", "6", str(d), "--post-layout", "full")
    assert p.returncode == 2 and "give no FOLDER" in p.stderr


def test_missing_folder_files(tmp_path):
    (tmp_path / "sar4.v").write_text("module sar4; endmodule\n")
    p = run("grade", "6", str(tmp_path))
    assert p.returncode == 2
    assert "missing" in p.stderr and "ls_up.spice" in p.stderr


def student_folder(tmp_path, case):
    d = tmp_path / case
    d.mkdir()
    for f in OWN:
        shutil.copy(CELLS / "sar4" / f, d / f)
    shutil.copy(TESTS / "cases" / case / "sar4.v", d / "sar4.v")
    return d


def test_grader_catches_stuck_bit(tmp_path):
    d = student_folder(tmp_path, "lab6_stuck_bit")
    p = run("grade", "6", str(d), "--points", "centres")
    assert p.returncode == 1, p.stdout + p.stderr
    res = json.loads((d / "results.json").read_text())
    by = {t["name"]: t for t in res["tests"]}
    assert by["logic: synthesis + Icarus"]["status"] == "failed"
    assert "not run" in by["16 code centres tt_27_3v3"]["output"]
    assert res["score"] < res["max_score"]


@pytest.mark.slow
def test_grade_reference_tt(tmp_path):
    out = tmp_path / "results.json"
    p = run("grade", "6", "--out", str(out), timeout=3600)
    res = json.loads(out.read_text())
    assert p.returncode == 0, p.stdout
    assert res["score"] == res["max_score"]
