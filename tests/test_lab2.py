"""Lab 2: algorithms (segmented SL, coarse/fine ReQ, ISI rule), `slab lab 2 --ref`, `slab grade 2`."""
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from slab.dem import isi as I
from slab.dem import parts2 as P
from slab.dem import segmented as G
from slab.dem import selectors as S
from slab.dem.metrics import psd
from slab.dem.modulator import codes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def slab(*args):
    p = subprocess.run([sys.executable, "-c", "from slab.cli import main; main()", *args],
                       capture_output=True, text=True, cwd=ROOT, timeout=600)
    return p.returncode, p.stdout, p.stderr


def low_slope(x, lo=8, hi=256):
    p = psd(x - x.mean())
    f = np.arange(lo, hi)
    return np.polyfit(np.log10(f), 10 * np.log10(p[lo:hi] + 1e-30), 1)[0]


@pytest.fixture(scope="module")
def c64():
    return codes(2 ** 14, 32, 1, units=63, amp_dbfs=-6)[0]


@pytest.mark.parametrize("order", [1, 2, 3])
def test_sl_split_identity_and_shaping(c64, order):
    J = 4
    r = c64 + G.segment_offset(J, 3)
    v, rn = G.sl_split(r, J, order, 40)
    assert np.array_equal(v + J * rn, r)
    assert np.all((v == r % J) | (v == r % J + J))
    # the SL's decisions high-pass shape v_k (no SL: order 0 leaves it white)
    s = low_slope(v.astype(float), 4, 128)
    s0 = low_slope(G.sl_split(r, J, 0, 40)[0].astype(float), 4, 128)
    assert s > 10 * order and abs(s0) < 6, (s, s0)


def test_segmented_select_exact(c64):
    for J, st in ((4, 3), (3, 4)):
        sel, nom, off = G.segmented_select(c64, J, st, 2, 64)
        assert np.array_equal(sel @ nom, c64 + off)
        assert sel.shape[1] < 63


@pytest.mark.parametrize("req", [False, True])
def test_coarse_fine_exact(req):
    c = codes(2 ** 13, 32, 1, units=255, order=2)[0]
    sc, sf, off, nc, nf = G.coarse_fine(c, 4, req)
    assert np.array_equal(16 * sc.sum(1) + sf.sum(1) - off, c)
    if req:
        fine = sf.sum(1) - off
        assert fine.min() >= -15 and fine.max() <= 15
        assert low_slope(fine.astype(float), 4, 64) > 10      # Y_F' = -Q_C'(1 - z^-1)


def test_isi_rule_transitions():
    c = codes(2 ** 13, 32, 1)[0]
    for order in (1, 2):
        sel, info = I.isi_rule(c, 15, order, return_info=True)
        assert np.array_equal(sel.sum(1), c)
        up, dn = I.transitions(sel)
        T = (up + dn).sum(1)
        assert np.array_equal(T, info["T"])
        assert set(np.unique(T[1:])) <= {3, 4, 5}
        assert info["clamps"] <= 2
        assert P.corr_ratio(T, c) < 0.02
    # DWA's transition count follows the code
    up, dn = I.transitions(S.dwa(c, 15))
    assert P.corr_ratio((up + dn).sum(1), c) > 0.5


def test_states_rebuilt_from_selection_match_esl():
    c = codes(2 ** 12, 32, 1, amp_dbfs=-6)[0]
    sel, st = S.esl(c, 15, 3, return_states=True)
    rebuilt = P.states_from_sel(sel, c, 3)
    assert np.allclose([np.abs(s).max() for s in rebuilt], st["peak"])


