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
import re
import math
import sys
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

# where the lab's own design files come from: the reference, or a student folder (use_folder);
# "analog": a netlist defining sar4_analog that replaces the schematic one (post-layout, see
# use_analog); "analog_kind": how it is named in results ("schematic", "partial_pex", "pex")
SRC = {"cells": CELL, "rtl": RTL / "sar4.v", "analog": None, "analog_kind": "schematic", "analog_source": "",
       "run": ""}   # run: a folder of its own for one command-line run (its decks clash with no other)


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


def _subckts(path: Path) -> set[str]:
    return {ln.split()[1].lower() for ln in Path(path).read_text(errors="replace").splitlines()
            if ln.strip().lower().startswith(".subckt") and len(ln.split()) > 1}


def use_analog(netlist: Path | None, kind: str = "pex") -> None:
    """Swap the schematic sar4_analog for `netlist` (an extracted subckt `sar4_analog`, same pins
    VIN VCM CMP SAMP CMPCLK SEL0..SEL14 VDDH VDDL VREF VSS); None = schematic again."""
    if netlist is None:
        SRC.update(analog=None, analog_kind="schematic", analog_source="")
        return
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SlabError(f"no such analog netlist: {netlist}")
    want = ["vin", "vcm", "cmp", "samp", "cmpclk"] + [f"sel{i}" for i in range(15)] + \
        ["vddh", "vddl", "vref", "vss"]
    for ln in netlist.read_text(errors="replace").splitlines():
        t = ln.split()
        if len(t) > 1 and t[0].lower() == ".subckt" and t[1].lower() == "sar4_analog":
            pins = [w.lower() for w in t[2:] if "=" not in w]
            if pins != want:
                raise SlabError(f"{netlist}: sar4_analog pins {' '.join(pins)} differ from the "
                                f"schematic's {' '.join(want)}")
            break
    else:
        raise SlabError(f"{netlist}: no .subckt sar4_analog in it")
    # a snapshot: every deck of the run reads the same netlist even if the layout is re-extracted
    # meanwhile (the source and its time stamp head the copy)
    import datetime as _dt
    snap = build_dir("sar4", kind) / "sar4_analog_view.spice"
    if netlist.resolve() != snap.resolve():
        stamp = _dt.datetime.fromtimestamp(netlist.stat().st_mtime).isoformat(timespec="seconds")
        snap.write_text(f"* snapshot of {netlist.resolve()} ({stamp})\n" + netlist.read_text(errors="replace"))
    SRC.update(analog=snap.resolve(), analog_kind=kind, analog_source=str(netlist.resolve()))


def suffix() -> str:
    """Bench-name suffix of the analog view in use: '' (schematic), '_pex' or '_partial_pex'."""
    k = SRC["analog_kind"]
    return "" if k == "schematic" else f"_{k}"


def _source_tag() -> str:
    """'ref' for the reference design, 'student_<hash>' for a folder (use_folder)."""
    if SRC["cells"] == CELL:
        return "ref"
    import hashlib
    return "student_" + hashlib.sha1(str(SRC["cells"]).encode()).hexdigest()[:10]


def _group(*parts: str) -> str:
    """Deck folder under build/: sar4/<bench>/... for the reference's schematic view,
    sar4/<view>/<bench>/... for an extracted one, sar4/student_<hash>/... for a student's folder
    (all inside build/sar4, the grader's writable folder)."""
    k = SRC["analog_kind"]
    tag = _source_tag()
    return "/".join(("sar4",) + (() if tag == "ref" else (tag,)) + ((SRC["run"],) if SRC["run"] else ())
                    + (() if k == "schematic" else (k,)) + parts)


