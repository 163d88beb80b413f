"""Simulation layer: corners, runner, error handling, Monte Carlo reproducibility."""
import math

import numpy as np
import pytest

from slab.errors import SlabError
from slab.spice import (Deck, ci_corners, corner_section, get_corner, long_corners, parse_output,
                        run_decks, run_mc)

GROUP = "test_spice"

DIODE = """* diode-connected hv nmos at 1 uA
{models}
I1 0 g 1u
XM1 g g 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1
"""


def test_corner_names_from_yaml():
    names = [c.name for c in ci_corners()]
    assert names == ["tt_27_3v3", "ss_125_3v0", "ff_m40_3v6"]
    ss = get_corner("ss_125_3v0")
    assert (ss.mos, ss.cap, ss.temp, ss.vdd) == ("mos_ss", "cap_wcs", 125, 3.0)
    mc = get_corner("mc_tt_27_3v3")
    assert mc.mismatch and mc.mos == "mos_tt"
    assert len(long_corners()) == 15
    with pytest.raises(SlabError, match="unknown corner"):
        get_corner("tt_99_9v9")


def test_corner_section_text():
    s = corner_section("ff_m40_3v6", "hv,lv")
    assert ".lib cornerMOShv.lib mos_ff\n" in s and ".lib cornerMOSlv.lib mos_ff\n" in s
    assert ".lib cornerCAP.lib cap_bcs" in s and ".temp -40" in s and "vdd=3.6" in s
    m = corner_section("mc_tt_27_3v3", "hv")
    assert "mos_tt_mismatch" in m and "cap_typ_mismatch" in m


def test_corners_change_the_device():
    """Vgs of a diode at 1 uA: slow-hot > typical > fast-cold would not hold (temp), so compare
    process only at 27 C: ss > tt > ff."""
    decks = []
    for c in ("tt_27_3v3", "ss_27_3v3", "ff_27_3v3"):
        text = DIODE.format(models=corner_section(c)) + \
            ".control\nop\nlet vg = v(g)\necho \"vg = $&vg\"\n.endc\n.end\n"
        decks.append(Deck(c, text, group=GROUP))
    tt, ss, ff = (r["vg"] for r in run_decks(decks))
    assert ss > tt + 0.02 and ff < tt - 0.02, (tt, ss, ff)
    assert 0.3 < tt < 1.5


def test_meas_parse_and_failed_meas():
    text = DIODE.format(models=corner_section("tt_27_3v3")) + """V2 d 0 pulse(0 1 1n 1n 1n 5n 20n)
R1 d 0 1k
.control
tran 0.1n 10n
meas tran tr when v(d)=0.5 rise=1
meas tran never when v(d)=5 rise=1
.endc
.end
"""
    r = run_decks([Deck("meas", text, group=GROUP)])[0]
    assert r["tr"] == pytest.approx(1.5e-9, rel=0.02)
    assert math.isnan(r["never"])
    assert r["_seconds"] > 0
    assert parse_output("slab_sample 0\na = 1\nslab_sample 1\na = 2e-3\n")["_samples"][1]["a"] == 2e-3


def test_errors_name_the_deck():
    bad = "* bad\n" + corner_section("tt_27_3v3") + "XM1 d g 0 0 no_such_device w=1u l=1u\n" \
        "V1 d 0 1\nV2 g 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(SlabError, match=r"ngspice failed on .*bad\.spice"):
        run_decks([Deck("bad", bad, group=GROUP)])
    r = run_decks([Deck("bad", bad, group=GROUP)], check=False)[0]
    assert "_error" in r


def test_timeout():
    slow = "* slow\nV1 a 0 sin(0 1 1G)\nR1 a b 1k\nC1 b 0 1p\n.control\ntran 1f 1u\n.endc\n.end\n"
    with pytest.raises(SlabError, match="timed out"):
        run_decks([Deck("slow", slow, group=GROUP)], timeout=1.5)


def test_mc_reproducible_and_pelgrom():
    """20 draws of a 1u x 1u diode: sigma(Vgs) near the kit's 7 mV/sqrt(WL); same seed, same bits."""
    circuit = DIODE.format(models=corner_section("mc_tt_27_3v3"))
    body = "op\nlet vg = v(g)\necho \"vg = $&vg\""
    a = run_mc("diode", circuit, body, n=20, seed=7, batch=10, group=GROUP)
    b = run_mc("diode", circuit, body, n=20, seed=7, batch=10, group=GROUP, jobs=1)
    va = np.array([s["vg"] for s in a])
    assert [s["_index"] for s in a] == list(range(20))
    assert np.array_equal(va, np.array([s["vg"] for s in b]))
    assert 3e-3 < va.std(ddof=1) < 14e-3, va.std(ddof=1)
    c = run_mc("diode", circuit, body, n=20, seed=8, batch=10, group=GROUP)
    assert not np.array_equal(va, np.array([s["vg"] for s in c]))
