"""Lab 4: the DWA pointer from Verilog to standard cells to transistors.

`slab lab 4 --ref [--corners tt|ci|none] [--json PATH]`: the reference rtl/dwa.v through the whole
flow (the grader's checks): Icarus on RTL, Yosys onto sg13g2_stdcell (typ 1.20 V), Icarus on the
gate netlist with the kit's cell models, ngspice on the gate netlist at transistor level; prints the
check table, cell count, area, slope and transistor-level run times; summary in build/lab4/ref/.
`slab lab 4 DIR`: the same on DIR/dwa.v (build products under build/lab4/<DIR name>/).
`slab lab 4 --init DIR`: writes DIR/dwa.v, a starter with the documented module and ports.
"""
from __future__ import annotations

import json
import sys
from pathlib import Path

import click

from slab.errors import SlabError
from slab.grade.common import exit_code, run_checks
from slab.grade.lab4 import CORNER_SETS, build_checks, corners_for
from slab.paths import BUILD, RTL

REF = RTL / "dwa.v"

STARTER = """\
// Lab 4 starter: data-weighted-averaging pointer for the 15-unit DEM DAC.
//
// Keep the module name and ports exactly as below (the grader checks them):
//   clk          rising-edge clock, one edge per conversion
//   rst_n        asynchronous reset, active low: pointer 0 and every sel line 0
//   code [3:0]   number of units to switch on, 0..15
//   sel  [14:0]  unit selection lines, sel[i] = 1 switches unit i on
//
// Required behaviour, registered outputs with a latency of one clock: on each rising edge, with
// pointer p in 0..14,
//   sel[i] <= 1 for the code units p, p+1, ..., p+code-1 taken modulo 15, and 0 for the others;
//   p      <= (p + code) mod 15.
// Only synthesisable Verilog: no latches, no combinational loops, no file or shell system tasks,
// no `include.
module dwa (
    input  wire        clk,
    input  wire        rst_n,
    input  wire [3:0]  code,
    output reg  [14:0] sel
);
    reg [3:0] ptr;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ptr <= 4'd0;
            sel <= 15'd0;
        end else begin
            // TODO: select `code` units starting at ptr (wrapping after unit 14) and advance ptr.
            ptr <= ptr;
            sel <= 15'd0;
        end
    end
endmodule
"""


def init(folder: Path) -> Path:
    folder.mkdir(parents=True, exist_ok=True)
    dst = folder / "dwa.v"
    if dst.exists():
        raise SlabError(f"{dst} exists: not overwritten")
    dst.write_text(STARTER)
    return dst


def summary(st: dict, res: dict) -> dict:
    s = st.get("synth")
    out = {"passed": exit_code(res) == 0, "score": res["score"], "max_score": res["max_score"]}
    if s is not None:
        out.update(cells=s.n_cells, area_um2=round(s.area_um2, 1), cell_types=s.cells,
                   synth_seconds=round(s.seconds, 2))
    for kind, m in st.get("slope", {}).items():
        out[f"slope_db_dec_{kind}"] = round(m["slope_db_dec"], 2)
        out[f"inband_err_dbfs_{kind}"] = round(m["inband_err_dbfs"], 1)
    for kind in ("rtl", "gate"):
        if kind in st:
            out[f"icarus_seconds_{kind}"] = round(sum(r.seconds for r in st[kind].values()), 2)
    out["transistor_level"] = st.get("tran_fig", {})
    return out


def run(src: Path, work: Path, corners: str, json_out: Path | None) -> int:
    checks, st = build_checks(src, work, corners_for(corners))
    res = run_checks(checks, work / "results.json", title=f"lab 4 DWA pointer: {src}")
    summ = summary(st, res)
    if "cells" in summ:
        click.echo(f"cells {summ['cells']}, area {summ['area_um2']:.0f} um2 (sg13g2_stdcell typ 1.20 V)")
    for kind in ("rtl", "gate"):
        if f"slope_db_dec_{kind}" in summ:
            click.echo(f"{kind}: mismatch-error slope {summ[f'slope_db_dec_{kind}']:.1f} dB/dec")
    for c, t in summ["transistor_level"].items():
        click.echo(f"transistor level {c}: {t['clocks']} clocks, {t['lines_checked']} line checks, "
                   f"{t['wrong']} wrong, ngspice {t['seconds']:.0f} s")
    path = json_out or work / "summary.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summ, indent=2))
    click.echo(f"summary: {path}")
    return exit_code(res)


@click.command(context_settings=dict(help_option_names=["-h", "--help"]))
@click.argument("folder", required=False, type=click.Path(path_type=Path))
@click.option("--ref", is_flag=True, help="run the reference rtl/dwa.v")
@click.option("--init", "init_dir", type=click.Path(path_type=Path), default=None,
              help="write a starter dwa.v into this folder")
@click.option("--corners", type=click.Choice(CORNER_SETS), default="tt", show_default=True,
              help="transistor-level corners: tt, ci (tt + the two extremes) or none")
@click.option("--json", "json_out", type=click.Path(path_type=Path), default=None,
              help="summary JSON path (default build/lab4/<name>/summary.json)")
def cli(folder, ref, init_dir, corners, json_out):
    """Lab 4: DWA pointer (Verilog -> sg13g2 standard cells -> transistors)."""
    if init_dir is not None:
        click.echo(f"wrote {init(init_dir)}")
        return 0
    if ref == (folder is not None):
        raise SlabError("give either --ref or a folder holding dwa.v (or --init DIR)")
    if ref:
        src, work = REF, BUILD / "lab4" / "ref"
    else:
        src = folder / "dwa.v" if folder.is_dir() else folder
        if not src.exists():
            raise SlabError(f"{src} not found")
        work = BUILD / "lab4" / (src.parent.resolve().name or "student")
    sys.exit(run(src, work, corners, json_out))
