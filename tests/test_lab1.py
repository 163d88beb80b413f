"""`slab lab 1`: reference run, JSON shape, plot, planted stuck-pointer DWA, bad input, starter."""
import json
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def slab(*args, cwd=None):
    t0 = time.time()
    p = subprocess.run([sys.executable, "-c", "from slab.cli import main; main()", *args],
                       capture_output=True, text=True, cwd=cwd or ROOT, timeout=300)
    return p.returncode, p.stdout, p.stderr, time.time() - t0


@pytest.fixture(scope="module")
def ref_run(tmp_path_factory):
    d = tmp_path_factory.mktemp("lab1")
    rc, out, err, dt = slab("lab", "1", "--ref", "--quiet", "--json", str(d / "r.json"), "--plot", str(d / "s.png"))
    return rc, out, err, dt, d


def test_ref_passes_and_json_shape(ref_run):
    rc, out, err, dt, d = ref_run
    assert rc == 0, out + err
    j = json.loads((d / "r.json").read_text())
    assert set(j) == {"osr", "seed", "selectors"} and j["osr"] == 32 and j["seed"] == 1
    assert list(j["selectors"]) == ["thermometer", "random", "dwa", "vq1", "vq2"]
    for m in j["selectors"].values():
        assert set(m) == {"slope_db_dec", "sndr_db", "sfdr_db", "inband_err_dbfs"}
    s = j["selectors"]
    assert 16 <= s["dwa"]["slope_db_dec"] <= 24
    assert 34 <= s["vq2"]["slope_db_dec"] <= 46
    assert s["thermometer"]["sfdr_db"] < 80 < s["dwa"]["sfdr_db"]
    assert (d / "s.png").stat().st_size > 20000
    assert "published" in out and "58.9" in out      # comparison column from spec/published.yaml
    assert "FAIL" not in out


@pytest.mark.slow
def test_ref_run_time(ref_run):
    """Issue 2: the whole --ref run in under 10 s on 2 cores (wall time of the process)."""
    assert ref_run[3] < 10, ref_run[3]


def test_stuck_dwa_fails_slope():
    rc, out, err, _ = slab("lab", "1", str(CASES / "lab1_stuck_dwa"), "--quiet")
    assert rc == 1, out + err
    fails = [l for l in out.splitlines() if l.startswith("FAIL")]
    assert len(fails) == 1 and "dwa slope" in fails[0], out
    assert "PASS  vq2 slope" in out


@pytest.mark.parametrize("args,word", [
    (["--osr", "1"], "--osr"),
    (["--units", "1"], "--units"),
    (["--mismatch", "-1"], "--mismatch"),
    (["--samples", "1000"], "--samples"),
    (["--selector", "bogus"], "bogus"),
])
def test_bad_values(args, word):
    rc, out, err, _ = slab("lab", "1", "--ref", "--quiet", *args)
    assert rc == 2
    assert word in err and "Traceback" not in err and len(err.strip().splitlines()) == 1


def test_needs_ref_or_folder(tmp_path):
    rc, _, err, _ = slab("lab", "1")
    assert rc == 2 and "--ref" in err
    rc, _, err, _ = slab("lab", "1", str(tmp_path / "nope"))
    assert rc == 2 and "no such folder" in err


def test_init_and_student_run(tmp_path):
    d = tmp_path / "ana"
    rc, out, err, _ = slab("lab", "1", "--init", str(d))
    assert rc == 0 and (d / "dem.py").is_file()
    rc, _, err, _ = slab("lab", "1", "--init", str(d))
    assert rc == 2 and "exists" in err
    rc, out, err, _ = slab("lab", "1", str(d), "--quiet", "--selector", "thermometer", "--selector", "dwa")
    assert rc == 1
    assert "PASS  thermometer harmonics" in out
    assert "not implemented" in out


def test_subset_and_options():
    rc, out, err, _ = slab("lab", "1", "--ref", "--quiet", "--selector", "dwa", "--osr", "16",
                           "--samples", "16384", "--units", "7", "--mismatch", "0.5", "--seed", "3")
    assert rc == 0, out + err
    assert "7 units, 8 levels, OSR 16, 16384 samples, seed 3" in out
    assert "PASS  dwa slope" in out and "vq2" not in out


def test_student_module_errors(tmp_path):
    d = tmp_path / "broken"
    d.mkdir()
    (d / "dem.py").write_text("import nonexistent_module_xyz\n")
    rc, out, err, _ = slab("lab", "1", str(d), "--quiet")
    assert rc == 2 and "does not import" in err and "Traceback" not in err
    # a selector that returns the wrong row sums is reported, the others still run
    (d / "dem.py").write_text(
        "import numpy as np\n"
        "from slab.dem.selectors import thermometer, random, vq1, vq2\n"
        "def dwa(codes, units, rng=None):\n"
        "    return np.ones((len(codes), units), dtype=np.int8)\n")
    rc, out, err, _ = slab("lab", "1", str(d), "--quiet")
    assert rc == 1
    assert "FAIL  dwa valid" in out and "row sums differ" in out
    assert "PASS  vq2 slope" in out


def test_zero_mismatch_checks_only_validity():
    rc, out, err, _ = slab("lab", "1", "--ref", "--quiet", "--mismatch", "0", "--selector", "dwa")
    assert rc == 0 and "only validity" in out
