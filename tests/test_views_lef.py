"""LEF abstract of the DAC array: read back and compared with the GDS (pins, pin shapes, size)."""
import klayout.db as db
import pytest

from slab.errors import SlabError
from slab.paths import CELLS, build_dir
from slab.views import build, lef, xschem


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build.dac_array_gds(fresh=True)


def test_committed_lef_matches_gds(gds):
    got = lef.read_lef(build.DAC_LEF)
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    assert got.name == top.name
    # size: the cell's own bounding box (no prBoundary drawn in this cell)
    bb = top.dbbox()
    assert got.size == pytest.approx((bb.width(), bb.height()), abs=1e-3)
    # every label on a pin datatype's text layer is a LEF pin, and its rect sits on that label
    labels = {}
    for lname, gl in lef.ROUTING.items():
        li = ly.find_layer(gl, lef.TEXT_DT)
        if li is None:
            continue
        for sh in top.each_shape(li):
            if sh.is_text():
                t = sh.dtext
                labels[t.string] = (lname, t.x - bb.left, t.y - bb.bottom)
    assert set(got.pins) == set(labels)
    for name, (lname, x, y) in labels.items():
        rects = got.pins[name][lname]
        assert any(r[0] - 1e-3 <= x <= r[2] + 1e-3 and r[1] - 1e-3 <= y <= r[3] + 1e-3 for r in rects), name
        for r in rects:
            assert 0 <= r[0] < r[2] <= got.size[0] + 1e-3 and 0 <= r[1] < r[3] <= got.size[1] + 1e-3
    # obstructions plus pin shapes cover exactly the drawn metal of each layer
    for lname, gl in lef.ROUTING.items():
        li = ly.find_layer(gl, 0)
        drawn = db.Region(top.begin_shapes_rec(li)).merged().area() * ly.dbu ** 2 if li is not None else 0.0
        area = lambda rs: sum((r[2] - r[0]) * (r[3] - r[1]) for r in rs)
        pins = sum(area(d.get(lname, [])) for d in got.pins.values())
        obs = area(got.obs.get(lname, []))
        assert obs + pins == pytest.approx(drawn, rel=1e-3, abs=1e-3), lname
    assert got.obs, "no obstructions"


def test_lef_roundtrip_and_cdl_pins(gds, tmp_path):
    ab = lef.gds_abstract(gds)
    back = lef.read_lef(lef.write_lef(ab, tmp_path / "a.lef"))
    assert back.size == pytest.approx(ab.size, abs=1e-3)
    assert back.pins == {p: {k: [tuple(round(x, 3) for x in r) for r in v] for k, v in d.items()}
                         for p, d in ab.pins.items()}
    # the same pins as the array's LVS netlist
    cdl = xschem.read_subckts([CELLS / "dac_array" / "dac_array.cdl"])
    assert set(ab.pins) == set(cdl["dac_array"].pins)


def test_label_off_pin_shape_is_an_error(tmp_path):
    ly = db.Layout()
    c = ly.create_cell("bad")
    c.shapes(ly.layer(30, 0)).insert(db.Box(0, 0, 1000, 1000))
    c.shapes(ly.layer(30, 2)).insert(db.Box(0, 0, 100, 100))
    c.shapes(ly.layer(30, 25)).insert(db.Text("X", 500, 500))
    ly.write(str(tmp_path / "bad.gds"))
    with pytest.raises(SlabError, match="no pin shape"):
        lef.gds_abstract(tmp_path / "bad.gds")


def test_core_lef_matches_layout_and_netlist():
    """The quantizer core's LEF (DAC array + comparator): size from the GDS, pins equal to the
    core netlist's ports, each pin rectangle on its label, and the committed file current."""
    from slab.signoff import cell
    flat = build.core_flat_gds()
    got = lef.read_lef(build.CORE_LEF)
    ly = db.Layout()
    ly.read(str(flat))
    top = ly.cell("sar4_core")
    bb = top.dbbox()
    assert got.name == "sar4_core"
    assert got.size == pytest.approx((bb.width(), bb.height()), abs=1e-3)
    assert set(got.pins) == set(cell.cell_info("sar4_core").pins)
    fresh = lef.read_lef(build.core_lef(flat, out=build_dir("views", "sar4_core") / "fresh.lef"))
    assert fresh == got, "cells/sar4/views/sar4_core.lef is stale: run `make views`"
