"""Grader for lab 6, the 4-bit SAR quantizer.

`slab grade 6` grades the reference; `slab grade 6 FOLDER` grades a student folder holding
sar4.v, ls_up.spice, ls_down.spice, samp_switch.spice, sar4_analog.spice and sar4.spice (the DAC
and comparator are the lab's reference cells). Options: --corners, --points, --fft, --out, and for
the reference only --post-layout full|partial (the same code and in-place checks on the extracted
sar4_analog: full = the whole block, partial = the schematic with the extracted comparator).

Per corner: code centres, transitions (+-tol) and the transition errors measured on the top plate,
supply current (bit-cycle upper bound from the code decks, and back-to-back conversions at
2 MS/s), the comparator in place (decision time at 10 mV, offset) and DAC settling in half a clock.
"""
from __future__ import annotations

import math
import sys
from pathlib import Path

import click

from slab.errors import SlabError
from slab.grade import sandbox, screen
from slab.grade.common import Check, Result, exit_code, grader_options, run_checks
from slab.paths import BUILD, CELLS, RTL
from slab.spice import ci_corners, get_corner

SUPPLY_MAX_UA = 100.0        # spec row supply_current
RATE_MIN_MSPS = 2.0          # spec row conversion_rate
LS_DELAY_MAX_NS = 5.0        # level shifter: well inside the ~39 ns half-clock budget
RON_MAX_OHM = 20e3           # sampling switch: 2-clock sample window holds >= 20 tau at 0.33 pF


DECISION_MAX_NS = 20.0       # spec row decision_time (here through shifters and latch: an upper bound)
OFFSET_MAX_MV = 10.0         # systematic offset in place, held to the offset_sigma row's 10 mV
SETTLING_MAX_LSB = 0.1       # spec row dac_settling


def build_checks(corners: list[str], points: str, tol: float, fft: bool, st: dict,
                 post: tuple[str, Path] | None = None) -> list[Check]:
    """The checks on the schematic view, then (post = (kind, netlist)) the code and in-place
    checks again on the extracted sar4_analog."""
    checks = _checks(corners, points, tol, fft, st, None)
    if post is not None:
        checks += _checks(corners, points, tol, False, st, post)
    return checks


