"""Sign-off of the quantizer's whole analog block `sar4_analog` (issue 6): layout -> GDS, kit DRC,
kit LVS against cells/sar4/sar4_analog.spice (flattened with its leaf netlists), Magic extraction
as a bench-ready subckt, and the block's area.

    python -m slab.signoff.block gds|drc|lvs|pex|area|all

For the post-layout benches: `slab.signoff.block.extract()` returns
build/sar4_block/pex/sar4_analog_pex.spice, a `.subckt sar4_analog` with exactly the pin order of
cells/sar4/sar4_analog.spice (kit devices as X lines, coupling caps as C lines), building the
layout first when its GDS is missing.

The schematic for LVS is the reference netlist flattened to kit devices: subcircuit parameters
(dac15 pw=3.2u) are evaluated, each unit capacitor becomes the two halves the array draws
(slab.layout.draw.half_unit, as for sar4_core), and the latch's sg13g2_nand2_1 is read from the
kit's stdcell netlist (drawn here as transistors, not the kit cell).
"""
from __future__ import annotations

import re
import sys
import time
from pathlib import Path

from slab.errors import SlabError, run_main
from slab.paths import CELLS, KIT, ROOT, build_dir
from slab.signoff.cell import _joined_lines

CELL = "sar4_analog"
SCRIPT = CELLS / "sar4_block" / "sar4_analog_layout.py"
NETLIST = CELLS / "sar4" / "sar4_analog.spice"
LEAVES = (CELLS / "sar4" / "ls_up.spice", CELLS / "sar4" / "ls_down.spice", CELLS / "sar4" / "samp_switch.spice",
          CELLS / "dac" / "dac15.spice", CELLS / "dac" / "dac_unit.spice", CELLS / "comparator" / "comparator.spice")
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
BUILD_SUB = "sar4_block"


def out_dir(*parts: str) -> Path:
    return build_dir(BUILD_SUB, *parts)


def gds_path() -> Path:
    return out_dir() / f"{CELL}.gds"


def pex_path() -> Path:
    return out_dir("pex") / f"{CELL}_pex.spice"


# ---------------------------------------------------------------- schematic, flattened

def read_subckts(paths) -> dict:
    """{name: (pins, params, body lines)} from SPICE files (.include lines ignored)."""
    subs = {}
    for p in paths:
        cur = None
        for s in _joined_lines(Path(p).read_text()):
            t = s.split()
            k = t[0].lower()
            if k == ".subckt":
                pins = [w for w in t[2:] if "=" not in w]
                params = dict(w.split("=", 1) for w in t[2:] if "=" in w)
                cur = (pins, {a.lower(): b for a, b in params.items()}, [])
                subs[t[1]] = cur
            elif k == ".ends":
                cur = None
            elif cur is not None and not k.startswith("."):
                cur[2].append(s)
    return subs


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _num(v: str, env: dict) -> float:
    v = v.strip()
    if v.startswith("{") and v.endswith("}"):
        v = v[1:-1].strip()
        if v.lower() in env:
            return _num(env[v.lower()], {})
        raise SlabError(f"schematic: cannot evaluate {{{v}}}")
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise SlabError(f"schematic: cannot read the value '{v}'")
    suf = m.group(2).lower()
    return float(m.group(1)) * (_SI.get(suf[:1], 1.0) if suf else 1.0)


MOS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")


def flatten(subs: dict, name: str, nets: list[str] | None = None, prefix: str = "", params: dict | None = None,
            split_cap=None) -> list[tuple]:
    """Kit devices of subckt `name`, flattened: ('M', model, (d,g,s,b), w, l, m) / ('C', (a,b), w, l)."""
    if name not in subs:
        raise SlabError(f"schematic: no .subckt {name} (leaf netlists: {', '.join(p.name for p in LEAVES)})")
    pins, defaults, body = subs[name]
    env = dict(defaults)
    env.update(params or {})
    conn = dict(zip(pins, nets or pins))

    def net(n):
        return conn.get(n, prefix + n)
    out = []
    for s in body:
        t = s.split()
        pos = [w for w in t[1:] if "=" not in w]
        kv = {a.lower(): b for a, b in (w.split("=", 1) for w in t[1:] if "=" in w)}
        model = pos[-1]
        if model.lower() in MOS or t[0][0] in "Mm":
            ng = int(_num(kv.get("ng", "1"), env))
            m = int(_num(kv.get("m", "1"), env))
            w = _num(kv["w"], env)
            out.append(("M", model.lower(), tuple(net(x) for x in pos[:4]), w, _num(kv["l"], env), m * 1, ng))
        elif model.lower() == "cap_cmim":
            w, l = _num(kv["w"], env), _num(kv["l"], env)
            pair = (net(pos[0]), net(pos[1]))
            for (cw, cl) in (split_cap(w, l, prefix) if split_cap else [(w, l)]):
                out.append(("C", "cap_cmim", pair, cw, cl))
        elif t[0][0] in "Xx":
            sub_params = {k: (v if not v.startswith("{") else str(_num(v, env))) for k, v in kv.items()}
            out += flatten(subs, model, [net(x) for x in pos[:-1]], prefix + t[0] + ".", sub_params, split_cap)
        else:
            raise SlabError(f"schematic: cannot flatten the line '{s}'")
    return out


