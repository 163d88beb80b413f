"""Datasheets of the DAC and the quantizer core, generated from bench results (never typed numbers).

    generate(which=("dac", "sar4"), roots=None, docs=None) -> list[Path]

Reads bench result JSON files ({"bench","cell","corner","figures","extra"}) found under the result
roots (default: build/*/results, build/lab*/ref and ref_long, build/views, build/datasheet, build/dac_array), the spec table
(slab.spec.load_spec: brief figure and limit in force) and writes docs/datasheet_<which>.md with
PNG plots beside it. Every number in the Markdown is written through `Sheet.num`, which records
where it came from (a results file and a key path, a spec row field, or a margin computed from two
recorded numbers) in docs/datasheet_<which>.sources.json; tests/test_datasheet.py re-reads each
source and fails on any number in the text that has none.
"""
from __future__ import annotations

import json
import re
import shutil
from pathlib import Path

from slab.errors import SlabError
from slab.paths import BUILD, CELLS, ROOT, SPEC_DIR

DOCS = ROOT / "docs"
NUMBER = re.compile(r"(?<![\w.])[-+]?\d+(?:\.\d+)?(?:e[-+]?\d+)?%?(?![\w.])")
DAC_CELLS = {"dac", "dac15", "dac_unit", "dac_array"}
ORDER = ["tt_27_3v3", "ss_125_3v0", "ff_m40_3v6", "sf_27_3v3", "fs_27_3v3", "mc_tt_27_3v3", "layout"]


def fmt(v: float, spec: str = ".4g") -> str:
    return format(v, spec)


def get_key(data, key: list):
    for k in key:
        data = data[k]
    return data


class Sheet:
    """Markdown lines plus the provenance of every number written."""

    def __init__(self, name: str, docs: Path):
        self.name, self.docs = name, docs
        self.lines: list[str] = []
        self.sources: list[dict] = []

    def num(self, value: float, src: dict, spec: str = ".4g") -> str:
        text = fmt(value, spec)
        self.sources.append({"text": text, "spec": spec, **src})
        return text

    def res(self, path: Path, key: list, spec: str = ".4g") -> str:
        data = json.loads(Path(path).read_text())
        return self.num(float(get_key(data, key)), {"file": rel(path), "key": key}, spec)

    def lim(self, row_id: str, field: str, value: float) -> str:
        return self.num(value, {"file": rel(SPEC_DIR / "spec.yaml"), "spec_row": row_id, "field": field})

    def title(self, row_id: str, text: str) -> str:
        """A spec row title; numbers in it (test conditions) are recorded as spec fields too."""
        counter = iter(range(10 ** 6))

        def rec(m):
            src = {"file": rel(SPEC_DIR / "spec.yaml"), "spec_row": row_id, "field": "title", "index": next(counter)}
            self.sources.append({"text": m.group(0), "spec": "title", **src})
            return m.group(0)
        return NUMBER.sub(rec, text)

    def margin(self, row_id: str, path: Path, key: list, value: float) -> str:
        from slab.spec import load_spec, margin
        m = margin(load_spec()["rows"][row_id], value)
        return self.num(m, {"derived": "margin", "spec_row": row_id, "file": rel(path), "key": key}, "+.0%")

    def add(self, *lines: str):
        self.lines += lines

    def image(self, src: Path, stem: str, alt: str) -> None:
        dst = self.docs / f"{self.name}_{stem}.png"
        shutil.copyfile(src, dst)
        self.add(f"![{alt}]({dst.name})", "")

    def write(self) -> Path:
        md = self.docs / f"{self.name}.md"
        md.write_text("\n".join(self.lines).rstrip() + "\n")
        (self.docs / f"{self.name}.sources.json").write_text(json.dumps(self.sources, indent=1))
        return md


def rel(p: Path) -> str:
    p = Path(p).resolve()
    try:
        return str(p.relative_to(ROOT))
    except ValueError:
        return str(p)


def default_roots() -> list[Path]:
    """Where benches leave results: build/<cell>/results, the labs' reference runs, our own benches."""
    return (sorted(BUILD.glob("*/results")) + sorted(BUILD.glob("lab*/ref")) + sorted(BUILD.glob("lab*/ref_long"))
            + [BUILD / "views", BUILD / "datasheet", BUILD / "dac_array"])


