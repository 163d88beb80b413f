"""Magic extraction of the DAC array with parasitic capacitance, and each unit's capacitance.

A unit's capacitance is what its bottom-plate pin B<k> sees to TOP: the cap_cmim devices between
TOP and B<k> (value from the kit's area and perimeter constants) plus the extracted parasitic
capacitance between the two nets. Resistance is not extracted: it sets settling, not the weights.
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
    seconds: float = 0.0
    netlist: Path | None = None

    def weights(self) -> list[float]:
        """Unit capacitances relative to their mean, in unit order B0, B1, ..."""
        names = sorted(self.unit_ff, key=lambda n: int(n[1:]))
        c = [self.unit_ff[n] for n in names]
        mean = sum(c) / len(c)
        return [x / mean for x in c]


def parse_spice(path: Path, top: str = "TOP") -> PexResult:
    res = PexResult(netlist=path)
    for ln in Path(path).read_text().splitlines():
        t = ln.split()
        if not t or t[0].startswith("*") or t[0].startswith("."):
            continue
        if t[0][0] in "Xx" and "cap_cmim" in t:
            a, b = t[1], t[2]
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
            a, b, v = t[1], t[2], _num(t[3]) * 1e15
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
    return res


def run_pex(gds: Path, run_dir: Path, topcell: str = "dac_array", timeout: float = 300) -> PexResult:
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise SlabError(f"no layout {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{topcell}.spice"
    if out.exists():
        out.unlink()
    script = run_dir / "extract.tcl"
    script.write_text(
        f"gds read {gds}\nload {topcell}\nselect top cell\nextract all\n"
        "ext2spice cthresh 0\next2spice rthresh 0\n"
        f"ext2spice -o {out}\nquit -noprompt\n")
    _, secs = run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                  run_dir, run_dir / "magic.log", timeout)
    if not out.is_file():
        raise SlabError(f"Magic wrote no netlist (log {run_dir / 'magic.log'})")
    res = parse_spice(out)
    res.seconds = secs
    return res
