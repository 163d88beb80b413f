"""Reference delta-sigma modulator that drives the unit-element DAC of labs 1 and 2.

`codes()` returns the thermometer code (number of units on, 0..units) of a (units+1)-level
lowpass modulator driven by a coherent sine. The NTF comes from pydsm (`synthesizeNTF`, a
port of Schreier's delsig toolbox) and the loop from `simulateDSM`. If pydsm cannot be
imported, a documented stand-in is used instead: a second-order error-feedback modulator,
NTF = (1 - z^-1)^2, with the same mid-tread quantizer (see `_error_feedback`).
"""
from __future__ import annotations

import numpy as np

from slab.errors import SlabError


def is_prime(n: int) -> bool:
    if n < 2:
        return False
    return all(n % d for d in range(2, int(n ** 0.5) + 1))


def default_fin_bin(n_samples: int, osr: int) -> int:
    """Odd prime bin near 1/7 of the band, so harmonics 2..7 fall in band and the tone is coherent."""
    band = n_samples // (2 * osr)
    b = max(band // 7, 3)
    while b > 2 and not is_prime(b):
        b -= 1
    if b < 3:
        raise SlabError(f"band too narrow: {n_samples} samples at OSR {osr} leave {band} bins in band")
    return b


def _error_feedback(u: np.ndarray, nlev: int) -> np.ndarray:
    """Stand-in modulator: v = Q(u - 2e[n-1] + e[n-2]), e = v - (u - ...), levels -(nlev-1)..(nlev-1) step 2."""
    v = np.empty_like(u)
    e1 = e2 = 0.0
    top = nlev - 1
    for i, x in enumerate(u):
        w = x - 2.0 * e1 + e2       # gives V = U + (1 - z^-1)^2 E
        q = 2.0 * np.floor(w / 2.0) + 1.0
        q = min(max(q, -top), top)
        e2, e1 = e1, q - w
        v[i] = q
    return v


def codes(n_samples: int = 2 ** 16, osr: int = 32, seed: int = 1, *, units: int = 15,
          order: int = 4, h_inf: float = 1.5, amp_dbfs: float = -3.0, fin_bin: int | None = None,
          dither: float = 0.0, use_cache: bool = True, f0: float = 0.0):
    """Modulator output codes for the reference run.

    Returns (codes, info): codes is an int array of n_samples values in 0..units (the number of
    unit elements to turn on); info is a dict with fin_bin, amplitude, order, h_inf, engine and the
    quantizer levels. `seed` only matters when `dither` > 0 (uniform dither in units of one step,
    added to the modulator input); the default run is deterministic.
    use_cache: keep the codes under build/dem/codes/ keyed by every parameter, because importing
    pydsm (it pulls scipy.signal and matplotlib) costs seconds, more than the whole simulation.
    """
    if n_samples < 64 or n_samples & (n_samples - 1):
        raise SlabError(f"samples must be a power of two >= 64 (got {n_samples})")
    if osr < 2:
        raise SlabError(f"OSR must be >= 2 (got {osr})")
    if units < 2:
        raise SlabError(f"units must be >= 2 (got {units})")
    c0 = int(round(f0 * n_samples))          # band centre bin (0: lowpass; N/4: bandpass at fs/4)
    if f0 not in (0.0, 0.25):
        raise SlabError("f0 must be 0 (lowpass) or 0.25 (bandpass at fs/4)")
    if fin_bin is None:
        # bandpass: the band is +/- N/(4 OSR) around c0, so the offset is picked as for OSR 2*osr
        fin_bin = c0 + default_fin_bin(n_samples, osr if c0 == 0 else 2 * osr)
    half = n_samples // (2 * osr) if c0 == 0 else n_samples // (4 * osr)
    if fin_bin % 2 == 0 or not 0 < abs(fin_bin - c0) < half:
        raise SlabError(f"tone bin must be odd and in band ({c0} +/- {half}), got {fin_bin}")
    nlev = units + 1
    key = f"v2_n{n_samples}_osr{osr}_u{units}_o{order}_h{h_inf}_a{amp_dbfs}_f{fin_bin}_d{dither}_s{seed if dither > 0 else 0}_c{c0}"
    info = dict(fin_bin=int(fin_bin), amp_dbfs=amp_dbfs, order=order, h_inf=h_inf,
                units=units, levels=nlev, osr=osr, n_samples=n_samples)
    cache = None
    if use_cache:
        from slab.paths import BUILD
        cache = BUILD / "dem" / "codes" / f"{key}.npz"
        if cache.is_file():
            try:
                z = np.load(cache)
                info["engine"] = str(z["engine"]) + " (cached)"
                return z["codes"].astype(np.int64), info
            except Exception:
                pass                        # a broken cache is simply recomputed
    amp = 10 ** (amp_dbfs / 20) * units       # modulator scale: levels -units..units step 2
    n = np.arange(n_samples)
    u = amp * np.sin(2 * np.pi * fin_bin * n / n_samples)
    if dither > 0:
        u = u + dither * np.random.default_rng(seed).uniform(-1, 1, n_samples)
    try:
        from pydsm.delsig import simulateDSM, synthesizeNTF
        ntf = synthesizeNTF(order, osr, 1, h_inf, f0)
        v = simulateDSM(u, ntf, nlev)[0]
        engine = f"pydsm synthesizeNTF(order={order}, osr={osr}, opt=1, H_inf={h_inf}, f0={f0}) + simulateDSM"
    except ImportError:
        if c0:
            raise SlabError("the bandpass modulator needs pydsm")
        v = _error_feedback(u, nlev)
        engine = "stand-in 2nd-order error feedback, NTF=(1-z^-1)^2 (pydsm not importable)"
    c = np.rint((np.asarray(v).ravel() + units) / 2).astype(np.int64)
    if c.min() < 0 or c.max() > units:
        raise SlabError("modulator overloaded: lower the amplitude")
    info["engine"] = engine
    if cache is not None:
        try:
            cache.parent.mkdir(parents=True, exist_ok=True)
            tmp = cache.with_suffix(".tmp.npz")
            np.savez(tmp, codes=c.astype(np.int32), engine=engine)
            tmp.replace(cache)
        except OSError:
            pass
    return c, info
