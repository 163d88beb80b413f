"""Lab 3 grader: `slab grade 3 work/ana` grades work/ana/comparator.spice.

The cell is checked as text first (nothing reaches ngspice unless these pass): file present;
`.subckt comparator` with 7 pins (inp inn clk outp outn vdd vss); only kit devices as X instances
(no ideal element: no V I E F G H B S W A R C L K T M lines, no .model); no .control, shell, .lib,
simulator cards, nor .include of a file outside the folder. Then the lab 3 benches
(slab.labs.lab3): decision time and offset at tt and the two extreme corners, and the 30-run
fixed-seed Monte Carlo offset sigma, each a separate check with measured value and limit.
Exit status 0 when every check passes, 1 otherwise.
"""
from __future__ import annotations

import math
import sys
import time
from pathlib import Path

import click

from slab.errors import SlabError
from slab.paths import BUILD
from slab.grade import sandbox, screen
from slab.grade.screen import logical_lines
from slab.grade.common import Check, Result, exit_code, grader_options, need_folder, run_checks
from slab.labs import lab3
from slab.spice import ci_corners

KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim",
               "rsil", "rppd", "rhigh"}
ALLOWED_CARDS = {".subckt", ".ends", ".param", ".include", ".inc", ".end"}
IDEAL = {"v": "voltage source", "i": "current source", "e": "VCVS", "f": "CCCS", "g": "VCCS",
         "h": "CCVS", "b": "behavioural source", "s": "ideal switch", "w": "ideal switch",
         "a": "XSPICE model", "r": "ideal resistor", "c": "ideal capacitor", "l": "inductor",
         "k": "coupling", "t": "transmission line", "m": "bare MOS model (use X...sg13_hv_*)",
         "d": "diode model", "q": "bipolar model", "j": "JFET", "z": "MESFET", "o": "line",
         "u": "line", "y": "line", "p": "line", "n": "OSDI instance"}
DEFAULT_TIMEOUT = 120.0


def _scan(path: Path, folder: Path, seen: set) -> tuple[list, list]:
    """Collect (file, line, text) of all logical lines, following .include inside the folder."""
    lines, includes = [], []
    for n, ln in logical_lines(path.read_text(errors="replace")):
        lines.append((path, n, ln))
        low = ln.lower()
        if low.split()[0] in (".include", ".inc"):
            arg = ln.split(None, 1)[1].strip().strip("'\"") if len(ln.split()) > 1 else ""
            target = (path.parent / arg).resolve()
            if not arg or not target.is_relative_to(folder.resolve()):
                raise SlabError(f"{path.name}:{n}: .include of '{arg}' outside the lab folder is not allowed")
            if not target.is_file():
                raise SlabError(f"{path.name}:{n}: .include file '{arg}' not found")
            if target not in seen:
                seen.add(target)
                sub, inc = _scan(target, folder, seen)
                lines += sub
                includes += [target] + inc
    return lines, includes


def read_cell(folder: Path) -> list:
    return read_cell_files(folder)[0]


def read_cell_files(folder: Path) -> tuple[list, dict]:
    """Logical lines of the cell and {relative name: text} of the files it includes."""
    path = folder / lab3.NETLIST
    if not folder.is_dir():
        raise SlabError(f"folder {folder} not found")
    if not path.is_file():
        raise SlabError(f"{path} not found (the grader reads {lab3.NETLIST} in the lab folder)")
    lines, includes = _scan(path, folder, {path.resolve()})
    root = folder.resolve()
    return lines, {str(p.relative_to(root)): p.read_text(errors="replace") for p in includes}


def check_safety(lines: list) -> str:
    """No control blocks, shell escapes, .lib, or simulator cards; raises on the first found."""
    for f, n, ln in lines:
        low = ln.lower()
        word = low.split()[0]
        # first word only: node names like 'exec' are fine; outside .control nothing else runs
        if word.lstrip(".") in ("shell", "exec", "system", "sh") or low.startswith("!"):
            raise SlabError(f"{f.name}:{n}: shell command not allowed in the cell netlist: '{ln[:60]}'")
        if word in (".control", ".endc"):
            raise SlabError(f"{f.name}:{n}: .control block not allowed in the cell netlist")
        if word.startswith(".") and word not in ALLOWED_CARDS:
            raise SlabError(f"{f.name}:{n}: '{word}' not allowed in the cell netlist "
                            f"(allowed: {', '.join(sorted(ALLOWED_CARDS))})")
    return f"{len(lines)} netlist lines, no control/shell/include outside the folder"


