"""Comparator layout (cells/comparator/comparator_layout.py): kit DRC, kit LVS with pins and sizes,
planted faults LVS must catch, the input pair's common centroid, and the post-layout benches on the
Magic-extracted netlist (tt in CI; the two extreme corners in the long form)."""
import importlib.util
import json
import math
import re
from collections import Counter

import klayout.db as db
import pytest

from slab.labs import lab3
from slab.paths import CELLS
from slab.signoff import cell

SCRIPT = CELLS / "comparator" / "comparator_layout.py"


def _script():
    spec = importlib.util.spec_from_file_location("comparator_layout_t", SCRIPT)
    m = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(m)
    return m


@pytest.fixture(scope="module")
def gds(comparator_signoff):
    return comparator_signoff.value["gds"]


def _netlist_devices():
    """(model, drain/source set, gate, W, L) per device line of comparator.spice."""
    out = Counter()
    for ln in (CELLS / "comparator" / "comparator.spice").read_text().splitlines():
        t = ln.split()
        if t and t[0][0] in "Xx":
            kv = dict(x.split("=") for x in t if "=" in x)
            out[(t[5], frozenset((t[1], t[3])), t[2], float(kv["w"][:-1]), float(kv["l"][:-1]))] += 1
    return out


def test_script_rows_hold_the_netlist_devices():
    """Fingers of the script's rows, summed per device, are exactly the netlist's devices."""
    m = _script()
    fingers = Counter()
    for model, row in (("sg13_hv_nmos", m.NMOS_ROW), ("sg13_hv_pmos", m.PMOS_ROW)):
        for _, wf, l, strips, gates in row:
            for i, g in enumerate(gates):
                fingers[(model, frozenset((strips[i], strips[i + 1])), g, l)] += wf
    devs = Counter()
    for (model, sd, g, w, l), n in _netlist_devices().items():
        devs[(model, sd, g, l)] += w * n
    assert fingers == devs


def test_input_pair_common_centroid():
    c = _script().Comparator()
    c.build()
    xs = {n: [x for net, ch, x, _ in c.terms if net == n and ch == 0] for n in ("inp", "inn")}
    assert len(xs["inp"]) == len(xs["inn"]) == 2     # one finger of each in either pair segment
    cen = {n: sum(v) / len(v) for n, v in xs.items()}
    assert abs(cen["inp"] - cen["inn"]) < 0.01
    assert xs["inp"] != xs["inn"]


def test_kit_drc_clean(comparator_signoff):
    r = comparator_signoff.value["drc"]
    assert r.total == 0, r.summary()
    assert r.report.is_file()


def test_kit_lvs_clean_with_pins(comparator_signoff):
    r = comparator_signoff.value["lvs"]
    assert r.clean, r.summary()
    assert r.devices == 15


def test_lvs_catches_a_wrong_size(gds, tmp_path):
    net = tmp_path / "comparator.spice"
    net.write_text(re.sub(r"(XMIN .*)w=10u", r"\1w=8u",
                          (CELLS / "comparator" / "comparator.spice").read_text()))
    r = cell.run_lvs("comparator", gds, tmp_path, netlist=net)
    assert not r.clean
    assert any("XMIN" in p.upper() or "MIN" in p for p in r.problems), r.problems


def test_lvs_catches_swapped_output_labels(gds, tmp_path):
    ly = db.Layout()
    ly.read(str(gds))
    swap = {"outp": "outn", "outn": "outp"}
    for li in ly.layer_indexes():
        for s in ly.top_cell().shapes(li).each(db.Shapes.STexts):
            if s.text_string in swap:
                s.text = db.Text(swap[s.text_string], s.text.trans)
    bad = tmp_path / "comparator.gds"
    ly.write(str(bad))
    r = cell.run_lvs("comparator", bad, tmp_path)
    assert not r.clean
    assert any("outp" in p.lower() or "outn" in p.lower() for p in r.problems), r.problems


def test_post_layout_ci_corners(comparator_post, comparator_ref):
    """tt and both extremes: every figure within its limit, spec check passes."""
    corners = ["tt_27_3v3", "ss_125_3v0", "ff_m40_3v6"]
    res, _, paths, ex = comparator_post.value
    assert ex.devices == 18                   # 15 devices, the three two-finger ones split
    assert ex.caps > 30                       # coupling capacitances are in
    lim = lab3.limits()["decision_time"]
    for c in corners:
        r = res[c]
        assert "error" not in r, (c, r)
        assert math.isfinite(r["decision_time"]) and 0.2 < r["decision_time"] <= lim, (c, r)
        assert abs(r["offset_mv"]) < 2.0, (c, r)    # wiring asymmetry: 0.3 mV measured, 6-9 mV before the fixes
    # extraction adds wiring capacitance: slower and more current than the schematic at tt
    pre = comparator_ref.value["tt_27_3v3"]["figures"]   # the schematic's own run, not simulated again
    assert res["tt_27_3v3"]["decision_time"] > pre["decision_time"]
    assert res["tt_27_3v3"]["supply_current"] > pre["supply_current"]
    d = {json.loads(p.read_text())["corner"]: json.loads(p.read_text()) for p in paths}
    assert d["tt_27_3v3"]["bench"] == "comparator_pex"
    from slab.spec import check_results
    ok, table = check_results(paths)
    assert ok, table


def test_post_layout_mc_offset(comparator_post):
    """30-run mismatch Monte Carlo on the extracted netlist: sigma within the spec."""
    res, mc, paths, _ = comparator_post.value
    assert mc["offset_sigma"] <= lab3.limits()["offset_sigma"], mc
