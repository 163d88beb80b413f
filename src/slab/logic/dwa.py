"""DWA pointer: testbench driver and the checks shared by lab 4 and its grader.

The reference behaviour is lab 1's `slab.dem.selectors.dwa`: with pointer p, code v selects units
p .. p+v-1 (mod 15) and p <- (p + v) mod 15. The RTL registers its outputs: the selection for code k
is on `sel` one clock later (rtl/dwa.v documents the ports).
"""
from __future__ import annotations

import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from slab.errors import SlabError
from slab.logic import icarus
from slab.paths import RTL

UNITS = 15
PORTS = {"clk": ("input", 1), "rst_n": ("input", 1), "code": ("input", 4), "sel": ("output", 15)}
TB = RTL / "tb_dwa.v"
MISMATCH_SIGMA = 0.01        # unit weights 1 + 1 % random mismatch for the slope fit
WEIGHT_SEED = 4
SLOPE_MIN_DB_DEC = 15.0      # first-order shaping is +20 dB/dec; a static or stuck selection is far below


def port_errors(ports: dict[str, tuple[str, int]]) -> list[str]:
    """What is wrong with a module's ports against the documented interface (empty if right)."""
    errs = []
    for n, (d, w) in PORTS.items():
        if n not in ports:
            errs.append(f"missing {d} {n}" + (f"[{w - 1}:0]" if w > 1 else ""))
        elif ports[n] != (d, w):
            errs.append(f"{n} is {ports[n][0]} of {ports[n][1]} bits, expected {d} of {w}")
    extra = sorted(set(ports) - set(PORTS))
    if extra:
        errs.append("unexpected ports " + ", ".join(extra))
    return errs


def reference_sel(codes) -> np.ndarray:
    from slab.dem.selectors import dwa
    return dwa(np.asarray(codes), UNITS)


def write_codes(codes, path: Path) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{int(c):x}\n" for c in codes))
    return path


@dataclass
class SimRun:
    codes: np.ndarray
    sel: np.ndarray              # (N, 15) 0/1
    reset_sel: int               # selection word read during reset
    seconds: float
    problems: list[str] = field(default_factory=list)


def parse_tb(text: str, codes) -> SimRun:
    """Parse the testbench lines; SlabError if the run is cut short or the selection is X/Z."""
    codes = np.asarray(codes)
    rows, reset = [], None
    for ln in text.splitlines():
        t = ln.split()
        if not t:
            continue
        if t[0] == "R" and len(t) == 2:
            reset = t[1]
        elif t[0] == "S" and len(t) == 3:
            rows.append((int(t[1]), t[2]))
    if "DONE" not in text:
        raise SlabError(f"simulation stopped after {len(rows)} of {codes.size} clocks (no DONE line)")
    if len(rows) != codes.size:
        raise SlabError(f"testbench printed {len(rows)} clocks, expected {codes.size}")
    bad = [i for i, (_, h) in enumerate(rows) if any(ch in h.lower() for ch in "xz")]
    if bad:
        raise SlabError(f"sel holds X or Z at {len(bad)} clocks (first at clock {bad[0]}: {rows[bad[0]][1]})")
    words = np.array([int(h, 16) for _, h in rows], dtype=np.int64)
    sel = ((words[:, None] >> np.arange(UNITS)[None, :]) & 1).astype(np.int8)
    r = -1 if reset is None or any(ch in reset.lower() for ch in "xz") else int(reset, 16)
    return SimRun(codes, sel, r, 0.0)


def simulate(sources: list[Path], codes, outdir: Path, gate_level: bool = False,
             timeout: float = 120) -> SimRun:
    """Run tb_dwa on `sources` (RTL, or a gate netlist with gate_level=True) with the given codes."""
    t0 = time.time()
    outdir = Path(outdir).resolve()
    hexf = write_codes(codes, outdir / "codes.hex")
    vvp = icarus.compile([TB, *sources], "tb_dwa", outdir,
                         defines={"CODES": f'"{hexf}"', "NCODES": len(codes)}, gate_level=gate_level,
                         timeout=timeout)
    text = icarus.run(vvp, timeout=timeout)
    r = parse_tb(text, codes)
    r.seconds = time.time() - t0
    return r