def probe_nets() -> tuple[str | None, str | None]:
    """Top plate and reference replica as nets inside xq.xana (xa. in the FFT bench), or None
    when the analog netlist in use has no such net (an extracted one may rename them)."""
    if SRC["analog"] is None:
        return "top", "refn"
    text = SRC["analog"].read_text(errors="replace").lower()
    body = text.split(".subckt sar4_analog", 1)[1].split(".ends", 1)[0]
    import re
    toks = set(re.findall(r"[^\s=]+", body))
    return ("top" if "top" in toks else None), ("refn" if "refn" in toks else None)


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
    # one folder per design source: a student's folder graded beside a reference run must not
    # overwrite the reference's gate netlist that the reference's decks include (it did: a planted
    # stuck bit showed up in a concurrent reference run)
    out = build_dir("sar4", "logic", _source_tag())
    syn = synthesise(SRC["rtl"], "sar4", out)
    if syn.latches or syn.loops:
        raise SlabError(f"sar4 synthesis: latches {syn.latches} loops {syn.loops}")
    # and one gate netlist per process: the decks of this run read exactly this one
    import os
    spice = out / f"sar4_logic_{os.getpid()}.spice"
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
    if SRC["analog"] is not None:
        # the analog netlist brings sar4_analog and whatever it defines itself (an extracted
        # comparator, or everything when flat); the schematic files add only what is still missing
        mine = _subckts(SRC["analog"])
        files = [f for f in files if f.name != "sar4_analog.spice" and not (_subckts(f) & mine)]
        files.append(SRC["analog"])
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
                   meas_supply: bool = True, supply_from: int | None = None) -> Deck:
    """The whole quantizer (stdcell logic at transistor level), one conversion per entry of vins.
    Supply current: averaged from the first edge (supply_from=None: bit cycles weigh more, an
    upper bound for single-conversion decks) or over whole conversions from the end of
    conversion `supply_from` to the end of the last (the 2 MS/s steady-state average)."""
    c = get_corner(corner)
    vref = c.vdd
    t_stop = read_time(len(vins) - 1) + 1e-9
    meas = []
    for m in range(len(vins)):
        t = read_time(m)
        for b in range(N_BITS):
            meas.append(f"meas tran c{m}b{b} find v(d{b}) at={t:.6e}")
    # top plate and replica in each bit cycle of the first conversion, 3 ns before the
    # comparator fires (settled DAC): trial 8 (= the sample state), then 12 or 4, ...
    top, refn = probe_nets()
    probes = [f"xq.xana.{n}" for n in (top, refn) if n]
    if top and refn:
        for k in range(N_BITS):
            t = edge(k) + T_CLK / 2 - 3e-9
            meas.append(f"meas tran v_top{k} find v(xq.xana.{top}) at={t:.6e}")
            meas.append(f"meas tran v_ref{k} find v(xq.xana.{refn}) at={t:.6e}")
    if meas_supply:
        if supply_from is None:
            t0, t1 = edge(0) - 1e-9, read_time(len(vins) - 1)
        else:
            t0, t1 = edge(end_edge(supply_from)), edge(end_edge(len(vins) - 1))
        for src in ("vh", "vl", "vr", "vi"):
            meas.append(f"meas tran i_{src} avg i({src}) from={t0:.6e} to={t1:.6e}")
    pv = " ".join(f"v({x})" for x in probes)
    save = "" if save_wave else f"save v(d0) v(d1) v(d2) v(d3) {pv} i(vh) i(vl) i(vr) i(vi)"
    wave = f"\nwrite {name}.raw {pv} v(clk) v(d0) v(d1) v(d2) v(d3)" if save_wave else ""
    text = f"""* {name}: sar4 quantizer ({SRC['analog_kind']} sar4_analog), {len(vins)} conversions at {c.name}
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


def run_all(decks: list[Deck], desc: str, keep_errors: bool = False,
            jobs: int | None = None) -> list[dict]:
    """run_decks, accepting one known-benign case: the DC operating point of the stdcell logic
    reports a singular matrix on a PSP noise node and then converges by gmin stepping (the
    transient runs normally). Any other ngspice error still raises."""
    from slab.spice.runner import find_errors, parse_output
    out = []
    for d, r in zip(decks, run_decks(decks, jobs=jobs, check=False, desc=desc)):
        log = d.path.with_suffix(".log")
        stalled = "_error" in r and log.exists() and \
            "timestep too small" in log.read_text(errors="replace").lower()
        if stalled and ".option klu\n" in d.text:
            # trapezoidal integration stalled on a logic edge (seen once at ss, 125 C): run the
            # same deck again with Gear integration, which damps the ringing that stalls it
            d = Deck(d.name, d.text.replace(".option klu\n", ".option klu method=gear\n"),
                     group=d.group, files=d.files, timeout=d.timeout)
            r = run_decks([d], check=False, desc=desc + " (gear retry)")[0]
        log = d.path.with_suffix(".log")
        no_op = "_error" in r and log.exists() and \
            "source stepping failed" in log.read_text(errors="replace").lower()
        if no_op and "rshunt" not in d.text:
            # no DC operating point at all (gmin and source stepping fail on a PSP internal node;
            # seen on the extracted block at c11 at tt and ss, c15 at ff): 1e10 ohm from every node
            # to ground (1e12 was not enough at ff). On the 2 pF top plate that is a 20 ms time
            # constant: 31 uV (0.00015 LSB) of droop over a conversion.
            d = Deck(d.name, re.sub(r"^\.option klu(.*)$", r".option klu\1 rshunt=1e10", d.text, count=1,
                                    flags=re.M), group=d.group, files=d.files, timeout=d.timeout)
            r = run_decks([d], check=False, desc=desc + " (rshunt retry)")[0]
        if "_error" in r:
            log = d.path.with_suffix(".log")
            text = log.read_text(errors="replace") if log.exists() else ""
            errs = [e for e in find_errors(text) if not e.lower().startswith(_BENIGN_WARNINGS)]
            if errs or not text or "gmin stepping completed" not in text.lower() \
                    or "timed out" in r["_error"]:
                if keep_errors:   # the caller records the point as failed and goes on
                    out.append(r)
                    continue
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
                       group=_group("codes", c.name))
    r = run_all([d], desc=f"calibration {c.name}")[0]
    step = r["v_top0"] - r["v_top1"]
    if not (0.5 * 4 * lsb0 < step < 1.2 * 4 * lsb0):
        raise SlabError(f"{c.name}: top-plate step for 4 units is {step:.3f} V, expected about "
                        f"{4 * lsb0:.3f} V (is bit 3 kept for VIN just above VCM?)")
    lsb = step / 4
    return {"lsb_v": lsb, "lsb_nominal_v": lsb0, "gain_error_pct": 100 * (lsb / lsb0 - 1),
            "full_scale_v": 16 * lsb, "v_top_sample": r["v_top0"], "v_refn_sample": r["v_ref0"],
            "code": codes_from(r, 1, c.vdd_logic)[0], "seconds": r.get("_seconds")}


def trial_codes(code: int) -> list[int]:
    """The four trial codes (MSB first) the SAR tries on its way to `code`."""
    return [((code >> (N_BITS - k)) << (N_BITS - k)) | (1 << (N_BITS - 1 - k)) for k in range(N_BITS)]


def transition_estimate(vin: float, code: int, t: int, res: dict) -> float:
    """Where transition t lies, from one conversion near it: the bit cycle whose trial is t
    compares TOP = VIN + (8 - t) step with REFN (= VCM + kick), so the comparator flips at
    VIN - (V(TOP) - V(REFN)) measured 3 ns before its strobe (DAC gain, charge injection and the
    replica's mismatch included; the comparator's own offset, 0.3 mV post-layout, is not)."""
    for k, tr in enumerate(trial_codes(code)):
        if tr == t:
            vt, vr = res.get(f"v_top{k}", math.nan), res.get(f"v_ref{k}", math.nan)
            return vin - (vt - vr)
    return math.nan


def run_codes(corner, logic: Logic, tol_lsb: float = DEFAULT_TOL_LSB, which: str = "all",
              out_dir: Path | None = None, labels: list[str] | None = None,
              jobs: int | None = None) -> dict:
    """One conversion per deck from reset (pointer 0), the points of code_points() (only those
    named in `labels` when given, e.g. a short form). A deck that fails counts as a wrong point
    (its error is kept in `fails`); the others' results are kept."""
    c = get_corner(corner)
    t0 = time.time()
    pts = code_points(c, tol_lsb, which)
    if labels is not None:
        unknown = set(labels) - {p.label for p in pts}
        if unknown:
            raise SlabError(f"unknown code points {', '.join(sorted(unknown))}")
        pts = [p for p in pts if p.label in labels]
    decks = [quantizer_deck(f"{c.name}_{p.label}", c, logic.spice, [p.vin],
                            group=_group("codes", c.name)) for p in pts]
    res = run_all(decks, f"16-code bench {c.name}{suffix()}", keep_errors=True, jobs=jobs)
    lsb = c.vdd / 2 ** N_BITS
    rows, fails = [], []
    for p, r in zip(pts, res):
        if "_error" in r:
            got, err = None, r["_error"].splitlines()[0][:200]
            fails.append(f"{p.label}: vin {p.vin:.4f} V: deck failed: {err}")
        else:
            got = codes_from(r, 1, c.vdd_logic)[0]
            if got != p.expect:
                fails.append(f"{p.label}: vin {p.vin:.4f} V gave {got}, expected {p.expect}")
        row = {"label": p.label, "kind": p.kind, "vin": p.vin, "expect": p.expect, "got": got,
               "seconds": r.get("_seconds")}
        if p.kind == "transition" and got is not None:
            t = int(p.label[1:3])
            vt = transition_estimate(p.vin, got, t, r)
            row["transition_v"] = vt
            row["transition_err_lsb"] = (vt - t * lsb) / lsb if math.isfinite(vt) else math.nan
        rows.append(row)
    # transition error per transition: mean of the estimates from every conversion whose SAR
    # tried that code (its own two sides, and the centres on either side: each of the 15
    # transitions is tried by the conversions of the codes just below and above it)
    terr: dict[int, list[float]] = {}
    for row, r in zip(rows, res):
        if row["got"] is None:
            continue
        for t in trial_codes(row["got"]):
            vt = transition_estimate(row["vin"], row["got"], t, r)
            if math.isfinite(vt) and abs(vt - row["vin"]) < 1.01 * lsb:
                terr.setdefault(t, []).append((vt - t * lsb) / lsb)
    t_err = {t: float(np.mean(v)) for t, v in sorted(terr.items())}
    # the same transitions with the gain and offset taken out (end-point fit over t = 1 .. 15):
    # integral non-linearity, which a gain error of the DAC (top-plate parasitics) does not move
    inl: dict[int, float] = {}
    if 1 in t_err and 15 in t_err:
        a, b = t_err[1], t_err[15]
        inl = {t: e - (a + (b - a) * (t - 1) / 14) for t, e in t_err.items()}
    # the DAC's own step: the bit-2 trial moves the top plate by 4 units from the sample state
    ok_res = [r for r in res if "_error" not in r]
    steps = [abs(r["v_top0"] - r["v_top1"]) / 4 for r in ok_res
             if math.isfinite(r.get("v_top0", math.nan)) and math.isfinite(r.get("v_top1", math.nan))]
    step = float(np.median(steps)) if steps else math.nan
    # supply: average over each single-conversion deck (bit cycles only: an upper bound)
    i_total = [-(r["i_vh"] + r["i_vl"] + r["i_vr"]) for r in ok_res
               if all(math.isfinite(r.get(k, math.nan)) for k in ("i_vh", "i_vl", "i_vr"))]
    out = {
        "corner": c.name, "analog": SRC["analog_kind"], "analog_netlist": SRC["analog_source"],
        "tol_lsb": tol_lsb, "lsb_v": lsb, "points": rows,
        "dac_step_v": step, "gain_error_pct": 100 * (step / lsb - 1),
        "n_points": len(rows), "n_fail": len(fails), "fails": fails,
        "n_right": sum(1 for r in rows if r["got"] == r["expect"]),
        "centres_ok": _all_or_none([r["got"] == r["expect"] for r in rows if r["kind"] == "centre"]),
        "transitions_ok": _all_or_none([r["got"] == r["expect"] for r in rows
                                        if r["kind"] == "transition"]),
        "transition_err_lsb": t_err,
        "transition_err_lsb_max": max((abs(v) for v in t_err.values()), default=math.nan),
        "inl_lsb": inl, "inl_lsb_max": max((abs(v) for v in inl.values()), default=math.nan),
        "full_scale_gain_pct": 100 * (t_err[15] - t_err[1]) / 14 if inl else math.nan,
        "supply_current_ua_max": max(i_total) * 1e6 if i_total else math.nan,
        "supply_current_ua_mean": float(np.mean(i_total)) * 1e6 if i_total else math.nan,
        "wall_s": round(time.time() - t0, 1),
        "logic_cells": logic.n_cells, "logic_transistors": logic.n_transistors,
    }
    if out_dir is not None:
        figs = {"conversion_rate": conv_rate_hz() / 1e6}
        if math.isfinite(out["supply_current_ua_mean"]):
            figs["supply_current"] = out["supply_current_ua_mean"]
        write_result(out_dir, f"sar4_codes{suffix()}", c.name, figs, out)
    return out


