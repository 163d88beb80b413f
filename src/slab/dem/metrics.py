"""Spectral metrics of a unit-element DAC driven by a selection sequence.

Public entry point (used by lab 1, lab 2, the DWA RTL bench and the layout bench):

    selection_metrics(sel, weights, osr, *, fin_bin=None, low_band=None) -> dict

Conventions
- DAC output y[n] = sel[n] @ w, with w the unit weights normalised to mean 1 (a common gain
  error is not a mismatch); ideal output = code[n] = sum(sel[n]); mismatch error e = y - code.
- Full scale is the DAC's range 0..units; 0 dBFS is the power of a full-scale sine, (units/2)^2/2.
- Spectra: Hann window, one-sided, scaled so that summing bins gives power for tones and noise.
  Band = bins 1..N/(2 OSR). The tone occupies fin_bin +/- 2 bins, DC bins 0..2 are excluded.
- sndr_db, snr_db, sfdr_db: of the output y, in band (so the modulator's own shaped
  quantisation noise is included). snr_db leaves out harmonics 2..10 (those in band).
  sfdr_db = tone power over the largest other in-band bin (a spur's peak bin).
- inband_err_dbfs: in-band power of e in dBFS (DC bins excluded).
- slope_db_dec: least-squares slope of 10 log10(power of e) against log10(f), with the error
  power taken as the median bin (divided by ln 2, so noise reads as its mean) of 8 log-spaced
  sub-bands per decade over the low band; the median keeps harmonic tones out of the fit. Default low band:
  bins 8 .. N/(2 OSR) (for N = 2^16, OSR 32: fs/8192 .. fs/64, about two decades).
"""
from __future__ import annotations

import numpy as np

from slab.errors import SlabError


def psd(x: np.ndarray) -> np.ndarray:
    """One-sided Hann-window power per bin; sum over bins = power (tones and noise alike)."""
    n = x.size
    w = np.hanning(n)
    X = np.fft.rfft(x * w)
    p = np.abs(X) ** 2 / (n * np.sum(w ** 2))
    p[1:] *= 2
    if n % 2 == 0:
        p[-1] /= 2
    return p


def find_tone(p: np.ndarray, band: int) -> int:
    return int(np.argmax(p[3:band + 1]) + 3)


def fit_slope(p: np.ndarray, lo: int, hi: int, per_decade: int = 8):
    """Slope in dB/decade of the band-averaged power between bins lo and hi.

    Returns (slope, intercept_db, centres, band_db) with centres in bins."""
    edges = np.unique(np.round(np.logspace(np.log10(lo), np.log10(hi + 1),
                                           max(int(per_decade * np.log10((hi + 1) / lo)), 3) + 1)).astype(int))
    cs, ds = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        if b <= a:
            continue
        # median, not mean: a few tone bins (harmonics) must not set a noise slope;
        # the median of exponential (noise) bins is ln2 times the mean, hence the correction
        m = max(np.median(p[a:b]) / np.log(2), 1e-30)   # -300 dB floor: an error-free DAC
        if True:
            cs.append(np.sqrt(a * (b - 1)) if b - 1 > a else a)
            ds.append(10 * np.log10(m))
    cs, ds = np.array(cs, float), np.array(ds)
    if cs.size < 3:
        raise SlabError(f"low band {lo}..{hi} too narrow to fit a slope")
    k, b0 = np.polyfit(np.log10(cs), ds, 1)
    return float(k), float(b0), cs, ds


def selection_metrics(sel, weights, osr, *, fin_bin=None, low_band=None, full=False,
                      nominal=None) -> dict:
    """Metrics of a unit-element DAC from its selection sequence.

    sel: (N, units) 0/1 array, one row per sample (row sum = code). N should be a power of two
         and the test tone coherent (an integer, preferably odd, bin).
    weights: (units,) relative unit weights (1.0 nominal; e.g. 1 + mismatch, or extracted caps).
    osr: oversampling ratio (band = N / (2 osr) bins).
    fin_bin: test-tone bin; found as the largest in-band peak of the output if None.
    low_band: (lo_bin, hi_bin) for the slope fit; default (8, N/(2 osr)).
    full: also return the spectra (keys 'err_psd', 'out_psd', 'fit') for plotting.
    nominal: (units,) nominal element weights for segmented DACs (default all 1); weights are
         then scaled so that sum(weights) = sum(nominal), and the ideal output is sel @ nominal.
    Returns dict with slope_db_dec, sndr_db, snr_db, sfdr_db, inband_err_dbfs, fin_bin,
    low_band, band_bins, max_harmonic_dbc (largest in-band harmonic peak bin, 2..10, over the
    tone), harmonic_over_floor_db (that bin over the median in-band noise bin of the output) and
    harmonic_excess_db (largest harmonic peak bin over the median of its +/-32-bin neighbourhood;
    noise alone reads about 5-8 dB).
    """
    sel = np.asarray(sel)
    w = np.asarray(weights, dtype=float).ravel()
    if sel.ndim != 2:
        raise SlabError(f"sel must be an (N, units) array, got shape {sel.shape}")
    n, units = sel.shape
    if w.size != units:
        raise SlabError(f"weights has {w.size} entries but sel has {units} units")
    if units < 2:
        raise SlabError("need at least 2 units")
    if not np.all((sel == 0) | (sel == 1)):
        raise SlabError("sel must hold only 0 and 1")
    if np.any(w <= 0):
        raise SlabError("weights must be positive")
    nom = np.ones(units) if nominal is None else np.asarray(nominal, dtype=float).ravel()
    if nom.size != units:
        raise SlabError(f"nominal has {nom.size} entries but sel has {units} units")
    w = w * nom.sum() / w.sum()
    s = sel.astype(float)
    return output_metrics(s @ w, s @ nom, nom.sum(), osr, fin_bin=fin_bin, low_band=low_band, full=full)


