"""DAC unit benches and sizing: `slab size dac --goal area --trials 40`.

Cell: cells/dac/dac_unit.spice (cap_cmim + hv nmos/pmos bottom-plate switches) and dac15.spice.
Benches (templates in cells/dac/benches/, run through slab.spice):
  settling  all 15 units switch together (full-scale step, worst case) up and, two clocks later,
            down, with a comparator-like load (hv nmos gate) on the floating top plate. The LSB is
            Vref/16 referred to the top plate: the settled full-scale top-plate step / 16 (the
            top plate sees Vref attenuated by 15Cu/(15Cu+Cload), the input-referred LSB is Vref/16).
            dac_settling = residual |v(T/2) - v(settled)| in LSB, worst of the up and down step.
            supply_current = (charge from VREF over one up+down cycle + gate charge of the
            controls) * 2 MS/s: every unit switched up and down once per conversion (upper bound).
  mc_cap    unit-cap Monte Carlo (cap_typ_mismatch, corner mc_tt_27_3v3, fixed seed): 15 units
            per sample, C from the ac current; unit_cap_sigma = std/mean in %.
SAR clock from slab.hand (6 phases per conversion at 2 MS/s: 12 MHz, T/2 = 41.7 ns).

Sizing: Optuna (TPE, fixed seed) over the cap side and the switch widths (lengths at the kit
minimum: a longer switch only adds area and resistance); goal area = cap area + switch gate area;
feasible when every DAC row is met at tt and both extreme corners, with the Monte Carlo sigma taken
at its one-sided 95 % upper confidence bound so a short MC does not pass by luck.
"""
from __future__ import annotations

import datetime as _dt
import json
import math
import re
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import click
import yaml

from slab.errors import SlabError
from slab.paths import CELLS, ROOT, build_dir

CELL_DIR = CELLS / "dac"
BENCH_DIR = CELL_DIR / "benches"
SIZES_FILE = CELL_DIR / "sizes.yaml"
N_UNITS = 15
N_LEVELS = 16

# kit minima: MIM.a (min MIM width 1.14 um) in the kit DRC deck sg13g2_maximal.drc (MIM.f: area >=
# 1.3 um2 follows); hv lengths: Gat.a3/Gat.a4 (0.45/0.40 um); width floor 0.30 um, our choice
# (Act.a allows 0.15 um) to keep the switch drawable with contacts in the array pitch
CMIM_MIN_SIDE_UM = 1.14
HV_NMOS_LMIN_UM = 0.45
HV_PMOS_LMIN_UM = 0.40
HV_WMIN_UM = 0.30

LOAD_W_UM, LOAD_L_UM = 5.0, 1.0     # comparator input device on the top plate (about 6 mV offset)
T_EDGE_S = 0.5e-9                    # control edge (level-shifter output)
AC_FREQ_HZ = 1e6
T0_S = 10e-9                         # first control edge in the settling bench
SETTLE_TOL_LSB = 0.1
TSTEP = "50p"                        # max time step: 10 points in a 0.5 ns settling, 2x faster than 20p
MC_SEED = 20261216
SIGMA_Z95 = 1.645                    # one-sided 95 % bound on a measured sigma

SIZE_KEYS = {  # sizes.yaml key -> Sizes field
    "unit_cap_w_um": "cw", "unit_cap_l_um": "cl",
    "switch_n_w_um": "nw", "switch_n_l_um": "nl",
    "switch_p_w_um": "pw", "switch_p_l_um": "pl",
}


@dataclass(frozen=True)
class Sizes:
    cw: float
    cl: float
    nw: float
    nl: float
    pw: float
    pl: float

    def check(self) -> None:
        if min(self.cw, self.cl) < CMIM_MIN_SIDE_UM:
            raise SlabError(f"cap side {min(self.cw, self.cl)} um below the kit minimum "
                            f"{CMIM_MIN_SIDE_UM} um (MIM.a)")
        if self.nl < HV_NMOS_LMIN_UM or self.pl < HV_PMOS_LMIN_UM:
            raise SlabError(f"switch length below the kit minimum (hv nmos {HV_NMOS_LMIN_UM} um, "
                            f"hv pmos {HV_PMOS_LMIN_UM} um)")
        if min(self.nw, self.pw) < HV_WMIN_UM:
            raise SlabError(f"switch width below {HV_WMIN_UM} um")

    @property
    def cap_area_um2(self) -> float:
        return self.cw * self.cl

    @property
    def switch_area_um2(self) -> float:
        return self.nw * self.nl + self.pw * self.pl

    @property
    def unit_area_um2(self) -> float:
        """The sizing goal: cap area plus switch gate area of one unit."""
        return self.cap_area_um2 + self.switch_area_um2