# ---- checks on a selection sequence (each returns numbers; pass/fail is decided by the caller) ----

def sum_errors(codes, sel) -> int:
    """Clocks where the number of selected units differs from the code."""
    return int(np.sum(sel.sum(axis=1) != np.asarray(codes)))


def starts(sel) -> np.ndarray:
    """First unit of the circular run of ones in each row; -1 if 0 or 15 units or not one run."""
    s = np.full(sel.shape[0], -1)
    rolled = np.roll(sel, 1, axis=1)
    begin = (sel == 1) & (rolled == 0)       # a one whose left (circular) neighbour is zero
    one_run = begin.sum(axis=1) == 1
    s[one_run] = np.argmax(begin[one_run], axis=1)
    return s


def pointer_steps(codes, sel) -> dict:
    """Compare each observed start with the previous one plus the codes in between (mod 15).

    Split into steps that cross the end of the array (wrap) and steps that do not (advance)."""
    codes = np.asarray(codes)
    s = starts(sel)
    res = {"wrap_steps": 0, "wrap_bad": 0, "advance_steps": 0, "advance_bad": 0,
           "not_one_run": int(np.sum((s < 0) & (codes > 0) & (codes < UNITS))),
           "wrap_first": None, "advance_first": None}
    last, acc = None, 0
    for k in range(codes.size):
        if s[k] >= 0:
            if last is not None:
                wrap = last + acc >= UNITS
                ok = s[k] == (last + acc) % UNITS
                key = "wrap" if wrap else "advance"
                res[f"{key}_steps"] += 1
                if not ok:
                    res[f"{key}_bad"] += 1
                    if res[f"{key}_first"] is None:
                        res[f"{key}_first"] = (f"clock {k}: start {s[k]} after start {last} + {acc}, "
                                               f"expected {(last + acc) % UNITS}")
            last, acc = int(s[k]), 0
        acc += int(codes[k])
    return res


def usage_spread(sel) -> tuple[int, np.ndarray]:
    """max - min of the per-unit use counts over the run (DWA keeps it at most 1)."""
    n = sel.sum(axis=0)
    return int(n.max() - n.min()), n


def weights(seed: int = WEIGHT_SEED) -> np.ndarray:
    return 1 + MISMATCH_SIGMA * np.random.default_rng(seed).standard_normal(UNITS)


def slope(sel, osr: int) -> dict:
    """Lab 1's spectral metrics of the selection sequence with mismatched unit weights."""
    from slab.dem.metrics import selection_metrics
    return selection_metrics(sel, weights(), osr)


def long_codes(n: int, osr: int, seed: int = 1) -> tuple[np.ndarray, dict]:
    """The lab-1 modulator codes (mid-range codes only: random_codes covers 0 and 15)."""
    from slab.dem.modulator import codes
    c, info = codes(n, osr, seed)
    return np.asarray(c, dtype=np.int64), info


def random_codes(n: int, seed: int = 7) -> np.ndarray:
    """Uniform random codes 0..15 (usage-count check; every code and many wraps)."""
    return np.random.default_rng(seed).integers(0, UNITS + 1, n)


# ---- transistor-level run of the gate netlist ----

TRAN_TEMPLATE = RTL.parent / "cells" / "dwa" / "tran.spice.j2"
# Wraps several times and hits 0, 15 and a step that lands exactly on the end of the array.
TRAN_CODES = [7, 8, 15, 0, 14, 1, 9, 13, 2, 11, 5, 12, 3, 6, 10, 4, 15, 9, 7, 14, 1, 0, 8]
C_LOAD = 5e-15
LEVEL_MARGIN = 0.1           # a line must sit within 10 % of VDD of its rail when measured


