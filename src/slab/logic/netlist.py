"""Gate netlist (Yosys JSON, or a gate-level Verilog netlist) -> SPICE subcircuit for ngspice.

Yosys's own `write_spice` orders pins as the liberty does; the kit's `.subckt` lines put outputs
first and end with VDD VSS. Here every instance is written with the pin order read from the kit's
sg13g2_stdcell.spice, so the result runs with `.include sg13g2_stdcell.spice` and the lv models.

Node names: a 1-bit port keeps its name, bit i of a bus port `code` becomes `code_i` (ngspice
reads brackets as vector indices); internal nets are `n<bit id>`; the subcircuit's last two pins
are VDD and VSS. Any block (DWA, SAR logic) can use `to_spice`.
"""
from __future__ import annotations

import json
import re
from functools import lru_cache
from pathlib import Path

from slab.errors import SlabError
from slab.paths import KIT

STDCELL_SPICE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")


@lru_cache(maxsize=4)
def kit_pin_order(spice: Path = STDCELL_SPICE) -> dict[str, list[str]]:
    """Subcircuit name -> its pin list, as the kit's SPICE file declares them (continuations joined)."""
    if not Path(spice).exists():
        raise SlabError(f"standard-cell SPICE file not found: {spice} (is PDK_ROOT set?)")
    lines, cur = [], ""
    for raw in Path(spice).read_text(errors="replace").splitlines():
        if raw.startswith("+"):
            cur += " " + raw[1:]
            continue
        if cur:
            lines.append(cur)
        cur = raw
    lines.append(cur)
    pins = {}
    for ln in lines:
        tok = ln.split()
        if tok and tok[0].lower() == ".subckt":
            pins[tok[1]] = [t for t in tok[2:] if "=" not in t]
    return pins


def port_bit_names(ports: dict) -> dict[int, str]:
    """Yosys bit id -> SPICE node name for module ports."""
    names: dict[int, str] = {}
    for pname, p in ports.items():
        bits = p["bits"]
        for i, b in enumerate(bits):
            node = pname if len(bits) == 1 else f"{pname}_{i}"
            node = re.sub(r"[^A-Za-z0-9_]", "_", node)
            if isinstance(b, str):
                raise SlabError(f"port bit {node} is tied to constant {b}: insert a tie cell and buffer "
                                "(Yosys hilomap + insbuf)")
            if b in names:
                raise SlabError(f"ports {names[b]} and {node} are the same net: buffer one of them (Yosys insbuf)")
            names[b] = node
    return names


def load_json(netlist: Path, top: str, workdir: Path | None = None) -> dict:
    """Yosys JSON of a gate netlist; a .v gate netlist is read through Yosys with the liberty cells."""
    netlist = Path(netlist)
    if netlist.suffix == ".json":
        return json.loads(netlist.read_text())
    from slab.logic.yosys import LIBERTY, run_script
    workdir = Path(workdir or netlist.parent).resolve()
    js = workdir / f"{top}_gates_read.json"
    run_script(f"read_liberty -lib {LIBERTY}\nread_verilog {netlist.resolve()}\nhierarchy -top {top}\n"
               f"write_json {js}\n", workdir, workdir / "read_gates.log")
    return json.loads(js.read_text())


def to_spice(netlist: Path, top: str, out: Path, *, subckt: str | None = None,
             spice_lib: Path = STDCELL_SPICE) -> list[str]:
    """Write `.subckt <subckt or top> <port bits...> VDD VSS` for the gate netlist; return its pin list."""
    data = load_json(Path(netlist), top, Path(out).parent)
    mods = data.get("modules", {})
    if top not in mods:
        raise SlabError(f"no module '{top}' in {netlist}")
    mod = mods[top]
    pins_of = kit_pin_order(Path(spice_lib))
    names = port_bit_names(mod["ports"])
    for s in SUPPLIES:
        if s in names.values():
            raise SlabError(f"port name {s} clashes with the supply pins")

    def node(b) -> str:
        if isinstance(b, str):          # Yosys constants: "0", "1", "x", "z"
            if b == "0":
                return "VSS"
            if b == "1":
                return "VDD"
            raise SlabError(f"undriven constant '{b}' in the gate netlist")
        return names.get(b, f"n{b}")

    body = []
    for k, (iname, c) in enumerate(sorted(mod["cells"].items(), key=lambda kv: kv[0])):
        ctype = c["type"]
        if ctype not in pins_of:
            raise SlabError(f"cell {ctype} (instance {iname}) has no subcircuit in {Path(spice_lib).name}")
        conn = c["connections"]
        args = []
        for pin in pins_of[ctype]:
            if pin in SUPPLIES:
                args.append(pin)
            elif pin in conn:
                bits = conn[pin]
                if len(bits) != 1:
                    raise SlabError(f"instance {iname}: pin {pin} has {len(bits)} bits")
                args.append(node(bits[0]))
            else:
                raise SlabError(f"instance {iname} ({ctype}): pin {pin} not connected")
        extra = set(conn) - set(pins_of[ctype])
        if extra:
            raise SlabError(f"instance {iname} ({ctype}): pins {sorted(extra)} not in the kit subcircuit")
        inst = f"XU{k}"     # Yosys instance names are long and full of symbols
        body.append(f"{inst} {' '.join(args)} {ctype}")
    ports = list(names.values()) + list(SUPPLIES)
    name = subckt or top
    head = [f"* {name}: gate netlist of {Path(netlist).name} on sg13g2_stdcell, pin order from the kit's SPICE",
            f"* {len(body)} cells; needs .include sg13g2_stdcell.spice and the lv MOS corner library"]
    # one port per continuation line keeps lines short for any netlist size
    lines = head + [f".subckt {name}"] + [f"+ {p}" for p in ports] + body + [f".ends {name}", ""]
    Path(out).write_text("\n".join(lines))
    return ports
