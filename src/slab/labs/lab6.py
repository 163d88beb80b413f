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
OWN_CELLS = ("ls_up.spice", "ls_down.spice", "samp_switch.spice", "sar4_analog.spice", "sar4.spice")

# where the lab's own design files come from: the reference, or a student folder (use_folder)
SRC = {"cells": CELL, "rtl": RTL / "sar4.v"}


def use_folder(folder: Path | None) -> None:
    """Take sar4.v and the sar4 cell netlists from `folder` (a student's work); None = reference."""
    if folder is None:
        SRC.update(cells=CELL, rtl=RTL / "sar4.v")
        return
    folder = Path(folder)
    if not folder.is_dir():
        raise SlabError(f"no such folder: {folder}")
    missing = [f for f in ("sar4.v",) + OWN_CELLS if not (folder / f).exists()]
    if missing:
        raise SlabError(f"{folder}: missing {', '.join(missing)}")
    SRC.update(cells=folder.resolve(), rtl=(folder / "sar4.v").resolve())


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
    syn = synthesise(SRC["rtl"], "sar4", out)
    if syn.latches or syn.loops:
        raise SlabError(f"sar4 synthesis: latches {syn.latches} loops {syn.loops}")
    spice = out / "sar4_logic.spice"
    to_spice(syn.netlist_json, "sar4", spice, subckt="sar4_logic")
    ntr = _count_transistors(syn.cells)
    rtl_log = gate_log = ""
    if check:
        rtl_log = _icarus([RTL / "sar4_tb.v", SRC["rtl"]], out / "rtl")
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
    files = [CELLS / "dac" / "dac15.spice", CELLS / "comparator" / "comparator.spice"]
    files += [SRC["cells"] / f for f in OWN_CELLS]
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
    # top plate (and replica) in the first two bit cycles, 3 ns before the comparator fires:
    # trial 8 (= the sample state), then trial 12 or 4: the step is 4 effective LSB
    for k in (0, 1):
        t = edge(k) + T_CLK / 2 - 3e-9
        meas.append(f"meas tran v_top{k} find v(xq.xana.top) at={t:.6e}")
        meas.append(f"meas tran v_ref{k} find v(xq.xana.refn) at={t:.6e}")
    if meas_supply:
        # over the whole run from the first edge: bit cycles weigh more than in steady state,
        # so this overstates the 2 MS/s average for single-conversion decks (conservative)
        t0, t1 = edge(0) - 1e-9, read_time(len(vins) - 1)
        for src in ("vh", "vl", "vr", "vi"):
            meas.append(f"meas tran i_{src} avg i({src}) from={t0:.6e} to={t1:.6e}")
    save = "" if save_wave else "save v(d0) v(d1) v(d2) v(d3) v(xq.xana.top) v(xq.xana.refn) i(vh) i(vl) i(vr) i(vi)"
    wave = f"\nwrite {name}.raw v(xq.xana.top) v(xq.xana.refn) v(clk) v(d0) v(d1) v(d2) v(d3)" if save_wave else ""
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
        log = d.path.with_suffix(".log")
        stalled = "_error" in r and log.exists() and \
            "timestep too small" in log.read_text(errors="replace").lower()
        if stalled and ".option klu\n" in d.text:
            # trapezoidal integration stalled on a logic edge (seen once at ss, 125 C): run the
            # same deck again with Gear integration, which damps the ringing that stalls it
            d = Deck(d.name, d.text.replace(".option klu\n", ".option klu method=gear\n"),
                     group=d.group, files=d.files, timeout=d.timeout)
            r = run_decks([d], check=False, desc=desc + " (gear retry)")[0]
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


def code_points(corner, tol_lsb: float = DEFAULT_TOL_LSB, which: str = "all",
                lsb: float | None = None) -> list[Point]:
    """Code centres and both sides (+- tol) of each transition, around VCM = VREF/2:
    transition t at VCM + (t - 8) LSB, centre k at VCM + (k - 7.5) LSB. LSB defaults to VREF/16;
    run_codes passes the effective step measured on the top plate (VREF Cu / Ctot)."""
    c = get_corner(corner)
    lsb = lsb or c.vdd / 2 ** N_BITS
    vcm = c.vdd / 2
    pts = []
    if which in ("all", "centres"):
        pts += [Point("centre", vcm + (k - 7.5) * lsb, k, f"c{k:02d}") for k in range(16)]
    if which in ("all", "transitions"):
        for t in range(1, 16):
            pts.append(Point("transition", vcm + (t - 8 - tol_lsb) * lsb, t - 1, f"t{t:02d}lo"))
            pts.append(Point("transition", vcm + (t - 8 + tol_lsb) * lsb, t, f"t{t:02d}hi"))
    return pts


