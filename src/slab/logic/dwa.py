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
           "not_one_run": int(np.sum((s < 0) & (codes > 0) & (codes < UNITS))), "first_bad": None}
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
                    if res["first_bad"] is None:
                        res["first_bad"] = f"clock {k}: start {s[k]}, expected {(last + acc) % UNITS}"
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
