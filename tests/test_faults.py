"""Planted faults (issue 7): every fault made from the clean sources must be caught by its named check,
and the clean controls must pass. Prints the table (also build/faults/table.md)."""
import re

import pytest

from slab import faults as F


@pytest.fixture(scope="module")
def run():
    fl = F.run_all(progress=False)
    text = F.table(fl)
    F.OUT.mkdir(parents=True, exist_ok=True)
    (F.OUT / "table.md").write_text(text)
    print("\n" + text)
    return {f.name: f for f in fl}


def test_no_fault_escapes(run):
    bad = [f"{f.name}: {f.outcome.words}" for f in run.values() if not F.ok(f)]
    assert not bad, "\n".join(bad)
    # every fault the issue names is in the table
    for name in ("comparator_pair_missized", "unit_cap_missized", "bottom_plate_short", "bottom_plate_open",
                 "metal3_spacing", "planted_lab1_stuck_dwa", "planted_lab3_shrunk_pair", "planted_lab4_stuck",
                 "planted_lab4_wrap16", "planted_lab5_big_unit", "planted_lab5_no_ring",
                 "planted_lab5_no_dummy_row", "planted_lab5_swapped_units"):
        assert name in run and not run[name].gap and not run[name].control


def test_clean_controls_pass(run):
    assert run["clean_drc"].outcome.words == "0 violations"
    assert run["clean_lvs"].outcome.words.startswith("netlists match, 15 devices")


def test_checks_name_the_fault(run):
    w = {n: f.outcome.words for n, f in run.items()}
    # LVS names the widened unit and both sizes
    m = re.search(r"size differs: schematic (\d+)A .*w=([\d.]+) .* layout .*cap_cmim\(TOP,B\1\) w=([\d.]+)",
                  w["unit_cap_missized"])
    assert m and float(m.group(3)) / float(m.group(2)) == pytest.approx(1.2, abs=0.01), w["unit_cap_missized"]
    pair = re.search(r"between the (B\d+) and (B\d+) routes", run["bottom_plate_short"].made).groups()
    assert f"{pair[0]},{pair[1]}" in w["bottom_plate_short"] or f"{pair[1]},{pair[0]}" in w["bottom_plate_short"]
    cut = re.search(r"across the (B\d+) route", run["bottom_plate_open"].made).group(1)
    assert f"({'TOP'},{cut})" in w["bottom_plate_open"], w["bottom_plate_open"]
    assert w["metal3_spacing"].startswith("M3.b: ") and run["metal3_spacing"].extra["drc"]["M3.b"] >= 1
    sigma = float(re.search(r"([\d.]+) mV", w["comparator_pair_missized"]).group(1))
    assert sigma > 10.0 and "FAIL" in w["comparator_pair_missized"]
    assert float(re.search(r"measured ([\d.]+) mV", w["planted_lab3_shrunk_pair"]).group(1)) > 10.0
    assert float(re.search(r"dwa slope ([\d.]+) dB/dec", w["planted_lab1_stuck_dwa"]).group(1)) < 8.0
    assert "RING.a" in w["planted_lab5_no_ring"] and "DUMMY.a" in w["planted_lab5_no_dummy_row"]
    assert "CC.a" in w["planted_lab5_swapped_units"]
    assert "size differs" in w["planted_lab5_big_unit"] and "B7" in w["planted_lab5_big_unit"]


def test_known_gaps_are_reported(run):
    """Faults the kit LVS is known not to see run and are shown in the table (see docs/faults.md)."""
    for n in ("gap_open_pin_side", "gap_pin_labels_swapped"):
        assert not run[n].error, run[n].error
    assert "known gap" in (F.OUT / "table.md").read_text() or all(F.caught(run[n]) for n in
                                                                   ("gap_open_pin_side", "gap_pin_labels_swapped"))
