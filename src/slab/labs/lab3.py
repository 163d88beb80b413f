"""Lab 3: the clocked comparator. Benches, reference run and the student starter.

`slab lab 3 --ref` runs the reference benches on cells/comparator/comparator.spice and writes one
result JSON per (bench, corner) under build/lab3/ref/ (read by `slab spec check`).
`slab lab 3 work/ana` runs the same benches on work/ana/comparator.spice.
`slab lab 3 --init DIR` writes a starter netlist with the benches' pin convention.
Flags: --long (200-run MC, 5 process corners x 3 temperatures), --mc N, --seed S.

Benches (templates in cells/comparator/benches/, all at vcm = vdd/2, 20 fF on each output):
  decision  clock edge (50 %) to the winning output crossing vdd/2 at +/-10 mV overdrive; the
            figure is the slower of the two signs.
  offset    bisection of v(inp)-v(inn) over +/-128 mV, 12 steps: resolution 62.5 uV.
  current   average supply current over 3 cycles at the SAR clock (slab.hand: 12 MHz = 2 MS/s x 6).
  MC        offset bisection per sample in tt with the _mismatch sections, 30 runs, seed 1.
"""
from __future__ import annotations

import json
import math
import time
from pathlib import Path

import click
import numpy as np

from slab.errors import SlabError
from slab.paths import BUILD, CELLS
from slab.spice import Deck, ci_corners, get_corner, long_corners, render_file, run_decks, run_mc

CELL = "comparator"
NETLIST = "comparator.spice"
SUBCKT = "comparator"
PINS = ("inp", "inn", "clk", "outp", "outn", "vdd", "vss")
REF_NETLIST = CELLS / CELL / NETLIST
BENCHES = CELLS / CELL / "benches"
MC_CORNER = "mc_tt_27_3v3"

OVERDRIVE = 10e-3
SPAN, STEPS = 0.128, 12           # bisection range +/-128 mV, resolution 2*SPAN/2**STEPS = 62.5 uV
T_EDGE, T_RISE = 0.5e-9, 0.1e-9
T_WINDOW = 20e-9                  # evaluate window = the decision-time limit
C_LOAD = "20f"
CYCLES = 3
MC_N, MC_SEED, MC_BATCH = 30, 1, 15
MC_N_LONG = 200


def clock_hz() -> float:
    try:
        from slab.hand import estimates
        return float(estimates()["sar_clock_hz"])
    except (ImportError, KeyError):
        return 12e6   # 2 MS/s x 6 phases


def limits() -> dict:
    """Limits from spec/spec.yaml (falls back to the brief's figures)."""
    out = {"offset_sigma": 10.0, "decision_time": 20.0, "supply_current": 100.0}
    try:
        from slab.spec import load_spec
        rows = load_spec()["rows"]
        out.update({k: float(rows[k]["limit"]) for k in out if k in rows})
    except Exception:  # the table is the lead's; the brief's numbers still hold
        pass
    return out


def _ctx(corner: str, **kw) -> dict:
    c = get_corner(corner)
    period = 1.0 / clock_hz()
    ctx = dict(bench="", corner=corner, netlist=NETLIST, subckt=SUBCKT, vcm=c.vdd / 2, vd=0.0,
               vdd=c.vdd, t_edge=T_EDGE, t_rise=T_RISE, period=period, c_load=C_LOAD, od=OVERDRIVE,
               step="20p", t_stop=T_EDGE + T_WINDOW, span=SPAN, steps=STEPS, cycles=CYCLES)
    ctx.update(kw)
    return ctx


def _deck_text(bench: str, ctl: str, corner: str, **kw) -> tuple[str, str]:
    ctx = _ctx(corner, bench=bench, **kw)
    return (render_file(BENCHES / "circuit.spice.j2", **ctx),
            render_file(BENCHES / ctl, **ctx))


def corner_decks(netlist_text: str, corner: str, group: str, extra: dict | None = None) -> list[Deck]:
    files = {**(extra or {}), NETLIST: netlist_text}
    out = []
    for bench, ctl, step in (("decision", "decision.ctl.j2", "20p"),
                             ("offset", "offset.ctl.j2", "50p"),
                             ("current", "current.ctl.j2", "50p")):
        circ, control = _deck_text(bench, ctl, corner, step=step)
        out.append(Deck(f"{bench}_{corner}", circ + ".control\n" + control + ".endc\n.end\n",
                        group=group, files=files))
    return out


