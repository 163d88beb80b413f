"""Planted faults: each made from the clean sources into build/faults/<fault>/, each run through the
check that must catch it; `python -m slab.faults` prints the table and exits 1 if any escapes.

Layout faults edit the clean DAC array GDS (built by cells/dac_array/dac_array.py) with klayout.db;
shapes are found from the layout itself (the Metal3 bottom-plate routes carrying the B<k> pins,
their Via3s, the MIM of a core unit), not from fixed coordinates. Schematic faults edit the clean
comparator netlist. The planted student errors of the labs (tests/cases/lab*) go through their graders.
Two clean controls (kit DRC and LVS on the untouched GDS) must pass, or a check that flags
everything would look like it catches everything.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable

import click

from slab.errors import SlabError
from slab.paths import BUILD, CELLS, ROOT, TESTS, kit_env

OUT = BUILD / "faults"
CASES = TESTS / "cases"

BRIDGE_W = 0.5          # um, width of the Metal3 bridge drawn across two routes
CUT_W = 0.5             # um, gap cut out of one route
SPACE_SHORTFALL = 0.06  # um, how far below Mn.b the moved route ends up
CAP_GROW = 1.2          # unit-cap half drawn 20 % wide
PAIR_W, PAIR_L = 0.6, 0.45   # um, mis-sized comparator input pair (clean: 10u/2u)


@dataclass
class Outcome:
    caught: bool
    words: str              # the check's own words (first line of its failure)
    passed_clean: bool = False   # for controls: the check passed


@dataclass
class Fault:
    name: str
    made: str               # how the fault is made (filled in by make)
    check: str              # the check that must catch it
    run: Callable[["Fault", Path], Outcome]
    heavy: str = "layout"   # "spice" runs alone (its own 2 ngspice jobs); others 2 at a time
    control: bool = False   # a clean control: must PASS its check
    gap: str = ""           # known gap of the check: reported, does not fail the run
    outcome: Outcome | None = None
    seconds: float = 0.0
    error: str = ""
    extra: dict = field(default_factory=dict)


# ---------------------------------------------------------------- clean GDS and shapes on it

def clean_gds() -> Path:
    """The clean DAC array GDS, built by the layout flow from cells/dac_array/ into build/faults/clean/."""
    from slab.labs import lab5
    d = OUT / "clean"
    d.mkdir(parents=True, exist_ok=True)
    gds = d / "dac_array.gds"
    shutil.copy(lab5.SIZES, d / "sizes.yaml")
    lab5.build_gds(lab5.REF_DIR, gds, d / "sizes.yaml")
    return gds


def _load(gds: Path):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    return ly, ly.top_cell()


def routes(ly, top) -> dict[str, dict]:
    """Bottom-plate routes: {pin: {"shape", "box", "vias": [Via3 boxes on it]}} from the Metal3 pin labels."""
    import klayout.db as db
    from slab.layout import rules as R
    m3 = top.shapes(ly.layer(*R.METAL3))
    txt = top.shapes(ly.layer(*R.METAL3_TEXT))
    v3 = [s.box for s in top.shapes(ly.layer(*R.VIA3)).each()]
    out = {}
    for t in txt.each():
        if not t.is_text() or not re.fullmatch(r"B\d+", t.text_string):
            continue
        p = db.Point(t.text_pos.x, t.text_pos.y)
        hits = [s for s in m3.each() if s.is_box() and s.box.contains(p)]
        if len(hits) != 1:
            raise SlabError(f"pin {t.text_string}: {len(hits)} Metal3 boxes under its label (layout changed?)")
        b = hits[0].box
        out[t.text_string] = {"shape": hits[0], "box": b,
                              "vias": sorted((v for v in v3 if b.contains(v.center())), key=lambda v: v.left)}
    if len(out) < 2:
        raise SlabError("fewer than two B<k> routes found on Metal3")
    return out


def neighbours(rts: dict) -> tuple[str, str]:
    """Two routes next to each other (smallest gap in y); the first such pair by pin number."""
    names = sorted(rts, key=lambda n: int(n[1:]))
    best = None
    for a in names:
        for b in names:
            if a == b:
                continue
            ba, bb = rts[a]["box"], rts[b]["box"]
            if ba.bottom >= bb.top:       # a above b
                gap = ba.bottom - bb.top
                if best is None or gap < best[0]:
                    best = (gap, a, b)
    return best[1], best[2]


def _um(v: int, ly) -> float:
    return v * ly.dbu


def make_short(src: Path, dst: Path) -> str:
    """Metal3 bridge across the gap between two neighbouring routes, just right of their pins."""
    import klayout.db as db
    from slab.layout import rules as R
    ly, top = _load(src)
    rts = routes(ly, top)
    up, lo = neighbours(rts)
    bu, bl = rts[up]["box"], rts[lo]["box"]
    pin = top.shapes(ly.layer(*R.METAL3_PIN))
    x0 = max(s.box.right for s in pin.each() if s.is_box() and (bu.contains(s.box.center()) or bl.contains(s.box.center())))
    w = int(round(BRIDGE_W / ly.dbu))
    x0 += w
    br = db.Box(x0, bl.bottom, x0 + w, bu.top)   # covers both routes across their width
    top.shapes(ly.layer(*R.METAL3)).insert(br)
    ly.write(str(dst))
    return (f"Metal3 bridge {BRIDGE_W:g} x {_um(br.height(), ly):.2f} um at x={_um(x0, ly):.3f} um "
            f"across the {_um(bu.bottom - bl.top, ly):.2f} um gap between the {up} and {lo} routes")


def make_open(src: Path, dst: Path, pin_name: str | None = None, pin_side: bool = False) -> str:
    """A gap cut across one route between the Via3s of its two halves (pin_side: between its pin
    and its first Via3, which leaves the pin net without devices)."""
    import klayout.db as db
    from slab.layout import rules as R
    ly, top = _load(src)
    rts = routes(ly, top)
    name = pin_name or sorted(rts, key=lambda n: int(n[1:]))[0]
    r = rts[name]
    if not r["vias"]:
        raise SlabError(f"route {name} has no Via3 on it")
    b = r["box"]
    pins = [s.box for s in top.shapes(ly.layer(*R.METAL3_PIN)).each() if s.is_box() and b.contains(s.box.center())]
    if pin_side:
        x_from, x_to, where = (max(p.right for p in pins) if pins else b.left), r["vias"][0].left, \
            "between its pin and its first Via3"
    else:
        if len(r["vias"]) < 2:
            raise SlabError(f"route {name} has {len(r['vias'])} Via3 (two halves expected)")
        x_from, x_to, where = r["vias"][0].right, r["vias"][1].left, "between the Via3s of its two halves"
    w = int(round(CUT_W / ly.dbu))
    if x_to - x_from < 3 * w:
        raise SlabError(f"route {name}: no room between pin and first via for a cut")
    xc = (x_from + x_to) // 2
    cut = db.Box(xc - w // 2, b.bottom - 1, xc + w // 2, b.top + 1)
    rest = db.Region(b) - db.Region(cut)
    m3 = top.shapes(ly.layer(*R.METAL3))
    m3.erase(r["shape"])
    m3.insert(rest)
    ly.write(str(dst))
    return f"{CUT_W:g} um gap cut across the {name} route (Metal3) at x={_um(xc, ly):.3f} um, {where}"


def make_open_pin_side(src: Path, dst: Path) -> str:
    return make_open(src, dst, pin_side=True)


def make_label_swap(src: Path, dst: Path) -> str:
    """The B<k> text labels of two neighbouring routes exchanged (pins named the wrong way round)."""
    from slab.layout import rules as R
    ly, top = _load(src)
    up, lo = neighbours(routes(ly, top))
    for t in top.shapes(ly.layer(*R.METAL3_TEXT)).each():
        if t.is_text() and t.text_string in (up, lo):
            t.text_string = lo if t.text_string == up else up
    ly.write(str(dst))
    return f"Metal3 pin labels {up} and {lo} exchanged"


def make_top_label_swap(src: Path, dst: Path) -> str:
    """The TOP label (TopMetal1) and the first B<k> label (Metal3) exchanged: each names the other's net."""
    import klayout.db as db
    ly, top = _load(src)
    name = sorted(routes(ly, top), key=lambda n: int(n[1:]))[0]
    texts = [s for li in ly.layer_indexes() for s in top.shapes(li).each(db.Shapes.STexts)
             if s.text_string in ("TOP", name)]
    if sorted(t.text_string for t in texts) != sorted(["TOP", name]):
        raise SlabError(f"labels TOP and {name}: found {[t.text_string for t in texts]} (one of each expected)")
    for t in texts:
        t.text_string = name if t.text_string == "TOP" else "TOP"
    ly.write(str(dst))
    return f"pin labels TOP (TopMetal1) and {name} (Metal3) exchanged"


