"""Spec table as data, milestone-1 hand analysis, and `slab spec check`."""
import copy
import json
import subprocess
import sys

import pytest

from slab import hand
from slab.errors import SlabError
from slab.spec import BRIEF_ROWS, check_results, load_spec, validate_spec

BRIEF = {"conversion_rate": 2.0, "unit_cap_sigma": 0.3, "dac_settling": 0.1, "offset_sigma": 10.0,
         "decision_time": 20.0, "supply_current": 100.0, "area": 0.015}


def test_every_brief_row_present_with_brief_figure():
    spec = load_spec()
    assert set(BRIEF_ROWS) <= set(spec["rows"])
    for rid, fig in BRIEF.items():
        assert spec["rows"][rid]["brief"] == fig, rid


def test_missing_row_rejected():
    spec = load_spec()
    bad = copy.deepcopy(spec)
    del bad["rows"]["area"]
    with pytest.raises(SlabError, match="missing rows: area"):
        validate_spec(bad)


def test_limit_change_without_reason_rejected():
    bad = copy.deepcopy(load_spec())
    bad["rows"]["offset_sigma"]["limit"] = 15.0
    with pytest.raises(SlabError, match="without a written reason"):
        validate_spec(bad)
    bad["rows"]["offset_sigma"]["revised"] = True
    validate_spec(bad)  # revised with its reason at milestone 1 is allowed


def test_hand_analysis_figures():
    e = hand.estimates()
    assert e["sar_clock_hz"] == pytest.approx(12e6)
    assert e["half_clock_s"] == pytest.approx(41.67e-9, rel=1e-3)
    assert e["lsb_v"] == pytest.approx(0.20625)
    assert e["unit_cap_min_um2"] == pytest.approx(11.11, rel=1e-3)
    assert e["unit_cap_sigma_pct"] == pytest.approx(0.3)
    assert e["ktc_over_lsb"] < 0.01                 # kT/C is not the limit at 4 bits
    assert e["input_pair_wl_min_um2"] == pytest.approx(2.0, rel=1e-3)
    assert e["area_mm2"] < 0.015


def _write(tmp_path, name, corner, figures):
    p = tmp_path / name
    p.write_text(json.dumps({"bench": "t", "cell": "c", "corner": corner, "figures": figures}))
    return p


def test_check_passes_and_fails(tmp_path):
    files = [_write(tmp_path, f"{c}.json", c, {"decision_time": 1.0}) for c in
             ("tt_27_3v3", "ss_125_3v0", "ff_m40_3v6")]
    ok, text = check_results(files)
    assert ok, text
    assert "<= 20" in text
    files.append(_write(tmp_path, "slow.json", "ss_125_3v0", {"decision_time": 25.0}))
    ok, text = check_results(files)
    assert not ok and "FAIL" in text


def test_check_missing_corner_fails(tmp_path):
    f = _write(tmp_path, "tt.json", "tt_27_3v3", {"decision_time": 1.0})
    ok, text = check_results([f])
    assert not ok and "MISSING" in text


def test_check_required_row(tmp_path):
    f = _write(tmp_path, "mc.json", "mc_tt_27_3v3", {"offset_sigma": 3.0})
    assert check_results([f])[0]
    assert not check_results([f], require=["area"])[0]


def _slab(*args):
    return subprocess.run([sys.executable, "-m", "slab.cli", *args], capture_output=True, text=True)


def test_cli_spec_prints_all_rows():
    r = _slab("spec")
    assert r.returncode == 0
    for title in ("Conversion rate", "Unit-cap sigma", "settling", "offset", "Decision time",
                  "Supply current", "area"):
        assert title.lower() in r.stdout.lower()


def test_cli_bad_input_one_line():
    for args in (["nosuch"], ["lab", "99"], ["spec", "check", "/no/such.json"]):
        r = _slab(*args)
        assert r.returncode != 0
        assert "Traceback" not in r.stderr
        assert r.stderr.strip().count("\n") == 0, r.stderr