SUPPLY_CODES = (3, 12, 6, 9, 1)   # conversion inputs of the steady-state supply deck (code centres)


def run_supply(corner, logic: Logic, out_dir: Path | None = None) -> dict:
    """Supply current at 2 MS/s: the whole quantizer at transistor level converting back to back
    (five conversions, the DWA pointer walking), VDDH + VDDL + VREF averaged over the last four
    whole conversions (the first starts from reset). Each conversion's code is checked too, and
    the conversion rate is taken from the deck: one code per PHASES clocks."""
    c = get_corner(corner)
    lsb = c.vdd / 2 ** N_BITS
    vins = [(k + 0.5) * lsb for k in SUPPLY_CODES]
    d = quantizer_deck(f"{c.name}_supply", c, logic.spice, vins, supply_from=0,
                       group=_group("supply"))
    d.timeout = 1800
    t0 = time.time()
    r = run_all([d], desc=f"supply bench {c.name}{suffix()}")[0]
    codes = codes_from(r, len(vins), c.vdd_logic)
    parts = {k: -r[f"i_{k}"] * 1e6 for k in ("vh", "vl", "vr")}
    i_ua = sum(parts.values())
    ok = codes == list(SUPPLY_CODES)
    out = {"corner": c.name, "analog": SRC["analog_kind"], "supply_current_ua": i_ua,
           "i_vddh_ua": parts["vh"], "i_vddl_ua": parts["vl"], "i_vref_ua": parts["vr"],
           "codes": codes, "expect": list(SUPPLY_CODES), "codes_ok": ok,
           "conversion_rate_msps": conv_rate_hz() / 1e6,
           "window": f"{len(vins) - 1} whole conversions after the first",
           "seconds": r.get("_seconds"), "wall_s": round(time.time() - t0, 1)}
    if out_dir is not None:
        figs = {"supply_current": i_ua}
        if ok:  # a code per 6 clocks, each right: the rate is met at this corner
            figs["conversion_rate"] = conv_rate_hz() / 1e6
        write_result(out_dir, f"sar4_supply{suffix()}", c.name, figs, out)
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
# in-place benches of sar4_analog (schematic, or extracted: the post-layout view): comparator
# decision time and offset through the block's own pins, DAC settling on the top plate


OFFSET_SPAN = 12e-3     # offset ramp: VIN from VCM - span to VCM + span ...
OFFSET_CLOCKS = 48      # ... over this many comparator strobes (0.5 mV per strobe) ...
OFFSET_PERIOD = 25e-9   # ... one every 25 ns (the decision takes about 1 ns; the SAR clock is 83 ns)
OVERDRIVE = 10e-3       # decision time at 10 mV overdrive (spec row decision_time)


def _block_head(c, title: str) -> str:
    return f"""* {title} ({SRC['analog_kind']} sar4_analog) at {c.name}
{includes(c, None)}
.option klu
VH vddh 0 {c.vdd}
VR vref 0 {c.vdd}
VL vddl 0 {c.vdd_logic}
VC vcm 0 {c.vdd / 2}
"""


def _xa(sel: list[str]) -> str:
    return "XA vin vcm cmp samp cmpclk " + " ".join(sel) + " vddh vddl vref 0 sar4_analog"


