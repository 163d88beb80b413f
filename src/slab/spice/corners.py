"""Corners, read from spec/corners.yaml (the only place a corner is named).

`get_corner("ss_125_3v0")` -> Corner; `ci_corners()` -> the CI list (tt plus the two extremes);
`long_corners()` -> five process corners x `long_temps` at nominal supply; `corner_section(c, kind)`
-> the model/corner lines of a deck. The Monte Carlo name `mc_tt_27_3v3` maps to tt with the
`_mismatch` sections.
"""
from __future__ import annotations

import functools
from dataclasses import dataclass, replace

import yaml

from slab.errors import SlabError
from slab.paths import SPEC_DIR

MC_PREFIX = "mc_"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


@dataclass(frozen=True)
class Corner:
    name: str
    mos: str          # section in cornerMOShv.lib / cornerMOSlv.lib (mos_tt, ...)
    cap: str          # section in cornerCAP.lib (cap_typ, cap_wcs, cap_bcs)
    temp: float       # deg C
    vdd: float        # analog supply, V
    vdd_logic: float  # logic supply, V
    mismatch: bool = False

    @property
    def process(self) -> str:
        return self.mos.removeprefix("mos_")


def temp_tag(t: float) -> str:
    return f"m{int(-t)}" if t < 0 else f"{int(t)}"


def vdd_tag(v: float) -> str:
    return f"{v:.1f}".replace(".", "v")


@functools.lru_cache(maxsize=1)
def _table() -> dict:
    path = SPEC_DIR / "corners.yaml"
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SlabError(f"cannot read {path}: {e}")
    return data


def all_corners() -> dict[str, Corner]:
    return {name: Corner(name=name, **row) for name, row in _table()["corners"].items()}


def get_corner(name: str | Corner) -> Corner:
    """Corner by name; `mc_<corner>` gives that corner with mismatch on."""
    if isinstance(name, Corner):
        return name
    table = all_corners()
    if name.startswith(MC_PREFIX) and name[len(MC_PREFIX):] in table:
        return replace(table[name[len(MC_PREFIX):]], name=name, mismatch=True)
    if name in table:
        return table[name]
    # long-form names (process_temp_vdd) built from the table's nominal row
    for c in long_corners():
        if c.name == name:
            return c
    raise SlabError(f"unknown corner '{name}' (known: {', '.join(table)}; see spec/corners.yaml)")


def ci_corners() -> list[Corner]:
    return [get_corner(n) for n in _table()["ci"]]


def long_corners() -> list[Corner]:
    """All five process corners at each of `long_temps`, nominal supply and typical cap."""
    table = all_corners()
    nom = table["tt_27_3v3"]
    out = []
    for p in PROCESSES:
        for t in _table()["long_temps"]:
            name = f"{p}_{temp_tag(t)}_{vdd_tag(nom.vdd)}"
            out.append(table.get(name) or replace(nom, name=name, mos=f"mos_{p}", temp=t))
    return out


def corner_section(corner: str | Corner, kind: str = "hv", mismatch: bool | None = None,
                   cap: bool = True) -> str:
    """Model/corner lines for a deck: `.lib` sections, `.temp`, `.param vdd= vdd_logic=`.

    kind: "hv", "lv" or "hv,lv" (which MOS libraries to load). mismatch defaults to the corner's
    own flag (True for mc_* names). cap: also load the MIM-cap corner.
    """
    from slab.spice.runner import env  # late import: runner imports us
    c = get_corner(corner)
    kinds = {k.strip() for k in kind.split(",")}
    if not kinds <= {"hv", "lv"}:
        raise SlabError(f"corner_section: kind must be hv, lv or 'hv,lv', not '{kind}'")
    mm = c.mismatch if mismatch is None else mismatch
    return env().get_template("models.j2").render(c=c, kinds=kinds, mismatch=mm, cap=cap)
