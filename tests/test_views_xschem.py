"""xschem views of the DAC and the quantizer core: up to date with the cells' SPICE, netlisted by
`xschem -n -s -q -x` with the kit's xschemrc, same pins and same devices (flattened) as the cell."""
import pytest

from slab.views import build, xschem

CASES = {
    "dac15": (build.DAC_FILES, build.DAC_VIEWS, []),
    "sar4": (build.SAR_FILES, build.SAR_VIEWS, [build.DAC_VIEWS]),
}


def _need(files):
    missing = [f.name for f in files if not f.exists()]
    if missing:
        pytest.skip("cell netlists not in this checkout yet: " + ", ".join(missing))


@pytest.mark.parametrize("top", CASES)
def test_committed_views_up_to_date(top, tmp_path):
    files, views, libs = CASES[top]
    _need(files)
    prim = {"sar4_logic": build.logic_pins()} if top == "sar4" else None
    fresh = xschem.write_views(top, files, tmp_path, lib_dirs=libs, primitive_pins=prim)
    assert fresh
    for f in fresh:
        committed = views / f.name
        assert committed.exists(), f"{committed} missing: run `make views`"
        # the header names the source relative to the folder: compare the body only
        body = lambda p: p.read_text().split("}\n", 1)[1]
        assert body(committed) == body(f), f"{committed} is stale: run `make views`"


# sar4 also checks that sar4_analog's `dac15 pw=3.2u` override reaches the dac_unit pmos two levels
# down (the schematics keep {pw} parametric; this was a known gap until the views were made so)
@pytest.mark.parametrize("top", CASES)
def test_xschem_netlist_matches_cell(top, tmp_path):
    files, views, libs = CASES[top]
    _need(files)
    net = xschem.netlist(views / f"{top}.sch", libs, tmp_path)
    got = xschem.read_subckts([net])
    cell = xschem.read_subckts(files + (build.DAC_FILES if top == "sar4" else []))
    assert got[top].pins == cell[top].pins
    # the symbol's pin order is the one ngspice sees at an instance
    assert [p[0] for p in xschem.sym_pins(views / f"{top}.sym")] == cell[top].pins
    a, b = xschem.flatten(got, top), xschem.flatten(cell, top)
    assert len(a) > 10
    assert a == b, f"differ: only xschem {sorted(a - b)[:3]}, only cell {sorted(b - a)[:3]}"


def test_flatten_sees_a_size_change(tmp_path):
    """The comparison is not blind: a changed cap width makes the flattened sets differ."""
    src = build.DAC_FILES[0].read_text()
    import re
    src = re.sub(r"(\.subckt dac15 .*? cw=)([\d.]+)u", lambda m: f"{m.group(1)}{float(m.group(2)) * 1.02:g}u", src)
    (tmp_path / "dac15.spice").write_text(src)
    base = xschem.flatten(xschem.read_subckts(build.DAC_FILES), "dac15")
    changed = xschem.flatten(xschem.read_subckts([tmp_path / "dac15.spice", build.DAC_FILES[1]]), "dac15")
    assert base != changed


def test_override_reaches_leaf_in_xschem_netlist(tmp_path):
    """The xschem netlist of sar4 gives the DAC's unit pmos the sar4_analog override (3.2u), not the
    dac15 default: the flattened leaf w is read from the netlist xschem wrote."""
    _need(build.SAR_FILES)
    net = xschem.netlist(build.SAR_VIEWS / "sar4.sch", [build.DAC_VIEWS], tmp_path)
    flat = xschem.flatten(xschem.read_subckts([net]), "sar4")
    pmos = [f for f in flat if f[0] == "xana.xdac.xu0.xmp"]
    assert len(pmos) == 1, sorted(f[0] for f in flat if "xdac" in f[0])[:5]
    assert dict(pmos[0][3])["w"] == pytest.approx(3.2e-6)