def block_decks(corner, centre_mv: float = 0.0, only: tuple[str, ...] | None = None) -> list[Deck]:
    """Three decks on sar4_analog alone with ideal 1.2 V controls:
    decide  sample VCM + c - 10 mV, + 10 mV, - 10 mV, + 10 mV onto TOP in turn (VCM on the
            replica; c = centre_mv, the trip point found by soffset, so the overdrive is 10 mV
            beyond it), each time open the switches and strobe: delay from CMPCLK (1.2 V,
            mid-swing) to CMP (mid-swing) of the third (falling) and fourth (rising) decision;
            the first round only brings the block out of its operating point.
    soffset the trip point as the SAR uses the comparator (switches open, TOP and REFN floating,
            sampling injection and the decision's kick on both): VIN - VCM stepped -30 .. +25 mV
            in 5 mV, one sample + strobe round per step. This includes the up-shifter,
            the down-shifter and the NAND latch, so it bounds the comparator's own decision time.
    offset  switches closed, VIN ramped over +-16 mV in 64 strobes: offset = VIN - VCM at the
            first strobe that decides 'above' (0.5 mV steps, a strobe every 25 ns; kick and injection of the block
            included, mismatch not).
    settle  (when the top plate is a named net) VIN = VREF sampled with every unit on VREF, then
            all 15 units to VSS and, 6 clocks later, back: residual |v(T/2) - v(settled)| of the
            top plate in LSB (settled full-scale step / 16), worst of both edges, as the
            dac_settling row of cells/dac; T/2 counted from the 1.2 V control edge, so the level
            shifter's delay is inside it."""
    c = get_corner(corner)
    vl, g = c.vdd_logic, _group("block", c.name)
    sample_state = [f"vsel{i} sel{i} 0 {vl if i < 8 else 0}" for i in range(15)]
    sel = [f"sel{i}" for i in range(15)]
    decks = []
    # decide: four sample + strobe rounds (-, +, -, +); the first settles the block from its
    # operating point (level shifters, latch) and is not counted; measured on the third (CMP
    # falls) and the fourth (CMP rises), each checked for the right answer
    vcm, od, rnd = c.vdd / 2 + centre_mv * 1e-3, OVERDRIVE, 100e-9
    vin_pts, samp_pts, clk_pts = [], [], []
    for k, sgn in enumerate((-1, 1, -1, 1)):
        t = k * rnd
        vin_pts += [(t + 0.5e-9, vcm + sgn * od), (t + 99.5e-9, vcm + sgn * od)]   # held
        samp_pts += [(t + 1e-9, vl), (t + 40e-9, vl), (t + 40.2e-9, 0), (t + 99e-9, 0)]
        clk_pts += [(t + 1e-9, 0), (t + 50e-9, 0), (t + 50.2e-9, vl), (t + 90e-9, vl),
                    (t + 90.2e-9, 0), (t + 99e-9, 0)]
    vin, samp, clk = (_pwl([(0, p[0][1])] + p) for p in (vin_pts, samp_pts, clk_pts))
    # the sampled differential TOP - REFN 1 ns before each strobe (sampling injection, kick of the
    # previous decision and coupling included): what the comparator is really given
    top, refn = probe_nets()
    probe_meas = "".join(f"meas tran vt{k} find v(xa.{top}) at={k * rnd + 49e-9:.6e}\n"
                         f"meas tran vr{k} find v(xa.{refn}) at={k * rnd + 49e-9:.6e}\n"
                         for k in range(4)) if top and refn else ""
    text = _block_head(c, "decision time at 10 mV overdrive") + f"""VI vin 0 {vin}
VS samp 0 {samp}
VK cmpclk 0 {clk}
{chr(10).join(sample_state)}
{_xa(sel)}
.control
save v(cmp) v(cmpclk) i(vh) i(vl) i(vr){"" if not (top and refn) else f" v(xa.{top}) v(xa.{refn})"}
tran 0.1n {4 * rnd:.6e}
meas tran t_dec_up trig v(cmpclk) val={vl / 2} rise=4 targ v(cmp) val={vl / 2} rise=last
meas tran t_dec_dn trig v(cmpclk) val={vl / 2} rise=3 targ v(cmp) val={vl / 2} fall=last
{probe_meas}meas tran cmp_mid find v(cmp) at={rnd + 85e-9:.6e}
meas tran cmp_up find v(cmp) at={3 * rnd + 85e-9:.6e}
meas tran cmp_dn find v(cmp) at={2 * rnd + 85e-9:.6e}
.endc
.end
"""
    decks.append(Deck(f"decide_{c.name}", text, group=g))
    # offset ramp
    tk = OFFSET_PERIOD
    t_end = 10e-9 + OFFSET_CLOCKS * tk
    vin = _pwl([(0, c.vdd / 2 - OFFSET_SPAN), (10e-9, c.vdd / 2 - OFFSET_SPAN),
                (t_end, c.vdd / 2 + OFFSET_SPAN)])
    meas = []
    for k in range(OFFSET_CLOCKS):
        ts = 10e-9 + k * tk + tk / 2            # strobe (rising CMPCLK)
        meas.append(f"meas tran v{k} find v(vin) at={ts:.6e}")
        meas.append(f"meas tran d{k} find v(cmp) at={ts + tk / 2 - 1e-9:.6e}")
    text = _block_head(c, "comparator offset in place (ramp)") + f"""VI vin 0 {vin}
VS samp 0 {vl}
VK cmpclk 0 pulse(0 {vl} {10e-9 + tk / 2:.6e} 0.2n 0.2n {tk / 2 - 0.2e-9:.6e} {tk:.6e})
{chr(10).join(sample_state)}
{_xa(sel)}
.control
save v(cmp) v(vin)
tran 0.1n {t_end:.6e}
{chr(10).join(meas)}
.endc
.end
"""
    decks.append(Deck(f"offset_{c.name}", text, group=g))
    # sampled offset: as the SAR uses it (switches open, TOP and REFN floating, the kick of the
    # decision on both): VIN - VCM stepped -30 .. +25 mV, one sample + strobe round per step
    steps = [k * 5e-3 for k in range(-6, 6)]
    vin_pts, samp_pts, clk_pts, meas = [], [], [], []
    for k, dv in enumerate(steps):
        t = k * rnd
        vin_pts += [(t + 0.5e-9, c.vdd / 2 + dv), (t + 99.5e-9, c.vdd / 2 + dv)]
        samp_pts += [(t + 1e-9, vl), (t + 40e-9, vl), (t + 40.2e-9, 0), (t + 99e-9, 0)]
        clk_pts += [(t + 1e-9, 0), (t + 50e-9, 0), (t + 50.2e-9, vl), (t + 90e-9, vl),
                    (t + 90.2e-9, 0), (t + 99e-9, 0)]
        meas.append(f"meas tran s{k} find v(cmp) at={t + 85e-9:.6e}")
    vin, samp, clk = (_pwl([(0, p[0][1])] + p) for p in (vin_pts, samp_pts, clk_pts))
    text = _block_head(c, "comparator offset as sampled (switches open)") + f"""VI vin 0 {vin}
VS samp 0 {samp}
VK cmpclk 0 {clk}
{chr(10).join(sample_state)}
{_xa(sel)}
.control
save v(cmp)
tran 0.1n {len(steps) * rnd:.6e}
{chr(10).join(meas)}
.endc
.end
"""
    decks.append(Deck(f"soffset_{c.name}", text, group=g))
    top, _ = probe_nets()
    if top and (only is None or "settle" in only):
        t_sw, t_back = 100e-9, 100e-9 + 6 * T_CLK
        samp = _pwl([(0, vl), (60e-9, vl), (60.2e-9, 0)])
        ctl = _pwl([(0, 0), (t_sw, 0), (t_sw + 0.2e-9, vl), (t_back, vl), (t_back + 0.2e-9, 0)])
        allsel = [f"vsel{i} sel{i} 0 {ctl}" for i in range(15)]
        half = T_CLK / 2
        text = _block_head(c, "DAC settling, full-scale step on the top plate") + f"""VI vin 0 {c.vdd}
VS samp 0 {samp}
VK cmpclk 0 0
{chr(10).join(allsel)}
{_xa(sel)}
.control
save v(xa.{top})
* from zero (uic): the DC operating point of the extracted block with every unit on VREF and
* VIN = VREF did not converge (gmin and source stepping failed); 60 ns of sampling settle it
tran 0.2n {t_back + 6 * T_CLK:.6e} uic
meas tran v_before find v(xa.{top}) at={t_sw - 1e-9:.6e}
meas tran v_dn_half find v(xa.{top}) at={t_sw + half:.6e}
meas tran v_dn_end find v(xa.{top}) at={t_back - 1e-9:.6e}
meas tran v_up_half find v(xa.{top}) at={t_back + half:.6e}
meas tran v_up_end find v(xa.{top}) at={t_back + 6 * T_CLK - 1e-9:.6e}
.endc
.end
"""
        decks.append(Deck(f"settle_{c.name}", text, group=g))
    if only is not None:
        decks = [d for d in decks if d.name.split("_")[0] in only]
    return decks


