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
                 "planted_lab5_no_dummy_row", "planted_lab5_swapped_units", "open_pin_side",
                 "pin_labels_top_swapped"):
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
    # the pin-name check after the kit compare: the kit alone says "netlists match" on both
    cut = re.search(r"across the (B\d+) route", run["open_pin_side"].made).group(1)
    assert re.match(rf"pin {cut}: schematic net {cut} is paired with layout net \$\d+ \(no pin on it\)",
                    w["open_pin_side"]), w["open_pin_side"]
    assert run["open_pin_side"].extra["lvs_problems"] == [w["open_pin_side"].split(" [")[0]]
    b = re.search(r"TOP \(TopMetal1\) and (B\d+)", run["pin_labels_top_swapped"].made).group(1)
    assert sorted(run["pin_labels_top_swapped"].extra["lvs_problems"]) == sorted([
        f"pin TOP: schematic net TOP is paired with layout net {b} (its pins: {b})",
        f"pin {b}: schematic net {b} is paired with layout net TOP (its pins: TOP)"])


def test_known_gap_is_reported(run):
    """B0/B1 labels swapped: identical units, the same circuit; no netlist check sees it (docs/faults.md)."""
    f = run["gap_pin_labels_swapped"]
    assert not f.error, f.error
    row = next(ln for ln in (F.OUT / "table.md").read_text().splitlines() if ln.startswith("| gap_pin_labels_swapped"))
    assert ("known gap" in row) != F.caught(f), row
