"""Sign-off pieces of lab 5 on the reference DAC array and on the planted errors.

CI: rule values against the kit, netlist handling, the project rule deck on the reference and on
each planted layout error, LVS and the weight loop on the 20 %-large unit, kit DRC (about 25 s).
"""
from pathlib import Path

import numpy as np
import pytest

from slab.errors import SlabError
from slab.labs import lab5
from slab.layout import rules as R
from slab.layout.draw import half_unit
from slab.paths import build_dir
from slab.signoff import lvs, pex, rules, weights

OUT = build_dir("test_signoff")


def test_rule_values_are_the_kits():
    assert R.kit_mismatches() == {}


def test_half_unit_keeps_minimum_width():
    assert half_unit(3.6, 3.6) == (1.8, 3.6)
    assert half_unit(2.0, 6.0) == (2.0, 3.0)
    with pytest.raises(SlabError):
        half_unit(1.5, 1.5)


def test_sized_netlist_substitutes_params(tmp_path):
    out = lvs.sized_netlist(lab5.REF_DIR / lab5.NETLIST, tmp_path / "x.cdl", {"HALF_W": 1.75, "HALF_L": 3.5})
    text = out.read_text()
    assert ".PARAM" not in text and "{" not in text
    assert text.count("w=1.75u l=3.5u") == 30
    bad = tmp_path / "bad.cdl"
    bad.write_text(".SUBCKT a T B\nC1 T B cap_cmim w={NOPE} l=1u\n.ENDS\n")
    with pytest.raises(SlabError, match="NOPE"):
        lvs.sized_netlist(bad, tmp_path / "y.cdl")


def test_pex_parser_sums_devices_and_parasitics(tmp_path):
    f = tmp_path / "e.spice"
    f.write_text("X0 VSS.t0 VSS.t1 cap_cmim l=2u w=2u\nX1 TOP B0.t1 cap_cmim l=2u w=2u\nX2 TOP B1.t0 cap_cmim l=2u w=2u\n"
                 "X3 TOP B1.t1 cap_cmim l=2u w=2u\nC0 B0 TOP 1.5f\nC1 TOP VSS 3f\nC2 B0 B1 0.2f\n"
                 "R0 B0 B0.t0 10\nR1 B0.t0 B0.t1 5\nR2 B1 B1.t0 20\nR3 B1 B1.t0 20\nR4 B1.t0 B1.t1 4\n")
    r = pex.parse_spice(f)
    one = R.CMIM_CA_FF_UM2 * 4 + R.CMIM_CP_FF_UM * 8
    assert r.device_ff["B0"] == pytest.approx(one)
    assert r.unit_ff["B0"] == pytest.approx(one + 1.5)
    assert r.unit_ff["B1"] == pytest.approx(2 * one)
    assert r.top_other_ff == pytest.approx(3.0)
    assert r.unit_r_ohm["B0"] == pytest.approx(15.0)
    assert r.unit_r_ohm["B1"] == pytest.approx(14.0)    # 20 || 20, then 4 to the far cap


@pytest.fixture(scope="module")
def ref_gds():
    sizes = OUT / "sizes.yaml"
    sizes.write_text(lab5.SIZES.read_text())
    gds = OUT / "ref" / "dac_array.gds"
    lab5.build_gds(lab5.REF_DIR, gds, sizes)
    return gds, sizes


def planted(case):
    d = OUT / case
    lab5.plant(case, d / "src")
    gds = d / "dac_array.gds"
    lab5.build_gds(d / "src", gds, OUT / "sizes.yaml")
    return d, gds


def test_reference_passes_project_rules(ref_gds):
    r = rules.run_rules(ref_gds[0], OUT / "ref" / "rules")
    assert r.errors == {}


@pytest.mark.parametrize("case,rule", [("lab5_no_ring", "RING.a"), ("lab5_no_dummy_row", "DUMMY.a"),
                                       ("lab5_swapped_units", "CC.a")])
def test_planted_layout_errors_fail_their_rule(ref_gds, case, rule):
    d, gds = planted(case)
    r = rules.run_rules(gds, d / "rules")
    assert r.errors.get(rule, 0) > 0, r.errors
    # only the rule that was broken (the others still hold)
    others = {k for k in r.errors if k.split(".")[0] != rule.split(".")[0]}
    assert not others, r.errors
    if rule == "CC.a":
        assert "B0" in r.log and "B5" in r.log


