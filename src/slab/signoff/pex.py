"""Magic extraction of the DAC array with parasitic capacitance, and each unit's capacitance.

A unit's capacitance is what its bottom-plate pin B<k> sees to TOP: the cap_cmim devices between
TOP and B<k> (value from the kit's area and perimeter constants) plus the extracted parasitic
capacitance between the two nets. With `extresist` (it covered all 17 nets of the reference) the
netlist also holds wire resistances; they set settling, not weights, and are reported as the
resistance from each pin to the farthest of its unit's cap terminals.
"""
from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

from slab.errors import SlabError
from slab.layout import rules as R
from slab.signoff.tools import MAGICRC, run

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "": 1.0}


def _num(s: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]?)", s.strip())
    if not m:
        raise SlabError(f"cannot read the number '{s}' in the extracted netlist")
    return float(m.group(1)) * _SI[m.group(2).lower()]


@dataclass
class PexResult:
    unit_ff: dict[str, float] = field(default_factory=dict)      # B<k> -> fF to TOP, total
    device_ff: dict[str, float] = field(default_factory=dict)    # B<k> -> fF of the cap_cmim devices
    parasitic_ff: dict[str, float] = field(default_factory=dict)  # B<k> -> fF extracted TOP-B<k>
    top_other_ff: float = 0.0                                      # TOP to anything else (VSS, ...)
    top_node_sub_ff: float = 0.0                                   # extresist node caps of TOP
    unit_r_ohm: dict[str, float] = field(default_factory=dict)    # B<k> -> pin to farthest cap, ohm
    top_r_ohm: float = 0.0                                         # TOP pin to farthest cap, ohm
    seconds: float = 0.0
    netlist: Path | None = None

    def weights(self) -> list[float]:
        """Unit capacitances relative to their mean, in unit order B0, B1, ..."""
        names = sorted(self.unit_ff, key=lambda n: int(n[1:]))
        c = [self.unit_ff[n] for n in names]
        mean = sum(c) / len(c)
        return [x / mean for x in c]


def _net(node: str) -> str:
    """extresist splits a net into nodes NET.t0, NET.n1, ...: the net is the part before the dot."""
    return node.split(".")[0]


def _far_resistance(edges: list[tuple[str, str, float]], pin: str, terminals: set[str]) -> float:
    """Largest effective resistance from pin to any terminal node (nodal analysis)."""
    import numpy as np
    nodes = sorted({n for a, b, _ in edges for n in (a, b)} | {pin} | terminals)
    if len(nodes) == 1 or not edges:
        return 0.0
    idx = {n: i for i, n in enumerate(nodes)}
    G = np.zeros((len(nodes), len(nodes)))
    for a, b, r in edges:
        g = 1.0 / max(r, 1e-9)
        i, j = idx[a], idx[b]
        G[i, i] += g
        G[j, j] += g
        G[i, j] -= g
        G[j, i] -= g
    keep = [i for i in range(len(nodes)) if i != idx[pin]]
    Gr = G[np.ix_(keep, keep)]
    worst = 0.0
    for t in terminals:
        if t == pin:
            continue
        rhs = np.zeros(len(keep))
        k = keep.index(idx[t])
        rhs[k] = 1.0
        v = np.linalg.lstsq(Gr, rhs, rcond=None)[0]
        worst = max(worst, float(v[k]))
    return worst


def parse_spice(path: Path, top: str = "TOP") -> PexResult:
    res = PexResult(netlist=path)
    rs: dict[str, list] = {}
    terms: dict[str, set] = {}
    for ln in Path(path).read_text().splitlines():
        t = ln.split()
        if not t or t[0].startswith("*") or t[0].startswith("."):
            continue
        if t[0][0] in "Rr" and len(t) >= 4 and _net(t[1]) == _net(t[2]):
            rs.setdefault(_net(t[1]), []).append((t[1], t[2], _num(t[3])))
            continue
        if t[0][0] in "Xx" and "cap_cmim" in t:
            terms.setdefault(_net(t[1]), set()).add(t[1])
            terms.setdefault(_net(t[2]), set()).add(t[2])
            a, b = _net(t[1]), _net(t[2])
            kv = dict(x.split("=", 1) for x in t if "=" in x)
            w, l = _num(kv["w"]) * 1e6, _num(kv["l"]) * 1e6
            mult = float(kv.get("m", "1"))
            c = mult * (R.CMIM_CA_FF_UM2 * w * l + R.CMIM_CP_FF_UM * 2 * (w + l))
            if a == b:
                continue  # dummy: both plates on one net
            other = b if a == top else a if b == top else None
            if other is None:
                raise SlabError(f"cap_cmim {t[0]} between {a} and {b} has no plate on {top}")
            res.device_ff[other] = res.device_ff.get(other, 0.0) + c
        elif t[0][0] in "Cc" and len(t) >= 4:
            a, b, v = _net(t[1]), _net(t[2]), _num(t[3]) * 1e15
            if "**FLOATING" in ln:
                # extresist's per-node capacitance to the substrate: kept apart from the net caps
                if top in (a, b):
                    res.top_node_sub_ff += v
                continue
            if top in (a, b):
                other = b if a == top else a
                if re.fullmatch(r"B\d+", other):
                    res.parasitic_ff[other] = res.parasitic_ff.get(other, 0.0) + v
                else:
                    res.top_other_ff += v
    if not res.device_ff:
        raise SlabError(f"no cap_cmim between {top} and a unit net in {path}")
    for n, c in res.device_ff.items():
        res.unit_ff[n] = c + res.parasitic_ff.get(n, 0.0)
        res.unit_r_ohm[n] = _far_resistance(rs.get(n, []), n, terms.get(n, set()))
    res.top_r_ohm = _far_resistance(rs.get(top, []), top, terms.get(top, set()))
    return res


def magic_extract(gds: Path, topcell: str, run_dir: Path, out: Path, timeout: float = 300,
                  before: str = "", after: str = "") -> tuple[Path, float]:
    """Magic reads the GDS, extracts `topcell` (coupling caps down to 0: cthresh 0) and writes a
    SPICE netlist to `out`; `before`/`after` are extra Magic commands around `extract all`."""
    if out.exists():
        out.unlink()
    script = run_dir / "extract.tcl"
    script.write_text(f"gds read {gds}\nload {topcell}\nselect top cell\n{before}extract all\n{after}"
                      f"ext2spice cthresh 0\next2spice -o {out}\nquit -noprompt\n")
    _, secs = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                  run_dir, run_dir / "magic.log", timeout)
    if not out.is_file():
        raise SlabError(f"Magic wrote no netlist (log {run_dir / 'magic.log'})")
    return out, secs


def run_pex(gds: Path, run_dir: Path, topcell: str = "dac_array", timeout: float = 300,
            resistance: bool = True) -> PexResult:
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise SlabError(f"no layout {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)
    res_cmds = ("extract do resistance\n", "ext2sim labels on\next2sim\nextresist tolerance 1\n"
                "extresist all\next2spice extresist on\n") if resistance else ("", "")
    out, secs = magic_extract(gds, topcell, run_dir, run_dir / f"{topcell}.spice", timeout,
                              before=res_cmds[0], after=res_cmds[1] + "ext2spice rthresh 0\n")
    res = parse_spice(out)
    res.seconds = secs
    return res