def make_spacing(src: Path, dst: Path) -> str:
    """The lower of two neighbouring routes (Metal3, its pin and Via3s) moved up to Mn.b - 0.06 um."""
    import klayout.db as db
    from slab.layout import rules as R
    ly, top = _load(src)
    rts = routes(ly, top)
    up, lo = neighbours(rts)
    bu, bl = rts[up]["box"], rts[lo]["box"]
    gap = bu.bottom - bl.top
    target = int(round((R.MN_B - SPACE_SHORTFALL) / ly.dbu))
    dy = gap - target
    if dy <= 0:
        raise SlabError(f"routes {up}/{lo} already closer than {R.MN_B - SPACE_SHORTFALL:g} um")
    # Via3s only move up inside their Metal4 lanes (lanes end at the bus), so no enclosure breaks.
    move = db.Trans(0, dy)
    for lay in (R.METAL3, R.METAL3_PIN, R.METAL3_TEXT, R.VIA3):
        sh = top.shapes(ly.layer(*lay))
        for s in list(sh.each()):
            c = s.text_pos if s.is_text() else s.bbox().center()
            if bl.contains(db.Point(c.x, c.y)):
                s.transform(move)
    ly.write(str(dst))
    return (f"{lo} route (Metal3, pin, Via3s) moved {_um(dy, ly):.3f} um towards {up}: "
            f"space {_um(gap, ly):.3f} -> {_um(target, ly):.3f} um (Mn.b {R.MN_B:g})")