def calibrate(corner, logic: Logic) -> dict:
    """(Diagnostic, not used by the checks.) Effective LSB from the DAC's own step: one conversion just above VCM (bit 3 kept, so the
    bit-2 trial moves the top plate by 4 units); the gain error vs VREF/16 is the parasitic share
    of the top plate (comparator gate, switches)."""
    c = get_corner(corner)
    lsb0 = c.vdd / 2 ** N_BITS
    d = quantizer_deck(f"{c.name}_cal", c, logic.spice, [c.vdd / 2 + 0.5 * lsb0],
                       group=f"sar4/codes/{c.name}")
    r = run_all([d], desc=f"calibration {c.name}")[0]
    step = r["v_top0"] - r["v_top1"]
    if not (0.5 * 4 * lsb0 < step < 1.2 * 4 * lsb0):
        raise SlabError(f"{c.name}: top-plate step for 4 units is {step:.3f} V, expected about "
                        f"{4 * lsb0:.3f} V (is bit 3 kept for VIN just above VCM?)")
    lsb = step / 4
    return {"lsb_v": lsb, "lsb_nominal_v": lsb0, "gain_error_pct": 100 * (lsb / lsb0 - 1),
            "full_scale_v": 16 * lsb, "v_top_sample": r["v_top0"], "v_refn_sample": r["v_ref0"],
            "code": codes_from(r, 1, c.vdd_logic)[0], "seconds": r.get("_seconds")}