def _checks(corners, points, tol, fft, st, post) -> list[Check]:
    from slab.labs import lab6
    tag = "" if post is None else f" ({'post-layout' if post[0] == 'pex' else 'partial post-layout'})"

    def view(fn):
        """Run fn with the analog view of this check set (the schematic again afterwards)."""
        def wrapped():
            if post is None:
                return fn()
            lab6.use_analog(post[1], post[0])
            try:
                return fn()
            finally:
                lab6.use_analog(None)
        return wrapped

    def c_logic():
        lg = lab6.build_logic(check=True)
        st["logic"] = lg
        return Result(True, f"{lg.n_cells} cells", "no latches/loops, Icarus PASS",
                      f"{lg.area_um2:.0f} um2, {lg.n_transistors} transistors")

    def c_rate():
        r = lab6.conv_rate_hz() / 1e6
        return Result(r >= RATE_MIN_MSPS, f"{r:.3f} MS/s", f">= {RATE_MIN_MSPS} MS/s",
                      f"{lab6.PHASES} clocks of {lab6.T_CLK * 1e9:.1f} ns")

    def c_cells():
        res = lab6.run_cells(corners)
        st["cells"] = res
        worst = max(d["ls_delay_max_s"] for d in res.values()) * 1e9
        ron = max(d["ron_max_ohm"] for d in res.values())
        ok = worst < LS_DELAY_MAX_NS and ron < RON_MAX_OHM and all(
            math.isfinite(d["ls_delay_max_s"]) for d in res.values())
        return Result(ok, f"{worst:.2f} ns, {ron / 1e3:.1f} kohm",
                      f"< {LS_DELAY_MAX_NS} ns, < {RON_MAX_OHM / 1e3:.0f} kohm",
                      "level shifter delay / sampling switch Ron, worst over " + ", ".join(corners))

    def codes(corner):
        key = (corner, "codes", tag)
        if key not in st:
            st[key] = lab6.run_codes(corner, st["logic"], tol, points)
        return st[key]

    def c_codes(corner, kind):
        def fn():
            r = codes(corner)
            rows = [p for p in r["points"] if p["kind"] == kind]
            bad = [p for p in rows if p["got"] != p["expect"]]
            lim = "every code centre" if kind == "centre" else f"+-{tol} LSB of each transition"
            return Result(not bad and len(rows) > 0, f"{len(rows) - len(bad)}/{len(rows)} right", lim,
                          "; ".join(f"{p['label']} {p['vin']:.3f} V -> {p['got']} (want {p['expect']})"
                                    for p in bad[:4]))
        return fn

    def c_terr(corner):
        def fn():
            r = codes(corner)
            e = r["transition_err_lsb"]
            worst = r["transition_err_lsb_max"]
            ok = len(e) == 15 and math.isfinite(worst) and worst < tol
            t = max(e, key=lambda k: abs(e[k])) if e else None
            return Result(ok, f"{worst:.3f} LSB" if math.isfinite(worst) else "-",
                          f"< {tol} LSB at all 15", f"{len(e)} of 15 transitions measured"
                          + (f"; worst t{int(t):02d} {e[t]:+.3f} LSB" if t is not None else "")
                          + f"; DAC step {r['dac_step_v']:.4f} V ({r['gain_error_pct']:+.1f} %)")
        return fn

    def c_steady(corner):
        def fn():
            r = lab6.run_supply(corner, st["logic"])
            i = r["supply_current_ua"]
            ok = r["codes_ok"] and math.isfinite(i) and i <= SUPPLY_MAX_UA
            return Result(ok, f"{i:.1f} uA", f"<= {SUPPLY_MAX_UA:.0f} uA, codes right",
                          f"{len(r['codes'])} conversions back to back, codes {r['codes']} "
                          f"(want {r['expect']})")
        return fn

    def c_block(corner):
        def fn():
            r = lab6.run_block([corner])[corner]
            td, off, se = (r.get(k, math.nan) for k in ("decision_time_ns", "offset_mv", "dac_settling_lsb"))
            ok = (not r.get("errors") and r.get("decisions_right", False) and td <= DECISION_MAX_NS
                  and abs(off) <= OFFSET_MAX_MV and se <= SETTLING_MAX_LSB)
            return Result(bool(ok), f"{td:.2f} ns, {off:+.2f} mV, {se:.1e} LSB",
                          f"<= {DECISION_MAX_NS:.0f} ns, |offset| <= {OFFSET_MAX_MV:.0f} mV, "
                          f"<= {SETTLING_MAX_LSB} LSB",
                          "decision 10 mV beyond the sampled trip point "
                          f"({r.get('decision_centre_mv', 0.0):+.1f} mV) / offset, switches closed / "
                          "DAC settling, in the block"
                          + (f"; errors {r['errors']}" if r.get("errors") else "")
                          + (f"; {r['settle_note']}" if r.get("settle_note") else ""))
        return fn

    def c_supply(corner):
        def fn():
            r = codes(corner)
            i = r["supply_current_ua_mean"]
            return Result(math.isfinite(i) and i <= SUPPLY_MAX_UA, f"{i:.1f} uA",
                          f"<= {SUPPLY_MAX_UA:.0f} uA", "VDDH+VDDL+VREF over the bit cycles (upper bound)")
        return fn

    def c_fft(corner):
        def fn():
            r = lab6.run_fft(corner)
            ok = r["enob"] >= r["ideal_enob"] - 0.5
            return Result(ok, f"ENOB {r['enob']:.2f}", f">= ideal {r['ideal_enob']:.2f} - 0.5",
                          f"SNDR {r['sndr_db']:.1f} dB, SFDR {r['sfdr_db']:.1f} dB")
        return fn

    def c_screen():
        folder = st.get("folder")
        if folder is None:
            return Result(True, output="reference design files")
        from slab.logic.vsafe import screen as vscreen
        vscreen(folder / "sar4.v")
        n = sum(screen.screen_spice(folder / f, folder) for f in lab6.OWN_CELLS)
        return Result(True, f"{n} netlist lines", "no control/shell/outside include",
                      "sar4.v and the SPICE cells screened")

    pre = ["design files screened", "logic: synthesis + Icarus"]
    if post is None:
        checks = [Check("design files screened", c_screen, 1.0),
                  Check("logic: synthesis + Icarus", c_logic, 2.0, needs=["design files screened"]),
                  Check("conversion rate", c_rate, 1.0),
                  Check("level shifters and sampling switch", c_cells, 1.0)]
    else:
        checks = []
    for c in corners:
        if points in ("all", "centres"):
            checks.append(Check(f"16 code centres {c}{tag}", view(c_codes(c, "centre")), 3.0, needs=pre))
        if points in ("all", "transitions"):
            checks.append(Check(f"15 transitions {c}{tag}", view(c_codes(c, "transition")), 3.0, needs=pre))
        first = f"16 code centres {c}{tag}" if points in ("all", "centres") else f"15 transitions {c}{tag}"
        checks.append(Check(f"transition errors {c}{tag}", view(c_terr(c)), 1.0, needs=[first]))
        checks.append(Check(f"supply current {c}{tag}", view(c_supply(c)), 1.0, needs=[first]))
        if post is None:
            checks.append(Check(f"supply current at 2 MS/s {c}", c_steady(c), 1.0, needs=pre))
        checks.append(Check(f"comparator and DAC in place {c}{tag}", view(c_block(c)), 1.0, needs=pre))
        if fft:
            checks.append(Check(f"FFT ENOB {c}", c_fft(c), 2.0, needs=pre))
    return checks