def load_sizes(path: Path = SIZES_FILE) -> Sizes:
    try:
        data = yaml.safe_load(Path(path).read_text()) or {}
    except (OSError, yaml.YAMLError) as e:
        raise SlabError(f"cannot read sizes {path}: {e}")
    missing = [k for k in SIZE_KEYS if k not in data]
    if missing:
        raise SlabError(f"{path}: missing keys {', '.join(missing)}")
    s = Sizes(**{f: float(data[k]) for k, f in SIZE_KEYS.items()})
    s.check()
    return s


def sar_timing() -> dict:
    """SAR clock from the hand analysis (slab.hand)."""
    from slab.hand import estimates
    e = estimates()
    return {"f_conv_hz": e["conv_rate_msps"] * 1e6, "f_clk_hz": e["sar_clock_hz"],
            "t_clk_s": e["sar_clock_period_s"], "t_half_s": e["half_clock_s"]}


# ---------------------------------------------------------------- benches

def settling_deck(s: Sizes, corner: str, group: str, tag: str = ""):
    from slab.spice import Deck, render_file
    tm = sar_timing()
    tclk, t0 = tm["t_clk_s"], T0_S
    text = render_file(BENCH_DIR / "settling.sp.j2", corner=corner, cell_dir=CELL_DIR, s=s,
                       tclk=tclk, tedge=f"{T_EDGE_S:g}", t0=t0,
                       tstop=t0 + 4 * tclk, tstep=TSTEP, load_w=LOAD_W_UM, load_l=LOAD_L_UM)
    return Deck(name=f"settling_{corner}{tag}", text=text, group=group)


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


def mc_figures(samples: list[dict]) -> dict:
    import numpy as np
    caps = np.array([[smp[f"cu{k}"] for k in range(N_UNITS)] for smp in samples]).ravel()
    if caps.size < 2 or not np.all(np.isfinite(caps)):
        raise SlabError("unit-cap Monte Carlo returned no usable capacitances")
    mean = float(caps.mean())
    sigma_pct = float(caps.std(ddof=1) / mean * 100)
    upper = sigma_pct * (1 + SIGMA_Z95 / math.sqrt(2 * (caps.size - 1)))
    return {"unit_cap_sigma": sigma_pct,
            "_extra": {"n_caps": int(caps.size), "runs": len(samples), "mean_ff": mean,
                       "sigma_upper95_pct": upper, "seed": MC_SEED}}


def evaluate(s: Sizes, corners: list[str], mc_runs: int, group: str, tag: str = "",
             jobs: int | None = None) -> dict:
    """Run the settling bench at each corner and the unit-cap MC; return the figures."""
    from slab.spice import mc_decks, run_decks
    s.check()
    tm = sar_timing()
    decks = [settling_deck(s, c, group, tag) for c in corners]
    circuit, body = mc_circuit(s)
    mdecks = mc_decks(f"mc_cap{tag}", circuit, body, mc_runs, seed=MC_SEED, group=group) \
        if mc_runs else []
    res = run_decks(decks + mdecks, jobs=jobs, desc="DAC benches")
    out = {"corners": {}, "timing": tm}
    for c, r in zip(corners, res[:len(decks)]):
        out["corners"][c] = settling_figures(r, tm)
    if mc_runs:
        samples = sorted((x for r in res[len(decks):] for x in r.get("_samples", [])),
                         key=lambda x: x["_index"])
        if len(samples) != mc_runs:
            raise SlabError(f"unit-cap MC: {len(samples)} of {mc_runs} samples reported")
        out["mc"] = mc_figures(samples)
    return out


def violations(ev: dict, spec_rows: dict) -> dict:
    """Constraint values (<= 0 means met) for every DAC row."""
    v = {}
    for c, f in ev["corners"].items():
        v[f"dac_settling@{c}"] = f["dac_settling"] - spec_rows["dac_settling"]
        v[f"supply_current@{c}"] = f["supply_current"] - spec_rows["supply_current"]
    if "mc" in ev:
        v["unit_cap_sigma@mc"] = ev["mc"]["_extra"]["sigma_upper95_pct"] - spec_rows["unit_cap_sigma"]
    return v


def spec_limits() -> dict:
    from slab.spec import load_spec
    rows = load_spec()["rows"]
    return {k: float(rows[k]["limit"]) for k in ("dac_settling", "supply_current", "unit_cap_sigma")}