def _trip_mv(r: dict | None, vl: float) -> float:
    """Trip point (mV) from the soffset deck: midway between the last 'below' and the first step
    from which every decision is 'above' (the start-up round 0 not counted); nan outside."""
    if r is None or "_error" in r:
        return math.nan
    steps = [k * 5.0 for k in range(-6, 6)]
    up = [r.get(f"s{k}", math.nan) > vl / 2 for k in range(len(steps))]
    first = next((k for k in range(1, len(up)) if all(up[k:])), None)
    return steps[first] - 2.5 if first and first > 1 else math.nan


def run_block(corners: list[str], out_dir: Path | None = None, jobs: int | None = None) -> dict:
    """block_decks() at each corner (all decks of all corners in one pool); per corner:
    decision time (ns, worst of both directions, 10 mV beyond the sampled trip point), offset
    (mV, switches closed, and as sampled), DAC settling (LSB)."""
    cs = [get_corner(x) for x in corners]
    # first the trip points (and the other decks), then the decisions 10 mV either side of them
    first = ("offset", "soffset", "settle")
    per = [block_decks(c, only=first) for c in cs]
    flat = [d for ds in per for d in ds]
    res = run_all(flat, desc=f"sar4_analog in-place benches{suffix()}", keep_errors=True, jobs=jobs)
    got, i = [], 0
    for c, ds in zip(cs, per):
        got.append(dict(zip([d.name.split("_")[0] for d in ds], res[i:i + len(ds)])))
        i += len(ds)
    centres = [_trip_mv(rs.get("soffset"), c.vdd_logic) for c, rs in zip(cs, got)]
    dec = [block_decks(c, 0.0 if not math.isfinite(m) else m, only=("decide",))[0]
           for c, m in zip(cs, centres)]
    for rs, r in zip(got, run_all(dec, desc=f"decision time{suffix()}", keep_errors=True, jobs=jobs)):
        rs["decide"] = r
    out = {}
    for c, rs, centre in zip(cs, got, centres):
        rs = {k: rs[k] for k in ("decide", "offset", "soffset", "settle") if k in rs}
        vl = c.vdd_logic
        o: dict = {"corner": c.name, "analog": SRC["analog_kind"],
                   "errors": {k: r["_error"].splitlines()[0][:200] for k, r in rs.items() if "_error" in r}}
        r = rs["decide"]
        if "_error" not in r:
            right = r["cmp_mid"] > 0.8 * vl and r["cmp_up"] > 0.8 * vl and r["cmp_dn"] < 0.2 * vl
            o["sampled_dv_mv"] = [(r.get(f"vt{k}", math.nan) - r.get(f"vr{k}", math.nan)) * 1e3
                                  for k in range(4)]
            o.update(t_dec_up_ns=r["t_dec_up"] * 1e9, t_dec_dn_ns=r["t_dec_dn"] * 1e9,
                     decisions_right=bool(right),
                     decision_time_ns=max(r["t_dec_up"], r["t_dec_dn"]) * 1e9 if right else math.nan)
        r = rs["offset"]
        if "_error" not in r:
            vs = [r.get(f"v{k}", math.nan) for k in range(OFFSET_CLOCKS)]
            ds_ = [r.get(f"d{k}", math.nan) > vl / 2 for k in range(OFFSET_CLOCKS)]
            first = next((k for k, d in enumerate(ds_) if d), None)
            # monotone: once 'above', stays above (a flip back would be noise or a failure)
            mono = first is not None and all(ds_[first:]) and first > 0
            o["offset_mv"] = (vs[first] - c.vdd / 2) * 1e3 if mono else math.nan
            o["offset_resolution_mv"] = 2 * OFFSET_SPAN / OFFSET_CLOCKS * 1e3
            o["offset_monotone"] = bool(mono)
        r = rs.get("soffset")
        if r is not None and "_error" not in r:
            o["sampled_decisions"] = [int(r.get(f"s{k}", math.nan) > vl / 2) for k in range(12)]
            o["sampled_offset_mv"] = centre
            o["sampled_offset_note"] = ("offset = trip point, +-2.5 mV (5 mV steps); nan: "
                                        "outside -25 .. +25 mV")
        o["decision_centre_mv"] = centre if math.isfinite(centre) else 0.0
        r = rs.get("settle")
        if r is None:
            o["settle_note"] = "no net named TOP in the analog netlist: settling not measured"
        elif "_error" not in r:
            lsb_dn = abs(r["v_dn_end"] - r["v_before"]) / 16
            lsb_up = abs(r["v_up_end"] - r["v_dn_end"]) / 16
            e_dn = abs(r["v_dn_half"] - r["v_dn_end"]) / lsb_dn
            e_up = abs(r["v_up_half"] - r["v_up_end"]) / lsb_up
            o.update(settle_err_dn_lsb=e_dn, settle_err_up_lsb=e_up, dac_settling_lsb=max(e_dn, e_up),
                     full_scale_step_v=abs(r["v_dn_end"] - r["v_before"]))
        out[c.name] = o
        if out_dir is not None:
            figs = {}
            if math.isfinite(o.get("decision_time_ns", math.nan)):
                figs["decision_time"] = o["decision_time_ns"]
            if math.isfinite(o.get("dac_settling_lsb", math.nan)):
                figs["dac_settling"] = o["dac_settling_lsb"]
            write_result(out_dir, f"sar4_block{suffix()}", c.name, figs, o)
    return out


# ----------------------------------------------------------------------------------------------
# FFT bench: analog part at transistor level, SAR logic (the RTL) co-simulated in Icarus