def summarize_corner(corner: str, dec: dict, off: dict, cur: dict) -> dict:
    vdd = get_corner(corner).vdd
    tds = [dec.get("td_pos", math.nan), dec.get("td_neg", math.nan)]
    wrong = [dec.get("wrong_pos", 0.0), dec.get("wrong_neg", 0.0)]
    td = max(tds) if all(math.isfinite(t) for t in tds) else math.nan
    if any(w > vdd / 2 for w in wrong):   # the losing output also went high: no decision
        td = math.nan
    idd = [-cur.get("idd_pos", math.nan), -cur.get("idd_neg", math.nan)]
    off_v = off.get("offset", math.nan)
    return {
        "decision_time": td * 1e9,
        "td_pos_ns": tds[0] * 1e9, "td_neg_ns": tds[1] * 1e9,
        "offset_mv": off_v * 1e3,
        "offset_clipped": bool(abs(off_v) >= SPAN * (1 - 2.0 ** -STEPS) - 1e-9),
        "supply_current": float(np.mean(idd)) * 1e6,
        "seconds": round(sum(r.get("_seconds", 0.0) for r in (dec, off, cur)), 2),
    }


def run_corners(netlist_text: str, corners: list[str], group: str, jobs: int | None = None,
                timeout: float = 120.0, check: bool = True, extra: dict | None = None) -> dict[str, dict]:
    """Decision time, offset and current at each corner; failed decks give {"error": msg}.
    extra: files the netlist includes ({relative name: text}), written beside it."""
    decks = [d for c in corners for d in corner_decks(netlist_text, c, group, extra)]
    res = run_decks(decks, jobs=jobs, timeout=timeout, check=check, desc="comparator benches")
    out = {}
    for i, c in enumerate(corners):
        dec, off, cur = res[3 * i: 3 * i + 3]
        errs = {b: r["_error"] for b, r in zip(("decision", "offset", "current"), (dec, off, cur))
                if "_error" in r}
        out[c] = ({"error": next(iter(errs.values())), "errors": errs} if errs
                  else summarize_corner(c, dec, off, cur))
    return out


def run_mc_offset(netlist_text: str, group: str, n: int = MC_N, seed: int = MC_SEED,
                  jobs: int | None = None, timeout: float = 300.0, extra: dict | None = None) -> dict:
    """Offset of n mismatch samples (one ngspice per batch of 15); sigma in mV."""
    circ, body = _deck_text("offset_mc", "offset.ctl.j2", MC_CORNER, step="50p")
    t0 = time.time()
    samples = run_mc("offset", circ, body, n=n, seed=seed, batch=MC_BATCH, group=group,
                     files={**(extra or {}), NETLIST: netlist_text}, jobs=jobs, timeout=timeout)
    off = np.array([s.get("offset", math.nan) for s in samples]) * 1e3
    if not np.all(np.isfinite(off)):
        raise SlabError(f"Monte Carlo offset: {int((~np.isfinite(off)).sum())} samples gave no value")
    clipped = int(np.sum(np.abs(off) >= SPAN * 1e3 * (1 - 2.0 ** -STEPS) - 1e-6))
    return {"offset_sigma": float(off.std(ddof=1)), "mean_mv": float(off.mean()), "n": n,
            "seed": seed, "clipped": clipped, "samples_mv": [round(float(x), 4) for x in off],
            "resolution_mv": 2 * SPAN / 2 ** STEPS * 1e3, "seconds": round(time.time() - t0, 2)}


def write_results(outdir: Path, corner_res: dict, mc_res: dict | None, cell: str = CELL) -> list[Path]:
    """One JSON per (bench, corner) in the form `slab spec check` reads."""
    outdir.mkdir(parents=True, exist_ok=True)
    paths = []
    for corner, r in corner_res.items():
        if "error" in r:
            continue
        figs = {k: round(r[k], 4) for k in ("decision_time", "supply_current") if math.isfinite(r[k])}
        extra = {k: v for k, v in r.items() if k not in figs}
        extra.update(clock_hz=clock_hz(), overdrive_mv=OVERDRIVE * 1e3, c_load=C_LOAD,
                     offset_resolution_mv=2 * SPAN / 2 ** STEPS * 1e3,
                     decision_time_def="clk 50 % to winning output vdd/2, slower of +/-10 mV",
                     supply_current_def=f"avg I(vdd) of the cell over {CYCLES} cycles at the SAR clock")
        p = outdir / f"comparator_{corner}.json"
        p.write_text(json.dumps({"bench": "comparator", "cell": cell, "corner": corner,
                                 "figures": figs, "extra": extra}, indent=2))
        paths.append(p)
    if mc_res is not None:
        p = outdir / f"comparator_{MC_CORNER}.json"
        p.write_text(json.dumps({"bench": "comparator_mc", "cell": cell, "corner": MC_CORNER,
                                 "figures": {"offset_sigma": round(mc_res["offset_sigma"], 4)},
                                 "extra": {k: v for k, v in mc_res.items() if k != "offset_sigma"}},
                                indent=2))
        paths.append(p)
    return paths


