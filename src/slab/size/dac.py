"""DAC unit benches and sizing: `slab size dac --goal area --trials 40`.

Cell: cells/dac/dac_unit.spice (cap_cmim + hv nmos/pmos bottom-plate switches) and dac15.spice.
Benches (templates in cells/dac/benches/, run through slab.spice):
  settling  all 15 units switch together (full-scale step, worst case) up and, two clocks later,
            down, with the comparator's input device (the sized pair) on the floating top plate.
            The LSB is Vref/16 referred to the top plate: the settled full-scale top-plate step / 16.
            dac_settling = residual |v(T/2) - v(settled)| in LSB, worst of the up and down step.
            supply_current = (charge from VREF over one up+down cycle + gate charge of the
            controls) * 2 MS/s: every unit switched up and down once per conversion (upper bound).
  noise     kT/C: integrated top-plate noise in the sampling phase (sampling switch closed, bottom
            plates on VSS, comparator device on the node), in LSB at the top plate.
  mc_cap    unit-cap Monte Carlo (cap_typ_mismatch, corner mc_tt_27_3v3, fixed seed): 15 units
            per sample, C from the ac current; unit_cap_sigma = std/mean in %.
Comparator (the reference StrongARM of cells/comparator with its input pair set to the trial's
W/L; benches of slab.labs.lab3): decision time at each corner, and the offset sigma from a short
fixed-seed Monte Carlo (bisection over +/-64 mV in 8 steps: 0.5 mV, a 5 ns decision window).
SAR clock from slab.hand (6 phases per conversion at 2 MS/s: 12 MHz, T/2 = 41.7 ns).

Sizing: Optuna (TPE, fixed seed, constraint-aware) over the unit cap side, the two switch widths
(lengths at the kit minimum: a longer switch only adds area and resistance) and the comparator
input pair (W, L); goal = DAC array + switches + input pair area from slab.size.area (kit rules).
Feasible when every constraint is met at every corner, with each Monte Carlo sigma taken at its
one-sided 95 % upper confidence bound so a short MC does not pass by luck. The last quarter of the
trials is a polish: one-step moves down from the best feasible point (enqueued trials of the same
study), so the answer sits on the search grid's feasibility edge. The study lives in
build/size/dac_study.db (SQLite; `--resume` continues it). Output: build/size/dac_sizes.yaml,
build/size/dac_sizing.md and .png; `slab size dac --accept` copies them to cells/dac/sizes.yaml
(the one file netlists, layout and views read) and docs/, and syncs the netlist defaults.
"""
from __future__ import annotations

import datetime as _dt
import json
import math
import os
import re
import shutil
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import asdict, dataclass
from pathlib import Path

import click
import yaml

from slab.errors import SlabError
from slab.paths import CELLS, ROOT, build_dir
from slab.size import area as A

CELL_DIR = CELLS / "dac"
BENCH_DIR = CELL_DIR / "benches"
SIZES_FILE = CELL_DIR / "sizes.yaml"          # the accepted sizes: what every tool reads
SAMP_SWITCH = CELLS / "sar4" / "samp_switch.spice"
CMP_DIR = CELLS / "comparator"
N_UNITS = 15
N_LEVELS = 16

# kit minima from the rules module: a unit is drawn as two halves, each at least MIM.a wide
from slab.layout import rules as R  # noqa: E402
CMIM_MIN_SIDE_UM = R.MIM_A
HV_NMOS_LMIN_UM = 0.45      # Gat.a3 (hv nmos), KIT_NOTES / kit DRC
HV_PMOS_LMIN_UM = 0.40      # Gat.a4 (hv pmos)
HV_WMIN_UM = A.HV_WMIN_UM   # one contact plus its Activ enclosure (Cnt.a + 2 Cnt.c)

T_EDGE_S = 0.5e-9                    # control edge (level-shifter output)
AC_FREQ_HZ = 1e6
T0_S = 10e-9                         # first control edge in the settling bench
SETTLE_TOL_LSB = 0.1
TSTEP = "50p"                        # max time step: 10 points in a 0.5 ns settling
MC_SEED = 20261216
SIGMA_Z95 = 1.645                    # one-sided 95 % bound on a measured sigma
# kT/C: noise and settling share the 0.1 LSB error budget; the noise's 3 sigma takes all of it
KTC_3SIGMA_LSB = 0.1
# comparator offset MC (short form of lab 3's bench: coarser bisection, shorter window)
CMP_SPAN_V, CMP_STEPS = 0.064, 8     # +/-64 mV in 8 steps: 0.5 mV resolution
CMP_WINDOW_S = 5e-9                  # evaluate window for the offset decisions (decision < 1 ns)
CMP_MC_RUNS = 30
CMP_MC_SEED = 1

SIZE_KEYS = {  # sizes.yaml key -> Sizes field
    "unit_cap_w_um": "cw", "unit_cap_l_um": "cl",
    "switch_n_w_um": "nw", "switch_n_l_um": "nl",
    "switch_p_w_um": "pw", "switch_p_l_um": "pl",
    "comparator_pair_w_um": "qw", "comparator_pair_l_um": "ql",
}

# Search space: name -> (low, high, step). The cap side's low end is two halves at MIM.a.
STEP_CAP = 0.05
SPACE = {
    # high end 12 um: the top-plate gain constraint (slab.hand) needs about 8 um
    "cap_side_um": (round(math.ceil(2 * CMIM_MIN_SIDE_UM / STEP_CAP) * STEP_CAP, 2), 12.0, STEP_CAP),
    "switch_n_w_um": (HV_WMIN_UM, 2.0, 0.05),
    "switch_p_w_um": (HV_WMIN_UM, 4.0, 0.05),
    "pair_w_um": (1.0, 12.0, 0.5),
    "pair_l_um": (HV_NMOS_LMIN_UM, 2.5, 0.05),
}


@dataclass(frozen=True)
class Sizes:
    cw: float
    cl: float
    nw: float
    nl: float
    pw: float
    pl: float
    qw: float      # comparator input pair W (two fingers) ...
    ql: float      # ... and L

    def check(self) -> None:
        if min(self.cw, self.cl) < CMIM_MIN_SIDE_UM:
            raise SlabError(f"cap side {min(self.cw, self.cl)} um below the kit minimum "
                            f"{CMIM_MIN_SIDE_UM} um (MIM.a)")
        if min(self.nl, self.ql) < HV_NMOS_LMIN_UM or self.pl < HV_PMOS_LMIN_UM:
            raise SlabError(f"length below the kit minimum (hv nmos {HV_NMOS_LMIN_UM} um, "
                            f"hv pmos {HV_PMOS_LMIN_UM} um)")
        if min(self.nw, self.pw) < HV_WMIN_UM or self.qw < A.PAIR_FINGERS * HV_WMIN_UM:
            raise SlabError(f"switch width below {HV_WMIN_UM} um")

    @property
    def cap_area_um2(self) -> float:
        return self.cw * self.cl

    @property
    def switch_area_um2(self) -> float:
        return self.nw * self.nl + self.pw * self.pl

    @property
    def unit_area_um2(self) -> float:
        """Cap plus switch gate area of one unit (reported; the goal is `area()`)."""
        return self.cap_area_um2 + self.switch_area_um2

    def area(self) -> dict:
        """The sizing goal: DAC array + 15 switch pairs + comparator input pair (slab.size.area)."""
        return A.total_area(self.cw, self.cl, self.nw, self.nl, self.pw, self.pl, self.qw, self.ql)