def check_subckt(lines: list) -> str:
    heads = [(f, n, ln.split()) for f, n, ln in lines if ln.lower().startswith(".subckt")]
    mine = [h for h in heads if len(h[2]) > 1 and h[2][1].lower() == lab3.SUBCKT]
    if not mine:
        names = ", ".join(h[2][1] for h in heads if len(h[2]) > 1) or "none"
        raise SlabError(f"no '.subckt {lab3.SUBCKT}' found (subckts: {names})")
    f, n, toks = mine[0]
    pins = [t for t in toks[2:] if "=" not in t and t.lower() != "params:"]
    if len(pins) != len(lab3.PINS):
        raise SlabError(f"{f.name}:{n}: .subckt {lab3.SUBCKT} has {len(pins)} pins ({' '.join(pins)}); "
                        f"needs {len(lab3.PINS)}: {' '.join(lab3.PINS)}")
    return "pins " + " ".join(pins)


def check_devices(lines: list) -> str:
    """Only X instances of kit devices or of subckts defined in the files; no ideal elements."""
    defined = {ln.split()[1].lower() for _, _, ln in lines
               if ln.lower().startswith(".subckt") and len(ln.split()) > 1}
    depth, count = 0, 0
    for f, n, ln in lines:
        low = ln.lower()
        if low.startswith(".subckt"):
            depth += 1
            continue
        if low.startswith(".ends"):
            depth -= 1
            continue
        if low.startswith("."):
            continue
        letter = low[0]
        if letter != "x":
            what = IDEAL.get(letter, "element")
            raise SlabError(f"{f.name}:{n}: {what} '{ln.split()[0]}' not allowed in the cell "
                            f"(kit devices as X instances only)")
        if depth == 0:
            raise SlabError(f"{f.name}:{n}: instance '{ln.split()[0]}' outside any .subckt")
        toks = [t for t in ln.split()[1:] if "=" not in t]
        model = toks[-1].lower() if toks else ""
        if model not in KIT_DEVICES and model not in defined:
            raise SlabError(f"{f.name}:{n}: '{ln.split()[0]}' uses '{model}', which is neither a kit "
                            f"device ({', '.join(sorted(KIT_DEVICES))}) nor a subckt in the folder")
        count += 1
    if count == 0:
        raise SlabError("the cell has no devices")
    return f"{count} kit device instances"


def static_checks(folder: Path) -> list:
    """All text checks at once (used by `slab lab 3 DIR` before it simulates)."""
    lines = read_cell(folder)
    check_safety(lines)
    check_subckt(lines)
    check_devices(lines)
    return lines


class _Sims:
    """Runs the benches once, on first use, and keeps the numbers for the checks."""

    def __init__(self, folder: Path, timeout: float, mc_n: int, seed: int):
        self.folder, self.timeout, self.mc_n, self.seed = folder, timeout, mc_n, seed
        self.group = f"lab3/grade/{folder.resolve().name}"
        self._corners = None
        self._mc = None

    def text(self) -> str:
        return (self.folder / lab3.NETLIST).read_text()

    def extra(self) -> dict:
        return read_cell_files(self.folder)[1]

    def corners(self) -> dict:
        if self._corners is None:
            self._corners = lab3.run_corners(self.text(), [c.name for c in ci_corners()], self.group,
                                             timeout=self.timeout, check=False, extra=self.extra())
        return self._corners

    def mc(self) -> dict:
        if self._mc is None:
            self._mc = lab3.run_mc_offset(self.text(), self.group, n=self.mc_n, seed=self.seed,
                                          timeout=self.timeout * lab3.MC_BATCH, extra=self.extra())
        return self._mc


