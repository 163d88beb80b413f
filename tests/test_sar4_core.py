"""sar4_core top (DAC array + comparator, inp on the top plate): kit DRC, LVS of the joined top
(and of a planted open in the TOP route), the area row held
against the spec, and the area measured from the drawn cells (not from a stored number)."""
import json

import klayout.db as db
import pytest

from slab.signoff import cell
from slab.spec import check_results, load_spec



@pytest.fixture(scope="module")
def gds(core_signoff):
    return core_signoff.value["gds"]


def test_both_cells_placed_apart(gds):
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("sar4_core")
    boxes = {i.cell.name: i.dbbox() for i in top.each_inst()}
    assert set(boxes) == {"dac_array", "comparator"}
    assert not boxes["dac_array"].overlaps(boxes["comparator"])
    both = boxes["dac_array"] + boxes["comparator"]
    assert top.dbbox().contains(both.p1) and top.dbbox().contains(both.p2)


def test_kit_drc_clean(core_signoff):
    r = core_signoff.value["drc"]
    assert r.total == 0, r.summary()


def test_kit_lvs_clean(core_signoff):
    r = core_signoff.value["lvs"]
    assert r.clean, r.summary()
    assert r.devices == 31      # 15 unit caps (halves merged by the kit) + the trim cap + 15 transistors


def test_lvs_catches_an_open_top_route(gds, tmp_path):
    """Without the TopMetal2 crossing, the comparator input is cut off the DAC top plate."""
    from slab.layout import rules as R
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.cell("sar4_core")
    li = ly.find_layer(*R.TOPMETAL2)
    assert li is not None and not top.shapes(li).is_empty()
    top.shapes(li).clear()
    bad = tmp_path / "sar4_core.gds"
    ly.write(str(bad))
    r = cell.run_lvs("sar4_core", bad, tmp_path)
    assert not r.clean


def test_area_row(gds, tmp_path):
    out, res = cell.write_area(gds, tmp_path)
    d = json.loads(out.read_text())
    assert d["bench"] == "layout_area" and d["cell"] == "sar4_core" and d["corner"] == "layout"
    w, h = cell.bbox_um(gds, "sar4_core")
    assert d["figures"]["area"] == pytest.approx(w * h * 1e-6, rel=1e-4)
    cells = d["extra"]["cells"]
    # the top box holds both cells side by side: at least their sum, at most the sum plus the gap strip
    assert d["extra"]["sum_of_cell_boxes_mm2"] <= d["figures"]["area"]
    assert cells["comparator"]["area_um2"] > 100 and cells["dac_array"]["area_um2"] > 500
    ok, table = check_results([out])
    assert ok, table
    assert d["figures"]["area"] <= float(load_spec()["rows"]["area"]["limit"])


def test_area_needs_the_layout(tmp_path):
    from slab.errors import SlabError
    with pytest.raises(SlabError, match="no layout"):
        cell.write_area(tmp_path / "none.gds", tmp_path)
