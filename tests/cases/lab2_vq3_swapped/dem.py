"""Planted error (lab 2): third-order ESL with the weights swapped, R = 64 sz + 16 sy + sx.

The rest is the reference. Expected: the vq3 slope and/or boundedness checks fail.
"""
from slab.dem.isi import isi1, isi2  # noqa: F401
from slab.dem.segmented import sl_split  # noqa: F401
from slab.dem.selectors import esl


def vq3(codes, units, rng=None):
    return esl(codes, units, 3, weights=(64, 16, 1))   # the bug: should be (1, 16, 64)


def vq4(codes, units, rng=None):
    return esl(codes, units, 4)
