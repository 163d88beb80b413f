"""Verilog-A model of the quantizer core (cells/sar4/views/sar4_core.va: DAC array + comparator)
against the transistor-level core (cells/sar4_core), same stimulus (slab.views.core_va.compare).

Stated tolerances, LSB = VREF/16:
- input threshold of each of the 15 SAR trials (VIN where the decision flips, found by bisection
  on both, resolution 8e-4 LSB): within 0.01 LSB;
- TOP - inn before the strobe at the 15 code centres: within 0.005 LSB;
- decisions: all 15 at the code centres, and all 30 at +-0.05 LSB round each transistor-level
  threshold, the same on both.
"""
import json

import pytest

from slab.paths import BUILD
from slab.views import core_va, veriloga

THRESHOLD_TOL_LSB = 0.01
TOP_TOL_LSB = 0.005


def test_core_va_file_is_generated_text():
    assert core_va.VA_PATH.read_text() == core_va.va_text()


def test_core_va_compiles(tmp_path):
    osdi = veriloga.compile_va(core_va.VA_PATH, tmp_path)
    assert osdi.stat().st_size > 10_000


def test_missing_extracted_netlist_is_a_clear_error(tmp_path):
    from slab.errors import SlabError
    with pytest.raises(SlabError, match="not found"):
        core_va.core_netlist(extracted=True, pex=tmp_path / "none.spice")


def _check(r):
    e = r["extra"]
    n = core_va.UNITS
    assert e["threshold_resolution_lsb"] < THRESHOLD_TOL_LSB / 5
    assert e["threshold_max_err_lsb"] < THRESHOLD_TOL_LSB, e["threshold_err_lsb"]
    assert e["top_max_err_lsb"] < TOP_TOL_LSB, e["top_err_lsb"]
    assert e["centre_decisions_agree"] == n
    assert e["near_decisions_agree"] == e["near_decisions_total"] == 2 * n
    # the bench is not blind: the transistor level decides low just below its thresholds and high
    # just above, and the thresholds walk up the whole range one LSB a trial
    assert not any(e["near_decisions_spice"]["below"]) and all(e["near_decisions_spice"]["above"])
    lsb = e["lsb_v"]
    th = e["threshold_spice_v"]
    steps = [(b - a) / lsb for a, b in zip(th, th[1:])]
    assert all(0.8 < s < 1.2 for s in steps), steps
    # the model's own decision flips where its TOP - inn crosses vos: a check of the bench itself
    assert all(d == (v > e["params"]["vos"]) for d, v in zip(e["centre_decision_va"], e["top_minus_inn_va_v"]))
    # the model's charges on the characterisation deck are the transistor level's
    assert e["params"]["charge_check_max_err_c"] < 1e-3 * max(abs(q) for q in e["params"]["qtop_c"])


@pytest.fixture(scope="module")
def tt_result():
    # written where the datasheet reads results (build/views/): CI's datasheet shows this run's figures
    out = BUILD / "views" / "sar4_core_va" / "tt_27_3v3.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    return core_va.compare("tt_27_3v3", out=out)


def test_core_va_matches_transistor_level_tt(tt_result):
    _check(tt_result)
    assert json.loads(open(tt_result["_path"]).read())["bench"] == "sar4_core_va"


def test_core_va_weights_plug_in(tt_result, tmp_path):
    """A unit weight changed in the model moves TOP by charge conservation: with unit 7 (on VSS in the
    sample state, on VREF in trials 1..7) weighing dw more, TOP moves by
    dw * cu * (VREF [b <= 7] - dTOP_b) / C(TOP), dTOP_b the trial's own move from VIN."""
    from slab.spice import get_corner, run_decks
    e = tt_result["extra"]
    p = e["params"]
    vdd = get_corner("tt_27_3v3").vdd
    osdi = veriloga.compile_va(core_va.VA_PATH, tmp_path)
    dw = 0.05
    p2 = dict(p, weights=[w + (dw if k == 7 else 0.0) for k, w in enumerate(p["weights"])])
    decks = [core_va._core_deck(f"weights_{tag}", "tt_27_3v3", e["tclk_s"], e["centre_vin_v"], "va", None,
                                osdi, q) for tag, q in (("base", p), ("w7", p2))]
    r0, r1 = run_decks(decks, jobs=2)
    for i, vin in enumerate(e["centre_vin_v"]):
        b = i + 1
        move = r0[f"vt{i}"] + vdd / 2 - vin          # TOP after the trial code minus VIN (inn at VCM)
        want = dw * p["cu"] * (vdd * (b <= 7) - move) / p["ctot"]
        got = r1[f"vt{i}"] - r0[f"vt{i}"]
        assert got == pytest.approx(want, rel=0.03, abs=2e-5), (b, got, want)
    assert max(abs(r1[f"vt{i}"] - r0[f"vt{i}"]) for i in range(7)) > 5e-3  # a visible move, 0.025 LSB


@pytest.mark.slow
def test_core_va_extracted_tt(tmp_path):
    """The core's layout extracted by Magic against the model with the extracted weights, TOP and
    inn parasitics and the post-layout comparator's offset and regeneration."""
    pex = core_va.extract_core(tmp_path / "pex")
    r = core_va.compare("tt_27_3v3", extracted=True, pex=pex, out=tmp_path / "r.json")
    _check(r)
    assert max(abs(w - 1) for w in r["extra"]["params"]["weights"]) > 1e-3  # not all one


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["ss_125_3v0", "ff_m40_3v6"])
def test_core_va_matches_transistor_level_corners(corner, tmp_path):
    _check(core_va.compare(corner, out=tmp_path / "r.json"))