def make_big_cap(src: Path, dst: Path) -> str:
    """One half of a core unit (MIM alone on its own Metal5 plate) drawn 20 % wider, about its centre."""
    import klayout.db as db
    from slab.layout import rules as R
    ly, top = _load(src)
    mims = [s for s in top.shapes(ly.layer(*R.MIM)).each() if s.is_box()]
    plates = db.Region(top.shapes(ly.layer(*R.METAL5))).merged()
    core = []
    for p in plates.each():
        inside = [m for m in mims if p.inside(m.box.center())]
        if len(inside) == 1:
            core.append(inside[0])
    if not core:
        raise SlabError("no core unit (one MIM per Metal5 plate) found")
    # the core MIM nearest the array centre: its plate has room on both sides
    bb = top.bbox()
    m = min(core, key=lambda s: (s.box.center().distance(bb.center()), s.box.left, s.box.bottom))
    b = m.box
    grid = int(round(R.GRID / ly.dbu))
    grow = int(round(b.width() * (CAP_GROW - 1) / 2 / grid)) * grid
    nb = db.Box(b.left - grow, b.bottom, b.right + grow, b.top)
    m.box = nb
    ly.write(str(dst))
    return (f"MIM half at ({_um(b.center().x, ly):.2f}, {_um(b.center().y, ly):.2f}) um widened "
            f"{_um(b.width(), ly):.2f} -> {_um(nb.width(), ly):.2f} um")


# ---------------------------------------------------------------- checks

def _lvs(gds: Path, run_dir: Path):
    from slab.labs import lab5
    from slab.signoff import lvs
    return lvs.run_lvs(gds, lab5.REF_DIR / lab5.NETLIST, run_dir, lab5.sizes_params(OUT / "clean" / "sizes.yaml"))


def _drc(gds: Path, run_dir: Path):
    from slab.signoff import drc
    return drc.run_drc(gds, run_dir)


def layout_lvs_fault(maker, prefer: str = "") -> Callable:
    """prefer: regex of the LVS problem line to quote (the one naming the faulty device or nets)."""
    def run(f: Fault, d: Path) -> Outcome:
        gds = d / "dac_array.gds"
        f.made = maker(OUT / "clean" / "dac_array.gds", gds)
        r = _lvs(gds, d / "lvs")
        best = [p for p in r.problems if prefer and re.search(prefer, p)]
        words = (best or r.problems or [r.summary()])[0]
        f.extra["lvs_problems"] = r.problems
        return Outcome(not r.clean, f"{words} [{len(r.problems)} problem(s)]")
    return run