def find_results(roots) -> list[tuple[Path, dict]]:
    """Bench-shaped JSON files; of several for one (bench, cell, corner) the newest wins."""
    best: dict[tuple, tuple[float, Path, dict]] = {}
    for root in roots:
        root = Path(root)
        files = [root] if root.is_file() else sorted(root.rglob("*.json")) if root.is_dir() else []
        for f in files:
            try:
                d = json.loads(f.read_text())
            except (json.JSONDecodeError, OSError):
                continue
            if not isinstance(d, dict) or not {"bench", "cell", "corner", "figures"} <= set(d):
                continue
            k = (d["bench"], d["cell"], d["corner"])
            t = f.stat().st_mtime
            if k not in best or t > best[k][0]:
                best[k] = (t, f, d)
    return [(f, d) for _, f, d in sorted(best.values(), key=lambda x: str(x[1]))]


def _corner_rank(c: str) -> int:
    return ORDER.index(c) if c in ORDER else len(ORDER)


def spec_section(sh: Sheet, results, cells: set | None) -> None:
    from slab.spec import load_spec, passes
    spec = load_spec()
    sh.add("## Specification and measured values", "",
           "Brief: the figure the brief states; limit: the limit in force (spec/spec.yaml). Measured: one "
           "line per bench result (corner `mc_tt_27_3v3` is Monte Carlo, `layout` the drawn layout). "
           "Margin is relative to the limit, positive when passing.", "",
           "| row | unit | brief | limit | corner | bench (cell) | measured | margin | result |",
           "|---|---|---|---|---|---|---|---|---|")
    for rid, row in spec["rows"].items():
        sign = ">=" if row["kind"] == "min" else "<="

        def cells_(rid=rid, row=row, sign=sign):  # fresh records for every line the row takes
            brief = f"{sign} {sh.lim(rid, 'brief', row['brief'])}"
            limit = f"{sign} {sh.lim(rid, 'limit', row['limit'])}" + (" (revised)" if row.get("revised") else "")
            return f"| {sh.title(rid, row['title'])} | {row['unit']} | {brief} | {limit}"
        mine = [(f, d) for f, d in results if rid in d["figures"] and (cells is None or d["cell"] in cells)]
        mine.sort(key=lambda fd: (_corner_rank(fd[1]["corner"]), fd[1]["bench"]))
        if not mine:
            sh.add(f"{cells_()} | - | - | not measured | - | - |")
        for f, d in mine:
            v = float(d["figures"][rid])
            meas = sh.res(f, ["figures", rid])
            mg = sh.margin(rid, f, ["figures", rid], v)
            sh.add(f"{cells_()} | `{d['corner']}` | {d['bench']} (`{d['cell']}`) "
                   f"| {meas} | {mg} | {'pass' if passes(row, v) else 'FAIL'} |")
        missing = [c for c in row["corners"] if c not in {d["corner"] for _, d in mine}]
        if mine and missing:
            sh.add(f"{cells_()} | "
                   f"{', '.join(f'`{c}`' for c in missing)} | - | missing | - | - |")
    sh.add("")


def pins_section(sh: Sheet, cell_spice: Path, cell: str, lef_json: Path | None) -> None:
    from slab.views.xschem import read_subckts
    subs = read_subckts([cell_spice]) if cell_spice.exists() else {}
    sh.add("## Pins", "")
    if cell in subs:
        sh.add(f"Cell `{cell}` ({rel(cell_spice)}), in netlist order: "
               + ", ".join(f"`{p}`" for p in subs[cell].pins) + ".", "")
    if lef_json:
        d = json.loads(lef_json.read_text())
        e = d["extra"]
        sh.add(f"Layout pins of `{e['macro']}` (LEF abstract `{rel(Path(e['lef']))}`), rectangles in um from the "
               "lower-left corner:", "", "| pin | use | layer | x0 | y0 | x1 | y1 |", "|---|---|---|---|---|---|---|")
        for p, info in e["pins"].items():
            for i, r in enumerate(info["rects"]):
                xs = [sh.res(lef_json, ["extra", "pins", p, "rects", i, j], ".3f") for j in range(4)]
                sh.add(f"| `{p}` | {info['use']} | {', '.join(info['layers'])} | " + " | ".join(xs) + " |")
        sh.add("")


