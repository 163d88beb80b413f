"""Yosys runner: synthesis onto sg13g2_stdcell (typical 1.20 V 25 C liberty) and design sanity checks.

The script template is cells/dwa/synth.ys (placeholders {LIB} {SRC} {TOP} {OUT}); any block can use it.
"""
from __future__ import annotations

import json
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from slab.errors import SlabError
from slab.paths import CELLS, KIT

STDCELL = KIT / "libs.ref" / "sg13g2_stdcell"
LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
SCRIPT = CELLS / "dwa" / "synth.ys"


@dataclass
class SynthResult:
    netlist_v: Path
    netlist_json: Path
    log: Path
    cells: dict[str, int]        # cell type -> count
    area_um2: float
    latches: list[str] = field(default_factory=list)   # latch cell types found
    loops: list[str] = field(default_factory=list)     # Yosys "logic loop" messages
    ports: dict[str, tuple[str, int]] = field(default_factory=dict)  # name -> (direction, width)
    seconds: float = 0.0

    @property
    def n_cells(self) -> int:
        return sum(self.cells.values())


def yosys_exe() -> str:
    exe = shutil.which("yosys")
    if not exe:
        raise SlabError("yosys not found on PATH")
    return exe


def run_script(script: str, cwd: Path, log: Path, timeout: float = 120) -> str:
    """Run a Yosys script text; SlabError with the first error line on failure or timeout."""
    cwd, log = Path(cwd).resolve(), Path(log).resolve()
    ys = cwd / (log.stem + ".ys")
    ys.write_text(script)
    try:
        p = subprocess.run([yosys_exe(), "-q", "-l", str(log), str(ys)], cwd=cwd, capture_output=True,
                           text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SlabError(f"yosys did not finish in {timeout:g} s")
    text = log.read_text(errors="replace") if log.exists() else ""
    if p.returncode != 0:
        err = [ln.strip() for ln in (p.stderr + "\n" + text).splitlines() if "ERROR" in ln]
        raise SlabError("yosys: " + (err[0] if err else f"exit {p.returncode}"))
    return text


def read_ports(src: Path, top: str, outdir: Path, timeout: float = 60) -> dict[str, tuple[str, int]]:
    """Parse and elaborate `src`; return the ports of module `top` (SlabError if it does not parse)."""
    outdir.mkdir(parents=True, exist_ok=True)
    outdir = outdir.resolve()
    js = outdir / f"{top}_rtl.json"
    run_script(f"read_verilog -sv {src}\nhierarchy -check -top {top}\nproc\nwrite_json {js}\n",
               outdir, outdir / "parse.log", timeout)
    return ports_of(json.loads(js.read_text()), top)


def ports_of(data: dict, top: str) -> dict[str, tuple[str, int]]:
    mods = data.get("modules", {})
    if top not in mods:
        raise SlabError(f"no module '{top}' (found: {', '.join(mods) or 'none'})")
    return {n: (p["direction"], len(p["bits"])) for n, p in mods[top]["ports"].items()}


def synthesise(src: Path | list[Path], top: str, outdir: Path, liberty: Path = LIBERTY,
               script: Path = SCRIPT, timeout: float = 180) -> SynthResult:
    """Synthesise `top` from Verilog `src` onto the standard cells; netlist in outdir/<top>_gates.{v,json}."""
    import time
    t0 = time.time()
    srcs = [src] if isinstance(src, (str, Path)) else list(src)
    outdir.mkdir(parents=True, exist_ok=True)
    out = outdir / f"{top}_gates"
    text = script.read_text()
    text = (text.replace("{LIB}", str(liberty)).replace("{SRC}", " ".join(str(Path(s).resolve()) for s in srcs))
            .replace("{TOP}", top).replace("{OUT}", str(out.resolve())))
    log = outdir / "synth.log"
    logtext = run_script(text, outdir, log, timeout)
    data = json.loads(out.with_suffix(".json").read_text())
    mod = data["modules"][top]
    cells: dict[str, int] = {}
    for c in mod["cells"].values():
        cells[c["type"]] = cells.get(c["type"], 0) + 1
    unmapped = [t for t in cells if t.startswith("$")]
    if unmapped:
        raise SlabError(f"synthesis left generic cells not mapped to sg13g2_stdcell: {', '.join(unmapped)}")
    m = re.findall(r"Chip area for (?:module|top module) '\\?[^']*':\s*([0-9.eE+]+)", logtext)
    area = float(m[-1]) if m else float("nan")
    latches = sorted(t for t in cells if re.match(r"sg13g2_dl[hl]", t))
    loops = sorted(set(ln.strip() for ln in logtext.splitlines() if "logic loop" in ln.lower()))
    return SynthResult(out.with_suffix(".v"), out.with_suffix(".json"), log, cells, area, latches, loops,
                       ports_of(data, top), time.time() - t0)
