"""Lab 4 grader: a student's DWA pointer (FOLDER/dwa.v) through the reference flow.

`slab grade 4 work/ana [--corners tt|ci|none] [--out results.json] [--timeout S]`

The module must be `dwa(clk, rst_n, code[3:0], sel[14:0])` with registered outputs, latency one
clock, asynchronous active-low reset (rtl/dwa.v and `slab lab 4 --init DIR` document it). Checks, in
order, each with its measured figure:
  source screen (no file/shell system tasks, no `include) -> parses -> ports ->
  RTL Icarus: reset, sum = code, pointer advance, pointer wrap mod 15, usage spread, shaping slope ->
  Yosys on sg13g2_stdcell: maps, no latches, no combinational loops ->
  gate-level Icarus with the kit's cell models: the same six checks ->
  transistor level (ngspice, lv devices, 1.2 V, SAR clock): every line at the end of every clock.
Codes: a random run (every code 0..15, many wraps; usage spread) and the lab-1 modulator's codes
(2^16 at OSR 32; slope of the mismatch error with 1 % random unit weights, lab 1's metrics).
"""
from __future__ import annotations

import sys
import time
from pathlib import Path

import click
import numpy as np

from slab.errors import SlabError
from slab.grade import sandbox
from slab.grade.common import Check, Result, exit_code, grader_options, need_folder, run_checks
from slab.logic import dwa
from slab.logic.netlist import to_spice
from slab.logic.vsafe import screen
from slab.logic.yosys import read_ports, synthesise
from slab.paths import BUILD

TOP = "dwa"
SIM_TIMEOUT = 60.0
N_RANDOM = 4096
N_LONG = 2 ** 16
OSR = 32
CORNER_SETS = ("tt", "ci", "none")


def corners_for(which: str) -> list[str]:
    from slab.spice import ci_corners
    if which == "none":
        return []
    cs = [c.name for c in ci_corners()]
    if which == "tt":
        return cs[:1]
    if which == "ci":
        return cs
    raise SlabError(f"--corners must be one of {', '.join(CORNER_SETS)} (got '{which}')")