def area_section(sh: Sheet, results, lef_json: Path | None, picture: Path | None) -> None:
    sh.add("## Area and layout", "")
    if lef_json:
        w = sh.res(lef_json, ["extra", "width_um"], ".3f")
        h = sh.res(lef_json, ["extra", "height_um"], ".3f")
        a = sh.res(lef_json, ["extra", "area_um2"], ".1f")
        sh.add(f"DAC capacitor array (LEF SIZE): {w} um by {h} um, {a} um2.", "")
    areas = [(f, d) for f, d in results if "area" in d["figures"]]
    for f, d in areas:
        sh.add(f"Spec area ({d['bench']}, `{d['cell']}`): {sh.res(f, ['figures', 'area'])} mm2.", "")
    if not lef_json and not areas:
        sh.add("No layout result yet.", "")
    if picture and picture.exists():
        sh.image(picture, "layout", "layout")


def va_section(sh: Sheet, results) -> None:
    va = [(f, d) for f, d in results if d["bench"].startswith("dac15_va")]
    sh.add("## Behavioural model (Verilog-A) against the transistor level", "")
    if not va:
        sh.add("No comparison run yet (`make views`).", "")
        return
    sh.add("`cells/dac/views/dac15.va` (OpenVAF), parameters characterised on `dac_unit` at each corner, "
           "driven with the transistor-level `dac15` by one stimulus (reset to mid-supply, then a "
           "rotating code sequence, one code per SAR clock). Top-plate difference in LSB (a sixteenth of vref); "
           "`dac15_va_skew`: unit caps drawn apart in width, model given the measured weights; "
           "`dac15_va_pex`: the extracted capacitor array (Magic) with the cell's switches, model given the "
           "extracted weights, top-plate parasitic and bottom-plate load (coupling between bottom plates is "
           "not modelled, so it differs more just after an edge). The unity-weight column is the model with "
           "all weights one on the same array.", "")
    f0, d0 = va[0]
    if "after_edge_s" in d0["extra"]:
        t = sh.num(d0["extra"]["after_edge_s"] * 1e9, {"file": rel(f0), "key": ["extra", "after_edge_s"], "scale": 1e9})
        sh.add(f"After edge: the largest difference {t} ns after each control edge.", "")
    sh.add(
           "| bench | corner | settled | half clock | after edge | unity-weight model | cu (fF) | ron_n (ohm) | ron_p (ohm) | run (s) |",
           "|---|---|---|---|---|---|---|---|---|---|")
    for f, d in sorted(va, key=lambda fd: (fd[1]["bench"], _corner_rank(fd[1]["corner"]))):
        e = d["extra"]
        unity = sh.res(f, ["extra", "unity_model", "settled_max_err_lsb"], ".2e") if "unity_model" in e else "-"
        sh.add(f"| {d['bench']} | `{d['corner']}` | {sh.res(f, ['extra', 'settled_max_err_lsb'], '.2e')} "
               f"| {sh.res(f, ['extra', 'half_clock_max_err_lsb'], '.2e')} "
               f"| {sh.res(f, ['extra', 'after_edge_max_err_lsb'], '.2e')} | {unity} "
               f"| {sh.num(e['params']['cu'] * 1e15, {'file': rel(f), 'key': ['extra', 'params', 'cu'], 'scale': 1e15})} "
               f"| {sh.res(f, ['extra', 'params', 'ron_n'])} | {sh.res(f, ['extra', 'params', 'ron_p'])} "
               f"| {sh.res(f, ['extra', 'seconds', 'total'], '.3g')} |")
    sh.add("")
    tt = [(f, d) for f, d in va if d["corner"] == "tt_27_3v3" and d["bench"] == "dac15_va"]
    if tt:
        png = _plot_va(tt[0][1], BUILD / "datasheet" / "va_wave.png")
        if png:
            sh.image(png, "va", "Verilog-A against transistor level")


def _plot_va(d: dict, out: Path) -> Path | None:
    import numpy as np
    waves = d["extra"].get("waves", {})
    if not all(Path(waves.get(k, "")).exists() for k in ("spice", "va")):
        return None
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    s, v = np.loadtxt(waves["spice"]), np.loadtxt(waves["va"])
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(9, 5.5), sharex=True)
    a1.plot(s[:, 0] * 1e9, s[:, 1], label="transistor level")
    a1.plot(v[:, 0] * 1e9, v[:, 1], "--", label="Verilog-A")
    a1.set_ylabel("V(top) / V")
    a1.legend(fontsize=8)
    err = (np.interp(s[:, 0], v[:, 0], v[:, 1]) - s[:, 1]) / d["extra"]["lsb_v"]
    a2.plot(s[:, 0] * 1e9, err)
    a2.set_yscale("symlog", linthresh=1e-4)
    a2.set_ylabel("model - transistor (LSB)")
    a2.set_xlabel("time / ns")
    for a in (a1, a2):
        a.grid(alpha=0.3)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=100)
    plt.close(fig)
    return out