def write_results(ev: dict, s: Sizes, outdir: Path) -> list[Path]:
    """One JSON per (bench, corner) for `slab spec check`."""
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    common = {"sizes": asdict(s), "unit_area_um2": s.unit_area_um2,
              "cap_area_um2": s.cap_area_um2, "switch_area_um2": s.switch_area_um2,
              "sar_clock_hz": ev["timing"]["f_clk_hz"], "half_clock_s": ev["timing"]["t_half_s"]}
    for c, f in ev["corners"].items():
        rec = {"bench": "dac_settling", "cell": "dac", "corner": c,
               "figures": {"dac_settling": f["dac_settling"], "supply_current": f["supply_current"]},
               "extra": {**f["_extra"], **common,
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
    return paths


# ---------------------------------------------------------------- optimiser

def _sizes_from_trial(trial) -> Sizes:
    side = trial.suggest_float("cap_side_um", CMIM_MIN_SIDE_UM, 6.0, step=0.01)
    return Sizes(cw=side, cl=side,
                 nw=trial.suggest_float("switch_n_w_um", HV_WMIN_UM, 2.0, step=0.05),
                 nl=HV_NMOS_LMIN_UM,
                 pw=trial.suggest_float("switch_p_w_um", HV_WMIN_UM, 4.0, step=0.05),
                 pl=HV_PMOS_LMIN_UM)


def optimise(trials: int, corners: list[str], mc_runs: int, seed: int, start: Sizes | None,
             group: str = "dac/size"):
    import optuna
    from tqdm import tqdm
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    limits = spec_limits()

    def constraints(frozen):
        return frozen.user_attrs.get("constraints", [1e9])

    sampler = optuna.samplers.TPESampler(seed=seed, constraints_func=constraints,
                                         n_startup_trials=min(10, max(1, trials // 4)))
    study = optuna.create_study(direction="minimize", sampler=sampler)
    if start is not None:
        study.enqueue_trial({"cap_side_um": round(max(start.cw, CMIM_MIN_SIDE_UM), 2),
                             "switch_n_w_um": round(min(max(start.nw, HV_WMIN_UM), 2.0), 2),
                             "switch_p_w_um": round(min(max(start.pw, HV_WMIN_UM), 4.0), 2)})
    bar = tqdm(total=trials, desc="slab size dac", unit="trial")
    records = []

    def objective(trial):
        s = _sizes_from_trial(trial)
        t = time.time()
        ev = evaluate(s, corners, mc_runs, group=group, tag="")
        v = violations(ev, limits)
        trial.set_user_attr("constraints", list(v.values()))
        feas = all(x <= 0 for x in v.values())
        records.append({"trial": trial.number, "sizes": s, "area": s.unit_area_um2, "feasible": feas,
                        "ev": ev, "viol": v, "seconds": time.time() - t})
        bar.update(1)
        bar.set_postfix(area=f"{s.unit_area_um2:.2f}", ok=feas)
        return s.unit_area_um2

    try:
        study.optimize(objective, n_trials=trials)
    finally:
        bar.close()
    feasible = [r for r in records if r["feasible"]]
    if not feasible:
        raise SlabError(f"no feasible sizing in {trials} trials (try more --trials)")
    best = min(feasible, key=lambda r: r["area"])
    return best, records


SUBCKT_DEFAULTS = re.compile(r"^(\.subckt (?:dac_unit|dac15) .*?)cw=\S+ cl=\S+ nw=\S+ nl=\S+ pw=\S+ pl=\S+",
                             re.M)


def subckt_defaults(s: Sizes) -> str:
    return f"cw={s.cw:g}u cl={s.cl:g}u nw={s.nw:g}u nl={s.nl:g}u pw={s.pw:g}u pl={s.pl:g}u"


def sync_netlists(s: Sizes) -> None:
    """Keep the parameter defaults of dac_unit.spice and dac15.spice equal to the sizes."""
    for name in ("dac_unit.spice", "dac15.spice"):
        p = CELL_DIR / name
        text = p.read_text()
        new, n = SUBCKT_DEFAULTS.subn(lambda m: m.group(1) + subckt_defaults(s), text)
        if n != 1:
            raise SlabError(f"{p}: .subckt line with cw= cl= nw= nl= pw= pl= defaults not found")
        if new != text:
            p.write_text(new)


def write_sizes(best: dict, trials: int, corners: list[str], mc_runs: int, path: Path = SIZES_FILE):
    s, ev = best["sizes"], best["ev"]
    worst = max(ev["corners"].items(), key=lambda kv: kv[1]["dac_settling"])
    lines = [
        "# DAC sizes, written by `slab size dac` (slab.size.dac); the layout reads the *_um keys.",
        "source: optimiser (optuna TPE, goal area, benches through slab.spice)",
        f"date: '{_dt.datetime.now(_dt.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')}'",
        f"trials: {trials}",
        f"best_trial: {best['trial']}",
        f"unit_cap_w_um: {s.cw:.2f}     # cap_cmim side (kit minimum {CMIM_MIN_SIDE_UM} um, MIM.a)",
        f"unit_cap_l_um: {s.cl:.2f}",
        f"switch_n_w_um: {s.nw:.2f}     # bottom-plate switch to VSS (sg13_hv_nmos)",
        f"switch_n_l_um: {s.nl:.2f}",
        f"switch_p_w_um: {s.pw:.2f}     # bottom-plate switch to VREF (sg13_hv_pmos)",
        f"switch_p_l_um: {s.pl:.2f}",
        "measured:",
        f"  unit_area_um2: {s.unit_area_um2:.3f}    # cap area + switch gate area (the goal)",
        f"  unit_cap_ff: {ev['mc']['_extra']['mean_ff']:.3f}",
        f"  unit_cap_sigma_pct: {ev['mc']['unit_cap_sigma']:.4f}   # mc_tt_27_3v3, {mc_runs} runs x "
        f"{N_UNITS} units, seed {MC_SEED}",
        f"  unit_cap_sigma_upper95_pct: {ev['mc']['_extra']['sigma_upper95_pct']:.4f}",
        f"  dac_settling_lsb_worst: {worst[1]['dac_settling']:.3e}   # at {worst[0]}",
        "  corners:",
    ]
    for c, f in ev["corners"].items():
        lines.append(f"    {c}: {{dac_settling_lsb: {f['dac_settling']:.3e}, "
                     f"supply_current_ua: {f['supply_current']:.3f}, "
                     f"lsb_top_mv: {f['_extra']['lsb_top_v'] * 1e3:.2f}}}")
    lines.append(f"corners: [{', '.join(corners)}]")
    Path(path).write_text("\n".join(lines) + "\n")


def write_report(best: dict, records: list[dict], trials: int, corners: list[str], mc_runs: int,
                 seconds: float, doc: Path, plot: Path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.5))
    for feas, mk, lab in ((True, "o", "feasible"), (False, "x", "infeasible")):
        rr = [r for r in records if r["feasible"] == feas]
        ax.scatter([r["trial"] for r in rr], [r["area"] for r in rr], marker=mk, label=lab)
    ax.axhline(best["area"], ls="--", lw=0.8, color="k")
    ax.set_xlabel("trial")
    ax.set_ylabel("unit area (um2)")
    ax.set_title("slab size dac --goal area")
    ax.legend()
    fig.tight_layout()
    plot.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(plot, dpi=90)
    plt.close(fig)
    s, ev = best["sizes"], best["ev"]
    tm = ev["timing"]
    rows = "\n".join(
        f"| {c} | {f['dac_settling']:.2e} | {f['_extra']['lsb_top_v'] * 1e3:.1f} | "
        f"{f['supply_current']:.2f} |" for c, f in ev["corners"].items())
    text = f"""# DAC unit sizing (`slab size dac --goal area --trials {trials}`)

Written by `slab.size.dac` on {_dt.datetime.now(_dt.timezone.utc).strftime('%Y-%m-%d %H:%M UTC')};
{trials} trials ({sum(r['feasible'] for r in records)} feasible) in {seconds:.0f} s, best trial {best['trial']}.

Goal: minimise one unit's area (cap_cmim area + switch gate area) with every DAC row met at
{', '.join(corners)} and the unit-cap Monte Carlo ({mc_runs} runs x {N_UNITS} units, fixed seed
{MC_SEED}) below 0.3 % at its one-sided 95 % upper bound. Switch lengths stay at the kit minimum.
SAR clock {tm['f_clk_hz'] / 1e6:.0f} MHz (slab.hand: 6 phases per 2 MS/s conversion), half clock
{tm['t_half_s'] * 1e9:.1f} ns. LSB = settled full-scale top-plate step / 16 (Vref/16 input-referred).

| size | value |
|---|---|
| cap_cmim side | {s.cw:.2f} um x {s.cl:.2f} um ({ev['mc']['_extra']['mean_ff']:.2f} fF) |
| hv nmos switch | {s.nw:.2f} / {s.nl:.2f} um |
| hv pmos switch | {s.pw:.2f} / {s.pl:.2f} um |
| unit area (goal) | {s.unit_area_um2:.2f} um2 |
| unit-cap sigma (MC) | {ev['mc']['unit_cap_sigma']:.3f} % (upper 95 %: {ev['mc']['_extra']['sigma_upper95_pct']:.3f} %) |

| corner | settling error at T/2 (LSB) | LSB at top plate (mV) | DAC current at 2 MS/s (uA) |
|---|---|---|---|
{rows}

The binding row is the unit-cap sigma: settling is met with orders of magnitude to spare even at
the smallest switches (time constant well under a nanosecond against a {tm['t_half_s'] * 1e9:.1f} ns half clock), so
the switch widths only cost area (about {s.switch_area_um2:.2f} um2 of the unit) and the cap side is the
smallest whose Monte Carlo sigma bound stays under 0.3 %.

![trials]({plot.name})
"""
    doc.write_text(text)


@click.command(context_settings=dict(help_option_names=["-h", "--help"]))
@click.option("--goal", type=click.Choice(["area"]), default="area", show_default=True,
              help="What to minimise.")
@click.option("--trials", type=click.IntRange(1, 1000), default=40, show_default=True)
@click.option("--seed", type=int, default=1, show_default=True, help="Sampler seed.")
@click.option("--mc-runs", type=click.IntRange(2, 1000), default=30, show_default=True,
              help="Monte Carlo samples (each 15 units) per evaluation; 200 for the long form.")
@click.option("--bench", is_flag=True, help="Only run the benches at the sizes in --sizes.")
@click.option("--sizes", "sizes_path", type=click.Path(path_type=Path), default=SIZES_FILE,
              show_default=True, help="Sizes file to read (--bench) or write.")
@click.option("--corners", "corner_names", default=None,
              help="Comma-separated corners (default: the CI corners of spec/corners.yaml).")
@click.option("--results", type=click.Path(path_type=Path), default=None,
              help="Folder for the JSON results (default build/dac/results).")
@click.option("--report/--no-report", default=True, help="Write docs/dac_sizing.md and its plot.")
def cli(goal, trials, seed, mc_runs, bench, sizes_path, corner_names, results, report):
    """Size the DAC unit (cap_cmim + hv switches) by Optuna over ngspice benches."""
    from slab.spice import ci_corners, get_corner
    corners = [c.name for c in ci_corners()] if not corner_names else \
        [get_corner(c.strip()).name for c in corner_names.split(",") if c.strip()]
    outdir = results or build_dir("dac", "results")
    t0 = time.time()
    if bench:
        s = load_sizes(sizes_path)
        ev = evaluate(s, corners, mc_runs, group="dac/bench")
        paths = write_results(ev, s, outdir)
        _print_eval(s, ev)
        click.echo(f"results: {', '.join(str(p) for p in paths)} ({time.time() - t0:.1f} s)")
        return 0
    start = load_sizes(sizes_path) if Path(sizes_path).exists() else None
    best, records = optimise(trials, corners, mc_runs, seed, start)
    write_sizes(best, trials, corners, mc_runs, sizes_path)
    if Path(sizes_path).resolve() == SIZES_FILE.resolve():
        sync_netlists(best["sizes"])
    paths = write_results(best["ev"], best["sizes"], outdir)
    if report:
        write_report(best, records, trials, corners, mc_runs, time.time() - t0,
                     ROOT / "docs" / "dac_sizing.md", ROOT / "docs" / "dac_sizing.png")
    _print_eval(best["sizes"], best["ev"])
    click.echo(f"sizes: {sizes_path}; results: {outdir} ({time.time() - t0:.1f} s, "
               f"{sum(r['feasible'] for r in records)}/{len(records)} trials feasible)")
    return 0


def _print_eval(s: Sizes, ev: dict) -> None:
    click.echo(f"unit: cap {s.cw:.2f}x{s.cl:.2f} um, nmos {s.nw:.2f}/{s.nl:.2f} um, "
               f"pmos {s.pw:.2f}/{s.pl:.2f} um, area {s.unit_area_um2:.2f} um2")
    for c, f in ev["corners"].items():
        click.echo(f"  {c:12s} dac_settling {f['dac_settling']:.3e} LSB  supply_current "
                   f"{f['supply_current']:.3f} uA  (LSB {f['_extra']['lsb_top_v'] * 1e3:.2f} mV, "
                   f"t_settle up/down {f['_extra']['t_settle_up_ns']:.2f}/"
                   f"{f['_extra']['t_settle_down_ns']:.2f} ns)")
    if "mc" in ev:
        m = ev["mc"]
        click.echo(f"  mc_tt_27_3v3 unit_cap_sigma {m['unit_cap_sigma']:.4f} % "
                   f"(upper95 {m['_extra']['sigma_upper95_pct']:.4f} %, {m['_extra']['n_caps']} caps, "
                   f"mean {m['_extra']['mean_ff']:.2f} fF)")
