"""ISI-aware selection and the switching-error model, for lab 2.

Error model (reference 002, /work/shared/references/002_*.txt, section 2, Eq. 1-3, and
reference 001, /work/shared/references/001_*.txt, section II, Eq. 1-5): a unit's charge per
cycle is (1 + e_i) S_i[n] plus a per-transition error. We keep the up and down transitions
apart (001 shows only the up-transition part is nonlinear; 002 uses one symmetric term):
    y[n] = sum_i (1 + e_i) S_i[n] + sum_i (du_i up_i[n] + dd_i dn_i[n])
    up_i = S_i[n] (1 - S_i[n-1]),  dn_i = S_i[n-1] (1 - S_i[n]),
    du_i = du (1 + s_isi N_i),  dd_i = dd (1 + s_isi N'_i)     (mean part and mismatch part).
Since up - dn = S[n] - S[n-1], the error is linear in the data plus a term in the total number
of transitions T[n] = sum_i (up_i + dn_i); a T that follows the signal makes harmonics.

ISI-aware rule (001 section III, Fig. 2-3; higher order section IV): the number of transitions
T[n] is made independent of the signal. With dv = v[n] - v[n-1], T must have the parity of dv.
T = T0 (even constant) when dv is even; otherwise T0 +/- 1, the sign from a delta-sigma loop
on T - T0 (first or second order, plus a small dither) so T - T0 is high-pass shaped. Then
U = (T + dv)/2 elements turn on and D = (T - dv)/2 turn off:
  1) turn on the U previously-off elements least used so far (largest VQ input R),
  2) keep on the v[n-1] - D previously-on elements least used so far.
"Least used" is the vector-quantizer ESL state of slab.dem.selectors (order 1: R = sx,
order 2: R = sy + 4 sx), so mismatch is shaped as in lab 1. When (7)/(8) of 001 cannot be met
(U > off elements or D > on elements), U is clamped to the feasible range for that cycle and
the event is counted (001 section III: fall back to conventional DEM there).
"""
from __future__ import annotations

import numpy as np

from .selectors import ESL_WEIGHTS


def isi_rule(codes, units, order=1, t0=4, seed=0, return_info=False, t_gain=2.0):
    """ISI-aware selection (reference 001). Returns sel, or (sel, info) with T and clamp count."""
    c = np.asarray(codes, dtype=np.int64)
    m = units
    if t0 % 2:
        raise ValueError("t0 must be even")
    coef = np.asarray(ESL_WEIGHTS[order][::-1], dtype=np.int64)
    s = np.zeros((order, m), dtype=np.int64)
    tie = np.arange(m - 1, -1, -1, dtype=np.int64)
    rng = np.random.default_rng(seed)
    dith = rng.uniform(-0.05, 0.05, c.size)
    sel = np.zeros((c.size, m), dtype=np.int8)
    prev = np.zeros(m, dtype=bool)
    vprev = 0
    acc = np.zeros(order)            # delta-sigma on T - T0
    tcoef = np.array([1.0]) if order == 1 else np.array([t_gain] + [0.0] * (order - 2) + [1.0])
    T = np.zeros(c.size, dtype=np.int64)
    clamps = 0
    big = 4 * (m + 1) * 10 ** 6      # priority offset: beats any R difference of a bounded run
    for n, v in enumerate(c.tolist()):
        dv = v - vprev
        if (dv - t0) % 2 == 0:
            t = t0
        else:
            r = acc @ tcoef                 # 2nd order: acc2 + K acc1 keeps the 3-level loop stable
            q = 1 if (r + dith[n]) < 0 else -1   # push the running T - T0 back to zero
            t = t0 + q
        u = (t + dv) // 2
        lo, hi = max(0, dv), min(m - vprev, v)
        if u < lo or u > hi:
            clamps += 1
            u = min(max(u, lo), hi)
        t = 2 * u - dv
        T[n] = t
        e = t - t0
        acc[0] += e
        for j in range(1, order):
            acc[j] += acc[j - 1]
        key = (coef @ s) * m + tie if order > 1 else s[0] * m + tie
        sv = np.zeros(m, dtype=np.int64)
        off = np.flatnonzero(~prev)
        on = np.flatnonzero(prev)
        if u > 0:
            sv[off[np.argpartition(-key[off], u - 1)[:u]]] = 1
        keep = v - u
        if keep > 0:
            sv[on[np.argpartition(-key[on], keep - 1)[:keep]]] = 1
        sel[n] = sv
        s[0] += v - m * sv
        for j in range(1, order):
            s[j] += s[j - 1]
        prev = sv.astype(bool)
        vprev = v
    if return_info:
        return sel, {"T": T, "clamps": clamps, "t0": t0}
    return sel


def isi1(codes, units, rng=None):
    """First-order ISI-aware rule (reference 001 section III)."""
    return isi_rule(codes, units, 1)


def isi2(codes, units, rng=None):
    """Second-order ISI-aware rule (reference 001 section IV): 2nd-order ESL and T loop."""
    return isi_rule(codes, units, 2)


def transitions(sel):
    """(up, down) per sample and element, from a selection matrix (first sample from all-off)."""
    s = np.asarray(sel, dtype=np.int8)
    p = np.vstack([np.zeros((1, s.shape[1]), np.int8), s[:-1]])
    return s * (1 - p), p * (1 - s)


def isi_output(sel, e_static, du, dd):
    """DAC output with static mismatch and per-transition (ISI) errors, per reference 001/002."""
    s = np.asarray(sel, dtype=float)
    up, dn = transitions(sel)
    return s @ (1 + np.asarray(e_static)) + up @ np.asarray(du) + dn @ np.asarray(dd)


def isi_model(units, mismatch_pct=1.0, isi_up_pct=2.0, isi_dn_pct=1.0, isi_mm_pct=1.0, seed=1):
    """Seeded (e_static, du, dd) for `units` elements; all in units of one LSB."""
    r = np.random.default_rng([seed, 7])
    e = mismatch_pct / 100 * r.standard_normal(units)
    du = isi_up_pct / 100 * (1 + isi_mm_pct / 100 * r.standard_normal(units))
    dd = isi_dn_pct / 100 * (1 + isi_mm_pct / 100 * r.standard_normal(units))
    return e, du, dd