def load_sizes(path: Path = SIZES_FILE) -> Sizes:
    try:
        data = yaml.safe_load(Path(path).read_text()) or {}
    except (OSError, yaml.YAMLError) as e:
        raise SlabError(f"cannot read sizes {path}: {e}")
    missing = [k for k in SIZE_KEYS if k not in data]
    if missing:
        raise SlabError(f"{path}: missing keys {', '.join(missing)}")
    try:
        s = Sizes(**{f: float(data[k]) for k, f in SIZE_KEYS.items()})
    except (TypeError, ValueError) as e:
        raise SlabError(f"{path}: sizes must be numbers ({e})")
    s.check()
    return s


def sar_timing() -> dict:
    """SAR clock from the hand analysis (slab.hand)."""
    from slab.hand import estimates
    e = estimates()
    return {"f_conv_hz": e["conv_rate_msps"] * 1e6, "f_clk_hz": e["sar_clock_hz"],
            "t_clk_s": e["sar_clock_period_s"], "t_half_s": e["half_clock_s"]}


def _run_all(decks, jobs: int | None):
    """Run decks: sequentially with jobs=1 (inside a parallel trial: no nested bars)."""
    from slab.spice import run_decks, run_one
    if jobs == 1:
        return [run_one(d) for d in decks]
    return run_decks(decks, jobs=jobs, desc="DAC benches")


# ---------------------------------------------------------------- DAC benches

def settling_deck(s: Sizes, corner: str, group: str, tag: str = ""):
    from slab.spice import Deck, render_file
    tm = sar_timing()
    tclk, t0 = tm["t_clk_s"], T0_S
    text = render_file(BENCH_DIR / "settling.sp.j2", corner=corner, cell_dir=CELL_DIR, s=s,
                       tclk=tclk, tedge=f"{T_EDGE_S:g}", t0=t0,
                       tstop=t0 + 4 * tclk, tstep=TSTEP, load_w=s.qw, load_l=s.ql,
                       load_ng=A.PAIR_FINGERS)
    return Deck(name=f"settling_{corner}{tag}", text=text, group=group)


def noise_deck(s: Sizes, corner: str, group: str, tag: str = ""):
    from slab.spice import Deck, render_file
    text = render_file(BENCH_DIR / "noise.sp.j2", corner=corner, cell_dir=CELL_DIR, s=s,
                       samp_switch=SAMP_SWITCH, load_w=s.qw, load_l=s.ql, load_ng=A.PAIR_FINGERS)
    return Deck(name=f"noise_{corner}{tag}", text=text, group=group)


def _settle_time(t, v, t_edge: float, v_fin: float, tol: float, t_end: float) -> float:
    """Time after t_edge until |v - v_fin| stays within tol (up to t_end)."""
    import numpy as np
    m = (t >= t_edge) & (t <= t_end)
    tt, err = t[m], np.abs(v[m] - v_fin)
    out = np.nonzero(err > tol)[0]
    if out.size == 0:
        return 0.0
    if out[-1] == tt.size - 1:
        return math.inf
    return float(tt[out[-1] + 1] - t_edge)


def settling_figures(r: dict, tm: dict) -> dict:
    import numpy as np
    step = r["vup_fin"] - r["vinit"]
    if not math.isfinite(step) or abs(step) < 1e-3:
        raise SlabError(f"settling bench: no top-plate step measured (log {r.get('_log')})")
    lsb = abs(step) / N_LEVELS
    # errors from the written waveform (9 digits) rather than the 6-digit meas print
    data = np.loadtxt(Path(r["_deck"]).parent / "top.txt")
    t, v = data[:, 0], data[:, 1]
    tclk = tm["t_clk_s"]

    def at(x):
        return float(np.interp(x, t, v))
    err_up = abs(at(T0_S + tclk / 2) - at(T0_S + 2 * tclk - 1e-9)) / lsb
    err_dn = abs(at(T0_S + 2 * tclk + tclk / 2) - at(T0_S + 3 * tclk - 1e-9)) / lsb
    ts_up = _settle_time(t, v, T0_S, r["vup_fin"], SETTLE_TOL_LSB * lsb, T0_S + 2 * tclk - 1e-9)
    ts_dn = _settle_time(t, v, T0_S + 2 * tclk, r["vdn_fin"], SETTLE_TOL_LSB * lsb,
                         T0_S + 3 * tclk - 1e-9)
    q_ref = -r["qref"]          # ngspice source current is positive into the + node
    q_gate = -r["qgate"]
    i_ua = (max(q_ref, 0.0) + max(q_gate, 0.0)) * tm["f_conv_hz"] * 1e6
    return {"dac_settling": max(err_up, err_dn), "supply_current": i_ua,
            "_extra": {"lsb_top_v": lsb, "step_fs_top_v": step, "err_up_lsb": err_up,
                       "err_down_lsb": err_dn, "t_settle_up_ns": ts_up * 1e9,
                       "t_settle_down_ns": ts_dn * 1e9, "q_vref_c": q_ref, "q_gate_c": q_gate,
                       "return_error_lsb": abs(r["vdn_fin"] - r["vinit"]) / lsb,
                       "seconds": r.get("_seconds")}}


def mc_circuit(s: Sizes) -> tuple[str, str]:
    from slab.spice import render_file
    circuit = render_file(BENCH_DIR / "mc_cap.sp.j2", cell_dir=CELL_DIR, s=s, n_units=N_UNITS,
                          f_ac=f"{AC_FREQ_HZ:g}")
    body = [f"ac lin 1 {AC_FREQ_HZ:g} {AC_FREQ_HZ:g}"]
    for k in range(N_UNITS):
        body += [f"let cu{k} = mag(i(vt{k}))/(2*pi*{AC_FREQ_HZ:g})*1e15",
                 f'echo "cu{k} = $&cu{k}"']
    return circuit, "\n".join(body)


def upper95(sigma: float, n: int) -> float:
    """One-sided 95 % upper confidence bound of a sigma measured from n values."""
    return sigma * (1 + SIGMA_Z95 / math.sqrt(2 * (n - 1)))


def mc_figures(samples: list[dict]) -> dict:
    import numpy as np
    caps = np.array([[smp[f"cu{k}"] for k in range(N_UNITS)] for smp in samples]).ravel()
    if caps.size < 2 or not np.all(np.isfinite(caps)):
        raise SlabError("unit-cap Monte Carlo returned no usable capacitances")
    mean = float(caps.mean())
    sigma_pct = float(caps.std(ddof=1) / mean * 100)
    return {"unit_cap_sigma": sigma_pct,
            "_extra": {"n_caps": int(caps.size), "runs": len(samples), "mean_ff": mean,
                       "sigma_upper95_pct": upper95(sigma_pct, caps.size), "seed": MC_SEED}}


