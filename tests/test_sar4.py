"""sar4 quantizer: logic (Yosys, Icarus RTL and gates), level shifters, sampling switch, 16 codes."""
import math

import pytest

from slab.labs import lab6


@pytest.fixture(scope="module")
def logic():
    return lab6.build_logic(check=True)


def test_logic_synthesises_and_passes_icarus(logic):
    assert 100 < logic.n_cells < 400
    assert 1000 < logic.n_transistors < 4000
    for log in (logic.icarus_rtl, logic.icarus_gates):
        line = [ln for ln in log.splitlines() if ln.startswith("sar4_tb:")][0]
        assert line.endswith(" 0 errors"), line
        n_conv = int(line.split()[1])
        assert n_conv >= 48


def test_conversion_rate_meets_spec():
    assert lab6.conv_rate_hz() >= 2e6
    assert lab6.conv_rate_hz() < 2.01e6


def test_level_shifters_and_switch_tt():
    r = lab6.run_cells(["tt_27_3v3"])["tt_27_3v3"]
    # full swing at both levels, delay well inside the 39 ns half-clock window
    assert r["v_out_hi"] > 3.2 and abs(r["v_out_lo"]) < 0.05
    assert abs(r["v_back_lo"]) < 0.05
    assert 0.05e-9 < r["ls_delay_max_s"] < 2e-9
    assert r["t_down"] < 1e-9
    # cross-coupled shifter draws no static current once flipped
    assert abs(r["i_static_hi"]) < 1e-9 and abs(r["i_static_lo"]) < 1e-9
    assert 500 < r["ron_min_ohm"] < r["ron_max_ohm"] < 10e3


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["ss_125_3v0", "ff_m40_3v6"])
def test_level_shifters_extreme_corners(corner):
    r = lab6.run_cells([corner])[corner]
    assert r["ls_delay_max_s"] < 5e-9
    assert r["ron_max_ohm"] < 20e3


def test_code_points_layout():
    pts = lab6.code_points("tt_27_3v3", 0.25)
    assert len(pts) == 16 + 30
    lsb = 3.3 / 16
    c = [p for p in pts if p.kind == "centre"]
    assert [p.expect for p in c] == list(range(16))
    assert math.isclose(c[5].vin, 5.5 * lsb)
    t = [p for p in pts if p.kind == "transition"]
    assert math.isclose(t[0].vin, 0.75 * lsb) and t[0].expect == 0
    assert math.isclose(t[1].vin, 1.25 * lsb) and t[1].expect == 1


def test_sixteen_code_centres_tt(logic, tmp_path):
    """Whole quantizer at transistor level (stdcell logic included): every code centre."""
    r = lab6.run_codes("tt_27_3v3", logic, which="centres", out_dir=tmp_path)
    assert r["n_points"] == 16
    assert r["fails"] == [], r["fails"]
    assert [p["got"] for p in r["points"]] == list(range(16))
    assert 1.0 < r["supply_current_ua_mean"] < 100.0
    assert (tmp_path / "sar4_codes_tt_27_3v3.json").exists()


@pytest.mark.slow
def test_transitions_tt(logic):
    r = lab6.run_codes("tt_27_3v3", logic, which="transitions")
    assert r["n_points"] == 30
    assert r["fails"] == [], r["fails"]


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["ss_125_3v0", "ff_m40_3v6"])
def test_sixteen_codes_extreme_corners(logic, corner):
    r = lab6.run_codes(corner, logic, which="all")
    assert r["fails"] == [], r["fails"]


def test_spectrum_metrics_of_ideal_quantizer():
    codes = lab6.ideal_codes("tt_27_3v3", 64, 7)
    m = lab6.spectrum_metrics(codes, 7)
    # a 4-bit quantizer near full scale: about 6.02*4 + 1.76 dB, ENOB close to 4
    assert 22.0 < m["sndr_db"] < 29.0
    assert 3.4 < m["enob"] < 4.6
    assert m["sfdr_db"] > m["sndr_db"]
    # a stuck bit must show
    bad = codes & ~0b0100
    assert lab6.spectrum_metrics(bad, 7)["enob"] < m["enob"] - 1.0


@pytest.mark.slow
def test_fft_cosim_tt(tmp_path):
    r = lab6.run_fft("tt_27_3v3", 64, 7, out_dir=tmp_path)
    assert r["enob"] > r["ideal_enob"] - 0.5
    assert r["max_code_error"] <= 1
