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


def test_trial_codes_and_transition_estimate():
    # code 5 = 0101: trials 8, 4, 6, 5
    assert lab6.trial_codes(5) == [8, 4, 6, 5]
    assert lab6.trial_codes(0) == [8, 4, 2, 1]
    # the bit cycle trying code 6 (k = 2) saw TOP 30 mV below REFN: the transition lies 30 mV above VIN
    res = {"v_top2": 1.62, "v_ref2": 1.65}
    assert math.isclose(lab6.transition_estimate(1.2, 5, 6, res), 1.23)
    assert math.isnan(lab6.transition_estimate(1.2, 5, 3, res))


def test_sixteen_code_centres_tt(logic, tmp_path):
    """Whole quantizer at transistor level (stdcell logic included): every code centre; the
    top-plate probes of the same decks place all 15 transitions (each tried by the codes on
    either side) within the stated tolerance."""
    r = lab6.run_codes("tt_27_3v3", logic, which="centres", out_dir=tmp_path)
    assert r["n_points"] == 16
    assert r["fails"] == [], r["fails"]
    assert [p["got"] for p in r["points"]] == list(range(16))
    assert 1.0 < r["supply_current_ua_mean"] < 100.0
    assert (tmp_path / "sar4_codes_tt_27_3v3.json").exists()
    assert sorted(r["transition_err_lsb"]) == list(range(1, 16))
    assert r["transition_err_lsb_max"] < lab6.DEFAULT_TOL_LSB, r["transition_err_lsb"]
    # the trim cap puts the schematic's gain above 1 by half the schematic-to-layout spread
    # (slab.hand.top_plate_budget: +1.4 %); the layout's wiring takes it below 1 by as much
    assert 0.0 < r["gain_error_pct"] < 3.0


# short form at the extreme corners (CI budget: two decks each, one round on 2 cores): one side
# of the MSB transition (smallest swing after sampling, where the replica's kick matching
# matters most) and one end transition (where the DAC's gain error adds up), each +-0.25 LSB
SHORT_EXTREME = {"ss_125_3v0": ["t08lo", "t01hi"], "ff_m40_3v6": ["t08hi", "t15lo"]}


@pytest.mark.parametrize("corner", sorted(SHORT_EXTREME))
def test_transitions_extreme_corners_short(logic, corner, tmp_path):
    labels = SHORT_EXTREME[corner]
    r = lab6.run_codes(corner, logic, labels=labels, out_dir=tmp_path)
    assert sorted(p["label"] for p in r["points"]) == sorted(labels)
    assert r["fails"] == [], r["fails"]
    # the t08 deck tried code 8 (the MSB trial) a quarter LSB from it: transition 8 placed within tolerance
    assert abs(r["transition_err_lsb"][8]) < lab6.DEFAULT_TOL_LSB
    assert 1.0 < r["supply_current_ua_mean"] < 100.0


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["tt_27_3v3", "ss_125_3v0", "ff_m40_3v6"])
def test_supply_at_2msps(logic, corner, tmp_path):
    r = lab6.run_supply(corner, logic, out_dir=tmp_path)
    assert r["codes_ok"], r["codes"]
    assert 1.0 < r["supply_current_ua"] < 100.0


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["tt_27_3v3", "ss_125_3v0", "ff_m40_3v6"])
def test_block_in_place(corner, tmp_path):
    r = lab6.run_block([corner], tmp_path)[corner]
    assert not r["errors"] and r["decisions_right"]
    assert 0.1 < r["decision_time_ns"] < 20.0
    assert abs(r["offset_mv"]) < 10.0
    assert r["dac_settling_lsb"] < 0.1


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["ss_125_3v0", "ff_m40_3v6"])
def test_fft_cosim_extreme_corners(corner, tmp_path):
    r = lab6.run_fft(corner, 64, 7, out_dir=tmp_path)
    assert r["enob"] > r["ideal_enob"] - 0.5
    assert r["max_code_error"] <= 1


# ---- post-layout: the whole analog block's Magic extraction (slab.signoff.block) in place of
# the schematic sar4_analog. CI short form at tt (two decks, one round on 2 cores): one side of the
# MSB transition and the code next to the low end (c01: where a DAC gain error shows first); the
# in-place block benches (decision, offsets, settling) are in the long form
POST_SHORT = ["c01", "t08lo"]


@pytest.fixture(scope="module")
def block_pex():
    from slab.errors import SlabError
    from slab.signoff import block
    try:
        return lab6.block_pex_netlist()
    except SlabError as e:
        if not block.SCRIPT.exists():
            pytest.skip(f"the sar4_analog layout script {block.SCRIPT} is not there yet: {e}")
        raise


def _held_against_spec(folder):
    from slab.spec import load_spec, passes, read_results
    rows = load_spec()["rows"]
    figs = read_results([folder])
    assert figs
    bad = [(f.row, f.corner, f.value) for f in figs if f.row in rows and not passes(rows[f.row], f.value)]
    assert bad == [], bad
    return {(f.bench, f.row) for f in figs}


