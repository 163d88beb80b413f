"""Datasheets: every number in the Markdown traces back to a bench result (or the spec table)."""
import json
import os
import shutil

import pytest

from slab import datasheet
from slab.paths import ROOT, TESTS

CASES = TESTS / "cases" / "datasheet"


@pytest.fixture()
def sheets(tmp_path):
    # results copied under build/ (the checker accepts bench results only from build/)
    from slab.paths import build_dir
    res = build_dir("test_datasheet", "cases")
    for f in CASES.glob("*.json"):
        shutil.copy(f, res / f.name)
    docs = tmp_path / "docs"
    out = datasheet.generate(("dac", "sar4"), roots=[res], docs=docs)
    return {p.stem: p for p in out}, res


def test_numbers_traced(sheets):
    paths, _ = sheets
    for md in paths.values():
        assert datasheet.check(md) == [], md
    dac = paths["datasheet_dac"].read_text()
    sar = paths["datasheet_sar4"].read_text()
    # the case results show up where they belong: DAC row in both, comparator rows only in sar4
    assert "| dac_case (`dac`) | 0.2468 |" in dac and "| dac_case (`dac`) | 0.2468 |" in sar
    assert "0.4321" in sar and "0.4321" not in dac
    assert "| comparator_case (`comparator`) | 6.789 | +32% | pass |" in sar


def test_core_model_section(sheets):
    """The core's Verilog-A comparison shows up in the sar4 sheet only, its figures traced."""
    paths, _ = sheets
    sar = paths["datasheet_sar4"].read_text()
    assert "Behavioural model of the core" in sar and "Behavioural model of the core" not in paths["datasheet_dac"].read_text()
    assert "| sar4_core_va | `tt_27_3v3` | 1.50e-03 | 7.8e-04 | 3.00e-04 | 3 of 3 | 6 of 6 | -0.25 | 42 |" in sar
    assert "| 3 | 0.65432 | 0.65401 | -0.0015 | +0.172 |" in sar
    assert (paths["datasheet_sar4"].parent / "datasheet_sar4_core_va.png").exists()


def test_typed_number_is_caught(sheets):
    paths, _ = sheets
    md = paths["datasheet_sar4"]
    md.write_text(md.read_text() + "\nThe comparator settles in 3.7 ns.\n")
    assert any("3.7" in p for p in datasheet.check(md))


def test_changed_result_is_caught(sheets):
    paths, res = sheets
    f = res / "comparator_tt.json"
    d = json.loads(f.read_text())
    d["figures"]["decision_time"] = 0.5
    f.write_text(json.dumps(d))
    os.utime(f, (1, 1))  # older than the sheet: a changed value, not a newer run
    probs = datasheet.check(paths["datasheet_sar4"])
    assert any(p.startswith("0.4321") and "now gives 0.5" in p for p in probs)


def test_generated_docs_trace():
    """The datasheets under docs/ (from `make datasheet`) trace to the results present."""
    mds = sorted((ROOT / "docs").glob("datasheet_*.md"))
    if not mds:
        pytest.skip("no datasheet generated yet (make datasheet)")
    for md in mds:
        probs = datasheet.check(md)
        # a fresh checkout has no build/ results: the sheet's numbers then have no source to trace to
        if any("source file missing" in p or p.startswith("stale: ") for p in probs):
            pytest.skip(f"{md.name}: results missing or rewritten since it was made (make datasheet): {probs[0]}")
        assert probs == [], md
