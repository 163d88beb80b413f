"""Lab 6: the 4-bit SAR quantizer (cells/sar4, rtl/sar4.v) at transistor level.

Benches (all decks through slab.spice, at most two ngspice at once):
  logic     Yosys onto sg13g2_stdcell + Icarus check (RTL and gate level), gate netlist -> SPICE
  cells     level shifter delays and sampling-switch on-resistance over the input range
  codes     16 code centres and both sides of the 15 transitions, whole quantizer at transistor
            level (stdcell SAR logic included), several conversions per deck
  fft       coherent record (prime cycles) for SNDR / SFDR / ENOB, analog at transistor level
  supply    average VDDH + VDDL + VREF current at 2 MS/s (from the code decks)
Results: JSON per (bench, corner) under build/sar4/results/ for `slab spec check`.
"""
from __future__ import annotations

import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

import click
import numpy as np

from slab.errors import SlabError
from slab.paths import CELLS, KIT, RTL, build_dir
from slab.spice import Deck, ci_corners, corner_section, get_corner, run_decks

N_BITS = 4
N_UNITS = 15
PHASES = 6                      # 2 sample + 4 bit cycles (rtl/sar4.v)
T_CLK = 83.2e-9                 # 12.02 MHz: 6 cycles = 499.2 ns, 2.003 MS/s
T_START = 5e-9                  # first rising clock edge; reset released 3 ns before it
CELL = CELLS / "sar4"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
DEFAULT_TOL_LSB = 0.25          # transition points: code must be right at +-tol around each one


def conv_rate_hz() -> float:
    return 1.0 / (PHASES * T_CLK)


# ----------------------------------------------------------------------------------------------
# logic


@dataclass
class Logic:
    spice: Path
    n_cells: int
    area_um2: float
    n_transistors: int
    icarus_rtl: str
    icarus_gates: str


def build_logic(check: bool = True) -> Logic:
    """Synthesise rtl/sar4.v, check it in Icarus (RTL and gates), write the SPICE subcircuit."""
    from slab.logic.netlist import to_spice
    from slab.logic.yosys import synthesise
    out = build_dir("sar4", "logic")
    syn = synthesise(RTL / "sar4.v", "sar4", out)
    if syn.latches or syn.loops:
        raise SlabError(f"sar4 synthesis: latches {syn.latches} loops {syn.loops}")
    spice = out / "sar4_logic.spice"
    to_spice(syn.netlist_json, "sar4", spice, subckt="sar4_logic")
    ntr = _count_transistors(syn.cells)
    rtl_log = gate_log = ""
    if check:
        rtl_log = _icarus([RTL / "sar4_tb.v", RTL / "sar4.v"], out / "rtl")
        gate_log = _icarus([RTL / "sar4_tb.v", syn.netlist_v], out / "gates", gate_level=True)
    return Logic(spice, syn.n_cells, syn.area_um2, ntr, rtl_log, gate_log)


def _icarus(srcs: list[Path], outdir: Path, gate_level: bool = False) -> str:
    from slab.logic import icarus
    vvp = icarus.compile(srcs, "sar4_tb", outdir, gate_level=gate_level)
    log = icarus.run(vvp)
    if not any(ln.strip() == "PASS" for ln in log.splitlines()):
        raise SlabError(f"Icarus bench sar4_tb failed: {log.strip().splitlines()[-2:]}")
    return log


def _count_transistors(cells: dict[str, int]) -> int:
    text = (STDCELL / "spice" / "sg13g2_stdcell.spice").read_text()
    per: dict[str, int] = {}
    cur = None
    for ln in text.splitlines():
        s = ln.strip().lower()
        if s.startswith(".subckt"):
            cur = ln.split()[1]
            per[cur] = 0
        elif s.startswith(".ends"):
            cur = None
        elif cur and s.startswith("x") and ("sg13_lv_" in s or "sg13_hv_" in s):
            per[cur] += 1
    return sum(per.get(c, 0) * n for c, n in cells.items())


# ----------------------------------------------------------------------------------------------
# deck pieces


def includes(corner, logic_spice: Path | None) -> str:
    """Corner section (hv, lv, cap) and every subcircuit the quantizer needs."""
    # dac15.spice includes dac_unit.spice itself
    files = [CELLS / "dac" / "dac15.spice",
             CELLS / "comparator" / "comparator.spice", CELL / "ls_up.spice",
             CELL / "ls_down.spice", CELL / "samp_switch.spice", CELL / "sar4.spice"]
    for f in files:
        if not f.exists():
            raise SlabError(f"missing cell netlist {f}")
    lines = [corner_section(corner, "hv,lv", cap=True), ".include sg13g2_stdcell.spice"]
    if logic_spice is not None:
        lines.append(f".include {logic_spice}")
    lines += [f".include {f}" for f in files]
    return "\n".join(lines)


