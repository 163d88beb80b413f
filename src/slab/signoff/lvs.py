"""Kit LVS sign-off (KLayout) and a device-by-device report read from the .lvsdb.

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
    return LvsResult(clean, problems, secs, dbs[0], ndev)