def core_va_section(sh: Sheet, results) -> None:
    """The quantizer core's Verilog-A model (cells/sar4/views/sar4_core.va) against the transistor
    level (slab.views.core_va): thresholds of the SAR trials, TOP at the code centres, decisions."""
    va = [(f, d) for f, d in results if d["bench"].startswith("sar4_core_va")]
    sh.add("## Behavioural model of the core (Verilog-A) against the transistor level", "")
    if not va:
        sh.add("No comparison run yet (`make views`).", "")
        return
    va.sort(key=lambda fd: (fd[1]["bench"], _corner_rank(fd[1]["corner"])))
    sh.add("`cells/sar4/views/sar4_core.va` (OpenVAF) models `sar4_core` (DAC capacitor array and "
           "comparator, same pins): unit capacitors with weights, the comparator input's voltage-dependent "
           "capacitance and its coupling to the reference input (fitted to step charges), offset and "
           "regeneration (fitted to the decision time at two overdrives). Parameters are measured on the "
           "transistor level at each corner (`sar4_core_va`: the schematic netlist; `sar4_core_va_pex`: the "
           "layout extracted by Magic, with its extracted unit weights). Stimulus, the same on both: the "
           "input sampled onto TOP in the SAR sample state and the reference input on a bench capacitor, "
           "then one trial code and one strobe. Threshold: the input at which the decision flips, by "
           "bisection on both, for every trial; TOP: top plate minus reference input before the strobe "
           "at the code centres. Differences in LSB (a sixteenth of vref); tolerances are held by "
           "`tests/test_views_core_va.py`. Not modelled: the kickback when the comparator fires (it "
           "shows as the small common part of the threshold difference) and the supply current.", "")
    f0, d0 = va[0]
    near = sh.res(f0, ["extra", "near_offset_lsb"], "g")
    sh.add("| bench | corner | threshold, max difference (LSB) | resolution (LSB) | TOP, max difference (LSB) "
           f"| same decision at centres | same decision within {near} LSB either side of the thresholds | offset (mV) "
           "| regeneration tau (ps) | run (s) |",
           "|---|---|---|---|---|---|---|---|---|---|")
    for f, d in va:
        e = d["extra"]
        k = ["extra", "params"]
        sh.add(f"| {d['bench']} | `{d['corner']}` | {sh.res(f, ['extra', 'threshold_max_err_lsb'], '.2e')} "
               f"| {sh.res(f, ['extra', 'threshold_resolution_lsb'], '.1e')} "
               f"| {sh.res(f, ['extra', 'top_max_err_lsb'], '.2e')} "
               f"| {sh.res(f, ['extra', 'centre_decisions_agree'], 'g')} of {sh.res(f, ['extra', 'trials', -1], 'g')} "
               f"| {sh.res(f, ['extra', 'near_decisions_agree'], 'g')} of {sh.res(f, ['extra', 'near_decisions_total'], 'g')} "
               f"| {sh.num(e['params']['vos'] * 1e3, {'file': rel(f), 'key': k + ['vos'], 'scale': 1e3})} "
               f"| {sh.num(e['params']['tau'] * 1e12, {'file': rel(f), 'key': k + ['tau'], 'scale': 1e12}, '.3g')} "
               f"| {sh.res(f, ['extra', 'seconds', 'total'], '.3g')} |")
    sh.add("")
    tt = [(f, d) for f, d in va if d["corner"] == "tt_27_3v3"]
    for f, d in tt:
        e = d["extra"]
        sh.add(f"Thresholds, {d['bench']} at `{d['corner']}` (ideal: trial times the LSB):", "",
               "| trial | transistor level (V) | model (V) | difference (LSB) | transistor level from ideal (LSB) |",
               "|---|---|---|---|---|")
        for i in range(len(e["trials"])):
            sh.add(f"| {sh.res(f, ['extra', 'trials', i], 'g')} | {sh.res(f, ['extra', 'threshold_spice_v', i], '.5f')} "
                   f"| {sh.res(f, ['extra', 'threshold_va_v', i], '.5f')} | {sh.res(f, ['extra', 'threshold_err_lsb', i], '+.4f')} "
                   f"| {sh.res(f, ['extra', 'threshold_inl_spice_lsb', i], '+.3f')} |")
        sh.add("")
    if tt:
        png = _plot_core_va(tt, BUILD / "datasheet" / "core_va.png")
        sh.image(png, "core_va", "core thresholds, Verilog-A against transistor level")