def layout_drc_fault(maker, rule: str) -> Callable:
    def run(f: Fault, d: Path) -> Outcome:
        gds = d / "dac_array.gds"
        f.made = maker(OUT / "clean" / "dac_array.gds", gds)
        r = _drc(gds, d / "drc")
        f.extra["drc"] = r.errors
        others = {k: v for k, v in r.errors.items() if k != rule}
        words = (f"{rule}: {r.errors[rule]} violation(s)" if rule in r.errors else f"{rule} not flagged") + \
            (f"; also {', '.join(f'{k}: {v}' for k, v in sorted(others.items()))}" if others else "")
        return Outcome(rule in r.errors, words)
    return run


def clean_lvs(f: Fault, d: Path) -> Outcome:
    r = _lvs(OUT / "clean" / "dac_array.gds", d / "lvs")
    return Outcome(False, f"{r.summary()}, {r.devices} devices" if r.clean else r.problems[0], r.clean)


def clean_drc(f: Fault, d: Path) -> Outcome:
    r = _drc(OUT / "clean" / "dac_array.gds", d / "drc")
    return Outcome(False, r.summary(), r.total == 0)


def comparator_spec(f: Fault, d: Path) -> Outcome:
    """Input pair shrunk in the clean comparator netlist; 30-run fixed-seed MC; `slab spec check`."""
    from slab.labs import lab3
    from slab.spec import check_results
    text = lab3.REF_NETLIST.read_text()
    pat = re.compile(r"^(X\S*\s+\S+\s+(inp|inn)\s+.*?sg13_hv_nmos)\s+w=\S+\s+l=\S+\s+ng=\S+", re.I | re.M)
    found = pat.findall(text)
    if len(found) != 2:
        raise SlabError(f"comparator input pair: {len(found)} devices with gate inp/inn found (expected 2)")
    new = pat.sub(lambda m: f"{m.group(1)} w={PAIR_W:g}u l={PAIR_L:g}u ng=1", text)
    d.mkdir(parents=True, exist_ok=True)
    (d / lab3.NETLIST).write_text(new)
    f.made = (f"comparator.spice: input pair ({', '.join(x[0].split()[0] for x in found)}) "
              f"w=10u l=2u ng=2 -> w={PAIR_W:g}u l={PAIR_L:g}u ng=1")
    mc = lab3.run_mc_offset(new, "faults/comparator_pair", n=lab3.MC_N, seed=lab3.MC_SEED)
    paths = lab3.write_results(d / "results", {}, mc)
    ok, table = check_results(paths)
    f.extra["spec_table"] = table
    line = next((ln for ln in table.splitlines() if "FAIL" in ln), "no FAIL row")
    return Outcome(not ok, re.sub(r"\s{2,}", " | ", line.strip()))


def _grader_words(res: dict, names: set[str]) -> tuple[bool, str]:
    by = {t["name"]: t for t in res["tests"]}
    missing = [n for n in names if n not in by]
    if missing:
        return False, f"grader has no check {missing[0]!r}"
    bad = [n for n in names if by[n]["status"] == "failed"]
    first = by[bad[0]] if bad else by[sorted(names)[0]]
    return len(bad) == len(names), f"{first['name']}: FAIL; {first['output']}" if bad else \
        f"{first['name']}: passed ({first['output']})"


def _slab(args: list[str], log: Path, timeout: float = 1200) -> int:
    with open(log, "w") as fh:
        p = subprocess.run([sys.executable, "-m", "slab.cli", *args], cwd=ROOT, env=kit_env(),
                           stdout=fh, stderr=subprocess.STDOUT, timeout=timeout)
    return p.returncode


