"""`slab size dac`: a short optimiser run through the CLI, and its user errors."""
import os
import shutil
import subprocess
import sys

import yaml

from slab.paths import ROOT
from slab.size.dac import SIZE_KEYS, SIZES_FILE


def _slab(args, tmp_path, timeout=600):
    env = dict(os.environ, SLAB_BUILD=str(tmp_path / "build"))
    return subprocess.run([sys.executable, "-m", "slab.cli", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=timeout)


def test_short_optimiser_run(tmp_path):
    out = tmp_path / "sizes.yaml"
    # start from the committed sizes: trial 0 re-measures them, so the run always has a feasible trial
    shutil.copy(SIZES_FILE, out)
    res = tmp_path / "results"
    p = _slab(["size", "dac", "--goal", "area", "--trials", "3", "--corners", "tt_27_3v3",
               "--sizes", str(out), "--results", str(res), "--no-report"], tmp_path)
    print(p.stdout[-2000:], p.stderr[-2000:])
    assert p.returncode == 0
    data = yaml.safe_load(out.read_text())
    for k in SIZE_KEYS:
        assert k in data
    assert data["trials"] == 3 and data["source"].startswith("optimiser")
    assert data["measured"]["unit_cap_sigma_upper95_pct"] <= 0.3
    assert data["measured"]["corners"]["tt_27_3v3"]["dac_settling_lsb"] < 0.1
    assert data["measured"]["unit_area_um2"] <= yaml.safe_load(SIZES_FILE.read_text())["measured"]["unit_area_um2"] + 1e-9
    assert (res / "dac_settling_tt_27_3v3.json").exists()


def test_bad_corner_is_one_line_error(tmp_path):
    p = _slab(["size", "dac", "--bench", "--corners", "nowhere_1"], tmp_path, timeout=60)
    assert p.returncode == 2
    assert "unknown corner 'nowhere_1'" in p.stderr and "Traceback" not in p.stderr


def test_bad_sizes_file_is_one_line_error(tmp_path):
    bad = tmp_path / "bad.yaml"
    bad.write_text("unit_cap_w_um: 0.5\n")
    p = _slab(["size", "dac", "--bench", "--sizes", str(bad)], tmp_path, timeout=60)
    assert p.returncode == 2 and "missing keys" in p.stderr and "Traceback" not in p.stderr