def _plot_core_va(runs, out: Path) -> Path:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(9, 5.5), sharex=True)
    for _, d in runs:
        e = d["extra"]
        lsb = e["lsb_v"]
        t = e["trials"]
        inl_v = [(v - i) / lsb for v, i in zip(e["threshold_va_v"], e["threshold_ideal_v"])]
        a1.plot(t, e["threshold_inl_spice_lsb"], "o-", label=f"{d['bench']}: transistor level")
        a1.plot(t, inl_v, "x--", label=f"{d['bench']}: Verilog-A")
        a2.plot(t, e["threshold_err_lsb"], "o-", label=f"{d['bench']}: threshold")
        a2.plot(t, e["top_err_lsb"], "x--", label=f"{d['bench']}: TOP at the code centre")
    a1.set_ylabel("threshold - ideal / LSB")
    a2.set_ylabel("model - transistor / LSB")
    a2.set_xlabel("SAR trial (units on VSS)")
    for a in (a1, a2):
        a.grid(alpha=0.3)
        a.legend(fontsize=7)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=100)
    plt.close(fig)
    return out


def dem_section(sh: Sheet, results) -> None:
    sh.add("## DEM spectra (the selectors of the first lab, slab.dem)", "")
    dem = [(f, d) for f, d in results if d["bench"] == "dem_extracted"]
    if not dem:
        sh.add("No extracted unit weights yet (Magic extraction of the DAC array: run `make pex`).", "")
        return
    f, d = dem[0]
    e = d["extra"]
    sh.add(f"Unit weights extracted from `{rel(Path(e['source']))}`: sigma "
           f"{sh.res(f, ['extra', 'weight_sigma_pct'], '.3g')} %, OSR {sh.res(f, ['extra', 'osr'], 'g')}, "
           f"{sh.res(f, ['extra', 'samples'], 'g')} samples.", "",
           "| selector | in-band error (dBFS) | SNDR (dB) | SFDR (dB) | error slope (dB/dec) |",
           "|---|---|---|---|---|")
    for n in e["selectors"]:
        k = ["extra", "selectors", n]
        sh.add(f"| {n} | {sh.res(f, k + ['inband_err_dbfs'], '.1f')} | {sh.res(f, k + ['sndr_db'], '.1f')} "
               f"| {sh.res(f, k + ['sfdr_db'], '.1f')} | {sh.res(f, k + ['slope_db_dec'], '.1f')} |")
    sh.add("")
    if Path(e["png"]).exists():
        sh.image(Path(e["png"]), "dem", "DEM spectra with extracted weights")


def sources_section(sh: Sheet, used: list[Path]) -> None:
    sh.add("## Results files read", "")
    sh.add(*[f"- `{rel(p)}`" for p in sorted(set(used), key=str)])
    sh.add("")


def views_list(sh: Sheet, folder: Path) -> None:
    files = sorted(p.name for p in folder.glob("*") if p.suffix in (".sym", ".sch", ".va", ".lef"))
    sh.add("## Hand-over views", "", f"In `{rel(folder)}`: " + ", ".join(f"`{n}`" for n in files) + ".", "")


def dac_sheet(results, docs: Path) -> Path:
    from slab.datasheet import benches
    from slab.views.build import DAC_LEF, DAC_VIEWS
    sh = Sheet("datasheet_dac", docs)
    lef_json = benches.lef_bench(DAC_LEF, "dac_array") if DAC_LEF.exists() else None
    dem = benches.dem_bench()
    extra = [p for p in (lef_json, dem) if p]
    results = results + [(p, json.loads(p.read_text())) for p in extra
                         if all(Path(p) != Path(f) for f, _ in results)]
    sh.add("# dac15: unit-capacitor DAC with DEM, datasheet", "",
           "Generated by `make datasheet` (slab.datasheet) from bench results; do not edit. Every number "
           "is traced to its results file in `datasheet_dac.sources.json`.", "")
    pins_section(sh, CELLS / "dac" / "dac15.spice", "dac15", lef_json)
    spec_section(sh, results, DAC_CELLS)
    area_section(sh, results, lef_json, BUILD / "dac_array" / "dac_array.png")
    va_section(sh, results)
    dem_section(sh, results)
    views_list(sh, DAC_VIEWS)
    sources_section(sh, [Path(s["file"]) for s in sh.sources if "file" in s])
    return sh.write()