def planted_grader(lab: int, case: str, must_fail: set[str], extra: tuple = ()) -> Callable:
    """Copy the planted case (lab 5: apply its mutation to the clean reference) into d; grade it."""
    def run(f: Fault, d: Path) -> Outcome:
        if d.exists():
            shutil.rmtree(d)
        if lab == 5:
            from slab.labs import lab5
            lab5.plant(case, d)
            note = [ln.lstrip("# ").strip() for ln in (CASES / case / "mutation.yaml").read_text().splitlines()
                    if ln.startswith("#")]
            f.made = f"tests/cases/{case}/mutation.yaml applied to the clean cells/dac_array" + \
                (f": {note[0]}" if note else "")
        else:
            shutil.copytree(CASES / case, d)
            f.made = f"tests/cases/{case} (planted student file)"
        out = d / "results.json"
        rc = _slab(["grade", str(lab), str(d), "--out", str(out), *extra], d.parent / f"{d.name}.log")
        if not out.is_file():
            raise SlabError(f"grader {lab} exited {rc} without results (log {d.parent / f'{d.name}.log'})")
        res = json.loads(out.read_text())
        caught, words = _grader_words(res, must_fail)
        return Outcome(caught and rc == 1, words)
    return run


def lab1_stuck(f: Fault, d: Path) -> Outcome:
    """Lab 1 has no separate grader: `slab lab 1 DIR` holds each selector against its checks."""
    if d.exists():
        shutil.rmtree(d)
    shutil.copytree(CASES / "lab1_stuck_dwa", d)
    f.made = "tests/cases/lab1_stuck_dwa (dwa never advances its pointer)"
    log = d.parent / f"{d.name}.log"
    rc = _slab(["lab", "1", str(d), "--quiet"], log)
    text = log.read_text()
    fails = [ln for ln in text.splitlines() if ln.startswith("FAIL")]
    dwa = [ln for ln in fails if "dwa slope" in ln]
    return Outcome(rc == 1 and bool(dwa), re.sub(r"\s{2,}", " ", (dwa or fails or ["no FAIL line"])[0]))


# ---------------------------------------------------------------- the list

LAB5_EXPECT = {   # grader checks that must fail for each planted lab-5 case
    "lab5_big_unit": {"kit LVS with pins and sizes"},
    "lab5_no_ring": {"guard ring closed, contacted, Metal1 covered"},
    "lab5_no_dummy_row": {"dummy neighbour on every side of every unit"},
    "lab5_swapped_units": {"common centroid of every unit"},
}


def faults() -> list[Fault]:
    fl = [
        Fault("clean_drc", "clean cells/dac_array GDS (control)", "kit DRC (must pass)", clean_drc, control=True),
        Fault("clean_lvs", "clean cells/dac_array GDS (control)", "kit LVS (must pass)", clean_lvs, control=True),
        Fault("comparator_pair_missized", "", "slab spec check: offset_sigma (30-run MC)", comparator_spec,
              heavy="spice"),
        Fault("unit_cap_missized", "", "kit LVS: device size", layout_lvs_fault(make_big_cap, "size differs")),
        Fault("bottom_plate_short", "", "kit LVS: nets", layout_lvs_fault(make_short, r"B\d+,B\d+")),
        Fault("bottom_plate_open", "", "kit LVS: nets", layout_lvs_fault(make_open, r"unmatched: schematic \S+")),
        Fault("open_pin_side", "", "kit LVS + pin names", layout_lvs_fault(make_open_pin_side, r"^pin ")),
        Fault("pin_labels_top_swapped", "", "kit LVS + pin names", layout_lvs_fault(make_top_label_swap, r"^pin ")),
        Fault("gap_pin_labels_swapped", "", "kit LVS + pin names", layout_lvs_fault(make_label_swap),
              gap="not visible to any netlist check: B<k> units are identical, so the swapped layout is the "
                  "same circuit with another placement plan and each label still names the net it sits on"),
        Fault("metal3_spacing", "", "kit DRC: M3.b", layout_drc_fault(make_spacing, "M3.b")),
        Fault("planted_lab1_stuck_dwa", "", "slab lab 1: dwa slope", lab1_stuck, heavy="light"),
        Fault("planted_lab3_shrunk_pair", "", "grade 3: MC offset sigma (30 runs)",
              planted_grader(3, "lab3_shrunk_pair", {"MC offset sigma (30 runs)"}), heavy="spice"),
        Fault("planted_lab4_stuck", "", "grade 4: RTL/gates shaping slope",
              planted_grader(4, "lab4_stuck", {"RTL: shaping slope", "gates: shaping slope"}, ("--corners", "tt")),
              heavy="light"),
        Fault("planted_lab4_wrap16", "", "grade 4: RTL/gates pointer wrap mod 15",
              planted_grader(4, "lab4_wrap16", {"RTL: pointer wrap mod 15", "gates: pointer wrap mod 15"},
                             ("--corners", "tt")), heavy="light"),
    ]
    for case, must in LAB5_EXPECT.items():
        fl.append(Fault(f"planted_{case}", "", "grade 5: " + ", ".join(sorted(must)),
                        planted_grader(5, case, must, ("--no-picture",))))
    return fl


