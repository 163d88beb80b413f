"""Lab 5: the 15-unit MIM DAC array layout, its sign-off and the extracted-weight DWA loop.

`slab lab 5 --ref`        runs the flow on cells/dac_array/ (outputs under build/dac_array/).
`slab lab 5 DIR`          runs it on a student folder (outputs under build/lab5/<folder name>/).
`slab lab 5 --init DIR`   writes a starter folder.

A student folder holds two files:
  dac_array.py   klayout.db script, run as `python dac_array.py OUT.gds SIZES.yaml`; top cell
                 `dac_array`; pins TOP (TopMetal1), B0..B14 (Metal3), VSS (Metal1, guard ring).
  dac_array.cdl  schematic netlist (.SUBCKT dac_array TOP B0 .. B14 VSS); `.PARAM HALF_W HALF_L`
                 are set from the sizes file before LVS.
Flow: build the GDS (subprocess, timeout) -> kit DRC (extra rules, no density) -> kit LVS ->
project rule deck -> Magic extraction -> extracted weights in the DWA loop -> PNG.
"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
import time
from dataclasses import asdict, dataclass, field
from pathlib import Path

import click
import yaml

from slab.errors import SlabError
from slab.paths import BUILD, CELLS, TESTS, kit_env

REF_DIR = CELLS / "dac_array"
SCRIPT = "dac_array.py"
NETLIST = "dac_array.cdl"
SIZES = CELLS / "dac" / "sizes.yaml"
CASES = TESTS / "cases"
BUILD_TIMEOUT = 120.0
STEPS = ("gds", "drc", "lvs", "rules", "pex", "weights", "picture")


@dataclass
class Step:
    name: str
    passed: bool
    measured: str = ""
    limit: str = ""
    output: str = ""
    seconds: float = 0.0
    data: dict = field(default_factory=dict)


def build_gds(folder: Path, gds: Path, sizes: Path = SIZES, timeout: float = BUILD_TIMEOUT) -> float:
    """Run the folder's layout script in a subprocess; returns seconds."""
    script = Path(folder) / SCRIPT
    if not script.is_file():
        raise SlabError(f"{script} not found (a lab-5 folder holds {SCRIPT} and {NETLIST})")
    gds.parent.mkdir(parents=True, exist_ok=True)
    if gds.exists():
        gds.unlink()
    t = time.time()
    try:
        p = subprocess.run([sys.executable, str(script.resolve()), str(gds.resolve()), str(Path(sizes).resolve())],
                           cwd=script.parent, env=kit_env(), capture_output=True, text=True,
                           timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SlabError(f"{SCRIPT} ran longer than {timeout:.0f} s")
    if p.returncode != 0 or not gds.is_file():
        last = (p.stderr or p.stdout).strip().splitlines()[-1:] or ["no output"]
        raise SlabError(f"{SCRIPT} failed (exit {p.returncode}): {last[0][:200]}")
    return time.time() - t


def layout_area_um2(gds: Path) -> tuple[float, float, float]:
    """(width, height, area) of the top cell's bounding box, um."""
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    b = top.dbbox()
    return b.width(), b.height(), b.width() * b.height()


def sizes_params(sizes: Path) -> dict:
    from slab.layout.draw import half_unit, read_sizes
    s = read_sizes(sizes)
    hw, hl = half_unit(s["unit_cap_w_um"], s["unit_cap_l_um"])
    return {"HALF_W": hw, "HALF_L": hl}


def _step(name, fn) -> Step:
    t = time.time()
    try:
        st = fn()
    except SlabError as e:
        st = Step(name, False, output=str(e))
    st.seconds = round(time.time() - t, 2)
    return st


def flow(folder: Path, out: Path, sizes: Path = SIZES, picture: bool = True,
         progress: bool = True) -> dict[str, Step]:
    """All sign-off steps on one folder; a failing step does not stop the later ones that can run."""
    from slab.signoff import drc, lvs, pex, rules, weights
    from slab.signoff.picture import picture as take_picture

    folder, out = Path(folder), Path(out)
    out.mkdir(parents=True, exist_ok=True)
    # One snapshot of the sizes for every step: the optimiser may rewrite the file meanwhile.
    if not Path(sizes).is_file():
        raise SlabError(f"sizes file {sizes} not found")
    snap = out / "sizes.yaml"
    if Path(sizes).resolve() != snap.resolve():
        shutil.copy(sizes, snap)
    sizes = snap
    gds = out / "dac_array.gds"
    steps: dict[str, Step] = {}
    names = [s for s in STEPS if picture or s != "picture"]
    try:
        from tqdm import tqdm
        bar = tqdm(total=len(names), desc="lab 5 flow", disable=not progress, file=sys.stderr, leave=False)
    except ImportError:
        bar = None

    def tick(name):
        if bar is not None:
            bar.set_postfix_str(name)
            bar.update(1)

    def s_gds():
        secs = build_gds(folder, gds, sizes)
        w, h, a = layout_area_um2(gds)
        return Step("gds", True, f"{w:.2f} x {h:.2f} = {a:.0f} um2", output=f"{SCRIPT} ran in {secs:.1f} s",
                    data={"width_um": w, "height_um": h, "area_um2": a})
    steps["gds"] = _step("gds", s_gds)
    tick("gds")
    have = steps["gds"].passed

    def s_drc():
        r = drc.run_drc(gds, out / "drc")
        return Step("drc", r.total == 0, f"{r.total} violations", "0", r.summary(),
                    data={"errors": r.errors, "report": str(r.report)})

    def s_lvs():
        if not (folder / NETLIST).is_file():
            raise SlabError(f"{folder / NETLIST} not found")
        r = lvs.run_lvs(gds, folder / NETLIST, out / "lvs", sizes_params(sizes))
        return Step("lvs", r.clean, f"{r.devices} devices match" if r.clean else f"{len(r.problems)} problems",
                    "clean, sizes equal", r.summary(), data={"problems": r.problems, "lvsdb": str(r.lvsdb)})

    def s_rules():
        r = rules.run_rules(gds, out / "rules")
        return Step("rules", not r.errors, r.summary(), "0 violations",
                    "; ".join(x for x in (r.summary(), r.log) if x),
                    data={"errors": r.errors, "report": str(r.report)})

    def s_pex():
        r = pex.run_pex(gds, out / "pex")
        w = r.weights()
        c = list(r.unit_ff.values())
        steps["_pex_obj"] = r  # kept for the weight step
        return Step("pex", len(w) == weights.UNITS,
                    f"{min(c):.3f}..{max(c):.3f} fF", f"{weights.UNITS} units",
                    f"{len(w)} unit nets to TOP; TOP to other nets {r.top_other_ff:.2f} fF "
                    f"(+{r.top_node_sub_ff:.2f} fF extresist node caps); "
                    f"wire R pin to farthest cap {max(r.unit_r_ohm.values()):.1f} ohm (B), "
                    f"{r.top_r_ohm:.3f} ohm (TOP)",
                    data={"unit_ff": r.unit_ff, "unit_r_ohm": r.unit_r_ohm, "top_r_ohm": r.top_r_ohm, "device_ff": r.device_ff, "parasitic_ff": r.parasitic_ff,
                          "top_other_ff": r.top_other_ff, "weights": w, "netlist": str(r.netlist)})

    def s_weights():
        if "pex" not in steps or not steps["pex"].passed:
            raise SlabError("needs the extraction to pass first")
        res = weights.check(steps["pex"].data["weights"])
        lo, hi = res["weight_spread_pct"]
        return Step("weights", res["passed"], f"{res['inband_err_dbfs']:.1f} dBFS",
                    f"<= {res['limit_dbfs']:.1f} dBFS",
                    f"unit weights {lo:+.3f}..{hi:+.3f} % (sigma {res['weight_sigma_pct']:.3f} %); limit = worst "
                    f"of {len(res['limit_seed_errs_dbfs'])} DWA runs with {res['sigma_pct']} % random sigma",
                    data=res)

    def s_picture():
        png = take_picture(gds, out / "dac_array.png")
        return Step("picture", True, str(png), data={"png": str(png)})

    for name, fn in (("drc", s_drc), ("lvs", s_lvs), ("rules", s_rules), ("pex", s_pex),
                     ("weights", s_weights), ("picture", s_picture)):
        if name not in names:
            continue
        steps[name] = _step(name, fn) if have else Step(name, False, output="no layout (gds step failed)")
        tick(name)
    steps.pop("_pex_obj", None)
    if bar is not None:
        bar.close()
    return steps


def report(steps: dict[str, Step], out: Path, title: str) -> Path:
    """Markdown report with the figures, run times and the picture; flow.json beside it."""
    out.mkdir(parents=True, exist_ok=True)
    (out / "flow.json").write_text(json.dumps({k: asdict(v) for k, v in steps.items()}, indent=2))
    lines = [f"# {title}", "", "| step | result | measured | limit | seconds | note |", "|---|---|---|---|---|---|"]
    for s in steps.values():
        note = s.output.replace("|", "/")[:300]
        lines.append(f"| {s.name} | {'PASS' if s.passed else 'FAIL'} | {s.measured} | {s.limit} | "
                     f"{s.seconds:.1f} | {note} |")
    if "pex" in steps and steps["pex"].passed:
        d = steps["pex"].data
        lines += ["", "| unit | device fF | parasitic fF | total fF | weight | wire R ohm |",
                  "|---|---|---|---|---|---|"]
        for i, n in enumerate(sorted(d["unit_ff"], key=lambda n: int(n[1:]))):
            lines.append(f"| {n} | {d['device_ff'][n]:.3f} | {d['parasitic_ff'].get(n, 0):.3f} | "
                         f"{d['unit_ff'][n]:.3f} | {d['weights'][i]:.5f} | {d['unit_r_ohm'].get(n, 0):.1f} |")
    if "picture" in steps and steps["picture"].passed:
        lines += ["", f"![layout]({Path(steps['picture'].data['png']).name})"]
    path = out / "report.md"
    path.write_text("\n".join(lines) + "\n")
    return path


def print_steps(steps: dict[str, Step]) -> None:
    for s in steps.values():
        click.echo(f"{s.name:8} {'PASS' if s.passed else 'FAIL':4}  {s.measured:>28}  {s.limit:>18}  "
                   f"{s.seconds:6.1f} s  {s.output[:150]}")


def plant(case: str | Path, dest: Path, src: Path = REF_DIR) -> dict:
    """Copy the clean reference folder to dest and apply a case's edits (tests/cases/lab5_*)."""
    case = Path(case)
    if not case.is_dir():
        case = CASES / str(case)
    spec_file = case / "mutation.yaml"
    if not spec_file.is_file():
        raise SlabError(f"no planted case at {case}")
    spec = yaml.safe_load(spec_file.read_text())
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    for f in (SCRIPT, NETLIST):
        shutil.copy(src / f, dest / f)
    for e in spec["edits"]:
        p = dest / e["file"]
        text = p.read_text()
        n = text.count(e["find"])
        if n != 1:
            raise SlabError(f"{case.name}: edit anchor found {n} times in {e['file']} (the reference changed?)")
        p.write_text(text.replace(e["find"], e["replace"]))
    return spec


STARTER = '''"""Lab 5 starter: draw the 15-unit DAC array.  Run: python dac_array.py OUT.gds SIZES.yaml

Contract: top cell `dac_array`; pins TOP (TopMetal1 text+pin), B0..B14 (Metal3), VSS (Metal1).
Rule values come from slab.layout.rules, helpers from slab.layout.draw. This starter draws the
units in one row, whole: no halves, no dummies, no guard ring, no routing. Your job is the rest.
"""
import sys

import klayout.db as db

from slab.layout import rules as R
from slab.layout.draw import Drawer, read_sizes


def build(sizes):
    w, l = sizes["unit_cap_w_um"], sizes["unit_cap_l_um"]
    ly = db.Layout()
    ly.dbu = 0.001
    d = Drawer(ly, ly.create_cell("dac_array"))
    pitch = R.snap(w + 2 * R.MIM_C + R.TM1_B)
    for k in range(15):
        x = k * pitch
        d.box(R.MIM, x, 0, x + w, l)
        d.via_grid(R.VMIM, x, 0, x + w, l, R.TV1_A, R.VMIM_SPACE, R.MIM_D)
        d.box(R.METAL5, x - R.MIM_C, -R.MIM_C, x + w + R.MIM_C, l + R.MIM_C)
    # TODO: top plate, bottom-plate routing to B<k> pins, dummies, guard ring, VSS and TOP pins
    return ly


if __name__ == "__main__":
    build(read_sizes(sys.argv[2] if len(sys.argv) > 2 else None)).write(sys.argv[1])
'''


@click.command()
@click.argument("folder", required=False, type=click.Path(path_type=Path))
@click.option("--ref", is_flag=True, help="run the flow on the reference cells/dac_array/")
@click.option("--init", "init_dir", type=click.Path(path_type=Path), help="write a starter folder")
@click.option("--sizes", type=click.Path(path_type=Path), default=SIZES, show_default=True,
              help="DAC sizes (the optimiser's output)")
@click.option("--no-picture", is_flag=True, help="skip the PNG")
@click.option("--json", "json_out", type=click.Path(path_type=Path), help="also write the steps as JSON here")
def cli(folder, ref, init_dir, sizes, no_picture, json_out):
    """Lab 5: DAC array layout, DRC, LVS, own rules, extraction, extracted-weight DWA loop."""
    if init_dir is not None:
        init_dir.mkdir(parents=True, exist_ok=True)
        for name, text in ((SCRIPT, STARTER), (NETLIST, (REF_DIR / NETLIST).read_text())):
            p = init_dir / name
            if p.exists():
                raise SlabError(f"{p} exists; not overwriting")
            p.write_text(text)
        click.echo(f"starter written to {init_dir}: {SCRIPT}, {NETLIST}")
        return 0
    if ref == (folder is not None):
        raise SlabError("give either --ref or a student FOLDER (or --init DIR)")
    if not Path(sizes).is_file():
        raise SlabError(f"sizes file {sizes} not found")
    src = REF_DIR if ref else folder
    if not src.is_dir():
        raise SlabError(f"{src} is not a folder")
    out = BUILD / "dac_array" if ref else BUILD / "lab5" / src.resolve().name
    steps = flow(src, out, sizes, picture=not no_picture)
    print_steps(steps)
    rep = report(steps, out, f"Lab 5 flow: {src}")
    click.echo(f"report: {rep}")
    if json_out:
        json_out.parent.mkdir(parents=True, exist_ok=True)
        json_out.write_text(json.dumps({k: asdict(v) for k, v in steps.items()}, indent=2))
    return 0 if all(s.passed for s in steps.values()) else 1