def test_reference_lvs_clean_and_weights_within_limit(ref_gds):
    gds, sizes = ref_gds
    r = lvs.run_lvs(gds, lab5.REF_DIR / lab5.NETLIST, OUT / "ref" / "lvs", lab5.sizes_params(sizes))
    assert r.clean, r.problems
    assert r.devices == 15
    p = pex.run_pex(gds, OUT / "ref" / "pex")
    assert sorted(p.unit_ff) == sorted(f"B{k}" for k in range(15))
    w = np.array(p.weights())
    assert np.all(np.abs(w - 1) < 0.01)       # systematic spread well under 1 %
    res = weights.check(w)
    assert res["passed"], res
    assert res["inband_err_dbfs"] < res["limit_dbfs"]


def test_big_unit_fails_lvs_with_sizes_and_breaks_weight_limit(ref_gds):
    d, gds = planted("lab5_big_unit")
    hw, hl = lab5.sizes_params(OUT / "sizes.yaml").values()
    r = lvs.run_lvs(gds, d / "src" / lab5.NETLIST, d / "lvs", {"HALF_W": hw, "HALF_L": hl})
    assert not r.clean
    sized = [p for p in r.problems if p.startswith("size differs")]
    assert len(sized) == 1 and "B7" in sized[0]
    assert f"w={hw:.4g}" in sized[0] and f"w={R.snap(hw * 1.2):.4g}" in sized[0]
    p = pex.run_pex(gds, d / "pex")
    w = p.weights()
    assert w[7] > 1.15
    res = weights.check(w)
    assert not res["passed"] and res["inband_err_dbfs"] > res["limit_dbfs"] + 10


def test_weight_limit_derived_from_spec_sigma():
    lim, errs = weights.inband_limit_dbfs()
    assert lim == max(errs) and len(errs) == len(weights.LIMIT_SEEDS)
    # a tighter sigma gives a lower limit (the loop is not insensitive to mismatch)
    lim_tight, _ = weights.inband_limit_dbfs(weights.spec_sigma_pct() / 4)
    assert lim_tight < lim - 6


def test_reference_kit_drc_clean(ref_gds):
    from slab.signoff import drc
    r = drc.run_drc(ref_gds[0], OUT / "ref" / "drc")
    assert r.total == 0, r.errors


def test_lvs_holds_pin_names(ref_gds):
    """The kit pairs nets by topology: a pin cut off its route must still fail, naming pin and nets."""
    import re

    from slab import faults
    gds, sizes = ref_gds
    d = OUT / "pin_cut"
    d.mkdir(parents=True, exist_ok=True)
    made = faults.make_open_pin_side(gds, d / "dac_array.gds")
    cut = re.search(r"across the (B\d+) route", made).group(1)
    r = lvs.run_lvs(d / "dac_array.gds", lab5.REF_DIR / lab5.NETLIST, d / "lvs", lab5.sizes_params(sizes))
    assert not r.clean
    pins = [p for p in r.problems if p.startswith("pin ")]
    assert len(pins) == 1, r.problems
    assert re.fullmatch(rf"pin {cut}: schematic net {cut} is paired with layout net \$\d+ \(no pin on it\)", pins[0])
    # a schematic pin without devices (VSS of the dummies) must at least be labelled in the layout
    ref_db = OUT / "ref" / "lvs" / "dac_array.lvsdb"
    if not ref_db.is_file():
        lvs.run_lvs(gds, lab5.REF_DIR / lab5.NETLIST, OUT / "ref" / "lvs", lab5.sizes_params(sizes))
    pins = lvs.subckt_pins(lab5.REF_DIR / lab5.NETLIST, "dac_array")
    assert "VSS" in pins and lvs.check_pins(ref_db, "dac_array", pins, lvs.gds_labels(gds)) == []
    assert lvs.check_pins(ref_db, "dac_array", pins, lvs.gds_labels(gds) - {"VSS"}) == \
        ["pin VSS: schematic pin (no devices on it) has no label in the layout"]
