"""sar4_analog, the quantizer's whole analog block laid out (issue 6): kit DRC, kit LVS against the
flattened reference netlist, Magic extraction with the schematic's pin order, the array's own
rules inside the block, the leaf cells on their own, and planted faults that the checks must catch."""
import re
from collections import defaultdict

import klayout.db as db
import pytest

from slab.signoff import block


@pytest.fixture(scope="module")
def work(tmp_path_factory):
    return tmp_path_factory.mktemp("sar4_block")


@pytest.fixture(scope="module")
def gds(work):
    g, _ = block.build_gds(work / "sar4_analog.gds")
    return g


def test_layout_holds_every_part(gds):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("sar4_analog")
    names = {i.cell.name for i in top.each_inst()}
    assert names == {"sar4_core", "sar4_strip"}
    core = [i.dbbox() for i in top.each_inst() if i.cell.name == "sar4_core"][0]
    strip = [i.dbbox() for i in top.each_inst() if i.cell.name == "sar4_strip"][0]
    assert not core.overlaps(strip)
    # pins: one label per schematic pin, nothing else at the top level after flattening
    texts = set()
    for li in ly.layer_indexes():
        for c in [top] + [ly.cell(i) for i in top.called_cells()]:
            texts |= {s.text_string for s in c.shapes(li).each(db.Shapes.STexts)}
    assert texts == set(block.pins())


def test_kit_drc_clean(gds, work):
    r = block.run_drc(gds, work / "drc")
    assert r.report is not None
    assert r.total == 0, r.summary()


def _schematic_totals():
    """Total W (um) per MOS model and total cap area (um2), from the flattened reference."""
    w, area = defaultdict(float), 0.0
    for d in block.schematic_devices():
        if d[0] == "M":
            w[d[1]] += d[3] * 1e6 * d[5]      # w is the total over ng fingers
        else:
            area += d[3] * d[4] * 1e12
    return w, area


@pytest.fixture(scope="module")
def lvs(gds, work):
    return block.run_lvs(gds, work / "lvs")


def test_kit_lvs_clean(lvs):
    assert lvs.clean, lvs.summary()
    # 232 transistors + 17 capacitors (unit halves merged by the kit, the replica, the trim cap)
    # once parallel fingers are merged: every schematic device matched
    n_mos = sum(1 for d in block.schematic_devices() if d[0] == "M")
    assert n_mos == 232
    assert lvs.devices == n_mos + 17


@pytest.fixture(scope="module")
def pex(gds, work):
    return block.extract(gds, work / "pex" / "sar4_analog_pex.spice")


def test_extraction_pins_and_sizes(pex):
    text = pex.read_text()
    sub = [ln for ln in text.splitlines() if ln.lower().startswith(".subckt")]
    assert sub == [".subckt sar4_analog " + " ".join(block.pins())]
    assert block.pins()[:5] == ("VIN", "VCM", "CMP", "SAMP", "CMPCLK") and block.pins()[-4:] == (
        "VDDH", "VDDL", "VREF", "VSS")
    w_sch, area_sch = _schematic_totals()
    w_lay, area_lay = defaultdict(float), 0.0
    for ln in text.splitlines():
        t = ln.split()
        if not t or t[0][0] not in "Xx":
            continue
        kv = dict(x.split("=", 1) for x in t if "=" in x)
        model = [x for x in t if "=" not in x][-1]
        if model in w_sch:
            w_lay[model] += float(kv["w"].rstrip("u"))
        elif model == "cap_cmim" and t[1] != t[2]:
            area_lay += float(kv["w"].rstrip("u")) * float(kv["l"].rstrip("u"))
    for m in w_sch:
        assert w_lay[m] == pytest.approx(w_sch[m], rel=1e-3), m
    assert area_lay == pytest.approx(area_sch, rel=1e-3)
    # internal nets named for the benches, and wiring capacitance on the top plate
    assert re.search(r"\bTOP\b", text) and re.search(r"\bREFN\b", text)
    c_top = sum(float(t[3].rstrip("f")) for t in (ln.split() for ln in text.splitlines())
                if t and t[0].startswith("C") and "TOP" in t[1:3] and t[3].endswith("f"))
    assert c_top > 1.0      # fF: the route from the strip and the comparator track