def _pwl(points: list[tuple[float, float]]) -> str:
    return "pwl(" + " ".join(f"{t:.6e} {v:.6f}" for t, v in points) + ")"


def edge(k: int) -> float:
    """Time of rising clock edge k (k = 0 first)."""
    return T_START + k * T_CLK


def end_edge(m: int) -> int:
    """Index of the edge that ends conversion m (reset enters the second sample cycle)."""
    return 4 + PHASES * m


def read_time(m: int) -> float:
    """When conversion m's code is on D0..D3: 4 ns after the edge that ends it."""
    return edge(end_edge(m)) + 4e-9


def vin_pwl(vins: list[float]) -> str:
    """Input held for each conversion; it steps 2 ns after the edge that ends the previous one
    (the sample phase that follows lasts 2 clocks)."""
    pts = [(0.0, vins[0])]
    for m in range(1, len(vins)):
        t = edge(end_edge(m - 1)) + 2e-9
        pts += [(t, vins[m - 1]), (t + 1e-9, vins[m])]
    return _pwl(pts)


def quantizer_deck(name: str, corner, logic_spice: Path, vins: list[float], *,
                   step: float = 1e-9, save_wave: bool = False, group: str = "sar4/codes",
                   meas_supply: bool = True) -> Deck:
    c = get_corner(corner)
    vref = c.vdd
    t_stop = read_time(len(vins) - 1) + 1e-9
    meas = []
    for m in range(len(vins)):
        t = read_time(m)
        for b in range(N_BITS):
            meas.append(f"meas tran c{m}b{b} find v(d{b}) at={t:.6e}")
    if meas_supply:
        # one whole conversion after the first: steady state at 2 MS/s
        # over the whole run from the first edge: bit cycles weigh more than in steady state,
        # so this overstates the 2 MS/s average for single-conversion decks (conservative)
        t0, t1 = edge(0) - 1e-9, read_time(len(vins) - 1)
        for src in ("vh", "vl", "vr", "vi"):
            meas.append(f"meas tran i_{src} avg i({src}) from={t0:.6e} to={t1:.6e}")
    save = "" if save_wave else "save v(d0) v(d1) v(d2) v(d3) v(xq.top) i(vh) i(vl) i(vr) i(vi)"
    wave = f"\nwrite {name}.raw v(xq.top) v(clk) v(d0) v(d1) v(d2) v(d3)" if save_wave else ""
    text = f"""* {name}: sar4 quantizer, {len(vins)} conversions at {c.name}
{includes(c, logic_spice)}
.option klu
VH vddh 0 {vref}
VR vref 0 {vref}
VL vddl 0 {c.vdd_logic}
VC vcm 0 {vref / 2}
VCLK clk 0 pulse(0 {c.vdd_logic} {T_START - 0.1e-9:.6e} 0.2n 0.2n {T_CLK / 2 - 0.2e-9:.6e} {T_CLK:.6e})
VRST rst_n 0 pwl(0 0 {T_START - 3e-9:.6e} 0 {T_START - 2.8e-9:.6e} {c.vdd_logic})
VI vin 0 {vin_pwl(vins)}
XQ vin vcm clk rst_n d0 d1 d2 d3 valid vddh vddl vref 0 sar4
.control
{save}
tran {step:.3e} {t_stop:.6e}
{chr(10).join(meas)}{wave}
.endc
.end
"""
    return Deck(name, text, group=group)


def codes_from(res: dict, n: int, vdd_logic: float) -> list[int]:
    out = []
    for m in range(n):
        code = 0
        for b in range(N_BITS):
            v = res.get(f"c{m}b{b}", math.nan)
            if not math.isfinite(v):
                raise SlabError(f"no output level for conversion {m} bit {b} in {res.get('_deck')}")
            if 0.2 * vdd_logic < v < 0.8 * vdd_logic:
                raise SlabError(f"output bit {b} of conversion {m} at {v:.3f} V, not a logic level")
            code |= (v > vdd_logic / 2) << b
        out.append(code)
    return out


# ----------------------------------------------------------------------------------------------
# running decks


_BENIGN_WARNINGS = ("warning: singular matrix",)


