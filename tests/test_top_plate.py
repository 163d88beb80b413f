"""The quantizer's top-plate capacitance budget (slab.hand, 'Top-plate capacitance budget'):
the unit size, the trim cap XCT and the replica follow from it and from cells/dac/sizes.yaml."""
from pathlib import Path

import pytest
import yaml

from slab import hand
from slab.layout.draw import instance_sizes
from slab.size import dac

ROOT = Path(__file__).resolve().parents[1]
SAR4 = ROOT / "cells/sar4/sar4_analog.spice"


def _inst(name):
    return instance_sizes(SAR4, (name,))[name]


def test_extracted_wiring_of_the_old_units_breaks_the_budget():
    # the 3.55 um units of the first block layout: 10.7 % gain loss measured; the model puts
    # the schematic-to-layout spread at 4x the budget
    assert hand.top_gain_spread(3.55) > 3 * hand.top_gain_spread_max()
    # the spread falls as the units grow (wiring grows with the side, the units with its square)
    sides = [3.55, 5.0, 8.0, 12.0]
    spreads = [hand.top_gain_spread(s) for s in sides]
    assert spreads == sorted(spreads, reverse=True)


def test_accepted_unit_is_the_smallest_within_the_budget():
    s = dac.load_sizes()
    step = dac.SPACE["cap_side_um"][2]
    assert hand.top_gain_spread(s.cw) <= hand.top_gain_spread_max()
    assert hand.top_gain_spread(s.cw - step) > hand.top_gain_spread_max()
    written = yaml.safe_load((ROOT / "cells/dac/sizes.yaml").read_text())["constraints"]
    assert written["top_plate_gain_spread"]["value"] == pytest.approx(hand.top_gain_spread(s.cw), rel=1e-3)


def test_trim_cap_centres_the_gains():
    s = dac.load_sizes()
    b = hand.top_plate_budget(s.cw)
    # centred: the schematic and the layout err by the same ratio either side of 1
    assert b["gain_schematic"] * b["gain_layout"] == pytest.approx(1.0, abs=1e-9)
    assert b["gain_schematic"] > 1 > b["gain_layout"]
    assert b["outer_error_lsb"] <= hand.TOP_GAIN_LSB_BUDGET + 1e-9
    assert b["trim_cap_f"] > 0
    xct = _inst("XCT")
    assert xct["w"] == xct["l"] == pytest.approx(b["trim_side_um"], abs=0.01)


def test_replica_follows_the_units():
    s = dac.load_sizes()
    xcr, xmr = _inst("XCR"), _inst("XMR")
    assert xcr["w"] == xcr["l"] == pytest.approx(hand.replica_side_um(s.cw), abs=0.01)
    assert xmr["w"] == pytest.approx(hand.N_UNITS * s.nw, abs=1e-6)


def test_sar4_core_draws_the_same_trim_cap():
    core = ROOT / "cells/sar4_core/sar4_core.spice"
    assert instance_sizes(core, ("XCT",))["XCT"] == _inst("XCT")
