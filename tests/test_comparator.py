"""Reference comparator (cells/comparator): measured figures at the CI corners and Monte Carlo.

Short form: `slab lab 3 --ref` (tt + two extremes, 30-run MC). Long form (--long): 15 corners and
200 runs.
"""
import json
import subprocess
import sys

import pytest

from slab.grade.lab3 import static_checks
from slab.labs import lab3
from slab.paths import BUILD, CELLS
from slab.spec import check_results


def _run_ref(out, *extra):
    p = subprocess.run([sys.executable, "-m", "slab.cli", "lab", "3", "--ref", "--out", str(out), *extra],
                       capture_output=True, text=True, timeout=1800)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    return {json.loads(f.read_text())["corner"]: json.loads(f.read_text()) for f in out.glob("*.json")}


@pytest.fixture(scope="module")
def ref(comparator_ref):
    return comparator_ref.value  # one `slab lab 3 --ref` per session (shared with the sign-off matrix)


def test_cell_is_kit_devices_only():
    lines = static_checks(CELLS / "comparator")
    assert lines[0][2].lower().startswith(".subckt comparator inp inn clk outp outn vdd vss")


def test_decision_time_all_ci_corners(ref):
    td = {c: ref[c]["figures"]["decision_time"] for c in ("tt_27_3v3", "ss_125_3v0", "ff_m40_3v6")}
    assert all(t < 0.25 * 20 for t in td.values()), td        # 4x margin on the 20 ns row
    assert td["ff_m40_3v6"] < td["tt_27_3v3"] < td["ss_125_3v0"], td
    for c in td:
        ex = ref[c]["extra"]
        assert abs(ex["td_pos_ns"] - ex["td_neg_ns"]) < 0.05 * ex["td_pos_ns"]   # symmetric cell


def test_nominal_offset_and_current(ref):
    for c in ("tt_27_3v3", "ss_125_3v0", "ff_m40_3v6"):
        ex = ref[c]["extra"]
        assert abs(ex["offset_mv"]) <= ex["offset_resolution_mv"], (c, ex["offset_mv"])
        i = ref[c]["figures"]["supply_current"]
        assert 0.5 < i < 30, (c, i)   # C*V*f of a few tens of fF at 12 MHz, well under 100 uA


def test_mc_offset_sigma_with_margin(ref):
    mc = ref["mc_tt_27_3v3"]
    s = mc["figures"]["offset_sigma"]
    assert mc["extra"]["n"] == 30 and mc["extra"]["clipped"] == 0
    assert 2.0 < s < 7.0, s        # limit 10 mV; hand estimate for 8 um2 pairs about 3.5 mV + latch
    assert abs(mc["extra"]["mean_mv"]) < 3 * s / 30 ** 0.5 + 0.5


def test_results_pass_spec_check(ref):
    ok, table = check_results(sorted((BUILD / "lab3" / "ref").glob("*.json")))
    assert ok, table


@pytest.mark.slow
def test_long_form(tmp_path):
    res = _run_ref(BUILD / "lab3" / "test_ref_long", "--long")
    assert len(res) == 18          # 3 CI corners + 14 more of the 15 long ones (tt shared) + MC
    assert all(r["figures"]["decision_time"] < 10 for c, r in res.items() if not c.startswith("mc_"))
    mc = res["mc_tt_27_3v3"]
    assert mc["extra"]["n"] == lab3.MC_N_LONG and 2.0 < mc["figures"]["offset_sigma"] < 7.0