def build_cosim() -> Path:
    """Compile rtl/sar4_cosim.v + the SAR RTL into a shared library for ngspice's d_cosim, with
    ngspice's own `vlnggen` script (Verilator). The installed Icarus has no libvvp, so the
    `ivlng` route does not load here."""
    import shutil
    import subprocess
    from slab.paths import kit_env
    out = build_dir("sar4", "cosim", _source_tag())
    so = out / "sar4_cosim.so"
    srcs = [RTL / "sar4_cosim.v", SRC["rtl"]]
    stamp = out / "sources.txt"
    key = "\n".join(f"{p} {p.stat().st_mtime_ns}" for p in srcs)
    if so.exists() and stamp.exists() and stamp.read_text() == key:
        return so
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
    if not so.exists():
        errs = [ln for ln in (p.stdout + p.stderr).splitlines() if "%Error" in ln]
        raise SlabError("Verilator build for d_cosim failed: " + (errs[0] if errs else p.stderr[-200:]))
    stamp.write_text(key)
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
             step: float = 1e-9, group: str | None = None) -> Deck:
    c = get_corner(corner)
    group = group or _group("fft")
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
    text = f"""* {name}: sar4 analog part ({SRC['analog_kind']}, transistor level) + SAR RTL via Verilator (d_cosim), {n} conversions, {cycles} cycles, {c.name}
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
    out = dict(met, corner=c.name, analog=SRC["analog_kind"], ideal_sndr_db=ref["sndr_db"], ideal_enob=ref["enob"],
               codes=codes.tolist(), ideal=ideal.tolist(),
               code_errors=int(np.sum(codes != ideal)), max_code_error=int(np.max(np.abs(codes - ideal))),
               supply_current_ua=i_ua, i_vddh_ua=-r["i_vh"] * 1e6, i_vddl_ua=-r["i_vl"] * 1e6,
               i_vref_ua=-r["i_vr"] * 1e6, wall_s=round(time.time() - t0, 1),
               note="analog part transistor level; SAR logic is the RTL, Verilator in d_cosim; "
                    "supply current excludes the SAR logic's own VDDL current")
    if out_dir is not None:
        write_result(out_dir, f"sar4_fft{suffix()}", c.name, {"conversion_rate": conv_rate_hz() / 1e6}, out)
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
    return Deck(f"ls_{c.name}", text, group=_group("cells"))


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
    return Deck(f"sw_{c.name}", text, group=_group("cells"))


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


BENCHES = ("logic", "cells", "codes", "supply", "block", "fft")
LONG_BENCHES = BENCHES
PEX_DIR = "sar4_pex"            # build/sar4_pex: the partial post-layout stand-in and its runs


def partial_pex_netlist() -> Path:
    """Stand-in until the whole block is extracted: the schematic sar4_analog with the comparator
    replaced by its Magic extraction (slab.signoff.comparator_pex: the drawn comparator, devices
    and every coupling capacitance). Partial post-layout: DAC, switches, shifters and wiring are
    still the schematic's."""
    from slab.signoff import comparator_pex
    ex = comparator_pex.extract()
    comp = ex.netlist.read_text()
    if ".subckt comparator " not in comp.lower():
        raise SlabError(f"{ex.netlist}: no .subckt comparator")
    out = build_dir(PEX_DIR) / "sar4_analog_partial_pex.spice"
    out.write_text("* PARTIAL post-layout sar4_analog: schematic cells/sar4/sar4_analog.spice with the\n"
                   f"* comparator from its Magic extraction ({ex.netlist}); the rest is schematic\n"
                   + (CELL / "sar4_analog.spice").read_text() + "\n" + comp)
    return out


def block_pex_netlist() -> Path:
    """The whole analog block's Magic extraction (subckt sar4_analog, internal nets TOP, REFN ...
    named), by slab.signoff.block.extract(): build/sar4_block/pex/sar4_analog_pex.spice. It
    builds the GDS when missing and raises SlabError when the layout itself is not there."""
    from slab.signoff import block
    return Path(block.extract())


def _fmt(v, f="{:.2f}"):
    return "-" if v is None or (isinstance(v, float) and not math.isfinite(v)) else f.format(v)


def summary_table(res: dict) -> str:
    """One row per corner: codes right, worst transition error, supply, FFT, block figures."""
    hdr = ["corner", "view", "codes right", "max |trans err| LSB", "DAC step V", "supply uA (2 MS/s)",
           "supply uA (bit cyc.)", "SNDR dB", "SFDR dB", "ENOB", "t_dec ns", "offset mV closed/sampled",
           "settling LSB", "errors"]
    rows = []
    corners = sorted({c for b in ("codes", "supply", "fft", "block") for c in res.get(b, {})})
    for c in corners:
        cd, sp = res.get("codes", {}).get(c, {}), res.get("supply", {}).get(c, {})
        ff, bl = res.get("fft", {}).get(c, {}), res.get("block", {}).get(c, {})
        errs = [f"{b}: {res[b][c]['error'][:60]}" for b in ("codes", "supply", "fft", "block")
                if isinstance(res.get(b, {}).get(c), dict) and "error" in res[b][c]]
        rows.append([c, res.get("analog", "schematic"),
                     f"{cd['n_right']}/{cd['n_points']}" if "n_points" in cd else "-",
                     _fmt(cd.get("transition_err_lsb_max"), "{:.3f}"), _fmt(cd.get("dac_step_v"), "{:.4f}"),
                     _fmt(sp.get("supply_current_ua"), "{:.1f}"), _fmt(cd.get("supply_current_ua_mean"), "{:.1f}"),
                     _fmt(ff.get("sndr_db")), _fmt(ff.get("sfdr_db")), _fmt(ff.get("enob")),
                     _fmt(bl.get("decision_time_ns")), f'{_fmt(bl.get("offset_mv"))} / {_fmt(bl.get("sampled_offset_mv"))}',
                     _fmt(bl.get("dac_settling_lsb"), "{:.1e}"), "; ".join(errs) or "-"])
    from slab.spec import render
    return render(hdr, rows) + f"\nconversion rate {conv_rate_hz() / 1e6:.3f} MS/s " \
        f"({PHASES} clocks of {T_CLK * 1e9:.1f} ns)"


def failed(res: dict) -> list[str]:
    """What went wrong in a run_lab result: stage errors, wrong codes, an FFT below the ideal's
    ENOB - 0.5, a wrong decision in the block bench."""
    bad = []
    for b in ("codes", "supply", "fft", "block"):
        for c, r in res.get(b, {}).items():
            if "error" in r:
                bad.append(f"{b} {c}: {r['error']}")
            elif b == "codes" and r["fails"]:
                bad.append(f"codes {c}: {r['n_fail']} of {r['n_points']} wrong")
            elif b == "supply" and not r["codes_ok"]:
                bad.append(f"supply {c}: codes {r['codes']} (want {r['expect']})")
            elif b == "fft" and not r["enob"] >= r["ideal_enob"] - 0.5:
                bad.append(f"fft {c}: ENOB {r['enob']:.2f} (ideal {r['ideal_enob']:.2f})")
            elif b == "block" and (r.get("errors") or not r.get("decisions_right")):
                bad.append(f"block {c}: {r.get('errors') or 'wrong decision at 10 mV'}")
    return bad