@click.command(context_settings=dict(help_option_names=["-h", "--help"]))
@click.argument("folder", required=False, type=click.Path(path_type=Path))
@click.option("--out", type=click.Path(path_type=Path), default=None,
              help="results.json path (default FOLDER/results.json, or build/sar4/grade/results.json)")
@click.option("--corners", type=click.Choice(["tt", "ci"]), default="tt", show_default=True,
              help="tt, or ci (tt and the two extremes: three times longer)")
@click.option("--points", type=click.Choice(["all", "centres", "transitions"]), default="all",
              show_default=True, help="which DC points of the 16-code bench")
@click.option("--tol", type=float, default=0.25, show_default=True, help="transition tolerance, LSB")
@click.option("--fft", is_flag=True, help="also the FFT bench (co-simulated logic; minutes per corner)")
@click.option("--post-layout", "post", type=click.Choice(["full", "partial"]), default=None,
              help="reference only: also the checks on the extracted sar4_analog")
@grader_options(6)
def cli(folder, out, corners, points, tol, fft, post):
    """Grade lab 6 (the SAR quantizer) on the reference, or on the design files in FOLDER."""
    from slab.labs import lab6
    if not 0 < tol < 0.5:
        raise SlabError("--tol must be between 0 and 0.5 LSB")
    lab6.use_folder(folder)
    cs = ["tt_27_3v3"] if corners == "tt" else [c.name for c in ci_corners()]
    for c in cs:
        get_corner(c)
    if out is None:
        out = (folder / "results.json") if folder is not None else BUILD / "sar4" / "grade" / "results.json"
    pv = None
    if post is not None:
        if folder is not None:
            raise SlabError("--post-layout grades the reference's layout: give no FOLDER")
        # extraction (Magic, the lab's own layout) before the sandbox; the benches read it there
        pv = ("pex", lab6.block_pex_netlist()) if post == "full" else \
            ("partial_pex", lab6.partial_pex_netlist())
    st: dict = {"folder": folder}
    title = f"lab 6 SAR quantizer: {folder or 'reference'}"
    # Yosys, Icarus and ngspice read the student's files: they run confined (slab.grade.sandbox);
    # the lab's reference DAC and comparator cells are handed in read-only
    pol = sandbox.Policy(work=BUILD / "sar4", read=[p for p in (folder, CELLS, RTL, pv and pv[1].parent)
                                                    if p is not None], timeout=3600)
    with sandbox.confine(pol):
        res = run_checks(build_checks(cs, points, tol, fft, st, pv), out, title=title)
    lab6.use_folder(None)
    sys.exit(exit_code(res))