def evaluate(s: Sizes, corners: list[str], mc_runs: int, group: str, tag: str = "",
             jobs: int | None = None, noise: bool = True) -> dict:
    """DAC benches: settling (and kT/C noise) at each corner and the unit-cap MC."""
    from slab.spice import mc_decks
    s.check()
    tm = sar_timing()
    decks = [settling_deck(s, c, group, tag) for c in corners]
    ndecks = [noise_deck(s, c, group, tag) for c in corners] if noise else []
    circuit, body = mc_circuit(s)
    mdecks = mc_decks(f"mc_cap{tag}", circuit, body, mc_runs, seed=MC_SEED, group=group) \
        if mc_runs else []
    res = _run_all(decks + ndecks + mdecks, jobs)
    out = {"corners": {}, "timing": tm}
    for i, c in enumerate(corners):
        f = settling_figures(res[i], tm)
        if noise:
            v = res[len(decks) + i].get("ktc_v", math.nan)
            if not math.isfinite(v) or v <= 0:
                raise SlabError(f"noise bench at {c}: no ktc_v (log {res[len(decks) + i]['_log']})")
            f["ktc_noise"] = v / f["_extra"]["lsb_top_v"]
            f["_extra"]["ktc_noise_uv"] = v * 1e6
        out["corners"][c] = f
    if mc_runs:
        samples = sorted((x for r in res[len(decks) + len(ndecks):] for x in r.get("_samples", [])),
                         key=lambda x: x["_index"])
        if len(samples) != mc_runs:
            raise SlabError(f"unit-cap MC: {len(samples)} of {mc_runs} samples reported")
        out["mc"] = mc_figures(samples)
    return out


# ---------------------------------------------------------------- comparator benches

PAIR_LINE = re.compile(r"^(XMI[PN]\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_hv_nmos\s+)w=\S+\s+l=\S+", re.M)


def comparator_netlist(qw: float, ql: float) -> str:
    """The reference comparator's netlist with its input pair set to qw/ql (read, never written)."""
    text = (CMP_DIR / "comparator.spice").read_text()
    new, n = PAIR_LINE.subn(lambda m: f"{m.group(1)}w={qw:g}u l={ql:g}u", text)
    if n != 2:
        raise SlabError(f"{CMP_DIR / 'comparator.spice'}: input pair lines XMIP/XMIN not found")
    return new


def reference_pair() -> tuple[float, float]:
    """The reference comparator's committed pair (cells/comparator/comparator.yaml)."""
    d = yaml.safe_load((CMP_DIR / "comparator.yaml").read_text())["sizes"]["input_pair"]
    return float(d["w"]), float(d["l"])


def comparator_evaluate(qw: float, ql: float, corners: list[str], mc_runs: int, group: str,
                        jobs: int | None = None) -> dict:
    """Decision time at each corner and the offset sigma (short MC) for an input pair qw/ql."""
    from slab.labs import lab3
    from slab.spice import Deck, mc_decks
    net = comparator_netlist(qw, ql)
    files = {lab3.NETLIST: net}
    decks = []
    for c in corners:
        circ, ctl = lab3._deck_text("decision", "decision.ctl.j2", c, step="20p")
        decks.append(Deck(f"decision_{c}", circ + ".control\n" + ctl + ".endc\n.end\n",
                          group=group, files=files))
    mdecks = []
    if mc_runs:
        circ, body = lab3._deck_text("offset_mc", "offset.ctl.j2", lab3.MC_CORNER, step="50p",
                                     span=CMP_SPAN_V, steps=CMP_STEPS,
                                     t_stop=lab3.T_EDGE + CMP_WINDOW_S)
        mdecks = mc_decks("offset", circ, body, mc_runs, seed=CMP_MC_SEED, batch=lab3.MC_BATCH,
                          group=group, files=files)
    res = _run_all(decks + mdecks, jobs)
    out = {"corners": {}}
    from slab.spice import get_corner
    for c, r in zip(corners, res):
        tds = [r.get("td_pos", math.nan), r.get("td_neg", math.nan)]
        vdd = get_corner(c).vdd
        wrong = any(r.get(k, 0.0) > vdd / 2 for k in ("wrong_pos", "wrong_neg"))
        td = max(tds) if all(math.isfinite(t) for t in tds) and not wrong else math.inf
        out["corners"][c] = {"decision_time": td * 1e9}
    if mc_runs:
        import numpy as np
        samples = sorted((x for r in res[len(decks):] for x in r.get("_samples", [])),
                         key=lambda x: x["_index"])
        off = np.array([x.get("offset", math.nan) for x in samples]) * 1e3
        if off.size != mc_runs or not np.all(np.isfinite(off)):
            raise SlabError(f"comparator offset MC: {int(np.isfinite(off).sum())} of {mc_runs} samples")
        clipped = int(np.sum(np.abs(off) >= CMP_SPAN_V * 1e3 * (1 - 2.0 ** -CMP_STEPS) - 1e-6))
        sigma = float(off.std(ddof=1))
        # a sample at the search edge means the offset is larger than measured: count it infeasible
        up = upper95(sigma, off.size) if not clipped else math.inf
        out["mc"] = {"offset_sigma": sigma, "offset_sigma_upper95": up, "clipped": clipped,
                     "n": int(off.size), "seed": CMP_MC_SEED,
                     "resolution_mv": 2 * CMP_SPAN_V / 2 ** CMP_STEPS * 1e3}
    return out


# ---------------------------------------------------------------- constraints

def spec_limits() -> dict:
    from slab.spec import load_spec
    rows = load_spec()["rows"]
    return {k: float(rows[k]["limit"]) for k in
            ("dac_settling", "supply_current", "unit_cap_sigma", "offset_sigma", "decision_time")}


def constraint_table(dac_ev: dict, cmp_ev: dict | None, limits: dict) -> dict:
    """{name: {"value", "limit", "margin"}}, margin = (limit - value) / limit (>= 0: met)."""
    rows = {}

    def add(name, value, limit):
        value = float(value) if math.isfinite(value) else 1e9     # no result: far off (JSON-safe)
        rows[name] = {"value": value, "limit": float(limit), "margin": (limit - value) / limit}
    for c, f in dac_ev["corners"].items():
        add(f"dac_settling@{c}", f["dac_settling"], limits["dac_settling"])
        add(f"supply_current@{c}", f["supply_current"], limits["supply_current"])
        if "ktc_noise" in f:
            add(f"ktc_noise_3sigma@{c}", 3 * f["ktc_noise"], KTC_3SIGMA_LSB)
    if "mc" in dac_ev:
        add("unit_cap_sigma_upper95@mc", dac_ev["mc"]["_extra"]["sigma_upper95_pct"],
            limits["unit_cap_sigma"])
    if cmp_ev:
        for c, f in cmp_ev["corners"].items():
            add(f"decision_time@{c}", f["decision_time"], limits["decision_time"])
        if "mc" in cmp_ev:
            add("offset_sigma_upper95@mc", cmp_ev["mc"]["offset_sigma_upper95"], limits["offset_sigma"])
    return rows