def build_checks(src: Path, work: Path, corners: list[str], timeout: float = SIM_TIMEOUT,
                 n_long: int = N_LONG, osr: int = OSR, n_random: int = N_RANDOM):
    """The lab 4 checks on Verilog file `src`; build products in `work`. Returns (checks, state)."""
    src, work = Path(src), Path(work)
    st: dict = {}

    def c_screen():
        text = screen(src)
        return Result(True, f"{len(text.splitlines())} lines", "no file/shell access", "source screened")

    def c_parse():
        st["ports"] = read_ports(src.resolve(), TOP, work / "parse", timeout)
        return Result(True, f"module {TOP}", "", "parsed and elaborated by Yosys")

    def c_ports():
        errs = dwa.port_errors(st["ports"])
        have = ", ".join(f"{d[:3]} {n}[{w}]" for n, (d, w) in st["ports"].items())
        return Result(not errs, have, "clk, rst_n, code[4], sel[15]", "; ".join(errs))

    def sim(kind: str):
        def fn():
            st["codes_rand"] = dwa.random_codes(n_random)
            st["codes_long"], st["mod_info"] = dwa.long_codes(n_long, osr)
            srcs = [src.resolve()] if kind == "rtl" else [st["synth"].netlist_v]
            t0 = time.time()
            st[kind] = {
                "rand": dwa.simulate(srcs, st["codes_rand"], work / kind / "random", kind == "gate", timeout),
                "long": dwa.simulate(srcs, st["codes_long"], work / kind / "long", kind == "gate", timeout),
            }
            return Result(True, f"{time.time() - t0:.1f} s", f"< {timeout:g} s per run",
                          f"{n_random} random + {n_long} modulator clocks")
        return fn

    def func_checks(kind: str, needs: list[str]) -> list[Check]:
        lab = "RTL" if kind == "rtl" else "gates"

        def runs():
            return st[kind]["rand"], st[kind]["long"]

        def c_reset():
            r, _ = runs()
            return Result(r.reset_sel == 0, f"sel=0x{r.reset_sel:04x}" if r.reset_sel >= 0 else "sel=X",
                          "0x0000", "selection during reset")

        def c_sum():
            bad = sum(dwa.sum_errors(r.codes, r.sel) for r in runs())
            n = sum(r.codes.size for r in runs())
            return Result(bad == 0, f"{bad} of {n} clocks wrong", "0", "popcount(sel) == code")

        def steps(key):
            def fn():
                tot = {"steps": 0, "bad": 0, "first": None, "runs": 0}
                for r in runs():
                    p = dwa.pointer_steps(r.codes, r.sel)
                    tot["steps"] += p[f"{key}_steps"]
                    tot["bad"] += p[f"{key}_bad"]
                    tot["runs"] += p["not_one_run"]
                    tot["first"] = tot["first"] or p[f"{key}_first"]
                bad = tot["bad"] + (tot["runs"] if key == "advance" else 0)
                ok = bad == 0 and tot["steps"] > 0
                note = ("next start = start + code (mod 15)" if key == "advance"
                        else "steps that cross unit 14 -> 0 land at (p + code) mod 15")
                if tot["runs"] and key == "advance":
                    note += f"; {tot['runs']} clocks not one circular run"
                if tot["first"] and tot["bad"]:
                    note += f"; first: {tot['first']}"
                if tot["steps"] == 0:
                    note += "; no such step seen"
                return Result(ok, f"{tot['bad']} of {tot['steps']} steps wrong", "0", note)
            return fn

        def c_usage():
            r, _ = runs()
            spread, counts = dwa.usage_spread(r.sel)
            short = int(r.codes.sum() - counts.sum())   # an idle array would be "even" too
            note = f"unit use counts {counts.min()}..{counts.max()} over {r.codes.size} random clocks"
            if short:
                note += f"; {short} uses short of the codes' sum {int(r.codes.sum())}"
            return Result(spread <= 1 and short == 0, f"spread {spread}", "<= 1", note)

        def c_slope():
            _, r = runs()
            with np.errstate(all="ignore"):     # an all-zero selection has no signal to divide by
                m = dwa.slope(r.sel, osr)
            beh = dwa.slope(dwa.reference_sel(r.codes), osr)
            st.setdefault("slope", {})[kind] = m
            return Result(m["slope_db_dec"] >= dwa.SLOPE_MIN_DB_DEC, f"{m['slope_db_dec']:.1f} dB/dec",
                          f">= {dwa.SLOPE_MIN_DB_DEC:g} dB/dec",
                          f"lab-1 metrics, OSR {osr}, 1 % unit mismatch; behavioural DWA "
                          f"{beh['slope_db_dec']:.1f} dB/dec; in-band error {m['inband_err_dbfs']:.1f} dBFS")

        return [Check(f"{lab}: reset clears sel", c_reset, needs=needs),
                Check(f"{lab}: sum of sel = code", c_sum, needs=needs),
                Check(f"{lab}: pointer advance", steps("advance"), needs=needs),
                Check(f"{lab}: pointer wrap mod 15", steps("wrap"), needs=needs),
                Check(f"{lab}: usage counts within 1", c_usage, needs=needs),
                Check(f"{lab}: shaping slope", c_slope, max_score=2.0, needs=needs)]

    def c_synth():
        s = synthesise(src.resolve(), TOP, work / "synth", timeout=max(timeout, 120))
        st["synth"] = s
        return Result(True, f"{s.n_cells} cells, {s.area_um2:.0f} um2", "",
                      f"sg13g2_stdcell typ 1.20 V; {s.seconds:.1f} s")

    def c_latch():
        s = st["synth"]
        return Result(not s.latches, f"{len(s.latches)} latch types", "0",
                      ", ".join(s.latches) or "edge-triggered flops only")

    def c_loop():
        s = st["synth"]
        return Result(not s.loops, f"{len(s.loops)} loops", "0", "; ".join(s.loops)[:200])

    def c_tran(corner: str):
        def fn():
            if "tran" not in st:
                from slab.spice import run_decks
                net = work / "dwa.spice"
                to_spice(st["synth"].netlist_json, TOP, net)
                decks, names = [], {}
                for c in corners:
                    d, nm = dwa.tran_deck(net, c, group=str(work.relative_to(BUILD) / "tran")
                                          if work.is_relative_to(BUILD) else "lab4/tran")
                    decks.append(d)
                    names[c] = nm
                res = run_decks(decks, check=False, desc="lab4 transistor level")
                st["tran"] = {c: (r, names[c]) for c, r in zip(corners, res)}
            r, names = st["tran"][corner]
            if "_error" in r:
                raise SlabError(r["_error"])
            t = dwa.tran_check(r, names, corner)
            st.setdefault("tran_fig", {})[corner] = t
            note = (f"{t['clocks']} clocks at {dwa.clock_hz() / 1e6:g} MHz, VDD {t['vdd']} V; "
                    f"ngspice {t['seconds']:.0f} s; I(VDD) {t['ivdd_avg_ua']:.1f} uA")
            if t["first_wrong"]:
                note += f"; first: {t['first_wrong']}"
            return Result(t["wrong"] == 0 and t["undefined"] == 0,
                          f"{t['wrong']} of {t['lines_checked']} wrong", "0", note)
        return fn

    pre = ["source screen", "parses", "ports"]
    checks = [Check("source screen", c_screen), Check("parses", c_parse, needs=pre[:1]),
              Check("ports", c_ports, needs=pre[:2]),
              Check("RTL simulation", sim("rtl"), needs=pre)]
    checks += func_checks("rtl", pre + ["RTL simulation"])
    checks += [Check("synthesis", c_synth, needs=pre),
               Check("no latches", c_latch, needs=["synthesis"]),
               Check("no combinational loops", c_loop, needs=["synthesis"])]
    gpre = ["synthesis", "no latches", "no combinational loops", "gate simulation"]
    checks += [Check("gate simulation", sim("gate"), needs=gpre[:3])]
    gchecks = func_checks("gate", gpre)
    checks += gchecks
    for c in corners:
        checks.append(Check(f"transistor level {c}", c_tran(c), max_score=2.0,
                            needs=gpre + [g.name for g in gchecks]))
    return checks, st