def test_lab2_cli_parts(tmp_path):
    j = tmp_path / "l2.json"
    rc, out, err = slab("lab", "2", "--ref", "--quiet", "--part", "isi", "--part", "segdwa",
                        "--samples", "16384", "--json", str(j), "--plot", str(tmp_path / "p.png"))
    assert rc == 0, out + err
    d = json.loads(j.read_text())
    assert set(d) == {"osr", "seed", "selectors", "parts"}
    assert set(d["parts"]) == {"isi", "segdwa"}
    for m in d["selectors"].values():
        assert set(m) == {"slope_db_dec", "sndr_db", "sfdr_db", "inband_err_dbfs"}
    loss = d["parts"]["segdwa"]["extra"]["snr_loss_db"]
    assert loss["segdwa_plain"] > 6 > 3 > loss["segdwa_req"]
    # ISI: the rule keeps SFDR with ISI, DWA loses it to harmonics
    s = d["selectors"]
    assert s["isi_isi1"]["sfdr_db"] > s["isi_dwa"]["sfdr_db"] + 30
    assert (tmp_path / "p.png").stat().st_size > 20000


def test_lab2_bad_input():
    rc, _, err = slab("lab", "2", "--ref", "--part", "nope")
    assert rc == 2 and "nope" in err
    rc, _, err = slab("lab", "2")
    assert rc == 2 and "grade 2" in err


@pytest.mark.parametrize("case,fails", [
    ("lab2_ref", set()),
    ("lab2_vq3_swapped", {"vq3 slope", "vq3 bounded at -6.0 dBFS"}),
    ("lab2_isi_follows_signal", {"isi1 transitions independent of signal"}),
])
def test_grader_cases(tmp_path, case, fails):
    out = tmp_path / "results.json"
    rc, so, se = slab("grade", "2", str(CASES / case), "--out", str(out), "--samples", "16384", "--staff-kit")
    res = json.loads(out.read_text())
    failed = {t["name"] for t in res["tests"] if t["status"] == "failed"}
    assert failed == fails, so + se
    assert rc == (1 if fails else 0)


@pytest.mark.slow
def test_lab2_full_reference():
    rc, out, err = slab("lab", "2", "--ref", "--quiet")
    assert rc == 0, out + err
    assert "FAIL" not in out


def test_bandpass_restriction_and_dynamic_errors():
    from slab.dem.bandpass import bandpass_metrics, bp_vq
    c, info = codes(2 ** 14, 32, 1, units=8, f0=0.25)
    assert abs(info["fin_bin"] - 2 ** 12) < 2 ** 14 // 128
    r = np.random.default_rng(3)
    e, d = 0.001 * r.standard_normal(16), 0.001 + 0.0001 * r.standard_normal(16)
    pen = {}
    for restrict in (True, False):
        sel = bp_vq(c, 16, 2, restrict=restrict)
        assert np.array_equal(sel.sum(1), c)
        if restrict:
            assert not np.any(sel[1:] & sel[:-1])
        a = bandpass_metrics(sel @ (1 + e), c, 8, 32, info["fin_bin"])
        b = bandpass_metrics(I.isi_output(sel, e, d, d), c, 8, 32, info["fin_bin"])
        pen[restrict] = b["inband_err_dbfs"] - a["inband_err_dbfs"]
        assert a["slope_db_dec"] > 12
    # ref 002 s3: with no consecutive use the dynamic error is linear in the data
    assert pen[True] < 3 and pen[False] > pen[True] + 10


@pytest.mark.parametrize("order", [3, 4])
def test_high_order_esl_bounded_plain_not(order):
    """At the stated -6 dBFS the weighted R keeps the states small; the plain R (last state only)
    runs away (past 2^50 x M, where the loop stops) within the run."""
    c = codes(2 ** 14, 32, 1, amp_dbfs=-6)[0]
    sel, st = S.esl(c, 15, order, return_states=True)
    assert np.array_equal(sel.sum(1), c)
    assert st["diverged_at"] is None and st["peak"][-1] < 1e3, st["peak"]
    q = st["quarter_peaks"][:, -1]
    assert q[3] < 2 * q[0] + 10
    _, pl = S.esl(c, 15, order, weights=(1,) + (0,) * (order - 1), return_states=True)
    print(f"order {order}: weighted peak {st['peak'][-1]:.3g}; plain diverged at sample {pl['diverged_at']}")
    assert pl["diverged_at"] is not None or pl["peak"][-1] > 1e6