def run_one(f: Fault) -> Fault:
    d = OUT / f.name
    t = time.time()
    try:
        d.mkdir(parents=True, exist_ok=True)
        f.outcome = f.run(f, d)
    except SlabError as e:
        f.error = str(e)
        f.outcome = Outcome(False, f"error: {e}")
    except Exception as e:  # a broken fault maker is reported in the table, not a traceback
        f.error = f"{type(e).__name__}: {e}"
        f.outcome = Outcome(False, f"error: {f.error}")
    f.seconds = time.time() - t
    return f


def caught(f: Fault) -> bool:
    return bool(f.outcome) and (f.outcome.passed_clean if f.control else f.outcome.caught)


def ok(f: Fault) -> bool:
    """As expected: controls pass, faults are caught; a known gap only has to run."""
    if f.gap:
        return not f.error
    return caught(f)


def run_all(names: list[str] | None = None, jobs: int = 2, progress: bool = True) -> list[Fault]:
    """Clean GDS first; transistor-level jobs one at a time (each uses 2 ngspice processes), then
    the rest at most `jobs` at a time."""
    fl = faults()
    if names:
        unknown = [n for n in names if n not in {f.name for f in fl}]
        if unknown:
            raise SlabError(f"unknown fault '{unknown[0]}'; choose from {', '.join(f.name for f in fl)}")
        fl = [f for f in fl if f.name in names]
    OUT.mkdir(parents=True, exist_ok=True)
    clean_gds()
    from tqdm import tqdm
    bar = tqdm(total=len(fl), desc="faults", disable=not progress, file=sys.stderr, leave=False)

    def done(f):
        bar.set_postfix_str(f.name)
        bar.update(1)
        return f
    spice = [f for f in fl if f.heavy == "spice"]
    rest = [f for f in fl if f.heavy != "spice"]
    for f in spice:
        done(run_one(f))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as ex:
        for f in ex.map(run_one, rest):
            done(f)
    bar.close()
    return fl


def table(fl: list[Fault]) -> str:
    def esc(s):
        return str(s).replace("|", "/").replace("\n", " ")
    lines = ["| fault | how it was made | check that must catch it | caught | the check's words | s |",
             "|---|---|---|---|---|---|"]
    for f in fl:
        if f.control:
            res = "clean: pass" if caught(f) else "clean: FAIL"
        elif f.gap:
            res = "yes (gap closed)" if caught(f) else f"no: known gap ({f.gap})"
        else:
            res = "yes" if caught(f) else "NO"
        lines.append(f"| {f.name} | {esc(f.made)} | {esc(f.check)} | {res} | {esc(f.outcome.words)[:300]} | "
                     f"{f.seconds:.0f} |")
    return "\n".join(lines) + "\n"


@click.command(context_settings=dict(help_option_names=["-h", "--help"]))
@click.option("--only", multiple=True, help="run only this fault (repeatable)")
@click.option("--jobs", type=click.IntRange(1, 2), default=2, show_default=True,
              help="layout/grader jobs at once (transistor-level jobs always run alone)")
@click.option("--quiet", is_flag=True, help="no progress bar")
def cli(only, jobs, quiet):
    """Make every planted fault under build/faults/, run its check, print the table (build/faults/table.md)."""
    t = time.time()
    fl = run_all(list(only) or None, jobs, progress=not quiet)
    text = table(fl)
    path = OUT / ("table_partial.md" if only else "table.md")   # a partial run keeps the full table
    path.write_text(text)
    click.echo(text)
    esc = [f.name for f in fl if not ok(f)]
    click.echo(f"{len(fl) - len(esc)}/{len(fl)} as expected in {time.time() - t:.0f} s; table: {path}")
    if esc:
        click.echo("NOT as expected: " + ", ".join(esc))
        sys.exit(1)


if __name__ == "__main__":
    try:
        cli(standalone_mode=True)
    except SlabError as e:
        click.echo(f"slab: error: {e}", err=True)
        sys.exit(2)
