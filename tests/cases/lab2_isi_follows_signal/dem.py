"""Planted error (lab 2): an "ISI" rule whose transition count follows the signal.

It switches as little as possible (T = |v[n] - v[n-1]|), choosing the least-used elements, so
mismatch is still shaped but T, and with it the ISI error, depends on the data.
Expected: the isi1 transition-independence check fails.
"""
import numpy as np

from slab.dem.isi import isi2  # noqa: F401
from slab.dem.segmented import sl_split  # noqa: F401
from slab.dem.selectors import esl


def vq3(codes, units, rng=None):
    return esl(codes, units, 3)


def vq4(codes, units, rng=None):
    return esl(codes, units, 4)


def isi1(codes, units, rng=None):
    c = np.asarray(codes, dtype=np.int64)
    sx = np.zeros(units)
    prev = np.zeros(units, dtype=bool)
    sel = np.zeros((c.size, units), dtype=np.int8)
    vp = 0
    for n, v in enumerate(c.tolist()):
        sv = prev.copy()
        if v > vp:                                   # turn on the least-used off elements
            off = np.flatnonzero(~prev)
            sv[off[np.argsort(-sx[off], kind="stable")[:v - vp]]] = True
        elif v < vp:                                 # turn off the most-used on elements
            on = np.flatnonzero(prev)
            sv[on[np.argsort(sx[on], kind="stable")[:vp - v]]] = False
        sel[n] = sv
        sx += v / units - sv
        prev, vp = sv, v
    return sel
