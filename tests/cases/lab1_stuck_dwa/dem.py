"""Planted student error for lab 1: a DWA whose pointer never advances.

Everything else is correct (reference selectors), so only the DWA shaping-slope check may fail.
"""
import numpy as np

from slab.dem.selectors import random, thermometer, vq1, vq2  # noqa: F401  (correct parts)


def dwa(codes, units, rng=None):
    c = np.asarray(codes)
    ptr = np.zeros_like(c)          # the bug: pointer stays at 0 (should advance by each code)
    k = np.arange(units)[None, :]
    return (((k - ptr[:, None]) % units) < c[:, None]).astype(np.int8)