def clock_hz() -> float:
    """The SAR clock of the hand analysis: the DWA gets one SAR phase to update the selection."""
    try:
        from slab.hand import estimates
        return float(estimates()["sar_clock_hz"])
    except (ImportError, KeyError):
        return 12e6   # 2 MS/s x 6 SAR phases


def tran_deck(spice_netlist: Path, corner: str, codes=TRAN_CODES, f_clk: float | None = None,
              group: str = "lab4/tran", name: str | None = None, steps_per_clock: int = 20):
    """A slab.spice Deck for one corner; returns (deck, probes) with probes[(k, i)] = meas name."""
    from slab.spice import Deck, get_corner, render_file
    c = get_corner(corner)
    f = f_clk or clock_hz()
    t_clk = 1.0 / f
    t_edge = 0.2e-9
    vdd = c.vdd_logic
    n_reset = 2
    t_rel = n_reset * t_clk                  # reset released on a falling edge
    margin = min(1e-9, t_clk / 20)
    codes = [int(x) for x in codes]
    # falling edges at m*T, rising edges at m*T + T/2
    pwl = []
    for b in range(4):
        pts = [(0.0, 0.0)]
        level = 0.0
        for k, v in enumerate(codes):
            new = vdd if (v >> b) & 1 else 0.0
            if new != level:
                t = (n_reset + k) * t_clk
                pts += [(t, level), (t + t_edge, new)]
                level = new
        pwl.append(" ".join(f"{t:.6g} {v:.4g}" for t, v in pts))
    probes, names = [], {}
    for i in range(UNITS):     # during reset, before release
        nm = f"r_{i}"
        probes.append((nm, f"sel_{i}", f"{t_rel - margin:.6g}"))
        names[("r", i)] = nm
    for k in range(len(codes)):
        t = (n_reset + k + 1) * t_clk + t_clk / 2 - margin
        for i in range(UNITS):
            nm = f"s{k}_{i}"
            probes.append((nm, f"sel_{i}", f"{t:.6g}"))
            names[(k, i)] = nm
    t_stop = (n_reset + len(codes) + 1) * t_clk + t_clk / 2
    text = render_file(TRAN_TEMPLATE, corner=c.name, f_clk=f, vdd=vdd, t_clk=f"{t_clk:.6g}",
                       t_half=t_clk / 2, t_edge=t_edge, t_rel=t_rel, code_pwl=pwl, c_load=C_LOAD,
                       probes=probes, margin=margin, t_stop=f"{t_stop:.6g}", t_step="0.1n",
                       t_max=f"{t_clk / steps_per_clock:.4g}")
    deck = Deck(name or c.name, text, group=group, files={"dwa.spice": Path(spice_netlist).read_text()},
                timeout=1200)
    return deck, names


def tran_check(result: dict, names: dict, corner: str, codes=TRAN_CODES) -> dict:
    """Compare every measured line with the reference selection; levels must sit near the rails."""
    from slab.spice import get_corner
    vdd = get_corner(corner).vdd_logic
    ref = reference_sel(codes)
    wrong, undefined, worst = [], 0, vdd
    for (k, i), nm in names.items():
        v = result.get(nm, float("nan"))
        want = 0 if k == "r" else int(ref[k, i])
        if not np.isfinite(v):
            undefined += 1
            continue
        dist = abs(v - (vdd if want else 0.0))
        worst = min(worst, vdd - dist)
        if dist > LEVEL_MARGIN * vdd:
            if dist < (1 - LEVEL_MARGIN) * vdd:
                undefined += 1
            wrong.append(f"{'reset' if k == 'r' else f'clock {k}'} sel[{i}]={v:.2f} V want {want}")
    return {"lines_checked": len(names), "wrong": len(wrong), "undefined": undefined,
            "first_wrong": wrong[0] if wrong else None, "worst_level_v": worst,
            "ivdd_avg_ua": -1e6 * result.get("ivdd_avg", float("nan")),
            "seconds": result.get("_seconds"), "vdd": vdd, "clocks": len(codes)}