def run_all(decks: list[Deck], desc: str) -> list[dict]:
    """run_decks, accepting one known-benign case: the DC operating point of the stdcell logic
    reports a singular matrix on a PSP noise node and then converges by gmin stepping (the
    transient runs normally). Any other ngspice error still raises."""
    from slab.spice.runner import find_errors, parse_output
    out = []
    for d, r in zip(decks, run_decks(decks, check=False, desc=desc)):
        if "_error" in r:
            log = d.path.with_suffix(".log")
            text = log.read_text(errors="replace") if log.exists() else ""
            errs = [e for e in find_errors(text) if not e.lower().startswith(_BENIGN_WARNINGS)]
            if errs or not text or "gmin stepping completed" not in text.lower() \
                    or "timed out" in r["_error"]:
                raise SlabError(r["_error"])
            r = parse_output(text)
            r.update(_deck=str(d.path), _log=str(log))
        out.append(r)
    return out


# ----------------------------------------------------------------------------------------------
# 16-code bench


@dataclass
class Point:
    kind: str          # "centre" or "transition"
    vin: float
    expect: int
    label: str


def code_points(corner, tol_lsb: float = DEFAULT_TOL_LSB, which: str = "all") -> list[Point]:
    """Code centres (k + 0.5) LSB and both sides of each transition t LSB +- tol (LSB = VREF/16)."""
    c = get_corner(corner)
    lsb = c.vdd / 2 ** N_BITS
    pts = []
    if which in ("all", "centres"):
        pts += [Point("centre", (k + 0.5) * lsb, k, f"c{k:02d}") for k in range(16)]
    if which in ("all", "transitions"):
        for t in range(1, 16):
            pts.append(Point("transition", (t - tol_lsb) * lsb, t - 1, f"t{t:02d}lo"))
            pts.append(Point("transition", (t + tol_lsb) * lsb, t, f"t{t:02d}hi"))
    return pts


def run_codes(corner, logic: Logic, tol_lsb: float = DEFAULT_TOL_LSB, which: str = "all",
              out_dir: Path | None = None) -> dict:
    """One conversion per deck from reset (pointer 0), all points of code_points()."""
    c = get_corner(corner)
    pts = code_points(c, tol_lsb, which)
    decks = [quantizer_deck(f"{c.name}_{p.label}", c, logic.spice, [p.vin],
                            group=f"sar4/codes/{c.name}") for p in pts]
    t0 = time.time()
    res = run_all(decks, desc=f"16-code bench {c.name}")
    rows, fails = [], []
    for p, r in zip(pts, res):
        got = codes_from(r, 1, c.vdd_logic)[0]
        rows.append({"label": p.label, "kind": p.kind, "vin": p.vin, "expect": p.expect, "got": got,
                     "seconds": r.get("_seconds")})
        if got != p.expect:
            fails.append(f"{p.label}: vin {p.vin:.4f} V gave {got}, expected {p.expect}")
    # supply: average over each single-conversion deck (bit cycles only: an upper bound)
    i_total = [-(r["i_vh"] + r["i_vl"] + r["i_vr"]) for r in res
               if all(math.isfinite(r.get(k, math.nan)) for k in ("i_vh", "i_vl", "i_vr"))]
    out = {
        "corner": c.name, "tol_lsb": tol_lsb, "lsb_v": c.vdd / 16, "points": rows,
        "n_points": len(rows), "n_fail": len(fails), "fails": fails,
        "centres_ok": all(r["got"] == r["expect"] for r in rows if r["kind"] == "centre"),
        "transitions_ok": all(r["got"] == r["expect"] for r in rows if r["kind"] == "transition"),
        "supply_current_ua_max": max(i_total) * 1e6 if i_total else math.nan,
        "supply_current_ua_mean": float(np.mean(i_total)) * 1e6 if i_total else math.nan,
        "wall_s": round(time.time() - t0, 1),
        "logic_cells": logic.n_cells, "logic_transistors": logic.n_transistors,
    }
    if out_dir is not None:
        write_result(out_dir, "sar4_codes", c.name, {
            "conversion_rate": conv_rate_hz() / 1e6,
            "supply_current": out["supply_current_ua_mean"]}, out)
    return out


def write_result(out_dir: Path, bench: str, corner: str, figures: dict, extra: dict) -> Path:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    p = out_dir / f"{bench}_{corner}.json"
    p.write_text(json.dumps({"bench": bench, "cell": "sar4", "corner": corner,
                             "figures": figures, "extra": extra}, indent=2, default=float))
    return p
