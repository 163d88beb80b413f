"""CI sign-off matrix (issue 7): the short form of every bench into the standard result folders,
held against the spec table by `slab spec check` (its table goes into the CI log), then the
datasheets regenerated from this run's results and traced number by number.

Named test_zz_* so it runs after the per-lab tests; stages share one module-scoped record.
"""
import json
import subprocess
import sys
import time

import pytest

from slab.paths import BUILD, ROOT
from slab.spec import check_results, load_spec

CI_LOG = []          # (stage, seconds, text) printed by the terminal summary hook below
SLAB = [sys.executable, "-m", "slab.cli"]


def run(stage, args, timeout=900):
    t = time.time()
    p = subprocess.run(args, capture_output=True, text=True, cwd=ROOT, timeout=timeout)
    CI_LOG.append((stage, time.time() - t, (p.stdout + p.stderr)[-3000:]))
    return p


RESULT_DIRS = {
    "dac": BUILD / "dac" / "results",
    "comparator": BUILD / "lab3" / "ref",
    "comparator_pex": BUILD / "comparator_pex" / "results",
    "sar4_core": BUILD / "sar4_core" / "results",
}


def cell(step, name):
    return [sys.executable, "-m", "slab.signoff.cell", step, name]


def test_stage_dac_benches():
    """DAC settling and switching current at tt and both extremes, 30-run unit-cap Monte Carlo."""
    p = run("dac benches", SLAB + ["size", "dac", "--bench"])
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    corners = {json.loads(f.read_text())["corner"] for f in RESULT_DIRS["dac"].glob("*.json")}
    assert {"tt_27_3v3", "ss_125_3v0", "ff_m40_3v6", "mc_tt_27_3v3"} <= corners, corners


def test_stage_comparator_benches(comparator_ref):
    """Comparator offset, decision time, current at tt and both extremes, 30-run offset MC
    (the session's one `slab lab 3 --ref`, shared with tests/test_comparator.py)."""
    CI_LOG.append(("comparator benches", comparator_ref.seconds, ""))
    assert {"tt_27_3v3", "ss_125_3v0", "ff_m40_3v6", "mc_tt_27_3v3"} <= set(comparator_ref.value)


def test_stage_dac_array_signoff():
    """Kit DRC, LVS with pins and sizes, own rules, Magic extraction, extracted-weight loop."""
    p = run("dac array sign-off", SLAB + ["lab", "5", "--ref", "--no-picture"])
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]


def test_stage_comparator_post_layout(comparator_signoff, comparator_post):
    """Comparator layout: DRC, LVS, extraction, then decision time/offset/current at 3 corners and
    the 30-run MC (shared with tests/test_comparator_layout.py)."""
    CI_LOG.append(("comparator gds, drc, lvs", comparator_signoff.seconds, ""))
    CI_LOG.append(("comparator post-layout benches", comparator_post.seconds, ""))
    assert comparator_signoff.value["drc"].total == 0, comparator_signoff.value["drc"].summary()
    assert comparator_signoff.value["lvs"].clean, comparator_signoff.value["lvs"].summary()
    _, mc, paths, _ = comparator_post.value
    assert mc is not None and paths


def test_stage_core_area(core_signoff):
    """DAC array plus comparator drawn together: DRC, LVS (shared with tests/test_sar4_core.py),
    measured area."""
    CI_LOG.append(("sar4_core gds, drc, lvs", core_signoff.seconds, ""))
    assert core_signoff.value["drc"].total == 0, core_signoff.value["drc"].summary()
    assert core_signoff.value["lvs"].clean, core_signoff.value["lvs"].summary()
    p = run("sar4_core area", cell("area", "sar4_core"))
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]


def test_stage_core_extraction():
    """Magic extraction of the joined core (flattened): every unit's two halves on TOP and its own
    bottom-plate pin, the comparator's devices, and the comparator input on the DAC top plate."""
    p = run("sar4_core pex", cell("pex", "sar4_core"))
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    net = (BUILD / "sar4_core" / "pex" / "sar4_core_pex.spice").read_text().splitlines()
    caps = [l.split() for l in net if "cap_cmim" in l]
    units = {}
    for t in caps:
        if t[1] == "TOP" and t[2].startswith("B"):
            units[t[2]] = units.get(t[2], 0) + 1
    assert units == {f"B{k}": 2 for k in range(15)}, units
    mos = [l for l in net if "sg13_hv_" in l]
    assert len(mos) == 18, len(mos)
    assert any(l.split()[2] == "TOP" for l in mos if l.split()[0].startswith("X")), "no gate on TOP"


def test_spec_check_on_this_run():
    dirs = [d for d in RESULT_DIRS.values() if d.exists()]
    ok, table = check_results(dirs, load_spec(),
                              require=["unit_cap_sigma", "dac_settling", "offset_sigma",
                                       "decision_time", "supply_current", "area"])
    CI_LOG.append(("slab spec check", 0.0, table))
    assert ok, table


def test_datasheets_regenerated_and_traced():
    p = run("datasheet", [sys.executable, "-m", "slab.datasheet", "--check"])
    assert p.returncode == 0, p.stdout[-3000:] + p.stderr[-2000:]