def test_array_rules_hold_in_the_block(gds, work):
    n, r = block.array_rules(gds, work / "rules")
    assert n == 0
    assert not r.errors, r.summary()


def test_area_figures(gds, work):
    out, res = block.area(gds, work)
    f = res["figures"]
    ly = db.Layout()
    ly.read(str(gds))
    assert f["block_area"] == pytest.approx(ly.cell("sar4_analog").dbbox().area() * 1e-6, abs=1e-6)
    assert 0 < f["area"] < f["block_area"]


@pytest.mark.parametrize("name", block.LEAF_CELLS)
def test_leaf_cells_lvs_clean_on_their_own(name, work):
    """Each leaf's own layout script (the block draws the same segments) against its netlist."""
    _, rl = block.leaf_signoff(name, work / "leaf" / name, drc_too=False)
    assert rl.clean, rl.summary()
    assert rl.devices == {"ls_up": 10, "ls_down": 2, "samp_switch": 2}[name]


@pytest.mark.slow
@pytest.mark.parametrize("name", block.LEAF_CELLS)
def test_leaf_cells_drc_clean_on_their_own(name, work):
    rd, _ = block.leaf_signoff(name, work / "leafdrc" / name)
    assert rd.total == 0, rd.summary()


@pytest.mark.parametrize("fault", ["ls_out_short", "missing_switch"])
def test_lvs_catches_planted_fault(fault, work):
    g = block.plant(fault, work / "faults" / fault / "sar4_analog.gds")
    r = block.run_lvs(g, work / "faults" / fault / "lvs")
    assert not r.clean


def test_drc_catches_planted_spacing(work):
    g = block.plant("m3_space", work / "faults" / "m3_space" / "sar4_analog.gds")
    r = block.run_drc(g, work / "faults" / "m3_space" / "drc")
    assert r.errors.get("M3.b", 0) >= 1, r.summary()


def test_extract_says_when_the_layout_is_missing(tmp_path):
    with pytest.raises(block.SlabError):
        block.extract(tmp_path / "none.gds")


def test_netgen_matches_the_extraction(pex):
    """The netlist the benches simulate (Magic's) against the schematic, by Netgen."""
    ok, line, _ = block.netgen_lvs(pex.parent)
    assert ok, line


def test_netgen_catches_a_missing_switch_in_the_extraction(work):
    g = block.plant("missing_switch", work / "ng_fault" / "sar4_analog.gds")
    p = block.extract(g, work / "ng_fault" / "pex" / "sar4_analog_pex.spice")
    ok, line, _ = block.netgen_lvs(p.parent)
    assert not ok, line


@pytest.mark.slow
def test_orfs_logic_block_drc_lvs_clean(work):
    """The SAR logic placed and routed by ORFS (make sar4_block-logic, about 6 min): kit DRC and
    kit LVS against its own gate netlist."""
    if not block.logic_gds().is_file():
        pytest.skip("run `make sar4_block-logic` first (OpenROAD-flow-scripts)")
    rd, rl, (w, h) = block.logic_signoff(work / "logic")
    assert rd.total == 0, rd.summary()
    assert rl.clean, rl.summary()
    assert rl.devices > 1600          # 194 stdcells, about 1660 transistors, plus the flow's decaps


@pytest.mark.slow
def test_logic_joined_to_the_block_drc_lvs_clean(work):
    """sar4_top: the ORFS logic wired to sar4_analog; kit DRC and LVS of the whole (about 2 min)."""
    if not block.logic_gds().is_file():
        pytest.skip("run `make sar4_block-logic` first (OpenROAD-flow-scripts)")
    gds, rd, rl, _ = block.top_signoff(work / "top")
    assert rd.total == 0, rd.summary()
    assert rl.clean, rl.summary()
    assert rl.devices > 2200           # the block's 248 and the logic's about 2040