def add_top_plate(table: dict, s: Sizes) -> None:
    """Top-plate gain: what the layout's wiring adds to TOP, as a share of 16 units, must stay
    within the quantizer's gain budget (slab.hand, 'Top-plate capacitance budget'): the
    extracted block with 3.55 um units had -10.7 % gain and 7 of 16 codes wrong. Analytic
    (extraction-fitted wiring model), no simulation."""
    from slab import hand
    value, limit = hand.top_gain_spread(min(s.cw, s.cl)), hand.top_gain_spread_max()
    table["top_plate_gain_spread"] = {"value": value, "limit": limit, "margin": (limit - value) / limit}


def violations(ev: dict, spec_rows: dict) -> dict:
    """Constraint values (<= 0 means met) for every DAC row (kept for the cell tests)."""
    return {k: r["value"] - r["limit"] for k, r in constraint_table(ev, None, spec_rows).items()}


def write_results(ev: dict, s: Sizes, outdir: Path, cmp_ev: dict | None = None) -> list[Path]:
    """One JSON per (bench, corner) for `slab spec check`."""
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    common = {"sizes": asdict(s), "unit_area_um2": s.unit_area_um2,
              "cap_area_um2": s.cap_area_um2, "switch_area_um2": s.switch_area_um2,
              "sar_clock_hz": ev["timing"]["f_clk_hz"], "half_clock_s": ev["timing"]["t_half_s"]}
    for c, f in ev["corners"].items():
        figs = {"dac_settling": f["dac_settling"], "supply_current": f["supply_current"]}
        rec = {"bench": "dac_settling", "cell": "dac", "corner": c, "figures": figs,
               "extra": {**f["_extra"], **common, "ktc_noise_lsb": f.get("ktc_noise"),
                         "note": "supply_current is the DAC's share only (switching + gate charge)"}}
        p = outdir / f"dac_settling_{c}.json"
        p.write_text(json.dumps(rec, indent=2))
        paths.append(p)
    if "mc" in ev:
        f = ev["mc"]
        rec = {"bench": "dac_unit_cap_mc", "cell": "dac", "corner": "mc_tt_27_3v3",
               "figures": {"unit_cap_sigma": f["unit_cap_sigma"]}, "extra": {**f["_extra"], **common}}
        p = outdir / "dac_unit_cap_mc_mc_tt_27_3v3.json"
        p.write_text(json.dumps(rec, indent=2))
        paths.append(p)
    if cmp_ev:
        # the sized pair's comparator (cell "comparator_sized"), apart from the cell results (the
        # datasheet reads build/*/results): the reference comparator keeps its own figures
        cdir = build_dir("size", "comparator_sized")
        for c, f in cmp_ev["corners"].items():
            p = cdir / f"comparator_sized_{c}.json"
            p.write_text(json.dumps({"bench": "comparator", "cell": "comparator_sized", "corner": c,
                                     "figures": {"decision_time": f["decision_time"]},
                                     "extra": {"pair_w_um": s.qw, "pair_l_um": s.ql}}, indent=2))
            paths.append(p)
        if "mc" in cmp_ev:
            m = cmp_ev["mc"]
            p = cdir / "comparator_sized_mc_tt_27_3v3.json"
            p.write_text(json.dumps({"bench": "comparator_mc", "cell": "comparator_sized",
                                     "corner": "mc_tt_27_3v3",
                                     "figures": {"offset_sigma": m["offset_sigma"]},
                                     "extra": {**{k: v for k, v in m.items() if k != "offset_sigma"},
                                               "pair_w_um": s.qw, "pair_l_um": s.ql}}, indent=2))
            paths.append(p)
    return paths


class Evaluator:
    """All constraints of one sizing point; the comparator part is cached by its pair and the
    unit-cap MC by the cap size (neither depends on the other variables). Thread-safe."""

    def __init__(self, corners: list[str], mc_runs: int, cmp_mc_runs: int, group: str):
        self.corners, self.mc_runs, self.cmp_mc_runs, self.group = corners, mc_runs, cmp_mc_runs, group
        self.limits = spec_limits()
        self._lock = threading.Lock()
        self._cmp: dict = {}
        self._capmc: dict = {}

    def _cached(self, table, key, fn):
        with self._lock:
            ev = table.setdefault(key, {"lock": threading.Lock(), "value": None})
        with ev["lock"]:
            if ev["value"] is None:
                ev["value"] = fn()
            return ev["value"]

    def comparator(self, qw, ql, jobs=1):
        key = (round(qw, 4), round(ql, 4))
        return self._cached(self._cmp, key, lambda: comparator_evaluate(
            qw, ql, self.corners, self.cmp_mc_runs, f"{self.group}/cmp_{qw:g}_{ql:g}", jobs=jobs))

    def cap_mc(self, s: Sizes, jobs=1):
        key = (round(s.cw, 4), round(s.cl, 4))
        return self._cached(self._capmc, key, lambda: evaluate(
            s, [], self.mc_runs, f"{self.group}/capmc_{s.cw:g}x{s.cl:g}", jobs=jobs)["mc"])

    def __call__(self, s: Sizes, tag: str, jobs: int = 1) -> dict:
        t = time.time()
        ev = evaluate(s, self.corners, 0, f"{self.group}/{tag}", jobs=jobs)
        ev["mc"] = self.cap_mc(s, jobs)
        cmp_ev = self.comparator(s.qw, s.ql, jobs)
        table = constraint_table(ev, cmp_ev, self.limits)
        add_top_plate(table, s)
        return {"ev": ev, "cmp": cmp_ev, "constraints": table,
                "feasible": all(r["margin"] >= 0 for r in table.values()),
                "area": s.area(), "seconds": time.time() - t}


# ---------------------------------------------------------------- optimiser

