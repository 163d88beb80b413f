"""Kit LVS sign-off (KLayout) and a device-by-device report read from the .lvsdb.

The kit pairs nets by topology only, so after its compare `check_pins` holds every schematic pin of
the top circuit against the layout net it was paired with: that net must carry a pin (label) of the
same name. Without it a pin label on the wrong route, or a pin cut off its route, still "matches".

The schematic netlist may carry `.PARAM HALF_W=.. HALF_L=..` and `{NAME}` values; the kit's netlist
reader does not take them, so `sized_netlist` writes a plain copy with the current sizes.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from slab.errors import SlabError
from slab.signoff.tools import KLAYOUT_TECH, python_exe, run


@dataclass
class LvsResult:
    clean: bool
    problems: list[str] = field(default_factory=list)
    seconds: float = 0.0
    lvsdb: Path | None = None
    devices: int = 0

    def summary(self) -> str:
        return "netlists match" if self.clean else "; ".join(self.problems[:6])


def _um(v: float) -> str:
    return f"{v * 1e6:.4g}" if v < 1e-3 else f"{v:.4g}"


def sized_netlist(cdl: Path, out: Path, params: dict[str, float] | None = None) -> Path:
    """Plain CDL: .PARAM values (overridden by params, in um) substituted into {NAME}."""
    text = Path(cdl).read_text()
    values: dict[str, str] = {}
    lines = []
    for ln in text.splitlines():
        if ln.strip().upper().startswith(".PARAM"):
            for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", ln):
                values[k.upper()] = v
            continue
        lines.append(ln)
    for k, v in (params or {}).items():
        if k.upper() in values:
            values[k.upper()] = f"{v:.6g}u"

    def sub(m):
        k = m.group(1).strip().upper()
        if k not in values:
            raise SlabError(f"{cdl}: {{{m.group(1)}}} is not a .PARAM of the netlist")
        return values[k]
    out.write_text(re.sub(r"\{([^}]*)\}", sub, "\n".join(lines) + "\n"))
    return out


def _describe(d) -> str:
    if d is None:
        return "none"
    cls = d.device_class()
    pars = {p.name: d.parameter(p.id()) for p in cls.parameter_definitions()}
    size = " ".join(f"{k}={pars[k]:.4g}" for k in ("w", "l", "m") if k in pars)
    nets = ",".join((d.net_for_terminal(t.id()).name or "?") if d.net_for_terminal(t.id()) else "-"
                    for t in cls.terminal_definitions())
    return f"{d.expanded_name()} {cls.name}({nets}) {size}"


def read_lvsdb(path: Path) -> tuple[bool, list[str], int]:
    """(clean, problems, matched devices) from a KLayout .lvsdb cross reference."""
    import klayout.db as db
    l2 = db.LayoutVsSchematic()
    l2.read(str(path))
    xref = l2.xref()
    X = db.NetlistCrossReference
    problems, ndev, clean = [], 0, True
    for cp in xref.each_circuit_pair():
        if cp.status() != X.Match:
            clean = False
        for dp in xref.each_device_pair(cp):
            if dp.status() == X.Match:
                ndev += 1
                continue
            clean = False
            lay, sch = dp.first(), dp.second()
            what = "size differs" if dp.status() == X.MatchWithWarning else "unmatched"
            problems.append(f"{what}: schematic {_describe(sch)} vs layout {_describe(lay)} (um)")
        for np_ in xref.each_net_pair(cp):
            if np_.status() not in (X.Match, X.MatchWithWarning):
                a, b = np_.first(), np_.second()
                problems.append(f"net mismatch: layout {a.name if a else 'none'} / "
                                f"schematic {b.name if b else 'none'}")
        for pp in xref.each_pin_pair(cp):
            if pp.status() not in (X.Match, X.MatchWithWarning):
                a, b = pp.first(), pp.second()
                problems.append(f"pin mismatch: layout {a.name() if a else 'none'} / "
                                f"schematic {b.name() if b else 'none'}")
    if not clean and not problems:
        problems.append("circuits do not match (see the .lvsdb)")
    return clean, problems, ndev


def subckt_pins(cdl: Path, topcell: str) -> list[str]:
    """Pin names on the `.SUBCKT topcell` line (continuation lines included)."""
    lines = Path(cdl).read_text().splitlines()
    for i, ln in enumerate(lines):
        w = ln.split()
        if len(w) >= 2 and w[0].upper() == ".SUBCKT" and w[1].upper() == topcell.upper():
            pins = w[2:]
            for more in lines[i + 1:]:
                if not more.startswith("+"):
                    break
                pins += more[1:].split()
            return [x for x in pins if "=" not in x]
    raise SlabError(f"{cdl}: no .SUBCKT {topcell}")


def gds_labels(gds: Path) -> set[str]:
    """Every text string in the layout (all cells, all layers), upper case."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    out = set()
    for li in ly.layer_indexes():
        for c in ly.each_cell():
            for s in c.shapes(li).each(db.Shapes.STexts):
                out.add(s.text_string.upper())
    return out


