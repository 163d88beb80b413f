"""slab.dem: modulator, selectors, selection_metrics (the API other labs reuse)."""
import numpy as np
import pytest

from slab.dem import selectors as S
from slab.dem.metrics import selection_metrics
from slab.dem.modulator import codes
from slab.errors import SlabError

UNITS = 15


@pytest.fixture(scope="module")
def ref():
    c, info = codes(2 ** 16, 32, 1)
    w = 1 + 0.01 * np.random.default_rng(1).standard_normal(UNITS)
    return c, info, w


def test_codes_range_and_tone(ref):
    c, info, _ = ref
    assert c.min() >= 0 and c.max() <= UNITS and c.dtype.kind == "i"
    assert info["fin_bin"] % 2 == 1 and info["fin_bin"] < 2 ** 16 // 64
    # the signal is there: the mean code is mid-scale and the tone dominates the spectrum
    assert abs(c.mean() - UNITS / 2) < 0.05
    spec = np.abs(np.fft.rfft(c - c.mean()))
    assert np.argmax(spec[:1024]) == info["fin_bin"]


@pytest.mark.parametrize("name", list(S.REFERENCE))
def test_selectors_sum_to_code(ref, name):
    c, _, _ = ref
    sel = S.REFERENCE[name](c[:4096], UNITS, np.random.default_rng(0))
    assert sel.shape == (4096, UNITS)
    assert set(np.unique(sel)) <= {0, 1}
    assert np.array_equal(sel.sum(axis=1), c[:4096])


def test_dwa_rotates():
    sel = S.dwa(np.array([3, 4, 10, 0, 2]), 15)
    on = [list(np.flatnonzero(r)) for r in sel]
    assert on[0] == [0, 1, 2]
    assert on[1] == [3, 4, 5, 6]
    assert on[2] == [0, 1, 7, 8, 9, 10, 11, 12, 13, 14]      # wraps around from 7
    assert on[3] == []
    assert on[4] == [2, 3]


def test_metrics_reference_figures(ref):
    c, info, w = ref
    m = {n: selection_metrics(f(c, UNITS, np.random.default_rng(1)), w, 32, fin_bin=info["fin_bin"])
         for n, f in S.REFERENCE.items()}
    for n in m:
        for k in ("slope_db_dec", "sndr_db", "sfdr_db", "inband_err_dbfs"):
            assert np.isfinite(m[n][k])
    assert abs(m["dwa"]["slope_db_dec"] - 20) <= 4
    assert abs(m["vq2"]["slope_db_dec"] - 40) <= 6
    assert abs(m["thermometer"]["slope_db_dec"]) < 6 and abs(m["random"]["slope_db_dec"]) < 6
    # shaping buys in-band error: thermometer/random >> DWA >> VQ2
    assert m["dwa"]["inband_err_dbfs"] < m["random"]["inband_err_dbfs"] - 25
    assert m["vq2"]["inband_err_dbfs"] < m["dwa"]["inband_err_dbfs"] - 3
    # thermometer: mismatch is a static nonlinearity, so harmonics stand out and SFDR is poor
    assert m["thermometer"]["harmonic_excess_db"] > 30
    assert m["thermometer"]["sfdr_db"] < m["dwa"]["sfdr_db"] - 20
    # the modulator's tone at -3 dBFS is measured as such
    assert abs(m["dwa"]["signal_dbfs"] + 3) < 0.2


def test_metrics_no_mismatch_is_clean(ref):
    c, info, _ = ref
    m = selection_metrics(S.thermometer(c, UNITS), np.ones(UNITS), 32)
    assert m["fin_bin"] == info["fin_bin"]
    assert m["inband_err_dbfs"] < -250       # error is exactly zero (float round-off only)
    assert m["sndr_db"] > 90                 # only the modulator's shaped quantisation noise


def test_metrics_weights_scale_free(ref):
    """Extracted weights come in absolute units: only their ratios matter."""
    c, _, w = ref
    sel = S.dwa(c, UNITS)
    a = selection_metrics(sel, w, 32)
    b = selection_metrics(sel, 37.5e-15 * w, 32)
    assert a["sndr_db"] == pytest.approx(b["sndr_db"], abs=1e-6)
    assert a["slope_db_dec"] == pytest.approx(b["slope_db_dec"], abs=1e-6)


def test_metrics_bad_input():
    sel = np.zeros((4096, 4), int)
    with pytest.raises(SlabError):
        selection_metrics(sel, np.ones(3), 32)
    with pytest.raises(SlabError):
        selection_metrics(sel + 2, np.ones(4), 32)
    with pytest.raises(SlabError):
        selection_metrics(sel, np.ones(4), 1)


def test_esl_states_bounded_full_scale():
    """Second-order ESL (R = sy + 4 sx) over a long run at the modulator's full scale.

    At -0.5 dBFS the 16-level modulator's codes reach 0 and 15; the states stay small and do not
    grow from the first to the last quarter. The plain VQ (R = sy) on the same input runs away,
    which shows the test can fail.
    """
    c, _ = codes(2 ** 17, 32, 1, amp_dbfs=-0.5)
    assert c.min() == 0 and c.max() == UNITS
    sel, st = S.esl(c, UNITS, 2, return_states=True)
    assert np.array_equal(sel.sum(1), c)
    sx, sy = st["peak"]
    assert sx < 4 and sy < 40, st["peak"]
    q = st["quarter_peaks"][:, 1]
    assert q[3] <= 1.5 * q[0] + 1
    _, plain = S.esl(c, UNITS, 2, weights=(1, 0), return_states=True)
    assert plain["peak"][1] > 100 * sy


def test_esl_bounded_random_full_range():
    """Every code 0..15 at random (a full-range stress): first- and second-order states stay bounded."""
    c = np.random.default_rng(5).integers(0, UNITS + 1, 2 ** 15)
    for order, lim in ((1, 2), (2, 40)):
        _, st = S.esl(c, UNITS, order, return_states=True)
        assert st["peak"].max() < lim, (order, st["peak"])