def _stdcell_subckts() -> dict:
    if not STDCELL_SPICE.is_file():
        raise SlabError(f"kit stdcell netlist {STDCELL_SPICE} not found")
    text = STDCELL_SPICE.read_text()
    m = re.search(r"^\.subckt sg13g2_nand2_1 .*?^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise SlabError("sg13g2_nand2_1 not found in the kit's stdcell netlist")
    p = out_dir("lvs") / "sg13g2_nand2_1.spice"
    p.write_text(m.group(0) + "\n")
    return read_subckts([p])


def schematic_devices() -> list[tuple]:
    """The reference block flattened to kit devices, unit caps split into the array's halves."""
    from slab.layout.draw import half_unit

    def split_cap(w, l, prefix):
        if ".XU" in prefix:       # a dac_unit capacitor: the array draws it as two halves
            hw, hl = half_unit(w * 1e6, l * 1e6)
            return [(hw * 1e-6, hl * 1e-6)] * 2
        return [(w, l)]
    subs = read_subckts([NETLIST, *LEAVES])
    subs.update(_stdcell_subckts())
    return flatten(subs, CELL, split_cap=split_cap)


def pins() -> tuple[str, ...]:
    subs = read_subckts([NETLIST])
    if CELL not in subs:
        raise SlabError(f"{NETLIST}: no .subckt {CELL}")
    return tuple(subs[CELL][0])


def schematic_cdl(out: Path) -> Path:
    """Flat CDL of the block for the kit LVS (M/C element lines, sizes in um)."""
    lines = [f"* {CELL} flattened from {NETLIST.name} and its leaf netlists (slab.signoff.block)",
             f".SUBCKT {CELL} {' '.join(pins())}"]
    for i, d in enumerate(schematic_devices()):
        if d[0] == "M":
            _, model, (dn, g, s, b), w, l, m, ng = d
            lines.append(f"M{i} {dn} {g} {s} {b} {model} w={w * 1e6:.4g}u l={l * 1e6:.4g}u ng={ng} m={m}")
        else:
            _, model, (a, b), w, l = d
            lines.append(f"C{i} {a} {b} {model} w={w * 1e6:.4g}u l={l * 1e6:.4g}u m=1")
    lines.append(f".ENDS {CELL}")
    out.write_text("\n".join(lines) + "\n")
    return out


# ---------------------------------------------------------------- steps

def build_gds(out: Path | None = None) -> tuple[Path, float]:
    """Run the block's layout script; returns (gds, seconds)."""
    import subprocess
    if not SCRIPT.is_file():
        raise SlabError(f"the sar4_analog layout script {SCRIPT.relative_to(ROOT)} does not exist yet")
    out = Path(out) if out else gds_path()
    out.parent.mkdir(parents=True, exist_ok=True)
    t = time.time()
    p = subprocess.run([sys.executable, str(SCRIPT), str(out)], cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0 or not out.is_file():
        raise SlabError(f"{SCRIPT.name} failed: {(p.stderr or p.stdout).strip().splitlines()[-1:]}")
    return out, time.time() - t


def _gds(gds: Path | None, build: bool = True) -> Path:
    g = Path(gds) if gds else gds_path()
    if not g.is_file():
        if gds is None and build:
            return build_gds()[0]
        raise SlabError(f"no layout {g}: run `make sar4_block-gds` first")
    return g


def run_drc(gds: Path | None = None, out: Path | None = None):
    from slab.signoff import drc
    d = Path(out) if out else out_dir("drc")
    d.mkdir(parents=True, exist_ok=True)
    return drc.run_drc(_gds(gds), d, topcell=CELL)


def run_lvs(gds: Path | None = None, out: Path | None = None):
    from slab.signoff import lvs
    d = Path(out) if out else out_dir("lvs")
    d.mkdir(parents=True, exist_ok=True)
    cdl = schematic_cdl(d / f"{CELL}.cdl")
    return lvs.run_lvs(_gds(gds), cdl, d, topcell=CELL)


def extract(gds: Path | None = None, out: Path | None = None, timeout: float = 600) -> Path:
    """Magic extraction of the whole block (devices with sizes, coupling caps down to 0) as
    `.subckt sar4_analog VIN VCM CMP SAMP CMPCLK SEL0..SEL14 VDDH VDDL VREF VSS`.

    Returns the netlist path (default build/sar4_block/pex/sar4_analog_pex.spice). Builds the GDS
    when it is missing; raises SlabError when the layout script does not exist yet."""
    from slab.signoff.cell import _flat_gds, bench_netlist
    from slab.signoff.pex import magic_extract
    g = _gds(gds).resolve()
    d = (Path(out).parent if out else out_dir("pex")).resolve()
    d.mkdir(parents=True, exist_ok=True)
    flat = _flat_gds(g, CELL, d / f"{CELL}_flat.gds")
    name_nets(flat, g.with_suffix(".nets.json"))
    raw, _ = magic_extract(flat, CELL, d, d / f"{CELL}_magic.spice", timeout,
                           after="ext2spice lvs\next2spice format ngspice\n")
    dest = Path(out) if out else pex_path()
    bench_netlist(raw, CELL, pins(), dest)
    return dest


def name_nets(flat: Path, points: Path) -> int:
    """Label internal block nets (TOP, REFN, DB<k>, B<k>, ...) in the flat GDS that Magic reads, so
    the extracted netlist names them (probe points written by the layout script beside its GDS).
    Only for the extraction: the signed-off GDS carries the pin labels alone. Returns the count."""
    import json
    import klayout.db as db
    from slab.layout import rules as R
    if not points.is_file():
        return 0
    pts = json.loads(points.read_text())
    ly = db.Layout()
    ly.read(str(flat))
    top = ly.cell(CELL)
    li = ly.layer(*R.METAL3_TEXT)
    for net, (x, y) in pts.items():
        top.shapes(li).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
    ly.write(str(flat))
    return len(pts)


def extract_counts(netlist: Path) -> tuple[int, int]:
    """(transistors, capacitor lines incl. cap_cmim) of an extracted netlist."""
    ndev = ncap = 0
    for s in _joined_lines(Path(netlist).read_text()):
        t = s.split()
        if t[0][0] in "Xx" and any(m in t for m in MOS):
            ndev += 1
        elif t[0][0] in "Cc" or (t[0][0] in "Xx" and "cap_cmim" in t):
            ncap += 1
    return ndev, ncap


def area(gds: Path | None = None, outdir: Path | None = None) -> tuple[Path, dict]:
    """Whole-block area (bounding box of sar4_analog) and the DAC + comparator part of it
    (bounding box of the sar4_core instance inside the block), as a results file."""
    import json
    import klayout.db as db
    g = _gds(gds)
    ly = db.Layout()
    ly.read(str(g))
    top = ly.cell(CELL)
    if top is None:
        raise SlabError(f"{g}: no cell {CELL}")
    core = [i.dbbox() for i in top.each_inst() if i.cell.name == "sar4_core"]
    if not core:
        raise SlabError(f"{g}: the block holds no sar4_core (DAC array + comparator) instance")
    b, c = top.dbbox(), core[0]
    res = {"bench": "layout_area_block", "cell": CELL, "corner": "layout",
           "figures": {"block_area": round(b.area() * 1e-6, 7), "area": round(c.area() * 1e-6, 7)},
           "extra": {"w_um": round(b.width(), 3), "h_um": round(b.height(), 3),
                     "core_w_um": round(c.width(), 3), "core_h_um": round(c.height(), 3),
                     "definition": "block_area: bounding box of sar4_analog; area: DAC array + comparator "
                                   "(the sar4_core instance) inside it", "gds": str(g)}}
    o = (Path(outdir) if outdir else out_dir("results")) / "layout_area_block.json"
    o.parent.mkdir(parents=True, exist_ok=True)
    o.write_text(json.dumps(res, indent=2))
    return o, res


def main(argv: list[str]) -> int:
    import click
    rc = 0
    steps = ("gds", "drc", "lvs", "pex", "netgen", "area", "rules")
    if len(argv) != 1 or argv[0] not in steps + ("all", "faults", "leaves", "logic", "top"):
        raise SlabError("usage: python -m slab.signoff.block gds|drc|lvs|pex|netgen|area|rules|leaves|faults|logic|top|all")
    if argv[0] == "logic":
        rd, rl, (w, h) = logic_signoff()
        click.echo(f"sar4 logic (ORFS): {w:.2f} x {h:.2f} um = {w * h * 1e-6:.5f} mm2; drc {rd.summary()} "
                   f"({rd.seconds:.1f} s); lvs {rl.summary()}, {rl.devices} devices ({rl.seconds:.1f} s)")
        for p in rl.problems[:20]:
            click.echo(f"  {p}")
        return int(rd.total != 0 or not rl.clean)
    if argv[0] == "top":
        gds, rd, rl, (w, h) = top_signoff()
        click.echo(f"{TOP_CELL}: {w:.2f} x {h:.2f} um = {w * h * 1e-6:.5f} mm2; drc {rd.summary()} "
                   f"({rd.seconds:.1f} s); lvs {rl.summary()}, {rl.devices} devices ({rl.seconds:.1f} s) {gds}")
        for p in rl.problems[:20]:
            click.echo(f"  {p}")
        return int(rd.total != 0 or not rl.clean)
    if argv[0] == "leaves":
        for name in LEAF_CELLS:
            rd, rl = leaf_signoff(name)
            click.echo(f"{name}: drc {rd.summary()} ({rd.seconds:.1f} s), lvs {rl.summary()}, {rl.devices} devices")
            rc |= rd.total != 0 or not rl.clean
        return int(rc)
    if argv[0] == "faults":
        for f, what in FAULTS.items():
            g = plant(f, out_dir("faults", f) / f"{CELL}.gds")
            if f == "m3_space":
                r = run_drc(g, out_dir("faults", f, "drc"))
                caught = r.total > 0
                click.echo(f"{f}: {'caught' if caught else 'ESCAPED'} by kit DRC ({r.summary()}) - {what}")
            else:
                r = run_lvs(g, out_dir("faults", f, "lvs"))
                caught = not r.clean
                click.echo(f"{f}: {'caught' if caught else 'ESCAPED'} by LVS ({len(r.problems)} problems) - {what}")
            rc |= not caught
        return int(rc)
    for step in (steps if argv[0] == "all" else (argv[0],)):
        if step == "gds":
            g, secs = build_gds()
            import klayout.db as db
            ly = db.Layout()
            ly.read(str(g))
            b = ly.cell(CELL).dbbox()
            click.echo(f"gds: {g} {b.width():.2f} x {b.height():.2f} um = {b.area():.0f} um2 ({secs:.1f} s)")
        elif step == "drc":
            r = run_drc()
            click.echo(f"drc {CELL}: {r.summary()} ({r.seconds:.1f} s) {r.report}")
            rc |= r.total != 0
        elif step == "lvs":
            r = run_lvs()
            click.echo(f"lvs {CELL}: {r.summary()}, {r.devices} devices ({r.seconds:.1f} s) {r.lvsdb}")
            for p in r.problems[:30]:
                click.echo(f"  {p}")
            rc |= not r.clean
        elif step == "pex":
            t = time.time()
            p = extract()
            n, c = extract_counts(p)
            click.echo(f"pex {CELL}: {n} transistors, {c} capacitors ({time.time() - t:.1f} s) {p}")
        elif step == "netgen":
            ok, line, rep = netgen_lvs()
            click.echo(f"netgen {CELL} (Magic netlist vs schematic): {line} {rep}")
            rc |= not ok
        elif step == "rules":
            n, r = array_rules()
            click.echo(f"array rules in {CELL}: dac_array differs from its script in {n} shapes; "
                       f"project deck {r.summary()}")
            rc |= n != 0 or bool(r.errors)
        elif step == "area":
            o, res = area()
            e, f = res["extra"], res["figures"]
            click.echo(f"area {CELL}: {e['w_um']:.2f} x {e['h_um']:.2f} um = {f['block_area']:.5f} mm2; "
                       f"DAC + comparator {e['core_w_um']:.2f} x {e['core_h_um']:.2f} um = {f['area']:.5f} mm2 {o}")
    return int(rc)



# ---------------------------------------------------------------- leaf cells on their own

LEAF_CELLS = ("ls_up", "ls_down", "samp_switch")


def leaf_signoff(name: str, out: Path | None = None, drc_too: bool = True):
    """A leaf cell's own layout script (cells/sar4/NAME_layout.py) -> GDS, kit DRC, kit LVS against
    cells/sar4/NAME.spice. Returns (drc result or None, lvs result)."""
    import subprocess
    from slab.signoff import drc, lvs
    from slab.signoff.cell import lvs_netlist
    if name not in LEAF_CELLS:
        raise SlabError(f"unknown leaf cell '{name}' ({', '.join(LEAF_CELLS)})")
    script = CELLS / "sar4" / f"{name}_layout.py"
    d = Path(out) if out else out_dir("leaf", name)
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{name}.gds"
    p = subprocess.run([sys.executable, str(script), str(gds)], cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0 or not gds.is_file():
        raise SlabError(f"{script.name} failed: {(p.stderr or p.stdout).strip().splitlines()[-1:]}")
    (d / "drc").mkdir(exist_ok=True)
    (d / "lvs").mkdir(exist_ok=True)
    rd = drc.run_drc(gds, d / "drc", topcell=name) if drc_too else None
    cdl = lvs_netlist(CELLS / "sar4" / f"{name}.spice", d / "lvs" / f"{name}.cdl")
    rl = lvs.run_lvs(gds, cdl, d / "lvs", topcell=name)
    return rd, rl


# ---------------------------------------------------------------- planted faults

FAULTS = {
    "ls_out_short": "ls_up 3's outputs shorted: a Via3 where the DBN3 (OUTB) column crosses the DB3 (OUT) track (LVS)",
    "missing_switch": "unit 5's bottom-plate nmos without its Activ: no device (LVS)",
    "m3_space": "a Metal3 piece 0.06 um under Mn.b from an ls_up track (kit DRC)",
}


def _script_module():
    import importlib.util
    if not SCRIPT.is_file():
        raise SlabError(f"the sar4_analog layout script {SCRIPT.relative_to(ROOT)} does not exist yet")
    spec = importlib.util.spec_from_file_location("sar4_analog_layout", SCRIPT)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def plant(fault: str, out: Path) -> Path:
    """The clean block rebuilt in-process with one fault drawn in; shapes are found from the
    strip's own routing record (tracks, segments), not from fixed coordinates. Returns the GDS."""
    import klayout.db as db
    from slab.layout import rules as R
    from slab.layout.draw import read_sizes
    from slab.layout.mosrow import WIRE
    if fault not in FAULTS:
        raise SlabError(f"unknown fault '{fault}' ({', '.join(FAULTS)})")
    info: dict = {}
    ly = _script_module().build(read_sizes(), info)
    st = info["strip"]
    cell = ly.cell("sar4_strip")
    h = WIRE / 2

    def track(net):
        for ch in range(4):
            if net in st.track_of[ch]:
                k, a, b = st.track_of[ch][net]
                return ch, a, b, st.ty[(ch, net)]
        raise SlabError(f"fault {fault}: net {net} has no track")
    if fault == "ls_out_short":
        # one extra Via3 where a Metal4 join column of DBN3 crosses a DB3 track
        spot = None
        for net, cx, lo, hi in st.cols:
            if net != "DBN3":
                continue
            ys = [st.ty[(c, "DBN3")] for c in range(4) if (c, "DBN3") in st.ty and lo <= c <= hi]
            for ch in range(4):
                t = st.track_of[ch].get("DB3")
                if t and t[1] + h <= cx <= t[2] - h and min(ys) < st.ty[(ch, "DB3")] < max(ys):
                    spot = (cx, st.ty[(ch, "DB3")])
        if spot is None:
            raise SlabError("fault ls_out_short: no DBN3 column crosses a DB3 track")
        x, y = spot
        cell.shapes(ly.layer(*R.VIA3)).insert(db.DBox(x - R.VN_A / 2, y - R.VN_A / 2, x + R.VN_A / 2, y + R.VN_A / 2))
    elif fault == "missing_switch":
        seg = [s for s in st.nrow if s.name == "swn5"][0]
        box = db.DBox(seg.x, -seg.wf, seg.x + seg.width(), 0).enlarged(-0.001, -0.001)
        li = ly.layer(*R.ACTIV)
        hits = [s for s in cell.shapes(li).each() if s.dbbox().overlaps(box)]
        if len(hits) != 1:
            raise SlabError(f"fault missing_switch: {len(hits)} Activ shapes under swn5")
        cell.shapes(li).erase(hits[0])
    else:
        ch, a, b, y = track("DB3")
        y2 = y + 2 * h + R.MN_B - 0.06
        if any(abs(st.ty[(ch, n)] - y) < 2 * WIRE + R.MN_B and n != "DB3"
               and st.track_of[ch][n][1] < b + 1 and st.track_of[ch][n][2] > b for n in st.track_of[ch]):
            y2 = y - 2 * h - R.MN_B + 0.06 - 2 * h
        cell.shapes(ly.layer(*R.METAL3)).insert(db.DBox(b + 0.5, y2, b + 1.5, y2 + 2 * h))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


# ---------------------------------------------------------------- the array's own rules

def array_rules(gds: Path | None = None, out: Path | None = None):
    """The project's ring/dummy/centroid deck (cells/dac_array/dac_array_rules.drc) on the array as
    the block holds it: the block's dac_array cell must equal the array script's output shape for
    shape (XOR of every drawn layer, texts aside: the block drops the array's labels), and that
    output, labels included, must pass the deck. Returns (differing shapes, rules result)."""
    import klayout.db as db
    from slab.layout.draw import read_sizes
    from slab.signoff.rules import run_rules
    g = _gds(gds)
    d = Path(out) if out else out_dir("array_rules")
    d.mkdir(parents=True, exist_ok=True)
    import importlib.util
    spec = importlib.util.spec_from_file_location("dac_array_script", CELLS / "dac_array" / "dac_array.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    ref = mod.build(read_sizes())
    ref_gds = d / "dac_array.gds"
    ref.write(str(ref_gds))
    blk = db.Layout()
    blk.read(str(g))
    arr = blk.cell("dac_array")
    if arr is None:
        raise SlabError(f"{g}: the block holds no dac_array cell")
    diff = 0
    layers = {(i.layer, i.datatype) for ly in (ref, blk) for i in ly.layer_infos()}
    for ld in sorted(layers):
        if ld[1] in (25,):      # text layers
            continue
        a = db.Region(ref.top_cell().begin_shapes_rec(ref.layer(*ld)))
        b = db.Region(arr.begin_shapes_rec(blk.layer(*ld)))
        diff += (a ^ b).count()
    return diff, run_rules(ref_gds, d)


# ---------------------------------------------------------------- the extraction against the schematic

def netgen_lvs(pex_dir: Path | None = None, timeout: float = 300) -> tuple[bool, str, Path]:
    """Netgen compares Magic's own netlist of the block (the one the benches simulate, coupling
    caps and dummy caps with both plates on VSS left out) with the flattened schematic: a second
    LVS, on the extraction itself. Returns (match, Netgen's final line, report)."""
    from slab.signoff.tools import run
    raw = (Path(pex_dir) if pex_dir else out_dir("pex")) / f"{CELL}_magic.spice"
    if not raw.is_file():
        extract()
    d = (Path(pex_dir).parent if pex_dir else out_dir()) / "netgen"
    d.mkdir(parents=True, exist_ok=True)
    lay = []
    for ln in raw.read_text().splitlines():
        t = ln.split()
        if t and t[0][0] in "Cc":
            continue
        if t and "cap_cmim" in t and t[1] == t[2]:
            continue
        lay.append(ln)
    (d / "lay.spice").write_text("\n".join(lay) + "\n")
    cdl = schematic_cdl(d / "sch.cdl")
    sch = []
    for ln in cdl.read_text().splitlines():
        if ln[:1] in "MC":
            ln = "X" + re.sub(r" (ng|m)=1\b", "", ln)
        sch.append(ln)
    (d / "sch.spice").write_text("\n".join(sch) + "\n")
    setup = KIT / "libs.tech" / "netgen" / "ihp-sg13g2_setup.tcl"
    rep = d / "netgen.out"
    if rep.exists():
        rep.unlink()
    run(["netgen", "-batch", "lvs", f"lay.spice {CELL}", f"sch.spice {CELL}", str(setup), str(rep)],
        d, d / "netgen.log", timeout)
    if not rep.is_file():
        raise SlabError(f"Netgen wrote no report (log {d / 'netgen.log'})")
    text = rep.read_text()
    final = [ln.strip() for ln in text.splitlines() if ln.startswith("Final result")]
    line = final[-1] if final else "no final result"
    return "Circuits match uniquely" in line, line, rep


# ---------------------------------------------------------------- the SAR logic by OpenROAD-flow-scripts

ORFS_WORK = "orfs"          # build/sar4_block/orfs (make sar4_block-logic runs the flow there)


def logic_gds() -> Path:
    return out_dir(ORFS_WORK) / "results" / "ihp-sg13g2" / "sar4_logic" / "base" / "6_final.gds"


def logic_signoff(out: Path | None = None, drc_too: bool = True):
    """The ORFS-routed SAR logic (rtl/sar4.v, top `sar4`): kit DRC, and kit LVS against its own
    gate netlist (6_final.v, written as SPICE with the kit's stdcell pin order; the decap cells
    the flow placed are added, as they hold transistors; the kit's stdcell netlist supplies the
    cells). Bus labels sel[3] are read as sel_3. Returns (drc or None, lvs, (w_um, h_um))."""
    import klayout.db as db
    from slab.logic.netlist import STDCELL_SPICE as STD, to_spice
    from slab.signoff import drc, lvs
    from slab.signoff.cell import lvs_netlist
    g = logic_gds()
    if not g.is_file():
        raise SlabError(f"no routed SAR logic {g}: run `make sar4_block-logic` first")
    d = Path(out) if out else out_dir("logic")
    d.mkdir(parents=True, exist_ok=True)
    ly = db.Layout()
    ly.read(str(g))
    top = ly.top_cell()
    decaps = [i.cell.name for i in top.each_inst() if "decap" in i.cell.name]
    for li in ly.layer_indexes():
        for c in ly.each_cell():
            for sh in list(c.shapes(li).each(db.Shapes.STexts)):
                if c.cell_index() != top.cell_index():
                    c.shapes(li).erase(sh)     # the cells' own pin labels would name top nets
                    continue
                t = sh.text
                name = re.sub(r"\[(\d+)\]$", r"_\1", t.string)
                if name != t.string:
                    t.string = name
                    sh.text = t
    lay = d / "sar4_logic.gds"
    ly.write(str(lay))
    sp = d / "sar4_gates.spice"
    # the flow's clock-load inverters have no output connection: give each its own net
    v = re.sub(r"(sg13g2_inv_\d+ (clkload\d+) \()(\.A\([^)]*\))\);", r"\1\3, .Y(\2_y));",
               (g.parent / "6_final.v").read_text())
    (d / "6_final.v").write_text(v)
    to_spice(d / "6_final.v", "sar4", sp, subckt="sar4")
    text = sp.read_text()
    extra = "".join(f"XDC{k} VDD VSS {name}\n" for k, name in enumerate(decaps))
    i = text.lower().rindex(".ends")
    sp.write_text(text[:i] + extra + text[i:])
    cells = lvs_netlist(STD, d / "stdcells.cdl")
    top_cdl = lvs_netlist(sp, d / "sar4_top.cdl")
    cdl = d / "sar4_logic.cdl"
    cdl.write_text(cells.read_text() + top_cdl.read_text())
    rd = None
    if drc_too:
        (d / "drc").mkdir(exist_ok=True)
        rd = drc.run_drc(lay, d / "drc", topcell=top.name)
    (d / "lvs").mkdir(exist_ok=True)
    rl = lvs.run_lvs(lay, cdl, d / "lvs", topcell="sar4")
    b = top.dbbox()
    return rd, rl, (b.width(), b.height())


# ---------------------------------------------------------------- logic joined to the block

TOP_SCRIPT = CELLS / "sar4_block" / "sar4_top_layout.py"
TOP_CELL = "sar4_top"
TOP_PINS = ("clk", "rst_n", "dout_0", "dout_1", "dout_2", "dout_3", "valid",
            "VIN", "VCM", "VDDH", "VDDL", "VREF", "VSS")


def _logic_gates(d: Path) -> tuple[list[str], list[str]]:
    """The ORFS gate netlist as SPICE: (pins of .subckt sar4, body lines incl. the decaps)."""
    import klayout.db as db
    from slab.logic.netlist import to_spice
    g = logic_gds()
    if not g.is_file():
        raise SlabError(f"no routed SAR logic {g}: run `make sar4_block-logic` first")
    v = re.sub(r"(sg13g2_inv_\d+ (clkload\d+) \()(\.A\([^)]*\))\);", r"\1\3, .Y(\2_y));",
               (g.parent / "6_final.v").read_text())
    (d / "6_final.v").write_text(v)
    pins = to_spice(d / "6_final.v", "sar4", d / "sar4_gates.spice", subckt="sar4")
    body = []
    for ln in (d / "sar4_gates.spice").read_text().splitlines():
        t = ln.split()
        if t and t[0][0] in "Xx":
            body.append(ln)
    ly = db.Layout()
    ly.read(str(g))
    body += [f"XDC{k} VDD VSS {i.cell.name}" for k, i in enumerate(ly.top_cell().each_inst())
             if "decap" in i.cell.name]
    return pins, body


def top_schematic(out: Path) -> Path:
    """Flat CDL of sar4_top: the ORFS gates (stdcell instances, nets renamed to the block's:
    sel_k -> SELk, samp -> SAMP, cmp_clk -> CMPCLK, cmp -> CMP, VDD -> VDDL; internal nets
    prefixed L.) and the analog block's devices, with the kit's stdcell subcircuits in front."""
    from slab.logic.netlist import STDCELL_SPICE as STD
    from slab.signoff.cell import lvs_netlist
    d = out.parent
    pins, body = _logic_gates(d)
    ren = {f"sel_{k}": f"SEL{k}" for k in range(15)}
    ren.update({"samp": "SAMP", "cmp_clk": "CMPCLK", "cmp": "CMP", "VDD": "VDDL", "VSS": "VSS"})
    keep = {"clk", "rst_n", "dout_0", "dout_1", "dout_2", "dout_3", "valid"}

    def node(n):
        if n in ren:
            return ren[n]
        if n in keep:
            return n
        return "L." + n
    lines = [f".SUBCKT {TOP_CELL} {' '.join(TOP_PINS)}"]
    for ln in body:
        t = ln.split()
        lines.append(" ".join([t[0]] + [node(n) for n in t[1:-1]] + [t[-1]]))
    ana = schematic_cdl(d / "sar4_analog_flat.cdl").read_text().splitlines()
    lines += [ln for ln in ana if ln[:1] in "MC"]
    lines.append(f".ENDS {TOP_CELL}")
    cells = lvs_netlist(STD, d / "stdcells.cdl")
    out.write_text(cells.read_text() + "\n".join(lines) + "\n")
    return out


def top_signoff(out: Path | None = None, drc_too: bool = True):
    """sar4_top (ORFS logic joined to sar4_analog): GDS, kit DRC, kit LVS against top_schematic.
    Returns (gds, drc or None, lvs, (w, h))."""
    import subprocess
    import klayout.db as db
    from slab.signoff import drc, lvs
    d = Path(out) if out else out_dir("top")
    d.mkdir(parents=True, exist_ok=True)
    gds = d / f"{TOP_CELL}.gds"
    if not logic_gds().is_file():
        raise SlabError(f"no placed and routed SAR logic at {logic_gds()}: run `make sar4_block-logic` first")
    p = subprocess.run([sys.executable, str(TOP_SCRIPT), str(logic_gds()), str(gds)], cwd=ROOT,
                       capture_output=True, text=True)
    if p.returncode != 0 or not gds.is_file():
        raise SlabError(f"{TOP_SCRIPT.name} failed: {(p.stderr or p.stdout).strip().splitlines()[-1:]}")
    (d / "lvs").mkdir(exist_ok=True)
    cdl = top_schematic(d / "lvs" / f"{TOP_CELL}.cdl")
    rd = None
    if drc_too:
        (d / "drc").mkdir(exist_ok=True)
        rd = drc.run_drc(gds, d / "drc", topcell=TOP_CELL)
    rl = lvs.run_lvs(gds, cdl, d / "lvs", topcell=TOP_CELL)
    ly = db.Layout()
    ly.read(str(gds))
    b = ly.cell(TOP_CELL).dbbox()
    return gds, rd, rl, (b.width(), b.height())


if __name__ == "__main__":
    run_main(main, sys.argv[1:])