def build_checks(folder: Path, timeout: float = DEFAULT_TIMEOUT, mc_n: int = lab3.MC_N,
                 seed: int = lab3.MC_SEED) -> list[Check]:
    lim = lab3.limits()
    sims = _Sims(folder, timeout, mc_n, seed)
    state: dict = {}

    def present():
        path = folder / lab3.NETLIST
        if not folder.is_dir():
            raise SlabError(f"folder {folder} not found")
        if not path.is_file():
            raise SlabError(f"{path} not found (the grader reads {lab3.NETLIST} in the lab folder)")
        return Result(True, output=f"{path} ({path.stat().st_size} bytes)")

    def safety():
        screen.read_text(folder / lab3.NETLIST)   # text, not too large
        state["lines"] = read_cell(folder)   # follows .include inside the folder, refuses outside
        return Result(True, output=check_safety(state["lines"]))

    def wrap(fn):
        return lambda: Result(True, output=fn(state["lines"]))

    pre = ["netlist present", "no control/shell/outside include", "subckt and pins",
           "kit devices only"]
    checks = [
        Check(pre[0], present),
        Check(pre[1], safety, needs=pre[:1]),
        Check(pre[2], wrap(check_subckt), needs=pre[1:2]),
        Check(pre[3], wrap(check_devices), needs=pre[2:3]),
    ]

    def corner_check(corner: str, what: str):
        def fn():
            r = sims.corners()[corner]
            if "error" in r:
                raise SlabError(r["errors"].get(what, r["error"]))
            if what == "decision":
                v = r["decision_time"]
                ok = math.isfinite(v) and v <= lim["decision_time"]
                return Result(ok, f"{v:.3f} ns", f"<= {lim['decision_time']:g} ns",
                              "" if math.isfinite(v) else "no correct decision in the 20 ns window")
            v = r["offset_mv"]
            ok = math.isfinite(v) and abs(v) <= lim["offset_sigma"] and not r["offset_clipped"]
            return Result(ok, f"{v:.3f} mV", f"|x| <= {lim['offset_sigma']:g} mV",
                          "offset beyond the +/-128 mV search range" if r["offset_clipped"] else
                          f"bisection, resolution {2 * lab3.SPAN / 2 ** lab3.STEPS * 1e3:.4f} mV")
        return fn

    for c in ci_corners():
        checks.append(Check(f"decision time {c.name}", corner_check(c.name, "decision"), needs=pre[3:]))
    for c in ci_corners():
        checks.append(Check(f"offset {c.name}", corner_check(c.name, "offset"), needs=pre[3:]))

    def mc():
        tt = sims.corners()[ci_corners()[0].name]
        if "error" in tt:   # the same failure would repeat in every Monte Carlo batch
            raise SlabError("not run: the tt benches failed (" + tt["error"][:120] + ")")
        m = sims.mc()
        v = m["offset_sigma"]
        note = f"{m['n']} runs, seed {m['seed']}, mean {m['mean_mv']:.2f} mV"
        if m["clipped"]:
            note += f", {m['clipped']} samples at the +/-128 mV search limit"
        return Result(v <= lim["offset_sigma"], f"{v:.2f} mV", f"<= {lim['offset_sigma']:g} mV", note)

    checks.append(Check(f"MC offset sigma ({mc_n} runs)", mc, max_score=3.0, needs=pre[3:]))
    return checks


def grade(folder: Path, out: Path | None, timeout: float = DEFAULT_TIMEOUT,
          mc_n: int = lab3.MC_N, seed: int = lab3.MC_SEED) -> dict:
    t0 = time.time()
    # ngspice reads the student's netlist: it runs confined (slab.grade.sandbox)
    with sandbox.confine(sandbox.student_policy(3, folder, timeout=timeout)):
        res = run_checks(build_checks(folder, timeout, mc_n, seed), out,
                         title=f"lab 3 comparator: {folder}")
    res["wall_time"] = round(time.time() - t0, 1)
    return res


@click.command(context_settings=dict(help_option_names=["-h", "--help"]))
@click.argument("folder", required=False, type=click.Path(path_type=Path))
@click.option("--out", type=click.Path(path_type=Path), default=None,
              help="results.json path (default FOLDER/results.json)")
@click.option("--timeout", type=float, default=DEFAULT_TIMEOUT, show_default=True,
              help="seconds allowed per ngspice run")
@click.option("--mc", "mc_n", type=int, default=lab3.MC_N, show_default=True)
@click.option("--seed", type=int, default=lab3.MC_SEED, show_default=True)
@grader_options(3)
def cli(folder, out, timeout, mc_n, seed):
    """Grade the lab 3 comparator in FOLDER (FOLDER/comparator.spice)."""
    folder = need_folder(folder)
    if out is None:   # into the student's folder; a missing folder is not created
        out = folder / "results.json" if folder.is_dir() else \
            BUILD / "lab3" / "grade" / (folder.name or "unnamed") / "results.json"
    res = grade(folder, out, timeout, mc_n, seed)
    sys.exit(exit_code(res))
