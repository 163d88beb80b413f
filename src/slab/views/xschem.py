"""xschem views written from a cell's SPICE netlist, and netlisting with the kit's xschemrc.

    read_subckts(files) -> {name: Subckt}        .subckt blocks (pins, default params, element lines)
    write_views(top, files, out_dir, lib_dirs)    .sym for every subckt in the hierarchy and a .sch
                                                  standing for each one we have the source of
    netlist(sch, lib_dirs, out_dir) -> Path       `xschem -n -s -q -x` with the kit's xschemrc
    netlist_subckt(path, name) -> Subckt          the .subckt xschem wrote, to compare with the cell

Kit primitives (cap_cmim, sg13_hv_nmos, ...) use the kit's own symbols (sg13g2_pr/), standard cells
the kit's sg13g2_stdcells/ symbols (their supplies are attributes there); subcircuits with no source
here (e.g. the synthesised SAR logic) get a primitive symbol that netlists as an X line.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from slab.errors import SlabError
from slab.paths import KIT, kit_env

XSCHEM_KIT = KIT / "libs.tech" / "xschem"
XSCHEMRC = XSCHEM_KIT / "xschemrc"
STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
# kit device -> (symbol, pin order of its SPICE line = order of the symbol's pins)
KIT_DEVICES = {
    "cap_cmim": ("sg13g2_pr/cap_cmim.sym", ["c0", "c1"]),
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", ["D", "G", "S", "B"]),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", ["D", "G", "S", "B"]),
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ["D", "G", "S", "B"]),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ["D", "G", "S", "B"]),
}
HEADER = "v {xschem version=3.4.7 file_version=1.2\n* written by slab.views.xschem from %s\n}\n"


@dataclass
class Element:
    name: str
    nets: list[str]
    model: str
    params: dict[str, str] = field(default_factory=dict)


@dataclass
class Subckt:
    name: str
    pins: list[str]
    params: dict[str, str]
    elements: list[Element]
    source: str = ""


def _logical_lines(text: str) -> list[str]:
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def _split_params(tokens: list[str]) -> tuple[list[str], dict[str, str]]:
    pos, par = [], {}
    for t in tokens:
        if "=" in t:
            k, v = t.split("=", 1)
            par[k.lower()] = v
        else:
            pos.append(t)
    return pos, par


def read_subckts(files) -> dict[str, Subckt]:
    subs: dict[str, Subckt] = {}
    for f in files:
        f = Path(f)
        if not f.exists():
            raise SlabError(f"netlist not found: {f}")
        cur = None
        for line in _logical_lines(f.read_text()):
            tok = line.replace("=", " = ").split()
            tok = re.sub(r"\s*=\s*", "=", line).split()
            head = tok[0].lower()
            if head == ".subckt":
                pos, par = _split_params(tok[2:])
                cur = Subckt(tok[1], pos, par, [], str(f))
            elif head == ".ends":
                if cur:
                    subs[cur.name] = cur
                cur = None
            elif cur is not None and head[0] in "xcmr":
                pos, par = _split_params(tok[1:])
                if head[0] == "x":
                    cur.elements.append(Element(tok[0], pos[:-1], pos[-1], par))
                else:  # plain C/M/R lines: model is the last positional token
                    cur.elements.append(Element(tok[0], pos[:-1], pos[-1], par))
    return subs


def _stdcell_pins() -> dict[str, list[str]]:
    if not STDCELL_SPICE.exists():
        return {}
    return {s.name: s.pins for s in read_subckts([STDCELL_SPICE]).values()}


def sym_pins(path: Path) -> list[tuple[str, str, float, float]]:
    """(name, dir, x, y) of every pin box of a symbol, in file order."""
    pins = []
    for line in Path(path).read_text().splitlines():
        m = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}", line)
        if not m:
            continue
        attrs = dict(re.findall(r"(\w+)=(\S+)", m.group(5)))
        x = (float(m.group(1)) + float(m.group(3))) / 2
        y = (float(m.group(2)) + float(m.group(4))) / 2
        pins.append((attrs.get("name", "?"), attrs.get("dir", "inout"), x, y))
    return pins


def symbol_text(name: str, pins: list[str], primitive: bool, source: str, dirs=None, params=None) -> str:
    """A box symbol: first half of the pins on the left, the rest on the right, netlist order kept.
    A subckt's parameters become instance attributes (defaults in the template), so an instance
    that overrides one (e.g. dac15 pw=3.2u) netlists with it."""
    dirs = dirs or {}
    params = params or {}
    half = (len(pins) + 1) // 2
    h = 20 * max(half, 1) + 20
    if primitive:
        k = f'K {{type=primitive\nformat="@name @pinlist {name}"\ntemplate="name=x1"\n}}\n'
    else:
        fmt = "".join(f" {p}=@{p}" for p in params)
        tpl = "".join(f" {p}={v}" for p, v in params.items())
        k = f'K {{type=subcircuit\nformat="@name @pinlist @symname{fmt}"\ntemplate="name=x1{tpl}"\n}}\n'
    out = [HEADER % source, "G {}\n", k, "V {}\nS {}\nE {}\n",
           f"B 4 -80 -20 80 {h - 20} {{}}\n", f"T {{@symname}} -40 {h - 15} 0 0 0.3 0.3 {{}}\n",
           "T {@name} 85 -35 0 0 0.2 0.2 {}\n"]
    for i, p in enumerate(pins):
        left = i < half
        y = 20 * (i if left else i - half)
        x = -100 if left else 100
        d = dirs.get(p, "inout")
        out.append(f"L 4 {x} {y} {x + 20 if left else x - 20} {y} {{}}\n")
        out.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={p} dir={d}}}\n")
        out.append(f"T {{{p}}} {x + 25 if left else x - 25} {y - 6} 0 {0 if left else 1} 0.2 0.2 {{}}\n")
    return "".join(out)


def _fmt_val(v: str, params: dict[str, str]) -> str:
    """Instance values that name a subckt parameter ({pw}) stay parametric: written with escaped
    braces (xschem's attribute syntax) so the netlist line reads w={pw} and an override on the
    instance above (e.g. dac15 pw=3.2u) reaches the devices below; the subckt line carries the
    defaults (from the symbol's template)."""
    m = re.fullmatch(r"[{']?\s*(\w+)\s*[}']?", v)
    if m and m.group(1).lower() in params and v.strip()[0] in "{'":
        return "\\{" + m.group(1) + "\\}"
    return v


def schematic_text(sub: Subckt, sym_lookup, source: str) -> str:
    out = [HEADER % source, "G {}\nK {}\nV {}\nS {}\nE {}\n"]
    for i, p in enumerate(sub.pins):  # ports, in the subckt's order
        out.append(f"C {{iopin.sym}} -400 {i * 20} 0 0 {{name=p{i + 1} lab={p}}}\n")
    nlab = 0
    for j, el in enumerate(sub.elements):
        sym, sym_path, pin_names, extra = sym_lookup(el)
        x0, y0 = 200 + (j % 4) * 400, (j // 4) * 300
        pins = {n: (x, y) for n, _, x, y in sym_pins(sym_path)}
        if len(pin_names) != len(el.nets):
            raise SlabError(f"{sub.name}/{el.name}: {len(el.nets)} nets for {len(pin_names)} pins of {el.model}")
        attrs = {"name": el.name}
        attrs.update(extra)
        attrs.update({k: _fmt_val(v, sub.params) for k, v in el.params.items()
                      if k in ("w", "l", "ng", "m") or k in extra})
        if el.model in KIT_DEVICES:
            attrs.update(model=el.model, spiceprefix="X")
            attrs.setdefault("m", "1")
            if "ng" in pins or el.model.startswith("sg13_"):
                attrs.setdefault("ng", "1")
        # xschem prepends spiceprefix itself: name without the leading X of the SPICE line
        if el.model in KIT_DEVICES and el.name[0] in "xX":
            attrs["name"] = el.name[1:]
        a = " ".join(f"{k}={v}" for k, v in attrs.items())
        out.append(f"C {{{sym}}} {x0} {y0} 0 0 {{{a}}}\n")
        for pin, net in zip(pin_names, el.nets):
            if pin not in pins:
                continue  # supply given as an attribute (standard cells)
            px, py = pins[pin]
            nlab += 1
            out.append(f"C {{lab_pin.sym}} {x0 + px} {y0 + py} 0 0 {{name=l{nlab} lab={net}}}\n")
    return "".join(out)


def write_views(top: str, files, out_dir: Path, lib_dirs=(), primitive_pins=None) -> list[Path]:
    """Symbols and schematics for `top` and everything below it that has a source in `files`.

    Symbols of subckts found in lib_dirs (e.g. the DAC's views, when writing the quantizer's) are
    used and not rewritten; a subckt without source becomes a primitive symbol in out_dir, with pin
    names from primitive_pins[name] when given (else p0, p1, ...).
    """
    primitive_pins = primitive_pins or {}
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    subs = read_subckts(files)
    if top not in subs:
        raise SlabError(f"subckt {top} not found in {', '.join(map(str, files))}")
    std = _stdcell_pins()
    written: list[Path] = []
    done: set[str] = set()

    def existing(name):
        for d in lib_dirs:
            p = Path(d) / f"{name}.sym"
            if p.exists():
                return p
        return None

    def lookup(el: Element):
        if el.model in KIT_DEVICES:
            sym, pins = KIT_DEVICES[el.model]
            return sym, XSCHEM_KIT / sym, pins, {}
        if el.model in std:
            pins = std[el.model]
            stem = el.model.removeprefix("sg13g2_")
            sym = f"sg13g2_stdcells/{el.model}.sym"
            nets = dict(zip(pins, el.nets))
            return sym, XSCHEM_KIT / sym, pins, {"VDD": nets.get("VDD", "VDD"), "VSS": nets.get("VSS", "VSS"),
                                                 "prefix": "sg13g2_"} if stem else {}
        p = existing(el.model)
        if p is None:
            p = visit(el.model, len(el.nets))
        sub = subs.get(el.model)
        pins = sub.pins if sub else [n for n, *_ in sym_pins(p)]
        # parameter overrides on a subckt instance (a symbol from lib_dirs has no source here: keep all)
        overrides = {k: v for k, v in el.params.items() if sub is None or k in sub.params}
        return f"{el.model}.sym", p, pins, overrides

    def visit(name: str, npins: int | None = None) -> Path:
        sym = out_dir / f"{name}.sym"
        if name in done:
            return sym
        done.add(name)
        sub = subs.get(name)
        if sub is None:
            # no source: take the pin names from the instance count; a primitive X line
            pins = primitive_pins.get(name) or [f"p{i}" for i in range(npins or 0)]
            sym.write_text(symbol_text(name, pins, True, "no source (primitive)"))
            written.append(sym)
            return sym
        src = os.path.relpath(sub.source, out_dir)
        sym.write_text(symbol_text(name, sub.pins, False, src, params=sub.params))
        written.append(sym)
        sch = out_dir / f"{name}.sch"
        sch.write_text(schematic_text(sub, lookup, src))
        written.append(sch)
        return sym

    visit(top)
    return written


def netlist(sch: Path, lib_dirs=(), out_dir: Path | None = None) -> Path:
    """Netlist a schematic as a .subckt with `xschem -n -s -q -x` and the kit's xschemrc."""
    exe = shutil.which("xschem")
    if not exe:
        raise SlabError("xschem is not on PATH")
    if not XSCHEMRC.exists():
        raise SlabError(f"kit xschemrc not found: {XSCHEMRC} (is PDK_ROOT set?)")
    sch = Path(sch).resolve()
    if not sch.exists():
        raise SlabError(f"schematic not found: {sch}")
    out_dir = Path(out_dir or sch.parent).resolve()
    out_dir.mkdir(parents=True, exist_ok=True)
    libs = ":".join(str(Path(d).resolve()) for d in [sch.parent, *lib_dirs])
    tcl = f"append XSCHEM_LIBRARY_PATH :{libs}"
    out = out_dir / (sch.stem + ".spice")
    if out.exists():
        out.unlink()
    cmd = [exe, "-n", "-s", "-q", "-x", "--rcfile", str(XSCHEMRC), "--tcl", tcl,
           "-o", str(out_dir), "-N", out.name, str(sch)]
    r = subprocess.run(cmd, capture_output=True, text=True, env=kit_env(), cwd=out_dir, timeout=120)
    if r.returncode != 0 or not out.exists():
        msg = (r.stderr or r.stdout).strip().splitlines()
        raise SlabError(f"xschem netlisting of {sch} failed: {msg[-1] if msg else 'exit ' + str(r.returncode)}")
    bad = [ln for ln in (r.stderr + r.stdout).splitlines() if "not found" in ln.lower() or "error" in ln.lower()]
    if bad:
        raise SlabError(f"xschem netlisting of {sch}: {bad[0]}")
    # the top level comes out as a commented **.subckt: make it a real one
    text = out.read_text()
    text = re.sub(r"^\*\*\.subckt", ".subckt", text, flags=re.M)
    text = re.sub(r"^\*\*\.ends", ".ends", text, flags=re.M)
    # xschem writes the top .subckt line without parameters (an instance of the symbol carries them):
    # give it the defaults of the symbol's template, so the netlist stands alone like the cell's
    defaults = sym_defaults(sch.with_suffix(".sym"))
    if defaults:
        text = re.sub(rf"^(\.subckt {re.escape(sch.stem)}\b[^\n]*)$",
                      lambda m: m.group(1).rstrip() + "".join(f" {k}={v}" for k, v in defaults.items()),
                      text, count=1, flags=re.M | re.I)
    out.write_text(text)
    return out


def sym_defaults(path: Path) -> dict[str, str]:
    """Parameter defaults in a symbol's template (name excluded); {} when there is no symbol."""
    path = Path(path)
    if not path.exists():
        return {}
    m = re.search(r'^template="([^"]*)"', path.read_text(), flags=re.M)
    if not m:
        return {}
    return {k: v for k, v in re.findall(r"(\w+)=(\S+)", m.group(1)) if k != "name"}


def netlist_subckt(path: Path, name: str) -> Subckt:
    subs = {k.lower(): v for k, v in read_subckts([path]).items()}
    if name.lower() not in subs:
        raise SlabError(f"xschem netlist {path} has no .subckt {name}")
    return subs[name.lower()]


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def _num(v: str, scope: dict[str, str]) -> float | str:
    v = v.strip().strip("{}'\"").strip()
    if v.lower() in scope:
        return _num(scope[v.lower()], {})
    m = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", v.lower())
    if not m:
        return v
    return float(m.group(1)) * _SI.get(m.group(2) or "", 1.0)


def flatten(subs: dict[str, Subckt], top: str) -> set[tuple]:
    """Leaf devices of `top` as (hierarchical name, model, nets, sorted sizes), sizes resolved
    through instance parameters and subckt defaults, for comparing two netlists of one circuit."""
    subs = {k.lower(): v for k, v in subs.items()}
    out: set[tuple] = set()

    def walk(name: str, prefix: str, netmap: dict[str, str], scope: dict[str, str]):
        sub = subs[name.lower()]
        local = dict(sub.params)
        local.update(scope)
        for el in sub.elements:
            nets = tuple(netmap.get(n, f"{prefix}{n}") for n in el.nets)
            if el.model.lower() in subs:
                inner = {k: str(_num(v, local)) for k, v in el.params.items()}
                child = subs[el.model.lower()]
                walk(el.model, f"{prefix}{el.name.lower()}.", dict(zip(child.pins, nets)), inner)
            else:
                sizes = tuple(sorted((k, round(x, 15) if isinstance(x := _num(v, local), float) else x)
                                     for k, v in el.params.items() if k in ("w", "l", "ng", "m")))
                sizes = tuple(s for s in sizes if s not in (("m", 1.0), ("ng", 1.0)))
                out.add((f"{prefix}{el.name.lower()}", el.model, nets, sizes))

    walk(top, "", {}, {})
    return out