def default_jobs() -> int:
    """Parallel trials: half the cores (the machine runs other work too), at least 1, at most 4."""
    return max(1, min(4, (os.cpu_count() or 2) // 2))


def sizes_from_params(p: dict) -> Sizes:
    side = p["cap_side_um"]
    return Sizes(cw=side, cl=side, nw=p["switch_n_w_um"], nl=HV_NMOS_LMIN_UM,
                 pw=p["switch_p_w_um"], pl=HV_PMOS_LMIN_UM, qw=p["pair_w_um"], ql=p["pair_l_um"])


def _on_grid(name: str, x: float, space: dict) -> float:
    lo, hi, st = space[name]
    k = round((min(max(x, lo), hi) - lo) / st)
    return round(lo + k * st, 4)


def hand_start(space: dict) -> dict:
    """Starting point from the hand analysis (slab.hand): the cap side is the larger of the
    matching side (raised by the 95 % bound factor the Monte Carlo checks apply) and the smallest
    side within the top-plate gain budget; snapped up onto the search grid."""
    from slab import hand
    e = hand.estimates()
    k = 1 + SIGMA_Z95 / math.sqrt(2 * (N_UNITS * 30 - 1))
    side = e["unit_cap_side_um"] * k
    st = space["cap_side_um"][2]
    while hand.top_gain_spread(side) > hand.top_gain_spread_max() and side < space["cap_side_um"][1]:
        side += st
    wl = e["input_pair_wl_min_um2"] * (1 + SIGMA_Z95 / math.sqrt(2 * (CMP_MC_RUNS - 1))) ** 2
    ql = 1.0
    lo, hi, st = space["cap_side_um"]
    return {"cap_side_um": _on_grid("cap_side_um", math.ceil(side / st - 1e-9) * st, space),
            "switch_n_w_um": space["switch_n_w_um"][0], "switch_p_w_um": space["switch_p_w_um"][0],
            "pair_w_um": _on_grid("pair_w_um", wl / ql + space["pair_w_um"][2] / 2, space),
            "pair_l_um": _on_grid("pair_l_um", ql, space)}


def _suggest(trial, space: dict) -> dict:
    return {k: round(trial.suggest_float(k, lo, hi, step=st), 4) for k, (lo, hi, st) in space.items()}


def _violation_sum(table: dict) -> float:
    return sum(max(-r["margin"], 0.0) for r in table.values())


def _record(trial) -> dict | None:
    """A finished trial of the study as the report uses it (None if it has no result)."""
    import optuna
    if trial.state != optuna.trial.TrialState.COMPLETE or "constraints" not in trial.user_attrs:
        return None
    u = trial.user_attrs
    return {"trial": trial.number, "params": dict(trial.params), "area": trial.value,
            "area_parts": u.get("area_parts", {}), "feasible": u["feasible"],
            "constraints": u["constraints"], "phase": u.get("phase", "tpe"), "error": u.get("error"),
            "seconds": u.get("seconds", 0.0), "sizes": sizes_from_params(trial.params)}


def study_path() -> Path:
    return build_dir("size") / "dac_study.db"


def open_study(seed: int, resume: bool, path: Path | None = None):
    import warnings

    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    # constraints_func still works in Optuna 5 (deprecated for set_constraint, removal in v7)
    warnings.filterwarnings("ignore", category=FutureWarning, module="optuna")
    path = path or study_path()
    path.parent.mkdir(parents=True, exist_ok=True)
    if not resume and path.exists():
        path.unlink()
    if resume and not path.exists():
        raise SlabError(f"--resume: no study at {path} (run without --resume first)")

    def constraints(frozen):
        return frozen.user_attrs.get("constraint_values", [1e9])
    sampler = optuna.samplers.TPESampler(seed=seed, constraints_func=constraints, multivariate=True,
                                         constant_liar=True, n_startup_trials=8)
    storage = optuna.storages.RDBStorage(f"sqlite:///{path}")
    return optuna.create_study(study_name="dac_area", storage=storage, direction="minimize",
                               sampler=sampler, load_if_exists=True)


def dominated(m: dict, infeasible: list[dict]) -> bool:
    """True when an infeasible trial had every variable at least as large as m: with constraints
    that never improve as a device shrinks (cap sigma, offset, settling, noise), m fails too."""
    return any(all(m[k] <= q[k] + 1e-9 for k in m) for q in infeasible)


def polish_candidates(best: dict, space: dict, done: set, infeasible: list[dict] = ()) -> list[dict]:
    """One-step (and for the cap, two-step) moves down from the best point, largest saving first,
    skipping points already simulated or dominated by an infeasible trial; plus the pair moved
    along its W*L (shorter and wider)."""
    p = best["params"]
    moves = []
    for name, (lo, hi, st) in space.items():
        for k in ((1, 2) if name == "cap_side_um" else (1,)):
            if p[name] - k * st >= lo - 1e-9:
                moves.append({**p, name: round(p[name] - k * st, 4)})
    # trade L for W at about the same W*L (the offset depends on W*L; the footprint may shrink)
    lo_l, _, st_l = space["pair_l_um"]
    if p["pair_l_um"] - st_l >= lo_l - 1e-9:
        ql = round(p["pair_l_um"] - st_l, 4)
        moves.append({**p, "pair_l_um": ql,
                      "pair_w_um": _on_grid("pair_w_um", p["pair_w_um"] * p["pair_l_um"] / ql, space)})
    out, seen = [], set(done)
    for m in moves:
        key = tuple(sorted(m.items()))
        if key in seen or dominated(m, infeasible):
            continue
        seen.add(key)
        s = sizes_from_params(m)
        m_area = s.area()["total_um2"]
        if m_area < best["area"] - 1e-9:
            out.append((m_area, m))
    return [m for _, m in sorted(out, key=lambda x: x[0])]


def optimise(trials: int, corners: list[str], mc_runs: int, seed: int, jobs: int, resume: bool,
             space: dict | None = None, cmp_mc_runs: int = CMP_MC_RUNS,
             study_file: Path | None = None, log=click.echo) -> tuple[list[dict], float, int]:
    """Run the study to `trials` finished trials; returns the records (every trial), the seconds
    spent over all sessions of the study and the --jobs it ran with."""
    import optuna
    from tqdm import tqdm
    space = space or SPACE
    study = open_study(seed, resume, study_file)
    group = f"size/{(study_file or study_path()).stem}"
    evaluator = Evaluator(corners, mc_runs, cmp_mc_runs, group)
    recs = [r for r in map(_record, study.trials) if r]
    n_done = len(recs)
    n_new = max(0, trials - n_done)
    if resume:
        log(f"resume: {n_done} finished trials in {study_file or study_path()}, {n_new} to run")
    n_polish = trials // 4 if trials >= 8 else 0
    done_keys = {tuple(sorted(r["params"].items())) for r in recs}
    if not resume and n_new:
        study.enqueue_trial(hand_start(space))
    t0 = time.time()
    bar = tqdm(total=n_new, desc="slab size dac", unit="trial")
    pending: dict = {}

    def submit(pool, phase: str, params: dict | None = None):
        if params is not None:
            study.enqueue_trial(params)
        trial = study.ask()
        p = _suggest(trial, space)
        done_keys.add(tuple(sorted(p.items())))
        s = sizes_from_params(p)
        fut = pool.submit(evaluator, s, f"t{trial.number:03d}", 1)
        pending[fut] = (trial, s, phase)

    def finish(fut):
        trial, s, phase = pending.pop(fut)
        try:
            r = fut.result()
            table = r["constraints"]
            trial.set_user_attr("constraints", table)
            trial.set_user_attr("feasible", r["feasible"])
            trial.set_user_attr("seconds", r["seconds"])
        except SlabError as e:     # a failed simulation is an infeasible trial, kept with its reason
            table = {"simulation": {"value": 1e9, "limit": 1.0, "margin": -1e9}}
            trial.set_user_attr("constraints", table)
            trial.set_user_attr("feasible", False)
            trial.set_user_attr("error", str(e)[:500])
            r = {"area": s.area(), "feasible": False}
        trial.set_user_attr("constraint_values",
                            [max(-v["margin"], 0.0) for v in table.values()] or [0.0])
        trial.set_user_attr("area_parts", r["area"])
        trial.set_user_attr("phase", phase)
        study.tell(trial, r["area"]["total_um2"])
        rec = _record(study.trials[trial.number])
        recs.append(rec)
        bar.update(1)
        feas = [x for x in recs if x["feasible"]]
        bar.set_postfix(best=f"{min(x['area'] for x in feas):.0f}um2" if feas else "none",
                        feasible=f"{len(feas)}/{len(recs)}")

    started, converged = 0, None
    try:
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            # exploration (TPE)
            n_tpe = max(0, (trials - n_polish) - n_done)
            while started < n_tpe or pending:
                while started < n_tpe and len(pending) < jobs:
                    submit(pool, "tpe")
                    started += 1
                fin, _ = wait(list(pending), return_when=FIRST_COMPLETED)
                for f in fin:
                    finish(f)
            # polish: batches of one-step moves down from the best feasible point; once no move
            # is left (converged), the remaining trials go back to TPE
            while started < n_new:
                feas = [x for x in recs if x["feasible"]]
                cands = []
                if feas:
                    best = min(feas, key=lambda x: (x["area"], x["trial"]))
                    cands = polish_candidates(best, space, done_keys,
                                              [x["params"] for x in recs if not x["feasible"]])
                    if not cands and not converged:
                        converged = best["trial"]
                        log(f"polish: converged at trial {best['trial']} (every one-step move down "
                            f"tried or dominated); {n_new - started} more TPE trials")
                batch = cands[:min(jobs, n_new - started)]
                for m in batch:
                    submit(pool, "polish", m)
                    started += 1
                while not batch and started < n_new and len(pending) < jobs:
                    submit(pool, "tpe")
                    started += 1
                while pending:
                    fin, _ = wait(list(pending), return_when=FIRST_COMPLETED)
                    for f in fin:
                        finish(f)
    finally:
        bar.close()
        # run time over every session of the study (a --resume adds to it)
        total = study.user_attrs.get("seconds", 0.0) + (time.time() - t0 if n_new else 0.0)
        study.set_user_attr("seconds", total)
        if n_new:
            study.set_user_attr("jobs", jobs)
    return sorted(recs, key=lambda r: r["trial"]), total, study.user_attrs.get("jobs", jobs)


def best_feasible(recs: list[dict]) -> dict | None:
    feas = [r for r in recs if r["feasible"]]
    return min(feas, key=lambda r: (r["area"], r["trial"])) if feas else None


def closest_trial(recs: list[dict]) -> dict:
    return min(recs, key=lambda r: (_violation_sum(r["constraints"]), r["area"]))


def describe_misses(rec: dict) -> str:
    miss = sorted(((k, v) for k, v in rec["constraints"].items() if v["margin"] < 0),
                  key=lambda kv: kv[1]["margin"])
    return ", ".join(f"{k} {v['value']:.4g} > {v['limit']:.4g}" for k, v in miss) or "none"


def sizes_text(s: Sizes) -> str:
    return (f"cap {s.cw:.2f}x{s.cl:.2f} um, nmos {s.nw:.2f}/{s.nl:.2f} um, pmos {s.pw:.2f}/{s.pl:.2f} um, "
            f"pair {s.qw:g}/{s.ql:g} um")


# ---------------------------------------------------------------- outputs

SUBCKT_DEFAULTS = re.compile(r"^(\.subckt (?:dac_unit|dac15) .*?)cw=\S+ cl=\S+ nw=\S+ nl=\S+ pw=\S+ pl=\S+",
                             re.M)


def subckt_defaults(s: Sizes) -> str:
    return f"cw={s.cw:g}u cl={s.cl:g}u nw={s.nw:g}u nl={s.nl:g}u pw={s.pw:g}u pl={s.pl:g}u"


def sync_netlists(s: Sizes) -> None:
    """Keep the parameter defaults of dac_unit.spice and dac15.spice equal to the accepted sizes."""
    for name in ("dac_unit.spice", "dac15.spice"):
        p = CELL_DIR / name
        text = p.read_text()
        new, n = SUBCKT_DEFAULTS.subn(lambda m: m.group(1) + subckt_defaults(s), text)
        if n != 1:
            raise SlabError(f"{p}: .subckt line with cw= cl= nw= nl= pw= pl= defaults not found")
        if new != text:
            p.write_text(new)


def write_sizes(best: dict, recs: list[dict], corners: list[str], mc_runs: int, path: Path) -> None:
    s, c = best["sizes"], best["constraints"]
    ar = best["area_parts"]
    qref = reference_pair()
    lines = [
        "# DAC sizes, written by `slab size dac` (slab.size.dac). The accepted copy is",
        "# cells/dac/sizes.yaml (`slab size dac --accept`): netlists, layout and views read that file.",
        "source: optimiser (optuna TPE + polish, goal area, benches through slab.spice)",
        f"date: '{_dt.datetime.now(_dt.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}'",
        f"trials: {len(recs)}",
        f"feasible_trials: {sum(r['feasible'] for r in recs)}",
        f"best_trial: {best['trial']}",
        f"unit_cap_w_um: {s.cw:.2f}     # cap_cmim side, search step {SPACE['cap_side_um'][2]} um",
        f"unit_cap_l_um: {s.cl:.2f}",
        f"switch_n_w_um: {s.nw:.2f}     # bottom-plate switch to VSS (sg13_hv_nmos)",
        f"switch_n_l_um: {s.nl:.2f}",
        f"switch_p_w_um: {s.pw:.2f}     # bottom-plate switch to VREF (sg13_hv_pmos)",
        f"switch_p_l_um: {s.pl:.2f}",
        f"comparator_pair_w_um: {s.qw:g}   # optimiser's input pair ({A.PAIR_FINGERS} fingers); the reference",
        f"comparator_pair_l_um: {s.ql:g}   # comparator keeps {qref[0]:g}u/{qref[1]:g}u (docs/dac_sizing.md)",
        "area_um2:",
        *(f"  {k.replace('_um2', '')}: {v:.2f}" for k, v in ar.items()),
        "constraints:   # value, limit, margin = (limit - value) / limit",
        *(f"  {k}: {{value: {v['value']:.4g}, limit: {v['limit']:.4g}, margin: {v['margin']:.4f}}}"
          for k, v in c.items()),
        f"corners: [{', '.join(corners)}]",
        f"mc: {{unit_cap_runs: {mc_runs}, unit_cap_seed: {MC_SEED}, offset_runs: {CMP_MC_RUNS}, "
        f"offset_seed: {CMP_MC_SEED}}}",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


UNITS = {"dac_settling": "LSB", "supply_current": "uA", "ktc_noise_3sigma": "LSB",
         "unit_cap_sigma_upper95": "%", "decision_time": "ns", "offset_sigma_upper95": "mV",
         "simulation": "-"}


def unit_of(name: str) -> str:
    return UNITS.get(name.split("@")[0], "")


def best_so_far(recs: list[dict]) -> list[dict]:
    out, cur = [], None
    for r in recs:
        if r["feasible"] and (cur is None or r["area"] < cur["area"]):
            cur = r
            out.append(r)
    return out


def plot_trials(recs: list[dict], best: dict | None, path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.5, 3.8))
    for feas, mk, lab in ((True, "o", "feasible"), (False, "x", "infeasible")):
        rr = [r for r in recs if r["feasible"] == feas]
        ax.scatter([r["trial"] for r in rr], [r["area"] for r in rr], marker=mk, label=lab)
    trace = best_so_far(recs)
    if trace:
        xs = [r["trial"] for r in trace] + [recs[-1]["trial"]]
        ys = [r["area"] for r in trace] + [trace[-1]["area"]]
        ax.step(xs, ys, where="post", color="k", lw=0.8, label="best feasible so far")
    ax.set_xlabel("trial")
    ax.set_ylabel("DAC + comparator pair area (um2)")
    ax.set_title("slab size dac --goal area")
    ax.set_yscale("log")
    ax.legend(fontsize=8)
    fig.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    plt.close(fig)


def write_report(best: dict, recs: list[dict], corners: list[str], mc_runs: int, seconds: float,
                 jobs: int, doc: Path, plot: Path) -> None:
    plot_trials(recs, best, plot)
    s, tm = best["sizes"], sar_timing()
    qref = reference_pair()
    ar = best["area_parts"]
    crow = "\n".join(f"| {k} | {unit_of(k)} | {v['value']:.4g} | {v['limit']:.4g} | {v['margin'] * 100:.2f} % |"
                      for k, v in best["constraints"].items())
    trow = "\n".join(f"| {r['trial']} | {r['phase']} | {r['area']:.1f} | {sizes_text(r['sizes'])} |"
                     for r in best_so_far(recs))
    inf = [r for r in recs if not r["feasible"]]
    irow = "\n".join(f"| {r['trial']} | {r['area']:.1f} | {describe_misses(r)} |" for r in inf)
    bind = min(best["constraints"].items(), key=lambda kv: kv[1]["margin"])
    off_margin = best["constraints"].get("offset_sigma_upper95@mc", {"margin": math.nan})["margin"]
    text = f"""# DAC and comparator-pair sizing (`slab size dac --goal area --trials {len(recs)}`)

Written by `slab.size.dac` on {_dt.datetime.now(_dt.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}:
{len(recs)} trials ({sum(r['feasible'] for r in recs)} feasible, {len(inf)} infeasible, kept below) in
{seconds:.0f} s with {jobs} parallel trials; best trial {best['trial']}. Study:
`build/size/dac_study.db` (SQLite, `--resume`); sizes: `build/size/dac_sizes.yaml`, accepted into
`cells/dac/sizes.yaml` by `slab size dac --accept` (the one file the netlists, layout and views read).

Goal: least area of the DAC array (15 units as 30 halves plus a dummy ring, site pitch from the
kit's MIM/TopMetal1 rules), its 15 switch pairs and the comparator's input pair (device footprints
from the Activ/contact/poly/ThickGateOx/NWell rules): `slab.size.area`, every rule value from
`slab.layout.rules`. Constraints, each from simulation at {', '.join(corners)}: settling to 0.1 LSB
within half a SAR clock ({tm['t_half_s'] * 1e9:.1f} ns at {tm['f_clk_hz'] / 1e6:.0f} MHz), DAC supply
current, kT/C noise (3 sigma within {KTC_3SIGMA_LSB} LSB, the settling budget), decision time; and two
fixed-seed Monte Carlo sigmas at their one-sided 95 % upper bound: unit cap ({mc_runs} runs x
{N_UNITS} units, seed {MC_SEED}) and comparator offset ({CMP_MC_RUNS} runs, seed {CMP_MC_SEED},
{2 * CMP_SPAN_V / 2 ** CMP_STEPS * 1e3:.1f} mV resolution). Search: cap side step
{SPACE['cap_side_um'][2]} um, switch widths 0.05 um (lengths at the kit minimum), pair W 0.5 um, L
0.05 um; TPE from the hand analysis's point, the last quarter of the trials one-step moves down
from the best feasible point.

| size | value |
|---|---|
| cap_cmim unit | {s.cw:.2f} um x {s.cl:.2f} um |
| hv nmos switch | {s.nw:.2f} / {s.nl:.2f} um |
| hv pmos switch | {s.pw:.2f} / {s.pl:.2f} um |
| comparator input pair | {s.qw:g} / {s.ql:g} um ({A.PAIR_FINGERS} fingers) |
| area: array / switches / pair / total | {ar['array_um2']:.1f} / {ar['switches_um2']:.1f} / {ar['pair_um2']:.1f} / {ar['total_um2']:.1f} um2 |

| constraint | unit | value | limit | margin |
|---|---|---|---|---|
{crow}

The binding constraint is `{bind[0]}` (margin {bind[1]['margin'] * 100:.2f} %). Settling, noise,
current and decision time hold with large margins. The cap side is set by the tighter of the unit-cap
Monte Carlo bound (0.3 %) and the quantizer's top-plate gain budget (`top_plate_gain_spread`,
slab.hand: the layout's wiring on the top plate, absent from the schematic, must stay a small share
of 16 units; with 3.55 um units the extracted quantizer lost 10.7 % of gain and 7 of 16 codes).

## Why the reference comparator keeps {qref[0]:g}u/{qref[1]:g}u
The optimiser's pair ({s.qw:g}/{s.ql:g} um) meets the 10 mV offset row on its own, at a margin of
{off_margin * 100:.2f} % on the
30-run bound. The reference comparator (cells/comparator, lab 3; used by the quantizer cells/sar4)
keeps its {qref[0]:g}u/{qref[1]:g}u pair (30-run sigma about 3.1 mV) because the quantizer needs
the rest of that budget for what this sizing does not model: the comparator's kick of 0.1-0.2 V on
both inputs when it fires, the sampling switch's charge injection and the post-layout mismatch
(cells/sar4/sar4_analog.spice, cells/comparator/README.md); its layout and post-layout figures are
signed off with that pair. The saving would be small: the pair's footprint is
{ar['pair_um2']:.1f} um2 here against {A.pair_area_um2(*qref):.1f} um2 for the reference, about
{(A.pair_area_um2(*qref) - ar['pair_um2']) / ar['total_um2'] * 100:.1f} % of the total. For the same
reasons the quantizer overrides the DAC's pmos switch width (pw=3.2u in sar4_analog.spice: equal
on-resistance to VREF and VSS for the kick), while the sizes here are the least area for the
constraints above.

## Best feasible so far
| trial | phase | area (um2) | sizes |
|---|---|---|---|
{trow}

## Infeasible trials (kept)
| trial | area (um2) | missed |
|---|---|---|
{irow}

![trials]({plot.name})
"""
    doc.parent.mkdir(parents=True, exist_ok=True)
    doc.write_text(text)


def parse_bounds(items: tuple[str, ...]) -> dict:
    """--bound NAME=LO:HI narrows one search variable (grid step kept)."""
    space = dict(SPACE)
    for it in items:
        m = re.fullmatch(r"(\w+)=([-+.\deE]+):([-+.\deE]+)", it.strip())
        if not m:
            raise SlabError(f"--bound '{it}': expected NAME=LO:HI, e.g. cap_side_um=2.5:4")
        name, lo, hi = m.group(1), float(m.group(2)), float(m.group(3))
        if name not in space:
            raise SlabError(f"--bound: unknown variable '{name}' (one of {', '.join(space)})")
        lo0, hi0, st = space[name]
        if not (lo0 - 1e-9 <= lo <= hi <= hi0 + 1e-9):
            raise SlabError(f"--bound {name}: {lo}:{hi} must lie inside {lo0}:{hi0}")
        lo = lo0 + math.ceil((lo - lo0) / st - 1e-9) * st
        hi = lo + math.floor((hi - lo) / st + 1e-9) * st
        if hi < lo:
            raise SlabError(f"--bound {name}: no grid point (step {st}) in {it}")
        space[name] = (round(lo, 4), round(hi, 4), st)
    return space


def accept(sizes_out: Path, doc_dir: Path = ROOT / "docs") -> Sizes:
    """Copy the optimiser's sizes (and report) into the committed places; sync netlist defaults."""
    s = load_sizes(sizes_out)
    shutil.copy(sizes_out, SIZES_FILE)
    sync_netlists(s)
    for name in ("dac_sizing.md", "dac_sizing.png"):
        src = sizes_out.parent / name
        if src.exists():
            shutil.copy(src, doc_dir / name)
    return s


@click.command(context_settings=dict(help_option_names=["-h", "--help"]))
@click.option("--goal", type=click.Choice(["area"]), default="area", show_default=True,
              help="What to minimise.")
@click.option("--trials", type=int, default=40, show_default=True,
              help="Finished trials the study should hold.")
@click.option("--jobs", type=int, default=None, help="Parallel trials (default: half the cores, at most 4).")
@click.option("--resume", is_flag=True, help="Continue the study in build/size/dac_study.db.")
@click.option("--seed", type=int, default=1, show_default=True, help="Sampler seed.")
@click.option("--mc-runs", type=click.IntRange(2, 1000), default=30, show_default=True,
              help="Unit-cap Monte Carlo samples (each 15 units) per evaluation; 200 for the long form.")
@click.option("--bound", "bounds", multiple=True, metavar="NAME=LO:HI",
              help="Narrow a search variable (cap_side_um, switch_n_w_um, switch_p_w_um, pair_w_um, pair_l_um).")
@click.option("--bench", is_flag=True, help="Only run the benches at the sizes in --sizes.")
@click.option("--accept", "do_accept", is_flag=True,
              help="Copy build/size/dac_sizes.yaml (and the report) to cells/dac/sizes.yaml and docs/.")
@click.option("--sizes", "sizes_path", type=click.Path(path_type=Path), default=None,
              help="Sizes file to read (--bench, default cells/dac/sizes.yaml) or write "
                   "(default build/size/dac_sizes.yaml).")
@click.option("--corners", "corner_names", default=None,
              help="Comma-separated corners (default: the CI corners of spec/corners.yaml).")
@click.option("--results", type=click.Path(path_type=Path), default=None,
              help="Folder for the JSON results (default build/dac/results).")
def cli(goal, trials, jobs, resume, seed, mc_runs, bounds, bench, do_accept, sizes_path, corner_names,
        results):
    """Size the DAC unit and the comparator input pair for least area (Optuna over ngspice)."""
    from slab.spice import ci_corners, get_corner
    corners = [c.name for c in ci_corners()] if not corner_names else \
        [get_corner(c.strip()).name for c in corner_names.split(",") if c.strip()]
    outdir = results or build_dir("dac", "results")
    t0 = time.time()
    if do_accept:
        src = sizes_path or build_dir("size") / "dac_sizes.yaml"
        if not Path(src).exists():
            raise SlabError(f"--accept: {src} not found (run `slab size dac` first)")
        s = accept(Path(src))
        click.echo(f"accepted {src} -> {SIZES_FILE} ({sizes_text(s)}); netlist defaults synced")
        return 0
    if bench:
        s = load_sizes(sizes_path or SIZES_FILE)
        ev = evaluate(s, corners, mc_runs, group="dac/bench")
        cmp_ev = comparator_evaluate(s.qw, s.ql, corners, CMP_MC_RUNS, group="dac/bench_cmp")
        paths = write_results(ev, s, outdir, cmp_ev)
        table = constraint_table(ev, cmp_ev, spec_limits())
        add_top_plate(table, s)
        _print_eval(s, table)
        click.echo(f"results: {', '.join(str(p) for p in paths)} ({time.time() - t0:.1f} s)")
        return 0 if all(r["margin"] >= 0 for r in table.values()) else 1
    if trials < 1:
        raise SlabError(f"--trials must be at least 1 (got {trials})")
    jobs = jobs or default_jobs()
    if jobs < 1:
        raise SlabError(f"--jobs must be at least 1 (got {jobs})")
    space = parse_bounds(bounds)
    out = Path(sizes_path) if sizes_path else build_dir("size") / "dac_sizes.yaml"
    if out.resolve() == SIZES_FILE.resolve():
        raise SlabError(f"the optimiser writes build/size/; use --accept to update {SIZES_FILE}")
    recs, seconds, run_jobs = optimise(trials, corners, mc_runs, seed, jobs, resume, space)
    if not recs:
        raise SlabError("no finished trial in the study")
    best = best_feasible(recs)
    doc, plot = out.parent / "dac_sizing.md", out.parent / "dac_sizing.png"
    if best is None:
        plot_trials(recs, None, plot)
        c = closest_trial(recs)
        raise SlabError(
            f"no feasible sizing in {len(recs)} trials: the search space is infeasible"
            f"{' as bounded' if bounds else ''}; closest trial {c['trial']} ({sizes_text(c['sizes'])}) "
            f"misses {describe_misses(c)} (plot {plot})")
    write_sizes(best, recs, corners, mc_runs, out)
    write_report(best, recs, corners, mc_runs, seconds, run_jobs, doc, plot)
    s = best["sizes"]
    ev = Evaluator(corners, mc_runs, CMP_MC_RUNS, "size/final")
    final = ev(s, "best", jobs=min(jobs, 2))
    write_results(final["ev"], s, outdir, final["cmp"])
    _print_eval(s, best["constraints"], best["area_parts"])
    click.echo(f"trials {len(recs)} ({sum(r['feasible'] for r in recs)} feasible), "
               f"{seconds:.1f} s with --jobs {run_jobs}; best trial {best['trial']}")
    click.echo(f"sizes: {out}; report: {doc}; results: {outdir} ({time.time() - t0:.1f} s); "
               f"`slab size dac --accept` copies them to {SIZES_FILE}")
    return 0


def _print_eval(s: Sizes, table: dict, area: dict | None = None) -> None:
    area = area or s.area()
    click.echo(f"{sizes_text(s)}; area {area['total_um2']:.1f} um2 (array {area['array_um2']:.1f}, "
               f"switches {area['switches_um2']:.1f}, pair {area['pair_um2']:.1f})")
    for k, v in table.items():
        click.echo(f"  {k:32s} {v['value']:10.4g}  limit {v['limit']:<8.4g} margin {v['margin'] * 100:7.2f} %"
                   f"{'' if v['margin'] >= 0 else '  FAIL'}")
