"""DAC unit cell and its benches (slab.size.dac): settling, step, current, unit-cap Monte Carlo."""
import math
import re

import pytest

from slab.paths import CELLS
from slab.size import dac

CI_MC_RUNS = 30


def test_cell_netlists_use_kit_devices_only():
    unit = (CELLS / "dac" / "dac_unit.spice").read_text()
    d15 = (CELLS / "dac" / "dac15.spice").read_text()
    elems = [ln.split()[0][0].upper() for ln in unit.splitlines()
             if ln.strip() and ln[0] not in "*." and not ln.startswith("+")]
    assert elems == ["X", "X", "X"]                       # one cap, two switches, nothing ideal
    assert "cap_cmim" in unit and "sg13_hv_nmos" in unit and "sg13_hv_pmos" in unit
    head = re.search(r"^\.subckt dac15 (.*)$", d15, re.M).group(1).split()
    pins = [p for p in head if "=" not in p]
    assert pins == ["TOP"] + [f"DB{k}" for k in range(15)] + ["VREF", "VSS"]
    assert len(re.findall(r"^XU\d+ TOP B\d+ DB\d+ DB\d+ VREF VSS dac_unit", d15, re.M)) == 15


def test_committed_sizes_are_legal_and_keep_layout_keys():
    s = dac.load_sizes()
    assert s.cw >= dac.CMIM_MIN_SIDE_UM and s.nl >= 0.45 and s.pl >= 0.4


def test_bad_sizes_are_refused():
    with pytest.raises(dac.SlabError, match="kit minimum"):
        dac.Sizes(cw=1.0, cl=1.0, nw=1, nl=0.45, pw=1, pl=0.4, qw=10, ql=2).check()


@pytest.fixture(scope="module")
def tt_eval():
    return dac.evaluate(dac.load_sizes(), ["tt_27_3v3"], CI_MC_RUNS, group="dac/test_bench")


def test_settling_at_tt(tt_eval):
    f = tt_eval["corners"]["tt_27_3v3"]
    x = f["_extra"]
    t_half_ns = tt_eval["timing"]["t_half_s"] * 1e9
    print(f"tt: settling {f['dac_settling']:.2e} LSB, t_settle {x['t_settle_up_ns']:.2f}/"
          f"{x['t_settle_down_ns']:.2f} ns, LSB {x['lsb_top_v'] * 1e3:.1f} mV, "
          f"I {f['supply_current']:.2f} uA")
    assert f["dac_settling"] < 0.1
    assert 0 < x["t_settle_up_ns"] < t_half_ns and 0 < x["t_settle_down_ns"] < t_half_ns
    # full-scale top-plate step: Vref attenuated by the load, so a bit under 3.3 V
    assert 2.6 < x["step_fs_top_v"] < 3.3
    # the top plate comes back to where it started (no charge lost on the floating node)
    assert x["return_error_lsb"] < 0.01


def test_switching_current_at_tt(tt_eval):
    f = tt_eval["corners"]["tt_27_3v3"]
    c_unit = tt_eval["mc"]["_extra"]["mean_ff"] * 1e-15
    # the held-top-plate recharge alone draws 15*Cu*Vref per conversion
    floor_ua = 15 * c_unit * 3.3 * 2e6 * 1e6
    assert floor_ua < f["supply_current"] < 100
    assert f["supply_current"] < 3 * floor_ua