def run_codes(corner, logic: Logic, tol_lsb: float = DEFAULT_TOL_LSB, which: str = "all",
              out_dir: Path | None = None) -> dict:
    """One conversion per deck from reset (pointer 0), all points of code_points()."""
    c = get_corner(corner)
    t0 = time.time()
    pts = code_points(c, tol_lsb, which)
    decks = [quantizer_deck(f"{c.name}_{p.label}", c, logic.spice, [p.vin],
                            group=f"sar4/codes/{c.name}") for p in pts]
    res = run_all(decks, desc=f"16-code bench {c.name}")
    rows, fails = [], []
    for p, r in zip(pts, res):
        got = codes_from(r, 1, c.vdd_logic)[0]
        rows.append({"label": p.label, "kind": p.kind, "vin": p.vin, "expect": p.expect, "got": got,
                     "seconds": r.get("_seconds")})
        if got != p.expect:
            fails.append(f"{p.label}: vin {p.vin:.4f} V gave {got}, expected {p.expect}")
    # the DAC's own step: the bit-2 trial moves the top plate by 4 units from the sample state
    steps = [abs(r["v_top0"] - r["v_top1"]) / 4 for r in res
             if math.isfinite(r.get("v_top0", math.nan)) and math.isfinite(r.get("v_top1", math.nan))]
    step = float(np.median(steps)) if steps else math.nan
    # supply: average over each single-conversion deck (bit cycles only: an upper bound)
    i_total = [-(r["i_vh"] + r["i_vl"] + r["i_vr"]) for r in res
               if all(math.isfinite(r.get(k, math.nan)) for k in ("i_vh", "i_vl", "i_vr"))]
    out = {
        "corner": c.name, "tol_lsb": tol_lsb, "lsb_v": c.vdd / 16, "points": rows,
        "dac_step_v": step, "gain_error_pct": 100 * (step / (c.vdd / 16) - 1),
        "n_points": len(rows), "n_fail": len(fails), "fails": fails,
        "centres_ok": _all_or_none([r["got"] == r["expect"] for r in rows if r["kind"] == "centre"]),
        "transitions_ok": _all_or_none([r["got"] == r["expect"] for r in rows
                                        if r["kind"] == "transition"]),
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


def _all_or_none(flags: list[bool]):
    """True/False over the points run; None when that kind of point was not run."""
    return all(flags) if flags else None


def write_result(out_dir: Path, bench: str, corner: str, figures: dict, extra: dict) -> Path:
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    p = out_dir / f"{bench}_{corner}.json"
    p.write_text(json.dumps({"bench": bench, "cell": "sar4", "corner": corner,
                             "figures": figures, "extra": extra}, indent=2, default=float))
    return p


# ----------------------------------------------------------------------------------------------
# FFT bench: analog part at transistor level, SAR logic (the RTL) co-simulated in Icarus


def build_cosim() -> Path:
    """Compile rtl/sar4_cosim.v + the SAR RTL into a shared library for ngspice's d_cosim, with
    ngspice's own `vlnggen` script (Verilator). The installed Icarus has no libvvp, so the
    `ivlng` route does not load here."""
    import shutil
    import subprocess
    from slab.paths import kit_env
    out = build_dir("sar4", "cosim")
    for old in out.glob("*_obj_dir"):
        shutil.rmtree(old)
    shutil.copy(RTL / "sar4_cosim.v", out / "sar4_cosim.v")
    shutil.copy(SRC["rtl"], out / "sar4.v")
    if not shutil.which("verilator"):
        raise SlabError("verilator not found on PATH (needed for the co-simulated FFT bench)")
    # the pointer arithmetic mixes 4- and 5-bit terms on purpose: width warnings are not errors
    cmd = ["ngspice", "vlnggen", "--", "-Wno-WIDTH", "--top-module", "sar4_cosim",
           "sar4_cosim.v", "sar4.v"]
    p = subprocess.run(cmd, cwd=out, env=kit_env(), capture_output=True, text=True, timeout=600)
    so = out / "sar4_cosim.so"
    if not so.exists():
        errs = [ln for ln in (p.stdout + p.stderr).splitlines() if "%Error" in ln]
        raise SlabError("Verilator build for d_cosim failed: " + (errs[0] if errs else p.stderr[-200:]))
    return so


FFT_PHASE = 0.3    # rad at t = 0: keeps samples off the code transitions


def fft_input(corner, n: int, cycles: int, amp_dbfs: float = -0.5):
    c = get_corner(corner)
    fs = conv_rate_hz()
    fin = cycles * fs / n
    amp = c.vdd / 2 * 10 ** (amp_dbfs / 20)
    return fin, amp


def sample_times(n: int, first: int = 1) -> np.ndarray:
    """Sampling instants of conversions first .. first+n-1: the edge that opens the switch."""
    return np.array([edge(PHASES * m) for m in range(first, first + n)])


def fft_deck(name: str, corner, vvp: Path, n: int, cycles: int, amp_dbfs: float = -0.5,
             step: float = 1e-9, group: str = "sar4/fft") -> Deck:
    c = get_corner(corner)
    vref, vl = c.vdd, c.vdd_logic
    fin, amp = fft_input(c, n, cycles, amp_dbfs)
    phase_deg = math.degrees(FFT_PHASE)
    sel = " ".join(f"sel{i}" for i in range(15))
    dsel = " ".join(f"dsel{i}" for i in range(15))
    meas = []
    # conversion 0 settles the circuit from the uic start and is dropped: record = 1 .. n
    for m in range(n + 1):
        t = read_time(m)
        for b in range(N_BITS):
            meas.append(f"meas tran c{m}b{b} find v(d{b}) at={t:.6e}")
    t0m, t1m = edge(PHASES) - 1e-9, edge(PHASES * (n + 1)) - 1e-9
    for src in ("vh", "vl", "vr"):
        meas.append(f"meas tran i_{src} avg i({src}) from={t0m:.6e} to={t1m:.6e}")
    t_stop = read_time(n) + 1e-9
    text = f"""* {name}: sar4 analog part (transistor level) + SAR RTL via Verilator (d_cosim), {n} conversions, {cycles} cycles, {c.name}
{includes(c, None)}
.option klu
VH vddh 0 {vref}
VR vref 0 {vref}
VL vddl 0 {vl}
VC vcm 0 {vref / 2}
VCLK clk 0 pulse(0 {vl} {T_START - 0.1e-9:.6e} 0.2n 0.2n {T_CLK / 2 - 0.2e-9:.6e} {T_CLK:.6e})
* reset: a falling edge for the RTL's asynchronous reset, released before the first clock
VRST rst_n 0 pwl(0 {vl} 0.5n {vl} 0.7n 0 {T_START - 3e-9:.6e} 0 {T_START - 2.8e-9:.6e} {vl})
VI vin 0 sin({vref / 2} {amp:.6f} {fin:.6e} 0 0 {phase_deg:.6f})
XA vin vcm cmp samp cmpclk {sel} vddh vddl vref 0 sar4_analog
.model a2d adc_bridge in_low={0.35 * vl} in_high={0.65 * vl}
.model d2a dac_bridge out_low=0 out_high={vl} t_rise=0.2n t_fall=0.2n
.model sarlog d_cosim simulation="{vvp}"
ABI [clk rst_n cmp] [dclk drst dcmp] a2d
ALOG [dclk drst dcmp] [dsamp dcmpclk {dsel} dd0 dd1 dd2 dd3 dvalid] sarlog
ABO [dsamp dcmpclk {dsel} dd0 dd1 dd2 dd3] [samp cmpclk {sel} d0 d1 d2 d3] d2a
.control
save v(d0) v(d1) v(d2) v(d3) i(vh) i(vl) i(vr) v(vin)
* no operating point: the d_cosim outputs are undefined before the first event
tran {step:.3e} {t_stop:.6e} uic
{chr(10).join(meas)}
.endc
.end
"""
    return Deck(name, text, group=group)


def spectrum_metrics(codes: np.ndarray, cycles: int) -> dict:
    """SNDR, SFDR, ENOB from one coherent record (no window): bin `cycles` is the signal."""
    n = len(codes)
    x = np.asarray(codes, float) - np.mean(codes)
    p = np.abs(np.fft.rfft(x)) ** 2
    p[0] = 0.0
    sig = p[cycles]
    rest = np.delete(p, [0, cycles])
    sndr = 10 * np.log10(sig / rest.sum())
    sfdr = 10 * np.log10(sig / rest.max())
    return {"sndr_db": float(sndr), "sfdr_db": float(sfdr), "enob": float((sndr - 1.76) / 6.02),
            "n": n, "cycles": cycles}


def ideal_codes(corner, n: int, cycles: int, amp_dbfs: float = -0.5) -> np.ndarray:
    c = get_corner(corner)
    fin, amp = fft_input(c, n, cycles, amp_dbfs)
    ts = sample_times(n)
    v = c.vdd / 2 + amp * np.sin(2 * np.pi * fin * ts + FFT_PHASE)
    return np.clip(np.floor(v / (c.vdd / 16)), 0, 15).astype(int)


def run_fft(corner, n: int = 64, cycles: int = 7, amp_dbfs: float = -0.5,
            out_dir: Path | None = None, timeout: float = 3600) -> dict:
    if n < 16 or cycles >= n // 2 or math.gcd(n, cycles) != 1:
        raise SlabError(f"FFT record: need n >= 16 and cycles < n/2 coprime with n (got {n}, {cycles})")
    c = get_corner(corner)
    vvp = build_cosim()
    d = fft_deck(f"{c.name}_n{n}_m{cycles}", c, vvp, n, cycles, amp_dbfs)
    d.timeout = timeout
    t0 = time.time()
    r = run_all([d], desc=f"FFT bench {c.name}")[0]
    codes = np.array(codes_from(r, n + 1, c.vdd_logic)[1:])
    ideal = ideal_codes(c, n, cycles, amp_dbfs)
    met = spectrum_metrics(codes, cycles)
    ref = spectrum_metrics(ideal, cycles)
    i_ua = -(r["i_vh"] + r["i_vl"] + r["i_vr"]) * 1e6
    out = dict(met, corner=c.name, ideal_sndr_db=ref["sndr_db"], ideal_enob=ref["enob"],
               codes=codes.tolist(), ideal=ideal.tolist(),
               code_errors=int(np.sum(codes != ideal)), max_code_error=int(np.max(np.abs(codes - ideal))),
               supply_current_ua=i_ua, i_vddh_ua=-r["i_vh"] * 1e6, i_vddl_ua=-r["i_vl"] * 1e6,
               i_vref_ua=-r["i_vr"] * 1e6, wall_s=round(time.time() - t0, 1),
               note="analog part transistor level; SAR logic is the RTL, Verilator in d_cosim; "
                    "supply current excludes the SAR logic's own VDDL current")
    if out_dir is not None:
        write_result(out_dir, "sar4_fft", c.name, {"conversion_rate": conv_rate_hz() / 1e6}, out)
    return out


# ----------------------------------------------------------------------------------------------
# cell benches: level shifters and sampling switch


def ls_deck(corner) -> Deck:
    c = get_corner(corner)
    vh, vl = c.vdd, c.vdd_logic
    text = f"""* ls_up / ls_down bench at {c.name}: 12 MHz input, 10 fF loads (a unit's two switch gates)
{corner_section(c, "hv,lv", cap=False)}
.include {SRC["cells"] / "ls_up.spice"}
.include {SRC["cells"] / "ls_down.spice"}
VH vddh 0 {vh}
VL vddl 0 {vl}
VIN in 0 pulse(0 {vl} 10n 0.2n 0.2n {T_CLK / 2 - 0.2e-9:.6e} {T_CLK:.6e})
X1 in out outb vddl vddh 0 ls_up
CL1 out 0 10f
CL2 outb 0 10f
X2 out back vddl 0 ls_down
CL3 back 0 5f
.control
tran 20p 180n
meas tran t_up_rise trig v(in) val={vl / 2} rise=1 targ v(out) val={vh / 2} rise=1
meas tran t_up_fall trig v(in) val={vl / 2} fall=1 targ v(out) val={vh / 2} fall=1
meas tran t_upb_fall trig v(in) val={vl / 2} rise=1 targ v(outb) val={vh / 2} fall=1
meas tran t_upb_rise trig v(in) val={vl / 2} fall=1 targ v(outb) val={vh / 2} rise=1
meas tran t_down trig v(out) val={vh / 2} rise=1 targ v(back) val={vl / 2} fall=1
meas tran v_out_hi find v(out) at=40n
meas tran v_out_lo find v(out) at=80n
meas tran v_back_lo find v(back) at=40n
meas tran i_static_hi avg i(vh) from=30n to=50n
meas tran i_static_lo avg i(vh) from=70n to=90n
.endc
.end
"""
    return Deck(f"ls_{c.name}", text, group="sar4/cells")


def switch_deck(corner) -> Deck:
    """On-resistance of samp_switch across the input range (DC, 10 uA forced through it)."""
    c = get_corner(corner)
    vh = c.vdd
    text = f"""* samp_switch on-resistance at {c.name}
{corner_section(c, "hv", cap=False)}
.include {SRC["cells"] / "samp_switch.spice"}
VH vddh 0 {vh}
VA a 0 0
IB 0 b 10u
X1 a b vddh 0 vddh 0 samp_switch
.control
let vmax = {vh}
dc VA 0 {vh} {vh / 33}
let ron = (v(b) - v(a)) / 10u
meas dc ron_max max ron
meas dc ron_min min ron
.endc
.end
"""
    return Deck(f"sw_{c.name}", text, group="sar4/cells")


def run_cells(corners=None, out_dir: Path | None = None) -> dict:
    cs = [get_corner(x) for x in (corners or [c.name for c in ci_corners()])]
    decks = [ls_deck(c) for c in cs] + [switch_deck(c) for c in cs]
    res = run_all(decks, desc="sar4 cell benches")
    out = {}
    for i, c in enumerate(cs):
        ls, sw = res[i], res[len(cs) + i]
        d = {k: ls.get(k, math.nan) for k in ("t_up_rise", "t_up_fall", "t_upb_fall", "t_upb_rise",
                                                "t_down", "v_out_hi", "v_out_lo", "v_back_lo",
                                                "i_static_hi", "i_static_lo")}
        d["ls_delay_max_s"] = max(d["t_up_rise"], d["t_up_fall"], d["t_upb_fall"], d["t_upb_rise"])
        d["ron_max_ohm"] = sw.get("ron_max", math.nan)
        d["ron_min_ohm"] = sw.get("ron_min", math.nan)
        out[c.name] = d
        if out_dir is not None:
            write_result(out_dir, "sar4_cells", c.name, {}, d)
    return out


# ----------------------------------------------------------------------------------------------
# command line


BENCHES = ("logic", "cells", "codes", "fft")


def run_lab(benches, corners, which="all", tol=DEFAULT_TOL_LSB, fft_n=64, fft_cycles=7,
            out_dir: Path | None = None) -> dict:
    out: dict = {}
    logic = None
    if "logic" in benches or "codes" in benches:
        logic = build_logic(check="logic" in benches)
        out["logic"] = {"cells": logic.n_cells, "area_um2": logic.area_um2,
                        "transistors": logic.n_transistors,
                        "icarus": [ln for ln in (logic.icarus_rtl + logic.icarus_gates).splitlines()
                                   if ln.startswith("sar4_tb")]}
        click.echo(f"logic: {logic.n_cells} cells, {logic.area_um2:.0f} um2, "
                   f"{logic.n_transistors} transistors; Icarus: {out['logic']['icarus']}")
    if "cells" in benches:
        out["cells"] = run_cells(corners, out_dir)
        for cn, d in out["cells"].items():
            click.echo(f"cells {cn}: ls_up delay max {d['ls_delay_max_s'] * 1e9:.2f} ns, ls_down "
                       f"{d['t_down'] * 1e9:.2f} ns, switch Ron {d['ron_min_ohm']:.0f}-{d['ron_max_ohm']:.0f} ohm")
    if "codes" in benches:
        out["codes"] = {}
        for cn in corners:
            r = run_codes(cn, logic, tol, which, out_dir)
            out["codes"][cn] = r
            click.echo(f"codes {cn}: {r['n_points'] - r['n_fail']}/{r['n_points']} right "
                       f"(tolerance +-{tol} LSB), supply {r['supply_current_ua_mean']:.1f} uA, "
                       f"{r['wall_s']} s")
            for f in r["fails"]:
                click.echo(f"  {f}")
    if "fft" in benches:
        out["fft"] = {}
        for cn in corners:
            r = run_fft(cn, fft_n, fft_cycles, out_dir=out_dir)
            out["fft"][cn] = r
            click.echo(f"fft {cn}: SNDR {r['sndr_db']:.2f} dB (ideal 4-bit on the same samples "
                       f"{r['ideal_sndr_db']:.2f}), SFDR {r['sfdr_db']:.2f} dB, ENOB {r['enob']:.2f}, "
                       f"{r['code_errors']} codes off the ideal, {r['wall_s']} s")
    return out


@click.command(context_settings=dict(help_option_names=["-h", "--help"]))
@click.argument("folder", required=False, type=click.Path(path_type=Path))
@click.option("--ref", is_flag=True, help="Run on the reference design (default when no FOLDER).")
@click.option("--bench", "benches", default="logic,cells,codes",
              help=f"Comma list of {', '.join(BENCHES)} (fft is long: minutes).")
@click.option("--corner", "corners", multiple=True,
              help="Corner name from spec/corners.yaml (repeatable); default tt_27_3v3.")
@click.option("--which", type=click.Choice(["all", "centres", "transitions"]), default="all",
              help="Which points of the 16-code bench.")
@click.option("--tol", type=float, default=DEFAULT_TOL_LSB, show_default=True,
              help="Transition tolerance in LSB.")
@click.option("--fft-n", type=int, default=64, show_default=True)
@click.option("--fft-cycles", type=int, default=7, show_default=True)
@click.option("--json", "json_dir", type=click.Path(path_type=Path), default=None,
              help="Folder for the bench JSON files (default build/sar4/results).")
def cli(folder, ref, benches, corners, which, tol, fft_n, fft_cycles, json_dir):
    """Lab 6: the 4-bit SAR quantizer (reference, or the design files in FOLDER)."""
    if folder is not None and ref:
        raise SlabError("give either FOLDER or --ref, not both")
    bl = [b.strip() for b in benches.split(",") if b.strip()]
    bad = [b for b in bl if b not in BENCHES]
    if bad:
        raise SlabError(f"unknown bench {', '.join(bad)} (choose from {', '.join(BENCHES)})")
    if not 0 < tol < 0.5:
        raise SlabError("--tol must be between 0 and 0.5 LSB")
    cs = list(corners) or ["tt_27_3v3"]
    for cn in cs:
        get_corner(cn)
    use_folder(folder)
    out_dir = json_dir or build_dir("sar4", "results")
    res = run_lab(bl, cs, which, tol, fft_n, fft_cycles, out_dir)
    (Path(out_dir) / "lab6_summary.json").write_text(json.dumps(res, indent=2, default=float))
    click.echo(f"results: {out_dir}")
