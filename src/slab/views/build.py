"""Write the committed views of the DAC and the quantizer core (`python -m slab.views`)."""
from __future__ import annotations

from pathlib import Path

from slab.errors import SlabError
from slab.paths import BUILD, CELLS, build_dir
from slab.views import veriloga, xschem

DAC_VIEWS = CELLS / "dac" / "views"
SAR_VIEWS = CELLS / "sar4" / "views"
DAC_FILES = [CELLS / "dac" / "dac15.spice", CELLS / "dac" / "dac_unit.spice"]
SAR_FILES = [CELLS / "sar4" / f for f in ("sar4.spice", "sar4_analog.spice", "ls_up.spice", "ls_down.spice", "samp_switch.spice")] \
    + [CELLS / "comparator" / "comparator.spice"]
LOGIC_NETLIST = BUILD / "sar4" / "logic" / "sar4_logic.spice"
# the synthesised logic's pins as documented in cells/sar4/sar4.spice (used when it is not built)
LOGIC_PINS = (["clk", "rst_n", "cmp", "samp", "cmp_clk"] + [f"sel_{k}" for k in range(15)]
              + [f"dout_{k}" for k in range(4)] + ["valid", "VDD", "VSS"])


def logic_pins() -> list[str]:
    if LOGIC_NETLIST.exists():
        subs = xschem.read_subckts([LOGIC_NETLIST])
        if "sar4_logic" in subs:
            return subs["sar4_logic"].pins
    return LOGIC_PINS


def dac_views() -> list[Path]:
    out = [veriloga.write_va()]
    out += xschem.write_views("dac15", DAC_FILES, DAC_VIEWS)
    return out


def sar4_views() -> list[Path]:
    from slab.views import core_va
    missing = [str(f) for f in SAR_FILES if not f.exists()]
    if missing:
        raise SlabError("quantizer core netlists missing: " + ", ".join(missing))
    return [core_va.write_va()] + xschem.write_views("sar4", SAR_FILES, SAR_VIEWS, lib_dirs=[DAC_VIEWS],
                              primitive_pins={"sar4_logic": logic_pins()})


ARRAY_SCRIPT = CELLS / "dac_array" / "dac_array.py"
SIGNED_GDS = BUILD / "dac_array" / "dac_array.gds"
DAC_LEF = DAC_VIEWS / "dac_array.lef"


def dac_array_gds(fresh: bool = False) -> Path:
    """The DAC array GDS: the sign-off's build/dac_array/dac_array.gds when it is newer than the
    layout script and the sizes, else one drawn now by the layout script into build/views/."""
    import subprocess
    import sys
    from slab.paths import build_dir
    deps = [ARRAY_SCRIPT, CELLS / "dac" / "sizes.yaml"]
    if not ARRAY_SCRIPT.exists():
        raise SlabError(f"{ARRAY_SCRIPT} not found: the DAC array layout is needed for the LEF")
    newest = max(p.stat().st_mtime for p in deps if p.exists())
    if not fresh and SIGNED_GDS.exists() and SIGNED_GDS.stat().st_mtime >= newest:
        return SIGNED_GDS
    out = build_dir("views", "dac_array") / "dac_array.gds"
    r = subprocess.run([sys.executable, str(ARRAY_SCRIPT), str(out)], capture_output=True, text=True)
    if r.returncode != 0 or not out.exists():
        raise SlabError(f"layout script {ARRAY_SCRIPT} failed: {(r.stderr or r.stdout).strip()[-300:]}")
    return out


def dac_lef(gds: Path | None = None, out: Path = DAC_LEF) -> Path:
    from slab.views import lef
    gds = gds or dac_array_gds()
    return lef.write_lef(lef.gds_abstract(gds), out, source="cells/dac_array/dac_array.py")


CORE_LEF = SAR_VIEWS / "sar4_core.lef"


def core_flat_gds() -> Path:
    """The quantizer core (DAC array + comparator) built and flattened, as the extraction does."""
    from slab.signoff import cell
    gds, _ = cell.build_gds("sar4_core")
    return cell._flat_gds(gds, "sar4_core", build_dir("views", "sar4_core") / "sar4_core_flat.gds")


def core_lef(gds: Path | None = None, out: Path = CORE_LEF) -> Path:
    from slab.views import lef
    gds = gds or core_flat_gds()
    return lef.write_lef(lef.gds_abstract(gds, "sar4_core"), out, source="cells/sar4_core/sar4_core.py")


def core_compare(corners=()) -> None:
    """The quantizer core's model against the transistor level: the schematic netlist at each corner,
    and the layout extracted by Magic (into build/views/) at tt."""
    import click
    from slab.spice import ci_corners
    from slab.views import core_va
    runs = [(c, {}) for c in (corners or [c.name for c in ci_corners()])]
    try:
        runs.append(("tt_27_3v3", {"extracted": True, "pex": core_va.extract_core()}))
    except SlabError as e:
        click.echo(f"no extracted core ({e}): its comparison is skipped", err=True)
    for c, kw in runs:
        r = core_va.compare(c, **kw)
        e = r["extra"]
        click.echo(f"{r['bench']} {c}: thresholds {e['threshold_max_err_lsb']:.2e} LSB, TOP "
                   f"{e['top_max_err_lsb']:.2e} LSB, decisions {e['centre_decisions_agree']}+"
                   f"{e['near_decisions_agree']} of {len(e['trials']) + e['near_decisions_total']} alike "
                   f"({e['seconds']['total']:.1f} s) -> {r['_path']}")


def main(argv=None) -> None:
    import click

    @click.command()
    @click.option("--compare/--no-compare", default=True, help="run the Verilog-A vs transistor bench")
    @click.option("--corner", "corners", multiple=True,
                  help="corners of the comparison (default: the CI corners of spec/corners.yaml)")
    @click.option("--only", type=click.Choice(["dac", "core"]), default=None,
                  help="run only the DAC's or only the quantizer core's comparison")
    def cli(compare, corners, only):
        """Regenerate the DAC and quantizer views; optionally run the Verilog-A comparisons."""
        for p in dac_views() + [dac_lef()]:
            click.echo(f"wrote {p}")
        try:
            for p in sar4_views() + [core_lef()]:
                click.echo(f"wrote {p}")
        except SlabError as e:  # the quantizer core may not be there yet: the DAC views still count
            click.echo(f"skipped the sar4 views: {e}", err=True)
        if compare and only != "dac":
            core_compare(corners)
        if compare and only != "core":
            from slab.spice import ci_corners
            runs = [(c, {}) for c in (corners or [c.name for c in ci_corners()])] + [("tt_27_3v3", {"skew": True})]
            if veriloga.PEX_NETLIST.exists():
                runs.append(("tt_27_3v3", {"extracted": True}))
            else:
                click.echo(f"no {veriloga.PEX_NETLIST}: the extracted-weights comparison is skipped", err=True)
            for c, kw in runs:
                if True:
                    r = veriloga.compare(c, **kw)
                    e = r["extra"]
                    click.echo(f"{r['bench']} {c}: settled {e['settled_max_err_lsb']:.2e} LSB, half clock "
                               f"{e['half_clock_max_err_lsb']:.2e} LSB, 3 ns after edge "
                               f"{e['after_edge_max_err_lsb']:.2e} LSB ({e['seconds']['total']:.1f} s) -> {r['_path']}")

    cli.main(args=argv, prog_name="python -m slab.views", standalone_mode=False)