def grade(folder: Path, out: Path | None, corners: str = "tt", timeout: float = SIM_TIMEOUT) -> dict:
    folder = Path(folder)
    if not folder.exists():
        raise SlabError(f"{folder} does not exist")
    src = folder / "dwa.v" if folder.is_dir() else folder
    work = BUILD / "lab4" / "grade" / (src.parent.resolve().name or "unnamed")
    checks, _ = build_checks(src, work, corners_for(corners), timeout)
    # Yosys, Icarus (vvp runs the student's code) and ngspice run confined (slab.grade.sandbox)
    pol = sandbox.Policy(work=work, read=[src.parent, dwa.TB], timeout=max(timeout, 120))
    with sandbox.confine(pol):
        return run_checks(checks, out, title=f"lab 4 DWA pointer: {src}")


@click.command(context_settings=dict(help_option_names=["-h", "--help"]))
@click.argument("folder", required=False, type=click.Path(path_type=Path))
@click.option("--out", type=click.Path(path_type=Path), default=None,
              help="results.json path (default FOLDER/results.json)")
@click.option("--corners", type=click.Choice(CORNER_SETS), default="tt", show_default=True,
              help="transistor-level corners: tt, ci (tt + the two extremes) or none")
@click.option("--timeout", type=float, default=SIM_TIMEOUT, show_default=True,
              help="seconds allowed per Icarus/Yosys run")
@grader_options(4)
def cli(folder, out, corners, timeout):
    """Grade the lab 4 DWA pointer in FOLDER (FOLDER/dwa.v)."""
    folder = need_folder(folder)
    if out is None:
        out = folder / "results.json" if folder.is_dir() else \
            BUILD / "lab4" / "grade" / (folder.name or "unnamed") / "results.json"
    res = grade(folder, out, corners, timeout)
    sys.exit(exit_code(res))