def run_lab(benches, corners, which="all", tol=DEFAULT_TOL_LSB, fft_n=64, fft_cycles=7,
            out_dir: Path | None = None, labels: list[str] | None = None) -> dict:
    """The benches at each corner, corner by corner; every result file is written as soon as its
    bench is done and the summary (JSON) after each stage, so a failure loses nothing before it.
    A bench that raises is recorded as {"error": ...} and the run goes on."""
    from tqdm import tqdm
    out: dict = {"analog": SRC["analog_kind"], "analog_netlist": SRC["analog_source"]}
    logic = None

    def save():
        if out_dir is not None:
            Path(out_dir).mkdir(parents=True, exist_ok=True)
            (Path(out_dir) / f"lab6{suffix()}_summary.json").write_text(
                json.dumps(out, indent=2, default=float))

    per_corner = [b for b in ("codes", "supply", "block", "fft") if b in benches]
    bar = tqdm(total=len(per_corner) * len(corners) + ("cells" in benches), desc="lab 6",
               unit="bench", leave=False, position=1)
    say = tqdm.write
    if "logic" in benches or "codes" in benches or "supply" in benches:
        logic = build_logic(check="logic" in benches)
        out["logic"] = {"cells": logic.n_cells, "area_um2": logic.area_um2,
                        "transistors": logic.n_transistors,
                        "icarus": [ln for ln in (logic.icarus_rtl + logic.icarus_gates).splitlines()
                                   if ln.startswith("sar4_tb")]}
        say(f"logic: {logic.n_cells} cells, {logic.area_um2:.0f} um2, "
            f"{logic.n_transistors} transistors; Icarus: {out['logic']['icarus']}")
    if "cells" in benches:
        out["cells"] = run_cells(corners, out_dir)
        for cn, d in out["cells"].items():
            say(f"cells {cn}: ls_up delay max {d['ls_delay_max_s'] * 1e9:.2f} ns, ls_down "
                f"{d['t_down'] * 1e9:.2f} ns, switch Ron {d['ron_min_ohm']:.0f}-{d['ron_max_ohm']:.0f} ohm")
        bar.update(1)
        save()
    for cn in corners:
        for b in per_corner:
            out.setdefault(b, {})
            try:
                if b == "codes":
                    r = run_codes(cn, logic, tol, which, out_dir, labels=labels)
                    say(f"codes {cn}{suffix()}: {r['n_right']}/{r['n_points']} right (+-{tol} LSB), "
                        f"max |transition error| {_fmt(r['transition_err_lsb_max'], '{:.3f}')} LSB, "
                        f"bit-cycle supply {r['supply_current_ua_mean']:.1f} uA, {r['wall_s']} s")
                    for f in r["fails"]:
                        say(f"  {f}")
                elif b == "supply":
                    r = run_supply(cn, logic, out_dir)
                    say(f"supply {cn}{suffix()}: {r['supply_current_ua']:.1f} uA at 2 MS/s "
                        f"(VDDH {r['i_vddh_ua']:.1f}, VDDL {r['i_vddl_ua']:.1f}, VREF {r['i_vref_ua']:.1f}); "
                        f"codes {r['codes']} {'right' if r['codes_ok'] else 'WRONG'}, {r['wall_s']} s")
                elif b == "block":
                    r = run_block([cn], out_dir)[cn]
                    say(f"block {cn}{suffix()}: decision {_fmt(r.get('decision_time_ns'))} ns, offset "
                        f"{_fmt(r.get('offset_mv'))} mV, settling {_fmt(r.get('dac_settling_lsb'), '{:.1e}')} LSB"
                        + (f"; errors {r['errors']}" if r.get("errors") else ""))
                else:
                    r = run_fft(cn, fft_n, fft_cycles, out_dir=out_dir)
                    say(f"fft {cn}{suffix()}: SNDR {r['sndr_db']:.2f} dB (ideal {r['ideal_sndr_db']:.2f}), "
                        f"SFDR {r['sfdr_db']:.2f} dB, ENOB {r['enob']:.2f}, {r['code_errors']} codes "
                        f"off the ideal, {r['wall_s']} s")
            except SlabError as e:
                r = {"error": str(e)}
                say(f"{b} {cn}: ERROR {e}")
            out[b][cn] = r
            bar.update(1)
            save()
    bar.close()
    return out


README = CELL / "README.md"
README_BEGIN = "<!-- lab6 measured tables: generated by `slab lab 6 --readme` from the result JSON -->"
README_END = "<!-- end of generated tables -->"


def _load_results(dirs) -> dict:
    got: dict = {}
    for d in dirs:
        for p in sorted(Path(d).glob("sar4_*.json")):
            j = json.loads(p.read_text())
            got[(j["bench"], j["corner"])] = j
    return got


