"""Segmented DACs for lab 2.

1) Segmented mismatch-shaping DAC with a segmentation logic (SL) of modular quantizers, after
   reference 000 (/work/shared/references/000_*.txt) section 2.3 (Fig. 2.12-2.14, after Sun 2012)
   and section 3.3 (Fig. 3.7, the SL state updates):
     stage k splits its input r into v_k in {r mod J, r mod J + J} (the MQ: the upper choice when
     the SL's quantizer input R >= 0) and passes r' = (r - v_k) / J to the next, coarser segment.
     SL states (Fig. 3.7, J - 0.5 = the mean of v_k):  x += (J - 0.5) - v_k;  y += x;  s += y.
     R = x (1st order), y + a x (2nd), s + b y + a x with a = 32, b = 8 (3rd); see SL_WEIGHTS
     for the value of a used at 2nd order and why.
   Each segment is a set of equal-weight units (weight J^(k-1)) driven by its own ESL of the same
   order (slab.dem.selectors.esl). Nominal weights need not be powers of two (J = 3 works).
   A constant offset (segment_offset) keeps every stage's input where both MQ choices are
   feasible; a choice that would still leave a stage out of range is not offered.

2) Coarse/fine DWA of reference 003 (/work/shared/references/003_*.txt), sections III-V:
   plain split (coarse = MSBs, fine = LSBs, DWA in each bank) and noise-shaped requantization
   (ReQ, section V, Eq. 6-7): a first-order digital delta-sigma makes the coarse code, and the
   fine code is the remainder, which is then first-order shaped: Y_F' = -Q_C' (1 - z^-1).
   The fine remainder lies in -(2^NF - 1)..(2^NF - 1) (N_F + 1 bits), so the fine bank has
   2 (2^NF - 1) units with a constant offset of 2^NF - 1 units.
"""
from __future__ import annotations

import numpy as np

from .selectors import dwa, esl

# Coefficients of R on (last state, ..., x). Reference 000 section 2.3 names a = 1 (2nd order)
# and a = 32, b = 8 (3rd). R = y + x ran away in our runs at -3 and -6 dBFS (in-band error
# -76/-67 dBFS against -108 with R = y + 2 x), so the 2nd-order SL uses a = 2; the 3rd order uses
# R = s + 8 y + 32 x as printed.
SL_WEIGHTS = {1: (1,), 2: (1, 2), 3: (1, 8, 32)}


def sl_split(r, J, order, next_max, weights=None):
    """One SL stage: returns (v_k, r_next) for the input sequence r (ints >= 0).

    order 0 is the plain split v_k = r mod J (no mismatch shaping across segments), kept as the
    baseline the SL is measured against.
    """
    r = np.asarray(r, dtype=np.int64)
    if order == 0:                # no SL: plain modulo split, inter-segment error left unshaped
        a = r % J
        return a, (r - a) // J
    coef = np.asarray(weights if weights is not None else SL_WEIGHTS[order], dtype=float)[::-1]
    st = np.zeros(order)          # st[0] = x, st[1] = y, st[2] = s
    mean = J - 0.5
    vk = np.empty_like(r)
    lo = r % J
    for n, rv in enumerate(r.tolist()):
        a = lo[n]
        b = a + J
        ok_a = (rv - a) // J <= next_max
        ok_b = b <= rv
        if ok_a and ok_b:
            R = float(coef @ st)
            v = b if R >= 0 else a
        else:
            v = a if ok_a else b
        vk[n] = v
        st[0] += mean - v
        for j in range(1, order):
            st[j] += st[j - 1]
    return vk, (r - vk) // J


def segment_offset(J: int, stages: int) -> int:
    """Constant added to the code so every SL stage can always take either MQ choice.

    A stage with input r needs r >= 2J - 1 to be free (v_k up to 2J - 1); its output is
    r' >= (r - (2J - 1)) / J, so going backwards m_{k-1} = J m_k + 2J - 1 from m = 2J - 1 at
    the last SL stage. The offset is a DC term in the analog output (harmless, like the offset
    of a differential DAC); without it, a signal near zero scale forces the MQ and the
    inter-segment error is no longer shaped.
    """
    m = 2 * J - 1
    for _ in range(stages - 2):
        m = J * m + 2 * J - 1
    return m if stages > 1 else 0


def segmented_layout(levels: int, J: int, stages: int):
    """Unit counts, nominal weights and offset per segment for codes 0..levels-1."""
    off = segment_offset(J, stages)
    # 2J units for 2J levels (0..2J-1): one spare unit keeps the segment's ESL off full scale,
    # where a third-order ESL runs away (lab 2 high-order part)
    counts = [2 * J] * (stages - 1)
    counts.append(max((levels - 1 + off) // J ** (stages - 1), 1))
    return counts, [J ** k for k in range(stages)], off


def segmented_select(codes, J=4, stages=3, order=2, levels=None, sl_weights=None, esl_order=None):
    """Selections of a segmented DAC: returns (sel, nominal, offset).

    sel is (N, sum(counts)); sel @ nominal = code + offset exactly.
    """
    c = np.asarray(codes, dtype=np.int64)
    levels = levels or int(c.max()) + 1
    counts, wts, off = segmented_layout(levels, J, stages)
    r = c + off
    parts, nom = [], []
    for k in range(stages):
        if k < stages - 1:
            reach = sum(counts[j] * J ** (j - k - 1) for j in range(k + 1, stages))
            vk, r = sl_split(r, J, order, reach, weights=sl_weights)
        else:
            vk = r
            if vk.min() < 0 or vk.max() > counts[k]:
                raise ValueError("segment overflow: more stages or a larger J needed")
        parts.append(esl(vk, counts[k], esl_order or order) if counts[k] > 1 else (vk[:, None] > 0).astype(np.int8))
        nom += [wts[k]] * counts[k]
    return np.concatenate(parts, axis=1), np.array(nom, dtype=float), off


def coarse_fine(codes, nf=4, req=False, bits=8):
    """Coarse/fine split of reference 003: returns (sel_coarse, sel_fine, fine_offset, n_coarse, n_fine).

    Plain: coarse = code >> nf (2^NC - 1 units of weight 2^nf), fine = code & (2^nf - 1).
    ReQ: coarse from a first-order digital delta-sigma on code / 2^nf (error feedback), fine =
    code - 2^nf coarse (first-order shaped), offset by 2^nf - 1 units so it is never negative.
    Each bank then uses DWA.
    """
    c = np.asarray(codes, dtype=np.int64)
    step = 2 ** nf
    if not req:
        cc, ff, off = c >> nf, c & (step - 1), 0
        nc, nfu = 2 ** (bits - nf) - 1, step - 1
    else:
        cc = np.empty_like(c)
        e = 0                               # requantizer error, in fine LSBs, 0..step-1
        for n, v in enumerate(c.tolist()):
            w = v + e
            q = w // step                   # floor: first-order error feedback
            e = w - q * step
            cc[n] = q
        ff = c - step * cc
        off = step - 1
        ff = ff + off
        nc, nfu = 2 ** (bits - nf), 2 * (step - 1)   # ReQ coarse can reach one level more
    return dwa(cc, nc), dwa(ff, nfu), off, nc, nfu
