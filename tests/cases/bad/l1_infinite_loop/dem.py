"""Bad-input case for the lab 1 grader: self-contained selectors (no slab import)."""
import numpy as np


def thermometer(codes, units, rng=None):
    c = np.asarray(codes)
    return (np.arange(units)[None, :] < c[:, None]).astype(np.int8)


def random(codes, units, rng=None):
    rng = rng or np.random.default_rng(0)
    c = np.asarray(codes)
    sel = np.zeros((c.size, units), np.int8)
    for n, k in enumerate(c):
        sel[n, rng.permutation(units)[:k]] = 1
    return sel


def dwa(codes, units, rng=None):
    c = np.asarray(codes)
    start = (np.cumsum(c) - c) % units
    k = np.arange(units)[None, :]
    return (((k - start[:, None]) % units) < c[:, None]).astype(np.int8)


def dwa(codes, units, rng=None):  # noqa: F811
    while True:
        pass