def markdown_tables(dirs) -> str:
    """The README's measured tables, from the bench JSON files in `dirs`."""
    got = _load_results(dirs)
    views = [("", "schematic"), ("_partial_pex", "partial post-layout (extracted comparator)"),
             ("_pex", "post-layout (whole block extracted)")]
    corners = [c.name for c in ci_corners()]
    out = []
    hdr = ("| view | corner | codes right | max abs transition error (LSB) | INL, end-point fit (LSB) | DAC step (V) | "
           "supply at 2 MS/s (uA) | bit-cycle supply (uA) | decision (ns) | offset closed / sampled (mV) | "
           "DAC settling (LSB) | SNDR / SFDR (dB) | ENOB |\n|" + "---|" * 13)
    out.append(hdr)
    for suf, name in views:
        for c in corners:
            cd = got.get((f"sar4_codes{suf}", c), {}).get("extra", {})
            sp = got.get((f"sar4_supply{suf}", c), {}).get("extra", {})
            bl = got.get((f"sar4_block{suf}", c), {}).get("extra", {})
            ff = got.get((f"sar4_fft{suf}", c), {}).get("extra", {})
            if not (cd or sp or bl or ff):
                continue
            kinds = ""
            if cd:
                nc = sum(1 for p in cd["points"] if p["kind"] == "centre")
                nt = cd["n_points"] - nc
                kinds = f"{cd['n_right']}/{cd['n_points']} ({nc} centres, {nt} transition sides)"
            out.append("| " + " | ".join([
                name, c, kinds or "-", _fmt(cd.get("transition_err_lsb_max"), "{:.3f}"),
                _fmt(cd.get("inl_lsb_max"), "{:.3f}"),
                _fmt(cd.get("dac_step_v"), "{:.4f}"),
                (_fmt(sp.get("supply_current_ua"), "{:.1f}") + ("" if sp.get("codes_ok", True) else " (codes WRONG)")) if sp else "-",
                _fmt(cd.get("supply_current_ua_mean"), "{:.1f}"),
                _fmt(bl.get("decision_time_ns")) if bl.get("decisions_right", True) else "wrong at 10 mV",
                f'{_fmt(bl.get("offset_mv"), "{:+.2f}")} / {_fmt(bl.get("sampled_offset_mv"), "{:+.1f}")}' if bl else "-",
                _fmt(bl.get("dac_settling_lsb"), "{:.1e}"),
                f"{_fmt(ff.get('sndr_db'))} / {_fmt(ff.get('sfdr_db'))}" if ff else "-",
                _fmt(ff.get("enob")) if ff else "-"]) + " |")
    # transition errors per transition (from the top-plate probes)
    rows = []
    for suf, name in views:
        for c in corners:
            cd = got.get((f"sar4_codes{suf}", c), {}).get("extra", {})
            e = cd.get("transition_err_lsb") or {}
            if e:
                rows.append(f"| {name} | {c} | " + " | ".join(
                    _fmt(e.get(str(t), e.get(t)), "{:+.3f}") for t in range(1, 16)) + " |")
    if rows:
        out += ["", "Transition errors (LSB = VREF/16; estimated from the top plate and replica 3 ns "
                "before each strobe, every conversion that tried that code):", "",
                "| view | corner | " + " | ".join(f"t{t}" for t in range(1, 16)) + " |",
                "|" + "---|" * 17] + rows
    out += ["", f"Conversion rate {conv_rate_hz() / 1e6:.3f} MS/s ({PHASES} clocks of "
            f"{T_CLK * 1e9:.1f} ns). Supply at 2 MS/s: VDDH + VDDL + VREF over {len(SUPPLY_CODES) - 1} "
            "whole back-to-back conversions (logic at transistor level included); bit-cycle supply: "
            "the single-conversion decks' average (an upper bound). Decision time through the "
            "up-shifter, comparator, down-shifter and latch (CMPCLK to CMP) at 10 mV; offset: "
            "systematic, in place, with the sampling switches closed (VIN ramp, 0.5 mV steps) and "
            "as the SAR uses it, sampled and floating (5 mV steps, +-2.5 mV). FFT: 64 conversions, 7 cycles, -0.5 dBFS, "
            "analog part at transistor level, SAR RTL via Verilator d_cosim."]
    return "\n".join(out)


def update_readme(dirs) -> Path:
    text = README.read_text()
    block = README_BEGIN + "\n\n" + markdown_tables(dirs) + "\n\n" + README_END
    if README_BEGIN in text and README_END in text:
        a, rest = text.split(README_BEGIN, 1)
        text = a + block + rest.split(README_END, 1)[1]
    else:
        text = text.rstrip() + "\n\n## Measured by `slab lab 6 --long` (generated)\n\n" + block + "\n"
    README.write_text(text)
    return README


@click.command(context_settings=dict(help_option_names=["-h", "--help"]))
@click.argument("folder", required=False, type=click.Path(path_type=Path))
@click.option("--ref", is_flag=True, help="Run on the reference design (default when no FOLDER).")
@click.option("--long", "long_form", is_flag=True,
              help="Everything: all benches, all points, tt and both extreme corners (about 1 h on 2 cores).")
@click.option("--bench", "benches", default="logic,cells,codes",
              help=f"Comma list of {', '.join(BENCHES)} (fft, supply: minutes per corner).")
@click.option("--corner", "corners", multiple=True,
              help="Corner name from spec/corners.yaml (repeatable); default tt_27_3v3.")
@click.option("--which", type=click.Choice(["all", "centres", "transitions"]), default="all",
              help="Which points of the 16-code bench.")
@click.option("--tol", type=float, default=DEFAULT_TOL_LSB, show_default=True,
              help="Transition tolerance in LSB.")
@click.option("--fft-n", type=int, default=64, show_default=True)
@click.option("--fft-cycles", type=int, default=7, show_default=True)
@click.option("--post-layout", "post", type=click.Choice(["full", "partial"]), default=None,
              help="Swap sar4_analog for its extraction: full = the whole block "
                   "(build/sar4_block/pex), partial = schematic with the extracted comparator.")
@click.option("--analog-netlist", type=click.Path(path_type=Path), default=None,
              help="A netlist with .subckt sar4_analog to use instead of the schematic.")
@click.option("--json", "json_dir", type=click.Path(path_type=Path), default=None,
              help="Folder for the bench JSON files (default build/sar4/results, build/sar4_pex/results).")
@click.option("--readme", is_flag=True,
              help="Only rewrite the measured tables of cells/sar4/README.md from the result JSON.")
def cli(folder, ref, long_form, benches, corners, which, tol, fft_n, fft_cycles, post,
        analog_netlist, json_dir, readme):
    """Lab 6: the 4-bit SAR quantizer (reference, or the design files in FOLDER)."""
    if readme:
        dirs = [json_dir] if json_dir else [build_dir("sar4", "results"), build_dir(PEX_DIR, "results")]
        click.echo(f"updated {update_readme(dirs)}")
        return
    if folder is not None and ref:
        raise SlabError("give either FOLDER or --ref, not both")
    if post and analog_netlist:
        raise SlabError("give either --post-layout or --analog-netlist, not both")
    bl = [b.strip() for b in benches.split(",") if b.strip()]
    bad = [b for b in bl if b not in BENCHES]
    if bad:
        raise SlabError(f"unknown bench {', '.join(bad)} (choose from {', '.join(BENCHES)})")
    if not 0 < tol < 0.5:
        raise SlabError("--tol must be between 0 and 0.5 LSB")
    cs = list(corners) or ["tt_27_3v3"]
    if long_form:
        bl = list(LONG_BENCHES)
        cs = list(corners) or [c.name for c in ci_corners()]
        which = "all"
    for cn in cs:
        get_corner(cn)
    use_folder(folder)
    if post == "partial":
        use_analog(partial_pex_netlist(), "partial_pex")
    elif post == "full":
        use_analog(block_pex_netlist(), "pex")
    elif analog_netlist is not None:
        use_analog(analog_netlist, "pex")
    if SRC["analog"] is not None:
        bl = [b for b in bl if b not in ("logic", "cells")] or bl   # cells are schematic benches
        click.echo(f"analog view: {SRC['analog_kind']} ({SRC['analog']})")
    out_dir = json_dir or (build_dir(PEX_DIR, "results") if SRC["analog"] is not None
                           else build_dir("sar4", "results"))
    import os
    SRC["run"] = f"run{os.getpid()}"
    try:
        res = run_lab(bl, cs, which, tol, fft_n, fft_cycles, out_dir)
    finally:
        use_analog(None)
        SRC["run"] = ""
    table = summary_table(res)
    (Path(out_dir) / f"lab6{suffix_of(res)}_summary.txt").write_text(table + "\n")
    click.echo(table)
    click.echo(f"results: {out_dir}  (hold them against the spec: slab spec check {out_dir})")
    bad = failed(res)
    if bad:
        click.echo("FAILED: " + "; ".join(bad))
        sys.exit(1)


def suffix_of(res: dict) -> str:
    k = res.get("analog", "schematic")
    return "" if k == "schematic" else f"_{k}"
