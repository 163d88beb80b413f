"""Bandpass (fs/4) mismatch shaping with the no-consecutive-use restriction, for lab 2.

Reference 002 (/work/shared/references/002_*.txt), sections 3 and 4.2: a vector quantizer
(Schreier-Zhang, Fig. 3) with loop filter H(z) = (-a z^-1 + z^-2) / (1 + z^-2), a = 0.05, so the
mismatch transfer function MTF = 1 / (1 - H) = (1 + z^-2) / (1 + a z^-1) has its zeros at fs/4.
The restriction S_i(k) S_i(k-1) = 0 (no element on in two consecutive cycles) makes the dynamic
error term delta * sum|S_i(k) - S_i(k-1)| = delta (D(k) + D(k-1)), linear in the data (section
3, Eq. 4); it needs twice as many elements as the largest code. Fourth order: MTF squared,
H = 1 - (1 + a z^-1)^2 / (1 + z^-2)^2 = (-2a z^-1 + (2 - a^2) z^-2 + z^-4) / (1 + 2 z^-2 + z^-4).
The fourth-order form is kept for experiments but is not used by lab 2: with the restriction
it ran away in our runs (slope below 0 dB/dec for a = 0.05 ... 0.8, 16-20 elements).
Per element the filter runs on x = S_i - D/M (the common part does not change the ranking and
would only drift); the selector turns on the D elements with the largest filter output among
the allowed ones.
"""
from __future__ import annotations

import numpy as np

from slab.errors import SlabError

from .metrics import fit_slope, psd


def _coeffs(order, a):
    if order == 2:
        return np.array([0.0, -a, 1.0]), np.array([1.0, 0.0, 1.0])
    if order == 4:
        return np.array([0.0, -2 * a, 2 - a * a, 0.0, 1.0]), np.array([1.0, 0.0, 2.0, 0.0, 1.0])
    raise ValueError("bandpass order must be 2 or 4")


def bp_vq(codes, units, order=2, a=0.05, restrict=True):
    """Bandpass VQ selection (ref 002 s4.2); restrict=False drops the no-consecutive-use rule."""
    c = np.asarray(codes, dtype=np.int64)
    m = units
    if restrict and c.max() * 2 > m:
        raise SlabError(f"the restriction needs units >= 2 * max code ({2 * c.max()}), got {m}")
    b, den = _coeffs(order, a)
    k = len(b) - 1
    xs = np.zeros((k, m))          # x[n-1], x[n-2], ...
    ys = np.zeros((k, m))          # y[n-1], y[n-2], ...
    tie = np.arange(m)[::-1] * 1e-9
    prev = np.zeros(m, dtype=bool)
    sel = np.zeros((c.size, m), dtype=np.int8)
    for n, v in enumerate(c.tolist()):
        y = b[1:] @ xs - den[1:] @ ys          # strictly causal H
        key = y + tie
        if restrict:
            key = np.where(prev, -np.inf, key)
        sv = np.zeros(m)
        if v > 0:
            sv[np.argpartition(-key, v - 1)[:v]] = 1.0
        x = sv - v / m
        xs = np.roll(xs, 1, axis=0)
        xs[0] = x
        ys = np.roll(ys, 1, axis=0)
        ys[0] = y
        sel[n] = sv
        prev = sv.astype(bool)
    return sel


def bandpass_metrics(y, ideal, full_scale, osr, fin_bin, *, fit_gain=True, full=False):
    """SNDR/SFDR/in-band error in the band fs/4 +/- fs/(4 OSR) and the error slope against the
    offset |f - fs/4| (sub-band medians of both sides, offsets 4 .. N/(4 OSR) bins)."""
    y = np.asarray(y, float)
    ideal = np.asarray(ideal, float)
    n = y.size
    c0, half = n // 4, n // (4 * osr)
    hw = np.hanning(n)
    if fit_gain:
        # two-tap linear fit at the tone, g0 D[n] + g1 D[n-1]: the restricted DAC's dynamic
        # error delta (D[n] + D[n-1]) is linear but delayed, so it must not count as error
        G = np.fft.rfft(y * hw)[fin_bin] / np.fft.rfft(ideal * hw)[fin_bin]
        w0 = 2 * np.pi * fin_bin / n
        g1 = -G.imag / np.sin(w0)
        g0 = G.real - g1 * np.cos(w0)
        lin = g0 * ideal + g1 * np.concatenate([[ideal[0]], ideal[:-1]])
        ideal = lin + np.mean(y - lin)
    e = y - ideal
    fs_power = (full_scale / 2) ** 2 / 2
    py, pe = psd(y - y.mean()), psd(e)
    inb = np.zeros(py.size, bool)
    inb[c0 - half:c0 + half + 1] = True
    sig = np.zeros_like(inb)
    sig[fin_bin - 2:fin_bin + 3] = True
    ps = py[sig].sum()
    folded = np.zeros(half + 1)                 # error power by offset, both sides, for the fit
    folded[1:] = (pe[c0 + 1:c0 + half + 1] + pe[c0 - half:c0][::-1]) / 2
    k, b0, cs, ds = fit_slope(folded, 4, half)
    out = {
        "slope_db_dec": k,
        "sndr_db": float(10 * np.log10(ps / py[inb & ~sig].sum())),
        "sfdr_db": float(10 * np.log10(ps / py[inb & ~sig].max())),
        "inband_err_dbfs": float(10 * np.log10(max(pe[inb].sum(), 1e-30) / fs_power)),
        "fin_bin": int(fin_bin),
    }
    if full:
        # for the shared plot: spectrum against the offset from fs/4, fit in the same frame
        out["err_psd"] = np.concatenate([[folded[1]], folded]) / fs_power
        out["fit"] = (k, b0 - 10 * np.log10(fs_power), cs, ds)
    return out
