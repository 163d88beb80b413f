"""Lab 5 command line and grader: starter, user errors, and (long) the grader on every planted case."""
import json
import subprocess
import sys

import pytest

from slab.labs import lab5
from slab.paths import build_dir

OUT = build_dir("test_lab5")


def slab(*args):
    return subprocess.run([sys.executable, "-m", "slab.cli", *args], capture_output=True, text=True, timeout=600)


def test_init_writes_starter_that_builds(tmp_path):
    d = tmp_path / "ana"
    p = slab("lab", "5", "--init", str(d))
    assert p.returncode == 0, p.stderr
    assert (d / "dac_array.py").is_file() and (d / "dac_array.cdl").is_file()
    gds = tmp_path / "x.gds"
    lab5.build_gds(d, gds)
    w, h, a = lab5.layout_area_um2(gds)
    assert a > 15 * 3 and w > h       # fifteen caps in one row
    again = slab("lab", "5", "--init", str(d))
    assert again.returncode == 2 and "exists" in again.stderr and "Traceback" not in again.stderr


@pytest.mark.parametrize("args,msg", [(["lab", "5"], "either --ref"),
                                      (["lab", "5", "/nonexistent/x"], "not a folder"),
                                      (["grade", "5", "/nonexistent/x"], "not a folder"),
                                      (["lab", "5", "--ref", "--sizes", "/nonexistent.yaml"], "not found")])
def test_bad_input_is_one_line(args, msg):
    p = slab(*args)
    assert p.returncode == 2
    assert msg in p.stderr and len(p.stderr.strip().splitlines()) == 1


def test_broken_student_script_is_a_failed_check(tmp_path):
    d = tmp_path / "bob"
    d.mkdir()
    (d / "dac_array.py").write_text("raise ValueError('oops')\n")
    (d / "dac_array.cdl").write_text((lab5.REF_DIR / "dac_array.cdl").read_text())
    p = slab("grade", "5", str(d), "--no-picture")
    assert p.returncode == 1
    res = json.loads((d / "results.json").read_text())
    first = res["tests"][0]
    assert first["status"] == "failed" and "oops" in first["output"]
    assert all(t["status"] == "failed" for t in res["tests"])


EXPECT = {   # check names that must fail for each planted case; all others must pass
    "lab5_big_unit": {"kit LVS with pins and sizes", "extracted weights in the DWA loop: in-band error"},
    "lab5_no_ring": {"guard ring closed, contacted, Metal1 covered", "kit DRC, extra rules, no density",
                     "kit LVS with pins and sizes"},  # the VSS pin sat on the ring
    "lab5_no_dummy_row": {"dummy neighbour on every side of every unit"},
    "lab5_swapped_units": {"common centroid of every unit"},
}


@pytest.mark.slow
@pytest.mark.parametrize("case", sorted(EXPECT))
def test_grader_on_planted_case(case):
    d = OUT / case
    lab5.plant(case, d)
    p = slab("grade", "5", str(d), "--no-picture")
    assert p.returncode == 1, p.stdout + p.stderr
    res = json.loads((d / "results.json").read_text())
    failed = {t["name"] for t in res["tests"] if t["status"] == "failed"}
    assert failed == EXPECT[case], res
    if case == "lab5_big_unit":
        lvs_t = next(t for t in res["tests"] if t["name"] == "kit LVS with pins and sizes")
        assert "7A" in lvs_t["output"] and "B7" in lvs_t["output"]


@pytest.mark.slow
def test_grader_on_reference_passes():
    d = OUT / "ref"
    import shutil
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    for f in (lab5.SCRIPT, lab5.NETLIST):
        shutil.copy(lab5.REF_DIR / f, d / f)
    p = slab("grade", "5", str(d))
    assert p.returncode == 0, p.stdout
    res = json.loads((d / "results.json").read_text())
    assert res["score"] == res["max_score"]
    assert (build_dir("lab5", "grade", "ref") / "dac_array.png").stat().st_size > 10000