def sar4_sheet(results, docs: Path) -> Path:
    from slab.views.build import SAR_VIEWS
    sh = Sheet("datasheet_sar4", docs)
    sh.add("# sar4: SAR quantizer core, datasheet", "",
           "Generated by `make datasheet` (slab.datasheet) from bench results; do not edit. Every number "
           "is traced to its results file in `datasheet_sar4.sources.json`. Rows cover the whole core "
           "(DAC, comparator, logic).", "")
    pins_section(sh, CELLS / "sar4" / "sar4.spice", "sar4", None)
    spec_section(sh, results, None)
    area_section(sh, results, None, None)
    core_va_section(sh, results)
    views_list(sh, SAR_VIEWS)
    sources_section(sh, [Path(s["file"]) for s in sh.sources if "file" in s])
    return sh.write()


def check(md: Path) -> list[str]:
    """Problems with a generated datasheet: numbers with no recorded source, or whose source no
    longer gives that number. Empty list = every number traced to a bench result or the spec."""
    import yaml
    from slab.spec import margin
    md = Path(md)
    src_path = md.with_suffix(".sources.json")
    if not src_path.exists():
        return [f"{src_path} missing"]
    sources = json.loads(src_path.read_text())
    problems = []
    pool: dict[str, int] = {}
    spec_rows = None
    for s in sources:
        f = ROOT / s["file"] if not Path(s["file"]).is_absolute() else Path(s["file"])
        if not f.exists():
            problems.append(f"source file missing: {s['file']}")
            continue
        try:
            if s.get("field") == "title":  # a test condition in a spec row's title
                spec_rows = spec_rows or yaml.safe_load(f.read_text())["rows"]
                got = NUMBER.findall(spec_rows[s["spec_row"]]["title"])[s["index"]]
                if got != s["text"]:
                    problems.append(f"{s['text']}: spec title of {s['spec_row']} now reads {got}")
                pool[s["text"]] = pool.get(s["text"], 0) + 1
                continue
            if "field" in s:  # a spec-table figure
                spec_rows = spec_rows or yaml.safe_load(f.read_text())["rows"]
                v = float(spec_rows[s["spec_row"]][s["field"]])
            else:
                if not f.resolve().is_relative_to(BUILD.resolve()):
                    problems.append(f"{s['text']}: source {s['file']} is not a bench result under build/")
                    continue
                v = float(get_key(json.loads(f.read_text()), s["key"])) * s.get("scale", 1.0)
                if s.get("derived") == "margin":
                    spec_rows = spec_rows or yaml.safe_load((SPEC_DIR / "spec.yaml").read_text())["rows"]
                    v = margin(spec_rows[s["spec_row"]], v)
        except (KeyError, IndexError, TypeError, ValueError) as e:
            problems.append(f"{s['text']}: cannot re-read {s.get('key') or s.get('field')} from {s['file']} ({e})")
            continue
        if fmt(v, s["spec"]) != s["text"]:
            # a result rewritten after the sheet was made: stale (rerun make datasheet), not untraced
            tag = "stale: " if f.stat().st_mtime > md.stat().st_mtime else ""
            problems.append(f"{tag}{s['text']}: {s['file']} now gives {fmt(v, s['spec'])}")
        pool[s["text"]] = pool.get(s["text"], 0) + 1
    for tok in NUMBER.findall(md.read_text()):
        if pool.get(tok, 0) > 0:
            pool[tok] -= 1
        else:
            problems.append(f"number {tok} in {md.name} has no bench source")
    return problems


def generate(which=("dac", "sar4"), roots=None, docs: Path | None = None) -> list[Path]:
    docs = Path(docs or DOCS)
    docs.mkdir(parents=True, exist_ok=True)
    results = find_results(roots or default_roots())
    makers = {"dac": dac_sheet, "sar4": sar4_sheet}
    bad = [w for w in which if w not in makers]
    if bad:
        raise SlabError(f"unknown datasheet {bad[0]} (known: {', '.join(makers)})")
    return [makers[w](results, docs) for w in which]