@pytest.fixture(scope="module")
def post_tt(logic, block_pex, tmp_path_factory):
    out = tmp_path_factory.mktemp("post_tt")
    lab6.use_analog(block_pex, "pex")
    try:
        assert lab6.probe_nets() == ("top", "refn")     # the extraction names the top plate
        r = lab6.run_codes("tt_27_3v3", logic, labels=POST_SHORT, out_dir=out)
    finally:
        lab6.use_analog(None)
    return r, out


@pytest.fixture(scope="module")
def post_block_tt(block_pex, tmp_path_factory):
    out = tmp_path_factory.mktemp("post_block_tt")
    lab6.use_analog(block_pex, "pex")
    try:
        return lab6.run_block(["tt_27_3v3"], out)["tt_27_3v3"], out
    finally:
        lab6.use_analog(None)


def test_postlayout_codes_tt_short(post_tt):
    r, out = post_tt
    assert r["analog"] == "pex" and "sar4_analog_pex" in r["analog_netlist"]
    by = {p["label"]: p for p in r["points"]}
    assert by["t08lo"]["got"] == 7, r["fails"]
    assert abs(r["transition_err_lsb"][8]) < lab6.DEFAULT_TOL_LSB
    # the top-plate step is measured on the extraction (a unit of VREF * Cu / Ctot): the layout's
    # wiring takes it below VREF/16 by about the trim's design margin (-1.4 %)
    assert -3.0 < r["gain_error_pct"] < 0.0, r["gain_error_pct"]
    got = _held_against_spec(out)
    assert ("sar4_codes_pex", "conversion_rate") in got and ("sar4_codes_pex", "supply_current") in got


def test_postlayout_end_code_tt(post_tt):
    """c01, next to the low end, where a DAC gain error shows first (with 3.55 um units and no
    trim cap the extracted block converted it to 0: -10.7 % gain)."""
    r, _ = post_tt
    by = {p["label"]: p for p in r["points"]}
    assert by["c01"]["got"] == 1, r["fails"]


# post-layout short form at the extreme corners: one end code each (where a gain error shows),
# one deck per corner, run side by side
POST_SHORT_EXTREME = {"ss_125_3v0": "c01", "ff_m40_3v6": "c14"}


def test_postlayout_end_codes_extreme_corners(logic, block_pex, tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    lab6.use_analog(block_pex, "pex")
    try:
        with ThreadPoolExecutor(2) as pool:
            res = dict(zip(POST_SHORT_EXTREME, pool.map(
                lambda c: lab6.run_codes(c, logic, labels=[POST_SHORT_EXTREME[c]], out_dir=tmp_path / c),
                POST_SHORT_EXTREME)))
    finally:
        lab6.use_analog(None)
    for corner, label in POST_SHORT_EXTREME.items():
        r = res[corner]
        assert r["fails"] == [], (corner, r["fails"])
        assert [p["got"] for p in r["points"]] == [int(label[1:])], corner
        # every transition this conversion tried sits within tolerance
        assert max(abs(v) for v in r["transition_err_lsb"].values() if v == v) < lab6.DEFAULT_TOL_LSB, corner
        _held_against_spec(tmp_path / corner)


@pytest.mark.slow
def test_postlayout_block_tt(post_block_tt):
    b, out = post_block_tt
    assert not b["errors"], b["errors"]
    assert abs(b["offset_mv"]) < 10.0                   # switches closed
    assert math.isfinite(b["sampled_offset_mv"])         # as sampled: within -25 .. +25 mV
    assert b["dac_settling_lsb"] < 0.1
    assert b["decisions_right"] and b["decision_time_ns"] < 20.0
    _held_against_spec(out)


@pytest.mark.slow
@pytest.mark.parametrize("corner", ["tt_27_3v3", "ss_125_3v0", "ff_m40_3v6"])
def test_postlayout_all_points(logic, block_pex, corner, tmp_path):
    lab6.use_analog(block_pex, "pex")
    try:
        r = lab6.run_codes(corner, logic, which="all", out_dir=tmp_path)
        b = lab6.run_block([corner], tmp_path)[corner]
    finally:
        lab6.use_analog(None)
    assert r["fails"] == [], r["fails"]
    assert r["transition_err_lsb_max"] < lab6.DEFAULT_TOL_LSB
    assert not b["errors"] and b["decisions_right"]
    _held_against_spec(tmp_path)


def test_use_analog_rejects_wrong_pins(tmp_path):
    from slab.errors import SlabError
    bad = tmp_path / "x.spice"
    bad.write_text(".subckt sar4_analog VIN VCM CMP\n.ends\n")
    with pytest.raises(SlabError, match="pins"):
        lab6.use_analog(bad)
    with pytest.raises(SlabError, match="no .subckt sar4_analog"):
        lab6.use_analog(_write(tmp_path / "y.spice", "* empty\n"))
    assert lab6.SRC["analog"] is None


def _write(p, text):
    p.write_text(text)
    return p