def output_metrics(y, ideal, full_scale, osr, *, fin_bin=None, low_band=None, full=False,
                   fit_gain=False) -> dict:
    """Same metrics from an output sequence y and its ideal (error = y - ideal).

    full_scale: the output range (0 dBFS = sine of amplitude full_scale / 2). Used directly by
    lab 2 for outputs that are not a plain weighted sum (ISI, segmented two-path DACs).
    fit_gain: take the error against g * ideal + b instead of ideal, with g the ratio of the
    output to the ideal at the test tone and b the mean difference, so a gain or offset error
    (harmless, linear) does not show up as a tone in the error.
    """
    y = np.asarray(y, dtype=float).ravel()
    ideal = np.asarray(ideal, dtype=float).ravel()
    if fit_gain:
        # gain taken at the test tone only: a segmented DAC has different gains for the signal
        # (coarse segments) and for the shaped noise (fine segment), so a broadband fit would
        # leave part of the tone in the error
        n0 = y.size
        hw = np.hanning(n0)
        k0 = fin_bin if fin_bin is not None else find_tone(psd(ideal - ideal.mean()), n0 // (2 * osr))
        g = float(np.real(np.fft.rfft(y * hw)[k0] / np.fft.rfft(ideal * hw)[k0]))
        ideal = g * ideal + np.mean(y - g * ideal)
    e = y - ideal
    n = y.size
    if osr < 2:
        raise SlabError(f"OSR must be >= 2 (got {osr})")
    band = n // (2 * osr)
    if band < 16:
        raise SlabError(f"only {band} bins in band: use more samples or a lower OSR")
    fs_power = (full_scale / 2) ** 2 / 2
    py = psd(y - y.mean())
    pe = psd(e)
    if fin_bin is None:
        fin_bin = find_tone(py, band)
    fin_bin = int(fin_bin)
    if not 3 <= fin_bin <= band - 3:
        raise SlabError(f"tone bin {fin_bin} not inside the band 3..{band - 3}")
    inb = np.zeros(py.size, bool)
    inb[3:band + 1] = True
    sig = np.zeros_like(inb)
    sig[fin_bin - 2:fin_bin + 3] = True
    harm = np.zeros_like(inb)
    for h in range(2, 11):
        k = h * fin_bin
        if k + 2 <= band:
            harm[k - 2:k + 3] = True
    ps = py[sig].sum()
    pnd = py[inb & ~sig].sum()
    pn = py[inb & ~sig & ~harm].sum()
    spur = py[inb & ~sig].max()
    floor = np.median(py[inb & ~sig & ~harm])
    # each in-band harmonic's peak bin over the median of its own neighbourhood (+/-32 bins):
    # a shaped (rising) noise floor then does not read as a harmonic
    excess = -np.inf
    for h in range(2, 11):
        k = h * fin_bin
        if k + 2 > band:
            break
        nb = np.zeros_like(inb)
        nb[max(k - 32, 3):min(k + 33, band + 1)] = True
        nb &= ~sig & ~harm
        if nb.sum() >= 8:
            excess = max(excess, 10 * np.log10(py[k - 2:k + 3].max() / np.median(py[nb])))
    hpk = py[harm & inb].max() if np.any(harm & inb) else floor
    lo, hi = low_band if low_band is not None else (8, band)
    lo, hi = int(lo), int(hi)
    if not (1 <= lo < hi < pe.size):
        raise SlabError(f"bad low band {lo}..{hi}")
    k, b0, cs, ds = fit_slope(pe, lo, hi)
    out = {
        "slope_db_dec": k,
        "sndr_db": float(10 * np.log10(ps / pnd)),
        "snr_db": float(10 * np.log10(ps / pn)),
        "sfdr_db": float(10 * np.log10(ps / spur)),
        "inband_err_dbfs": float(10 * np.log10(max(pe[3:band + 1].sum(), 1e-30) / fs_power)),
        "max_harmonic_dbc": float(10 * np.log10(hpk / ps)),
        "harmonic_over_floor_db": float(10 * np.log10(hpk / floor)),
        "harmonic_excess_db": float(excess),
        "signal_dbfs": float(10 * np.log10(ps / fs_power)),
        "fin_bin": fin_bin,
        "low_band": [lo, hi],
        "band_bins": band,
    }
    if full:
        out["err_psd"] = pe / fs_power
        out["out_psd"] = py / fs_power
        out["fit"] = (k, b0 - 10 * np.log10(fs_power), cs, ds - 10 * np.log10(fs_power))
    return out