def test_ktc_noise_at_tt(tt_eval):
    """Integrated top-plate noise in the sampling phase: at least sqrt(kT/C) of the 15 units, and
    within the sizer's budget (3 sigma <= 0.1 LSB). The figure integrates to 10 GHz, so it also
    holds the bottom-plate switches' noise above the sampling pole: 129 uV, 2.9x the units' kT/C,
    with 9.55 um units and 1.05/0.70 um switches (3.7x in a trial at 8 um with a 1.85 um pmos;
    under 2.5x with 3.55 um units and 0.30 um switches), so no fixed ratio to kT/C is asserted."""
    f = tt_eval["corners"]["tt_27_3v3"]
    c_units = 15 * tt_eval["mc"]["_extra"]["mean_ff"] * 1e-15
    ktc_uv = math.sqrt(1.380649e-23 * 300.15 / c_units) * 1e6
    print(f"kT/C: {f['_extra']['ktc_noise_uv']:.1f} uV measured, {ktc_uv:.1f} uV for 15 units alone")
    assert 0.8 * ktc_uv < f["_extra"]["ktc_noise_uv"]
    assert 3 * f["ktc_noise"] <= 0.1
    assert f["ktc_noise"] == pytest.approx(f["_extra"]["ktc_noise_uv"] * 1e-6 / f["_extra"]["lsb_top_v"])


def test_unit_cap_monte_carlo(tt_eval):
    s = dac.load_sizes()
    m = tt_eval["mc"]
    area = s.cw * s.cl
    expect_ff = 1.5 * area + 0.04 * 2 * (s.cw + s.cl)       # kit density + perimeter term
    assert m["_extra"]["mean_ff"] == pytest.approx(expect_ff, rel=0.05)
    expect_pct = 1.0 / math.sqrt(area)                        # kit: 1 %/sqrt(um2)
    assert m["unit_cap_sigma"] == pytest.approx(expect_pct, rel=0.2)
    assert m["_extra"]["n_caps"] == 15 * CI_MC_RUNS
    assert m["unit_cap_sigma"] <= 0.3


def test_monte_carlo_is_reproducible():
    s = dac.load_sizes()
    a = dac.evaluate(s, [], 15, group="dac/test_mc_a")["mc"]["unit_cap_sigma"]
    b = dac.evaluate(s, [], 15, group="dac/test_mc_b")["mc"]["unit_cap_sigma"]
    assert a == b


def test_weak_switch_fails_settling():
    """The bench can fail: a 0.3/40 um switch pair (megaohms) misses 0.1 LSB at T/2."""
    from slab.spice import run_one
    weak = dac.Sizes(cw=3.6, cl=3.6, nw=0.3, nl=40.0, pw=0.3, pl=40.0, qw=2, ql=1)
    r = run_one(dac.settling_deck(weak, "tt_27_3v3", group="dac/test_weak"))
    f = dac.settling_figures(r, dac.sar_timing())
    print(f"weak switch: {f['dac_settling']:.3g} LSB")
    assert f["dac_settling"] > 0.1


def test_results_json_for_spec_check(tt_eval, tmp_path):
    from slab.spec import check_results
    paths = dac.write_results(tt_eval, dac.load_sizes(), tmp_path)
    assert {p.name for p in paths} == {"dac_settling_tt_27_3v3.json",
                                       "dac_unit_cap_mc_mc_tt_27_3v3.json"}
    ok, table = check_results(paths)
    print(table)
    # tt only here: the two extreme corners are reported MISSING, every measured line passes
    lines = [ln for ln in table.splitlines() if "dac_" in ln or "MISSING" in ln]
    measured = [ln for ln in lines if "MISSING" not in ln]
    assert len(measured) == 3 and all(ln.rstrip().endswith("pass") for ln in measured)
    assert all("ss_125_3v0" in ln or "ff_m40_3v6" in ln for ln in lines if "MISSING" in ln)


@pytest.mark.slow
def test_long_form_all_ci_corners_and_200_mc():
    from slab.spice import ci_corners
    ev = dac.evaluate(dac.load_sizes(), [c.name for c in ci_corners()], 200, group="dac/test_long")
    for c, f in ev["corners"].items():
        assert f["dac_settling"] < 0.1, c
        assert f["supply_current"] < 100, c
    assert ev["mc"]["unit_cap_sigma"] <= 0.3
    assert ev["mc"]["_extra"]["n_caps"] == 3000


def test_netlist_defaults_match_sizes():
    s = dac.load_sizes()
    for name in ("dac_unit.spice", "dac15.spice"):
        assert dac.subckt_defaults(s) in (CELLS / "dac" / name).read_text(), name
