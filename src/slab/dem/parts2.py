"""Lab 2 parts: higher-order ESL, segmented SL DAC, coarse/fine DWA with ReQ, ISI-aware rule.

Each part takes a config and an implementation dict (reference by default; the grader passes a
student's functions) and returns a PartResult: table rows, checks, JSON entries and spectra.
Algorithms and their sources are in slab.dem.selectors (ref 000 s2.2, s3.1), slab.dem.segmented
(ref 000 s2.3/s3.3, ref 003 s III-V) and slab.dem.isi (ref 001 s II-IV, ref 002 s2-3).
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field

import numpy as np

from slab.errors import SlabError

from . import isi as I
from . import segmented as G
from . import selectors as S
from .metrics import output_metrics, selection_metrics
from .modulator import codes as mod_codes
from .run import CheckOut, check_selection, weights_for

PARTS = ("highorder", "segmented", "segdwa", "isi", "bandpass")


@dataclass
class PartResult:
    name: str
    title: str
    header: list
    rows: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    json: dict = field(default_factory=dict)
    spectra: dict = field(default_factory=dict)
    extra: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)


def reference_impl() -> dict:
    return {
        "vq3": lambda c, u, rng=None: S.esl(c, u, 3),
        "vq4": lambda c, u, rng=None: S.esl(c, u, 4),
        "sl_split": G.sl_split,
        "isi1": I.isi1,
        "isi2": I.isi2,
    }


def j4(m):
    return {k: (round(float(m[k]), 3) if k in m else None)
            for k in ("slope_db_dec", "sndr_db", "sfdr_db", "inband_err_dbfs")}


def states_from_sel(sel, c, order):
    """Rebuild the ESL states sx, sy, ... (in elements) from a selection: sx = sum(v/M - sv)."""
    m = sel.shape[1]
    s = np.cumsum(c[:, None] / m - sel, axis=0)
    out = [s]
    for _ in range(order - 1):
        s = np.cumsum(s, axis=0)
        out.append(s)
    return out


def bounded(states, limit=1e4):
    """(ok, peak of the last state, growth = last-quarter peak / first-quarter peak)."""
    a = np.abs(states[-1]).max(axis=1)
    q = np.array_split(a, 4)
    pk, first, last = float(a.max()), float(q[0].max()), float(q[3].max())
    growth = last / max(first, 1.0)
    return (pk < limit and growth < 2.0), pk, growth


def corr_ratio(t, x) -> float:
    """Correlation ratio eta^2 = var(E[t | x]) / var(t): catches any (also nonlinear) dependence."""
    t = np.asarray(t, float)
    x = np.asarray(x)
    vt = t.var()
    if vt == 0:
        return 0.0
    keys, inv, cnt = np.unique(x, return_inverse=True, return_counts=True)
    means = np.bincount(inv, weights=t) / cnt
    return float(np.sum(cnt * (means - t.mean()) ** 2) / t.size / vt)


# --- part 1: third- and fourth-order ESL -------------------------------------------------
def part_highorder(cfg, impl) -> PartResult:
    """Ref 000 section 2.2: R = sz + 16 sy + 64 sx, R = sw + 16 sz + 64 sy + 512 sx."""
    units, osr, amp = 15, cfg["osr"], cfg.get("ho_amp", -6.0)
    pr = PartResult("highorder", f"Higher-order ESL, 15 units, {amp} dBFS (ref 000 s2.2, Fig. 2.6-2.9)",
                    ["selector", "slope dB/dec", "SNDR dB", "SFDR dB", "err dBFS", "peak state", "growth"])
    c, info = mod_codes(cfg["samples"], osr, cfg["seed"], units=units, amp_dbfs=amp)
    w = weights_for(units, cfg["mismatch"], cfg["seed"])
    targets = {"vq2": (2, 40, 6), "vq3": (3, 60, 9), "vq4": (4, 80, 12)}
    for name, (order, tgt, tol) in targets.items():
        fn = impl.get(name) or (lambda cc, u, rng=None, o=order: S.esl(cc, u, o))
        try:
            sel = check_selection(fn(c.copy(), units, np.random.default_rng(cfg["seed"])), c, units)
        except NotImplementedError:
            pr.checks.append(CheckOut(f"{name} slope", False, "not implemented", f"{tgt}+/-{tol} dB/dec"))
            continue
        m = selection_metrics(sel, w, osr, fin_bin=info["fin_bin"], full=True)
        ok, pk, gr = bounded(states_from_sel(sel, c, order))
        pr.rows.append([name, m["slope_db_dec"], m["sndr_db"], m["sfdr_db"], m["inband_err_dbfs"], pk, gr])
        pr.json[name] = j4(m)
        pr.spectra[name] = m
        pr.checks.append(CheckOut(f"{name} slope", abs(m["slope_db_dec"] - tgt) <= tol,
                                  f"{m['slope_db_dec']:.1f} dB/dec", f"{tgt}+/-{tol} dB/dec"))
        pr.checks.append(CheckOut(f"{name} bounded at {amp} dBFS", ok, f"peak {pk:.3g}, growth {gr:.2f}",
                                  "peak < 1e4, growth < 2"))
    if cfg.get("sweep", True):
        # where the weighted and the plain (last state only) quantizer inputs stay bounded
        amps = cfg.get("sweep_amps", (-30.0, -12.0, -6.0, -4.5, -3.0, -1.5))
        n = min(cfg["samples"], 2 ** 14)
        table = {}
        for order in (2, 3, 4):
            for kind in ("weighted", "plain"):
                wts = None if kind == "weighted" else (1,) + (0,) * (order - 1)
                good = []
                for a in amps:
                    ca, _ = mod_codes(n, osr, cfg["seed"], units=units, amp_dbfs=a)
                    _, st = S.esl(ca, units, order, weights=wts, return_states=True)
                    q = st["quarter_peaks"][:, -1]
                    ok = st["diverged_at"] is None and st["peak"][-1] < 1e4 and q[3] < 2 * max(q[0], 1)
                    good.append(ok)
                top = max([a for a, g in zip(amps, good) if g], default=None)
                table[f"vq{order}_{kind}"] = {"bounded_at": [a for a, g in zip(amps, good) if g],
                                              "max_bounded_dbfs": top}
        pr.extra["bounded_sweep"] = {"amps_dbfs": list(amps), "samples": n, **table}
        for order in (3, 4):
            wt = table[f"vq{order}_weighted"]["max_bounded_dbfs"]
            pl = table[f"vq{order}_plain"]["max_bounded_dbfs"]
            pl_txt = "unbounded at every tested amplitude" if pl is None else f"bounded up to {pl} dBFS"
            pr.notes.append(f"vq{order}: weighted R bounded up to {wt} dBFS, plain R (last state only) "
                            f"{pl_txt} (tested {list(amps)} dBFS, {n} samples)")
        ok = all(table[f"vq{o}_weighted"]["max_bounded_dbfs"] is not None and
                 (table[f"vq{o}_plain"]["max_bounded_dbfs"] is None or
                  table[f"vq{o}_weighted"]["max_bounded_dbfs"] > table[f"vq{o}_plain"]["max_bounded_dbfs"])
                 for o in (2, 3, 4))
        pr.checks.append(CheckOut("weighted R outlasts plain R", ok, "see sweep", "higher bounded amplitude"))
    return pr


# --- part 2: segmented DAC with SL --------------------------------------------------------
def part_segmented(cfg, impl) -> PartResult:
    """Ref 000 section 2.3 (Sun 2012): J = 4 modular quantizer SL, first to third order."""
    osr, amp = cfg["osr"], cfg.get("seg_amp", -6.0)
    levels, J, stages = 64, cfg.get("J", 4), 3
    pr = PartResult("segmented", f"Segmented DAC, {levels} levels, J = {J}, {stages} segments, {amp} dBFS "
                    "(ref 000 s2.3, Fig. 2.12-2.14, 3.7)",
                    ["DAC", "units", "slope dB/dec", "SNDR dB", "SFDR dB", "err dBFS"])
    c, info = mod_codes(cfg["samples"], osr, cfg["seed"], units=levels - 1, amp_dbfs=amp)
    split = impl.get("sl_split") or G.sl_split
    sig = cfg["mismatch"] / 100
    # baseline: the same segments with a plain modulo split (no SL), second-order ESL inside
    rng = np.random.default_rng([cfg["seed"], 11, 0])
    sel, nom, off = G.segmented_select(c, J, stages, 0, levels, esl_order=2)
    w = nom * (1 + sig / np.sqrt(nom) * rng.standard_normal(nom.size))
    m = output_metrics(sel @ w, sel @ nom, levels - 1, osr, fin_bin=info["fin_bin"], full=True, fit_gain=True)
    plain_err = m["inband_err_dbfs"]
    pr.rows.append(["seg_noSL", sel.shape[1], m["slope_db_dec"], m["sndr_db"], m["sfdr_db"], plain_err])
    pr.json["seg_noSL"], pr.spectra["seg_noSL"] = j4(m), m
    for order in (1, 2, 3):
        rng = np.random.default_rng([cfg["seed"], 11, order])
        # segmented: element of weight W made of W unit caps, so its relative sigma is sigma/sqrt(W)
        sel, nom, off = segmented_with(split, c, J, stages, order, levels)
        w = nom * (1 + sig / np.sqrt(nom) * rng.standard_normal(nom.size))
        m = output_metrics(sel @ w, sel @ nom, levels - 1, osr, fin_bin=info["fin_bin"], full=True, fit_gain=True)
        name = f"seg_sl{order}"
        pr.rows.append([name, sel.shape[1], m["slope_db_dec"], m["sndr_db"], m["sfdr_db"], m["inband_err_dbfs"]])
        pr.json[name], pr.spectra[name] = j4(m), m
        s2 = S.esl(c, levels - 1, order)
        w2 = 1 + sig * rng.standard_normal(levels - 1)
        m2 = selection_metrics(s2, w2, osr, fin_bin=info["fin_bin"], full=True)
        n2 = f"nonseg_vq{order}"
        pr.rows.append([n2, levels - 1, m2["slope_db_dec"], m2["sndr_db"], m2["sfdr_db"], m2["inband_err_dbfs"]])
        pr.json[n2] = j4(m2)
        tgt = 20 * order
        pr.checks.append(CheckOut(f"{name} slope", abs(m["slope_db_dec"] - tgt) <= 0.15 * tgt + 3,
                                  f"{m['slope_db_dec']:.1f} dB/dec", f"{tgt}+/-{0.15 * tgt + 3:.0f} dB/dec"))
        pr.checks.append(CheckOut(f"{name} err vs no SL", m["inband_err_dbfs"] <= plain_err - 10,
                                  f"{m['inband_err_dbfs'] - plain_err:+.1f} dB", "<= -10 dB"))
    # a non-power-of-two weight set: J = 3 (weights 1, 3, 9, 27)
    rng = np.random.default_rng([cfg["seed"], 13])
    sel, nom, off = segmented_with(split, c, 3, 4, 2, levels)
    w = nom * (1 + sig / np.sqrt(nom) * rng.standard_normal(nom.size))
    m = output_metrics(sel @ w, sel @ nom, levels - 1, osr, fin_bin=info["fin_bin"], full=True, fit_gain=True)
    pr.rows.append(["seg_sl2_J3", sel.shape[1], m["slope_db_dec"], m["sndr_db"], m["sfdr_db"], m["inband_err_dbfs"]])
    pr.json["seg_sl2_J3"] = j4(m)
    pr.checks.append(CheckOut("seg_sl2_J3 slope (weights 1,3,9,27)", abs(m["slope_db_dec"] - 40) <= 9,
                              f"{m['slope_db_dec']:.1f} dB/dec", "40+/-9 dB/dec"))
    counts, wts, off = G.segmented_layout(levels, J, stages)
    pr.notes.append(f"segments (J={J}): units {counts} of weights {wts}, offset {off} LSB (DC); "
                    f"unit sigma {cfg['mismatch']} %/sqrt(weight); non-segmented: {levels - 1} units")
    return pr


def segmented_with(split, c, J, stages, order, levels):
    """segmented_select with a replaceable SL stage (the student's sl_split)."""
    if split is G.sl_split:
        return G.segmented_select(c, J, stages, order, levels)
    counts, wts, off = G.segmented_layout(levels, J, stages)
    r = c + off
    parts, nom = [], []
    for k in range(stages):
        if k < stages - 1:
            reach = sum(counts[j] * J ** (j - k - 1) for j in range(k + 1, stages))
            vk, r2 = split(r, J, order, reach)
            vk, r2 = np.asarray(vk, np.int64), np.asarray(r2, np.int64)
            if not np.array_equal(vk + J * r2, r) or vk.min() < 0 or vk.max() > 2 * J - 1:
                raise SlabError("sl_split: v_k + J r_next != r or v_k outside 0..2J-1")
            r = r2
        else:
            vk = r
            if vk.min() < 0 or vk.max() > counts[k]:
                raise SlabError("sl_split: last segment out of range")
        parts.append(S.esl(vk, counts[k], order))
        nom += [wts[k]] * counts[k]
    return np.concatenate(parts, axis=1), np.array(nom, float), off


# --- part 3: coarse/fine DWA with requantization (ref 003) --------------------------------
def part_segdwa(cfg, impl) -> PartResult:
    osr, amp, eps = cfg["osr"], cfg.get("segdwa_amp", -3.0), cfg.get("gain_mismatch", 1.0) / 100
    bits, nf = 8, 4
    pr = PartResult("segdwa", f"Coarse/fine DWA, {bits}-bit, 2nd-order modulator, {amp} dBFS, coarse/fine gain "
                    f"mismatch {eps * 100:g} % (ref 003 s III-V)",
                    ["DAC", "units", "SNR dB", "SNDR dB", "SFDR dB", "SNR loss dB", "ref 003 loss dB"])
    c, info = mod_codes(cfg["samples"], osr, cfg["seed"], units=2 ** bits - 1, order=2, amp_dbfs=amp)
    sig = cfg["mismatch"] / 100
    rng = np.random.default_rng([cfg["seed"], 17])
    s = S.dwa(c, 2 ** bits - 1)
    m0 = output_metrics(s @ (1 + sig * rng.standard_normal(2 ** bits - 1)), c, 2 ** bits - 1, osr,
                        fin_bin=info["fin_bin"], full=True, fit_gain=True)
    pr.rows.append(["dwa_8bit", 2 ** bits - 1, m0["snr_db"], m0["sndr_db"], m0["sfdr_db"], 0.0, ""])
    pr.json["dwa_8bit"], pr.spectra["dwa_8bit"] = j4(m0), m0
    from .run import published
    ref = published().get("segmented_dwa_003", {})
    loss = {}
    for req, name, rl in ((False, "segdwa_plain", ref.get("snr_loss_plain_db")),
                          (True, "segdwa_req", ref.get("snr_loss_req_db"))):
        sc, sf, off, nc, nfu = G.coarse_fine(c, nf, req, bits)
        # coarse element = 2^nf unit caps (sigma / 2^(nf/2)); the whole coarse bank off by eps
        wc = 2 ** nf * (1 + eps) * (1 + sig / 2 ** (nf / 2) * rng.standard_normal(nc))
        wf = 1 + sig * rng.standard_normal(nfu)
        y = sc @ wc + sf @ wf
        ideal = 2 ** nf * sc.sum(1) + sf.sum(1)
        m = output_metrics(y, ideal, 2 ** bits - 1, osr, fin_bin=info["fin_bin"], full=True, fit_gain=True)
        loss[name] = m0["snr_db"] - m["snr_db"]
        pr.rows.append([name, nc + nfu, m["snr_db"], m["sndr_db"], m["sfdr_db"], loss[name],
                        "" if rl is None else f"{rl} (comparison only)"])
        pr.json[name], pr.spectra[name] = j4(m), m
    pr.checks.append(CheckOut("plain segmentation loses SNR", loss["segdwa_plain"] >= 6,
                              f"{loss['segdwa_plain']:.1f} dB", ">= 6 dB"))
    pr.checks.append(CheckOut("ReQ recovers SNR", loss["segdwa_req"] <= 3,
                              f"{loss['segdwa_req']:.1f} dB", "<= 3 dB"))
    pr.extra["snr_loss_db"] = {k: round(v, 2) for k, v in loss.items()}
    return pr


# --- part 4: ISI-aware selection (ref 001) and switching-error model (ref 001/002) --------
def part_isi(cfg, impl) -> PartResult:
    osr, units, amp = cfg["osr"], 15, cfg.get("isi_amp", -3.0)
    up, dn, imm = cfg.get("isi_up", 2.0), cfg.get("isi_dn", 1.0), cfg.get("isi_mm", 1.0)
    pr = PartResult("isi", f"ISI: static {cfg['mismatch']} %, up-transition {up} %, down {dn} %, ISI mismatch "
                    f"{imm} % (ref 001 s II-IV, ref 002 s2)",
                    ["selector", "slope dB/dec", "SNDR dB", "SFDR dB", "SNDR+ISI dB", "SFDR+ISI dB",
                     "harm dB", "ISI rise dB", "T mean", "eta2(T|dv)", "eta2(T|v)"])
    c, info = mod_codes(cfg["samples"], osr, cfg["seed"], units=units, amp_dbfs=amp)
    e, du, dd = I.isi_model(units, cfg["mismatch"], up, dn, imm, cfg["seed"])
    sels = {"thermometer": S.thermometer, "random": S.random, "dwa": S.dwa,
            "vq2": S.vq2, "isi1": impl.get("isi1") or I.isi1, "isi2": impl.get("isi2") or I.isi2}
    dvs = np.diff(np.concatenate([[c[0]], c]))
    rise = {}
    for name, fn in sels.items():
        try:
            sel = check_selection(fn(c.copy(), units, np.random.default_rng([cfg["seed"], 1])), c, units)
        except NotImplementedError:
            pr.checks.append(CheckOut(f"{name} ISI", False, "not implemented", ""))
            continue
        a = output_metrics(sel @ (1 + e), c, units, osr, fin_bin=info["fin_bin"], fit_gain=True)
        b = output_metrics(I.isi_output(sel, e, du, dd), c, units, osr, fin_bin=info["fin_bin"], full=True,
                           fit_gain=True)
        u_, d_ = I.transitions(sel)
        T = (u_ + d_).sum(1)
        ct = corr_ratio(T, dvs)
        cv = corr_ratio(T, c)
        rise[name] = b["harmonic_excess_db"] - a["harmonic_excess_db"]   # ISI-induced part
        pr.rows.append([name, a["slope_db_dec"], a["sndr_db"], a["sfdr_db"], b["sndr_db"], b["sfdr_db"],
                        a["harmonic_excess_db"], rise[name], T.mean(), ct, cv])
        pr.json[f"isi_{name}"] = j4(b)
        pr.spectra[f"{name}+ISI"] = b
        if name.startswith("isi"):
            pr.checks.append(CheckOut(f"{name} transitions independent of signal",
                                      ct < 0.02 and cv < 0.02, f"eta2 {ct:.3f}/{cv:.3f}", "eta2 < 0.02"))
            pr.checks.append(CheckOut(f"{name} no ISI harmonics", rise[name] < 6,
                                      f"{rise[name]:+.1f} dB rise", "< +6 dB"))
            tgt = 20 * int(name[-1])
            pr.checks.append(CheckOut(f"{name} mismatch slope", abs(a["slope_db_dec"] - tgt) <= 0.2 * tgt + 2,
                                      f"{a['slope_db_dec']:.1f} dB/dec", f"{tgt}+/-{0.2 * tgt + 2:.0f} dB/dec"))
    if "dwa" in rise:
        pr.checks.append(CheckOut("dwa shows ISI harmonics", rise["dwa"] >= 20,
                                  f"{rise['dwa']:+.1f} dB rise", ">= +20 dB"))
    from .run import published
    pub = published().get("selectors", {})
    pt = "; ".join(f"{k} " + "/".join(f"{kk.replace('_db', '').upper()} {vv:g}" for kk, vv in v.items() if kk != "note")
                   for k, v in pub.items())
    pr.notes.append(f"published, ref 001 Table I (32 elements, OSR 64, 5th order; comparison only): {pt}")
    pr.notes.append("harm = largest in-band harmonic (2..10) over the median of its +/-32-bin neighbourhood "
                    "(noise alone: 5-8 dB) without ISI, and its rise when ISI is added; T = transitions "
                    "per cycle; eta2(T|x) = share of var(T) explained by x (correlation ratio; 0 = T carries "
                    "no information on x), dv = v[n] - v[n-1]")
    return pr


# --- part 5: bandpass mismatch shaping with the no-consecutive-use restriction (ref 002) ---
def part_bandpass(cfg, impl) -> PartResult:
    from .bandpass import bandpass_metrics, bp_vq
    osr, amp, dmax = cfg["osr"], cfg.get("bp_amp", -3.0), 8
    m_units = 2 * dmax
    # the paper's error sizes (ref 002 s4.1): static 0.1 %, dynamic mean 0.1 %, dynamic mismatch 0.01 %
    st, dyn, dmm = 0.1, 0.1, 0.01
    pr = PartResult("bandpass", f"Bandpass (fs/4) VQ, {m_units} elements for codes 0..{dmax}, {amp} dBFS, static "
                    f"{st} %, dynamic {dyn} % +/- {dmm} % (ref 002 s3-4.2)",
                    ["selector", "consecutive uses", "slope dB/dec", "err dBFS", "err+dyn dBFS", "dyn penalty dB",
                     "SNDR+dyn dB"])
    c, info = mod_codes(cfg["samples"], osr, cfg["seed"], units=dmax, amp_dbfs=amp, f0=0.25)
    r = np.random.default_rng([cfg["seed"], 23])
    e = st / 100 * r.standard_normal(m_units)
    d = dyn / 100 + dmm / 100 * r.standard_normal(m_units)
    pen = {}
    for name, restrict in (("bp2_restricted", True), ("bp2_free", False)):
        sel = bp_vq(c, m_units, 2, restrict=restrict)
        check_selection(sel, c, m_units)
        a = bandpass_metrics(sel @ (1 + e), c, dmax, osr, info["fin_bin"], full=True)
        b = bandpass_metrics(I.isi_output(sel, e, d, d), c, dmax, osr, info["fin_bin"], full=True)
        pen[name] = b["inband_err_dbfs"] - a["inband_err_dbfs"]
        consec = int((sel[1:] & sel[:-1]).sum())
        pr.rows.append([name, consec, a["slope_db_dec"], a["inband_err_dbfs"], b["inband_err_dbfs"], pen[name],
                        b["sndr_db"]])
        pr.json[name] = j4(b)
        pr.spectra[name] = a
        pr.spectra[name + "+dyn"] = b
        if restrict:
            pr.checks.append(CheckOut("bp2 no consecutive use", consec == 0, f"{consec} uses", "0"))
            pr.checks.append(CheckOut("bp2 slope vs offset from fs/4", abs(a["slope_db_dec"] - 20) <= 5,
                                      f"{a['slope_db_dec']:.1f} dB/dec", "20+/-5 dB/dec"))
    pr.checks.append(CheckOut("restriction removes dynamic-error penalty",
                              pen["bp2_restricted"] <= 3 and pen["bp2_free"] >= pen["bp2_restricted"] + 10,
                              f"{pen['bp2_restricted']:+.1f} vs {pen['bp2_free']:+.1f} dB", "<= +3 dB and 10 dB better"))
    pr.notes.append("slope is against the offset |f - fs/4| (a zero pair at +/-fs/4 = first order per side); "
                    "SNDR is limited by the 9-level modulator (4th-order bandpass NTF); fourth-order bandpass "
                    "VQ with the restriction ran away in our form and is not part of the lab")
    return pr


RUNNERS = {"highorder": part_highorder, "segmented": part_segmented, "segdwa": part_segdwa, "isi": part_isi,
           "bandpass": part_bandpass}


_JOBS: list = []     # (part, cfg, impl) set before forking; workers get it by inheritance


def _run_idx(i):
    p, cfg, impl = _JOBS[i]
    t0 = time.time()
    try:
        pr = RUNNERS[p](cfg, impl)
    except NotImplementedError as e:
        return p, None, str(e) or "not implemented"
    except Exception as e:       # a student's function broke the part
        return p, None, f"{type(e).__name__}: {e}"
    pr.extra["seconds"] = round(time.time() - t0, 2)
    return p, pr, None


def run_parts(parts, cfg, impl, jobs=None):
    """Run parts, two at a time in forked workers (SLAB_JOBS, default 2).

    Returns [(part, PartResult or None, error or None)] in the order asked."""
    import os
    jobs = int(os.environ.get("SLAB_JOBS", "2")) if jobs is None else jobs
    _JOBS[:] = [(p, cfg, impl) for p in parts]
    try:
        if jobs > 1 and len(parts) > 1:
            try:
                import multiprocessing as mp
                ctx = mp.get_context("fork")
                # longest first so the two workers end together
                order = sorted(range(len(parts)), key=lambda i: -COST.get(parts[i], 1))
                with ctx.Pool(min(jobs, len(parts))) as pool:
                    got = dict((i, r) for i, r in zip(order, pool.map(_run_idx, order, chunksize=1)))
                return [got[i] for i in range(len(parts))]
            except (ValueError, OSError, ImportError):
                pass
        return [_run_idx(i) for i in range(len(parts))]
    finally:
        _JOBS.clear()


COST = {"highorder": 22, "segmented": 19, "bandpass": 7, "isi": 6, "segdwa": 1}   # seconds, 2^16 samples
