"""The spec table as data (spec/spec.yaml) and the check of measured figures against it.

Bench results are JSON files: {"bench", "cell", "corner", "figures": {row_id: value}, "extra": {...}}.
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import yaml

from slab.errors import SlabError
from slab.paths import SPEC_DIR

BRIEF_ROWS = ("conversion_rate", "unit_cap_sigma", "dac_settling", "offset_sigma",
              "decision_time", "supply_current", "area")


def load_spec(path: Path | None = None) -> dict:
    path = path or SPEC_DIR / "spec.yaml"
    if not path.exists():
        raise SlabError(f"spec table not found: {path}")
    spec = yaml.safe_load(path.read_text())
    validate_spec(spec)
    return spec


def validate_spec(spec: dict) -> None:
    """Every brief row present; a limit differing from the brief needs revised: true and a reason."""
    rows = spec.get("rows") or {}
    missing = [r for r in BRIEF_ROWS if r not in rows]
    if missing:
        raise SlabError(f"spec table is missing rows: {', '.join(missing)}")
    for rid, row in rows.items():
        for key in ("unit", "kind", "brief", "limit", "reason", "hand", "corners"):
            if key not in row:
                raise SlabError(f"spec row {rid} has no '{key}'")
        if row["kind"] not in ("min", "max"):
            raise SlabError(f"spec row {rid}: kind must be min or max")
        if row["limit"] != row["brief"]:
            if not row.get("revised") or not str(row.get("reason", "")).strip():
                raise SlabError(f"spec row {rid}: limit {row['limit']} differs from the brief's "
                                f"{row['brief']} without a written reason")
            if spec.get("milestone") != 1:
                raise SlabError(f"spec row {rid}: limits may be revised only at milestone 1")


def hand_value(row: dict) -> float:
    from slab.hand import estimates
    est = estimates()
    if row["hand"] not in est:
        raise SlabError(f"hand estimate '{row['hand']}' not in slab.hand.estimates()")
    return est[row["hand"]]


def passes(row: dict, value: float) -> bool:
    return value >= row["limit"] if row["kind"] == "min" else value <= row["limit"]


def margin(row: dict, value: float) -> float:
    """Relative margin, positive when passing: (limit - value)/limit for max rows."""
    lim = row["limit"]
    return (value - lim) / lim if row["kind"] == "min" else (lim - value) / lim


def _fmt(v: float) -> str:
    return f"{v:.4g}"


def table_rows(spec: dict) -> list[list[str]]:
    out = []
    for rid, row in spec["rows"].items():
        h = hand_value(row)
        sign = ">=" if row["kind"] == "min" else "<="
        out.append([row["title"], f"{sign} {_fmt(row['brief'])} {row['unit']}",
                    f"{sign} {_fmt(row['limit'])} {row['unit']}" + (" (revised)" if row.get("revised") else ""),
                    f"{_fmt(h)} {row['unit']}", f"{margin(row, h):+.0%}", row["reason"]])
    return out


def render(header: list[str], rows: list[list[str]], wrap_last: int = 0) -> str:
    widths = [max(len(str(r[i])) for r in [header] + rows) for i in range(len(header))]
    if wrap_last:
        widths[-1] = min(widths[-1], wrap_last)
    lines = ["  ".join(str(c).ljust(w) for c, w in zip(header, widths)).rstrip(),
             "  ".join("-" * w for w in widths)]
    for r in rows:
        lines.append("  ".join(str(c).ljust(w) for c, w in zip(r, widths)).rstrip())
    return "\n".join(lines)


@dataclass
class Figure:
    row: str
    corner: str
    value: float
    bench: str
    source: str


def read_results(paths) -> list[Figure]:
    figs = []
    for p in paths:
        p = Path(p)
        if p.is_dir():
            figs += read_results(sorted(p.rglob("*.json")))
            continue
        if not p.exists():
            raise SlabError(f"results file not found: {p}")
        try:
            data = json.loads(p.read_text())
        except json.JSONDecodeError as e:
            raise SlabError(f"{p}: not JSON ({e})")
        if not isinstance(data, dict) or "figures" not in data or "corner" not in data:
            continue  # other JSON in a results folder (e.g. a grader's results.json) is not a bench result
        for rid, v in data["figures"].items():
            if v is None:
                raise SlabError(f"{p}: figure {rid} is null (the bench did not measure it)")
            figs.append(Figure(rid, str(data["corner"]), float(v), str(data.get("bench", "?")), str(p)))
    return figs


def check_results(paths, spec: dict | None = None, require: list[str] | None = None):
    """Hold every figure against its row. Returns (ok, printable table).

    Fails when a figure breaks its limit, when a row that has figures lacks one of its required
    corners, or when a row named in `require` has no figure at all.
    """
    spec = spec or load_spec()
    figs = read_results(paths)
    if not figs:
        raise SlabError("no bench results found in " + ", ".join(map(str, paths)))
    rows = spec["rows"]
    unknown = sorted({f.row for f in figs if f.row not in rows})
    ok = True
    lines = []
    for rid, row in rows.items():
        mine = [f for f in figs if f.row == rid]
        if not mine:
            if require and rid in require:
                ok = False
                lines.append([row["title"], "-", "-", "MISSING", f"{row['brief']}", f"{row['limit']}", "-", "FAIL"])
            continue
        sign = ">=" if row["kind"] == "min" else "<="
        for f in sorted(mine, key=lambda f: (f.corner, f.bench)):
            good = passes(row, f.value)
            ok &= good
            lines.append([row["title"], f.corner, f.bench, f"{_fmt(f.value)} {row['unit']}",
                          f"{sign} {_fmt(row['brief'])}", f"{sign} {_fmt(row['limit'])}",
                          f"{margin(row, f.value):+.0%}", "pass" if good else "FAIL"])
        have = {f.corner for f in mine}
        for c in row["corners"]:
            if c not in have:
                ok = False
                lines.append([row["title"], c, "-", "MISSING", f"{sign} {_fmt(row['brief'])}",
                              f"{sign} {_fmt(row['limit'])}", "-", "FAIL"])
    text = render(["row", "corner", "bench", "measured", "brief", "limit", "margin", "result"], lines)
    if unknown:
        text += "\nfigures with no spec row (ignored): " + ", ".join(unknown)
    return ok, text
