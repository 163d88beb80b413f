"""Element selectors: code sequence -> (N, units) 0/1 selection matrix with row sums = code.

Every selector has the signature `f(codes, units, rng=None) -> sel` (rng: numpy Generator, used
only by the random one). This is also the signature a student's `dem.py` must provide.

Vector-quantizer ESL after reference 000 (Li You 2014, /work/shared/references/000_*.txt),
section 2.2 (Fig. 2.2/2.3, after Sun 2011) and section 3.1 (Fig. 3.1 state updates, Fig. 3.2
linear combinations):
  sx[n+1] = sx[n] - sv[n] + v[n]/M              (first integrator; holds the vector average constant)
  sy[n+1] = sy[n] + sx[n] - sv[n] + v[n]/M      (= sy[n] + sx[n+1])
  sz, sw likewise for orders 3 and 4;
  R = sx (1st), sy + 4 sx (2nd), sz + 16 sy + 64 sx (3rd), sw + 16 sz + 64 sy + 512 sx (4th);
  the VQ turns on the v elements with the largest R, so sum(sv) = v every cycle.
We keep the states multiplied by M (the number of units) so they are exact integers:
  SX += v - M sv, which leaves the ranking, and so the selection, unchanged.
The weighted combination of all states (instead of the last state alone, the "plain" VQ of
Fig. 2.2) is what keeps the states bounded at large input (section 2.2, Fig. 2.4/2.8).
"""
from __future__ import annotations

import numpy as np

RUNAWAY = 2 ** 50      # |state| (x M) taken as "unbounded"; far above any bounded run

# Coefficients of R on (last state, ..., sx), from reference 000 Fig. 3.2 / section 2.2.
ESL_WEIGHTS = {
    1: (1,),
    2: (1, 4),
    3: (1, 16, 64),
    4: (1, 16, 64, 512),
}


def _check(codes, units):
    c = np.asarray(codes)
    if c.ndim != 1:
        raise ValueError("codes must be a 1-D array")
    c = c.astype(np.int64)
    if c.size and (c.min() < 0 or c.max() > units):
        raise ValueError(f"codes must lie in 0..{units}")
    return c


def thermometer(codes, units, rng=None):
    """Always the first `code` elements: mismatch becomes a static nonlinearity (harmonics)."""
    c = _check(codes, units)
    return (np.arange(units)[None, :] < c[:, None]).astype(np.int8)


def random(codes, units, rng=None):
    """A fresh random subset of `code` elements each cycle: mismatch becomes white noise."""
    c = _check(codes, units)
    rng = rng if rng is not None else np.random.default_rng(0)
    rank = np.argsort(np.argsort(rng.random((c.size, units)), axis=1), axis=1)
    return (rank < c[:, None]).astype(np.int8)


def dwa(codes, units, rng=None):
    """Data-weighted averaging: take `code` elements from a pointer that then advances by `code`.

    Vectorised: the pointer before sample n is the running sum of earlier codes modulo units.
    """
    c = _check(codes, units)
    ptr = (np.cumsum(c) - c) % units
    k = np.arange(units)[None, :]
    return (((k - ptr[:, None]) % units) < c[:, None]).astype(np.int8)


def esl(codes, units, order=2, weights=None, return_states=False):
    """Vector-quantizer ESL of order 1..4 (reference 000 section 2.2 and Fig. 3.1/3.2).

    weights: coefficients of R on (last state, ..., sx); default ESL_WEIGHTS[order]. Passing
    (1, 0, ...) gives the plain VQ of Fig. 2.2 that can run away at large inputs.
    return_states: also return a dict: peak |state| per integrator (in units of one element,
    i.e. divided by M) over the run, the peak in each quarter of the run, and diverged_at (the
    sample where a state passed RUNAWAY and the run stopped, else None; the selections after
    that sample are filled with thermometer coding).
    The loop over time is inherent (each choice depends on the last); the partial sort per
    sample is numpy's argpartition, not a loop over elements.
    """
    c = _check(codes, units)
    if order not in ESL_WEIGHTS:
        raise ValueError(f"ESL order must be 1..4, got {order}")
    wts = np.asarray(weights if weights is not None else ESL_WEIGHTS[order], dtype=np.int64)
    if wts.size != order:
        raise ValueError(f"need {order} weights for order {order}")
    m = units
    s = np.zeros((order, m), dtype=np.int64)     # s[0] = sx, s[1] = sy, ...
    coef = wts[::-1].copy()                      # coefficient of sx first
    # unique integer key: R first, then the lower index wins a tie (a fixed-priority sorter)
    tie = np.arange(m - 1, -1, -1, dtype=np.int64)
    sel = np.zeros((c.size, m), dtype=np.int8)
    diverged = None
    hist = np.empty((c.size, order, m), dtype=np.int64) if return_states else None
    for n, v in enumerate(c.tolist()):
        r = coef @ s if order > 1 else s[0]
        sv = np.zeros(m, dtype=np.int64)
        if v == m:
            sv[:] = 1
        elif v > 0:
            idx = np.argpartition(-(r * m + tie), v - 1)[:v]
            sv[idx] = 1
        sel[n] = sv
        d = v - m * sv
        s[0] += d
        for j in range(1, order):
            s[j] += s[j - 1]                     # s[j-1] already updated: sy += sx[n+1]
        if hist is not None:
            hist[n] = s
        if n & 255 == 0 and np.abs(s).max() > RUNAWAY:
            diverged = n                         # stop before int64 wraps; rest thermometer
            sel[n + 1:] = np.arange(m)[None, :] < c[n + 1:, None]
            break
    if return_states:
        a = np.abs(hist[:n + 1]).max(axis=2) / m         # (N, order) peak |state| per sample
        peaks = a.max(axis=0)
        qpeaks = np.array([q.max(axis=0) for q in np.array_split(a, 4)])
    if return_states:
        return sel, {"peak": peaks, "quarter_peaks": qpeaks, "diverged_at": diverged}
    return sel


def vq1(codes, units, rng=None):
    """First-order ESL: R = sx."""
    return esl(codes, units, 1)


def vq2(codes, units, rng=None):
    """Second-order ESL: R = sy + 4 sx."""
    return esl(codes, units, 2)


REFERENCE = {
    "thermometer": thermometer,
    "random": random,
    "dwa": dwa,
    "vq1": vq1,
    "vq2": vq2,
}