def _pin_names(net) -> list[str]:
    return [p.pin().name() for p in net.each_pin()] if net is not None else []


def check_pins(path: Path, topcell: str, sch_pins: list[str] | None = None,
               labels: set[str] | None = None) -> list[str]:
    """One line per pin whose name is not carried by the layout net it was paired with.

    sch_pins: pin names from the schematic file; those the kit dropped (no devices on them, like
    VSS of the dummies) must at least exist as a label in the layout (labels: from gds_labels).
    """
    import klayout.db as db
    l2 = db.LayoutVsSchematic()
    l2.read(str(path))
    xref = l2.xref()
    top = topcell.upper()
    cps = [cp for cp in xref.each_circuit_pair()
           if (cp.second() and cp.second().name.upper() == top) or (cp.first() and cp.first().name.upper() == top)]
    if not cps:
        return [f"pin check: no circuit {topcell} in the LVS cross reference"]
    cp = cps[0]
    lay_c, sch_c = cp.first(), cp.second()
    if lay_c is None or sch_c is None:
        return [f"pin check: circuit {topcell} is missing on the {'layout' if lay_c is None else 'schematic'} side"]
    problems = []
    seen = set()
    for pin in sch_c.each_pin():
        name = pin.name()
        seen.add(name.upper())
        sn = sch_c.net_for_pin(pin.id())
        ln = xref.other_net_for(sn) if sn is not None else None
        if ln is None:
            problems.append(f"pin {name}: schematic net {sn.name if sn else name} is paired with no layout net")
            continue
        lp = _pin_names(ln)
        if name.upper() not in {x.upper() for x in lp}:
            has = f"its pins: {', '.join(lp)}" if lp else "no pin on it"
            problems.append(f"pin {name}: schematic net {sn.name} is paired with layout net "
                            f"{ln.expanded_name()} ({has})")
    for pin in lay_c.each_pin():
        name = pin.name()
        ln = lay_c.net_for_pin(pin.id())
        sn = xref.other_net_for(ln) if ln is not None else None
        if sn is not None and name.upper() in {x.upper() for x in _pin_names(sn)}:
            continue
        if name.upper() not in seen:
            where = f"paired with schematic net {sn.name}" if sn is not None else "paired with no schematic net"
            problems.append(f"pin {name}: the schematic has no such pin; it sits on layout net "
                            f"{ln.expanded_name() if ln else '?'} ({where})")
        elif sn is None:
            problems.append(f"pin {name}: layout net {ln.expanded_name() if ln else '?'} is paired with no schematic net")
        # a pin of that name on another schematic net is reported in the loop above
    for name in sch_pins or []:
        if name.upper() in seen:
            continue
        if labels is not None and name.upper() not in labels:
            problems.append(f"pin {name}: schematic pin (no devices on it) has no label in the layout")
    return problems


def run_lvs(gds: Path, cdl: Path, run_dir: Path, params: dict[str, float] | None = None,
            topcell: str = "dac_array", timeout: float = 600) -> LvsResult:
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise SlabError(f"no layout {gds}")
    if not Path(cdl).is_file():
        raise SlabError(f"no schematic netlist {cdl}")
    run_dir.mkdir(parents=True, exist_ok=True)
    sch = sized_netlist(Path(cdl), run_dir / f"{topcell}_sized.cdl", params)
    for old in run_dir.glob("*.lvsdb"):
        old.unlink()
    cmd = [python_exe(), str(KLAYOUT_TECH / "lvs" / "run_lvs.py"), f"--layout={gds}",
           f"--netlist={sch}", f"--run_dir={run_dir}", f"--topcell={topcell}"]
    _, secs = run(cmd, run_dir, run_dir / "lvs.log", timeout)
    dbs = sorted(run_dir.glob("*.lvsdb"))
    if not dbs:
        raise SlabError(f"kit LVS wrote no .lvsdb (log {run_dir / 'lvs.log'})")
    clean, problems, ndev = read_lvsdb(dbs[0])
    pins = check_pins(dbs[0], topcell, subckt_pins(sch, topcell), gds_labels(gds))
    return LvsResult(clean and not pins, problems + pins, secs, dbs[0], ndev)