def run_all(netlist_text: str, outdir: Path, group: str, long: bool = False, mc_n: int | None = None,
            seed: int = MC_SEED, extra: dict | None = None) -> tuple[dict, dict, list[Path]]:
    corners = [c.name for c in ci_corners()]
    if long:
        corners += [c.name for c in long_corners() if c.name not in corners]
    corner_res = run_corners(netlist_text, corners, group, extra=extra)
    mc = run_mc_offset(netlist_text, group, n=mc_n or (MC_N_LONG if long else MC_N), seed=seed,
                       extra=extra)
    return corner_res, mc, write_results(outdir, corner_res, mc)


def print_summary(corner_res: dict, mc: dict) -> None:
    lim = limits()
    click.echo(f"{'corner':<14} {'t_dec ns':>9} {'offset mV':>10} {'I uA':>8}")
    for c, r in corner_res.items():
        if "error" in r:
            click.echo(f"{c:<14} error: {r['error']}")
            continue
        click.echo(f"{c:<14} {r['decision_time']:9.3f} {r['offset_mv']:10.3f} {r['supply_current']:8.2f}")
    click.echo(f"MC offset sigma {mc['offset_sigma']:.2f} mV (limit {lim['offset_sigma']:g}), "
               f"mean {mc['mean_mv']:.2f} mV, n={mc['n']}, seed={mc['seed']}, {mc['seconds']} s")


STARTER = """* Lab 3 comparator. File name: comparator.spice, in your lab folder (e.g. work/ana/).
* Pin order (the benches and the grader use it):  inp inn clk outp outn vdd vss
*   clk low = reset (outp = outn = 0); clk high = evaluate, outp rises if v(inp) > v(inn).
* Rules: kit devices only (X... sg13_hv_nmos / sg13_hv_pmos, 3.3 V); no V/I/E/F/G/H/B sources,
* no switches, no .model, no .control, no shell, no .include/.lib of files outside this folder.
* Checks (`slab grade 3 DIR`): decision time at 10 mV overdrive <= 20 ns and |offset| at
* tt_27_3v3, ss_125_3v0, ff_m40_3v6; 30-run Monte Carlo offset sigma <= 10 mV.
.subckt comparator inp inn clk outp outn vdd vss
* TODO: draw a StrongARM or double-tail comparator here. Example device line:
* XM1 d g s b sg13_hv_nmos w=2u l=0.45u ng=1 m=1
.ends comparator
"""


def write_starter(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    f = folder / NETLIST
    if f.exists():
        raise SlabError(f"{f} exists; not overwriting it")
    f.write_text(STARTER)
    return f


@click.command(context_settings=dict(help_option_names=["-h", "--help"]))
@click.argument("folder", required=False, type=click.Path(path_type=Path))
@click.option("--ref", is_flag=True, help="run the reference comparator (cells/comparator)")
@click.option("--init", "init", type=click.Path(path_type=Path), help="write a starter netlist into DIR")
@click.option("--long", is_flag=True, help="long form: 200-run MC, 5 process corners x 3 temperatures")
@click.option("--mc", "mc_n", type=int, default=None, help="Monte Carlo runs (default 30, 200 with --long)")
@click.option("--seed", type=int, default=MC_SEED, show_default=True)
@click.option("--out", type=click.Path(path_type=Path), default=None, help="folder for result JSONs")
def cli(folder, ref, init, long, mc_n, seed, out):
    """Lab 3: comparator benches (offset, decision time, current, Monte Carlo offset)."""
    if init:
        f = write_starter(init)
        click.echo(f"starter written: {f}")
        return 0
    if ref == bool(folder):
        raise SlabError("give either --ref or a folder holding comparator.spice (or --init DIR)")
    extra = {}
    if ref:
        src, group = REF_NETLIST, "lab3/ref"
    else:
        src, group = folder / NETLIST, f"lab3/{folder.resolve().name}"
        from slab.grade.lab3 import read_cell_files, static_checks
        static_checks(folder)   # same pre-checks as the grader: nothing unsafe reaches ngspice
        extra = read_cell_files(folder)[1]
    if not src.is_file():
        raise SlabError(f"{src} not found")
    outdir = out or (BUILD / group)
    t0 = time.time()
    corner_res, mc, paths = run_all(src.read_text(), outdir, group, long=long, mc_n=mc_n, seed=seed,
                                       extra=extra)
    print_summary(corner_res, mc)
    click.echo(f"results ({time.time() - t0:.1f} s): " + " ".join(str(p) for p in paths))
    lim = limits()
    ok = all("error" not in r and r["decision_time"] <= lim["decision_time"]
             for r in corner_res.values()) and mc["offset_sigma"] <= lim["offset_sigma"]
    return 0 if ok else 1
