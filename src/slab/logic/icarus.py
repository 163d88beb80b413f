"""Icarus Verilog runner: compile with iverilog, run vvp with a timeout and a cap on what it prints.

Gate-level runs add the kit's cell models (functional only: Icarus does not simulate the timing checks).
"""
from __future__ import annotations

import os
import resource
import shutil
import signal
import subprocess
from pathlib import Path

from slab.errors import SlabError
from slab.paths import KIT

CELL_MODELS = [KIT / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_stdcell.v",
               KIT / "libs.ref" / "sg13g2_stdcell" / "verilog" / "sg13g2_udp.v"]
MAX_OUTPUT = 50_000_000      # bytes of vvp output kept
MAX_FILE = 200_000_000       # a design that prints in a loop is stopped (SIGXFSZ) before it fills the disk


def _limits():
    resource.setrlimit(resource.RLIMIT_FSIZE, (MAX_FILE, MAX_FILE))


def _exe(name: str) -> str:
    exe = shutil.which(name)
    if not exe:
        raise SlabError(f"{name} not found on PATH (Icarus Verilog)")
    return exe


def _run(cmd: list[str], cwd: Path, timeout: float, out: Path) -> int:
    """Run in its own process group so a timeout kills vvp and anything it started."""
    with open(out, "wb") as fh:
        p = subprocess.Popen(cmd, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT, start_new_session=True,
                             preexec_fn=_limits)
        try:
            return p.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(p.pid, signal.SIGKILL)
            p.wait()
            raise SlabError(f"simulation did not finish in {timeout:g} s (timeout)")


def compile(sources: list[Path], top: str, outdir: Path, defines: dict | None = None,
            gate_level: bool = False, timeout: float = 120) -> Path:
    """iverilog -g2012 into outdir/<top>.vvp; SlabError with the first error line if it fails."""
    outdir = Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    vvp = outdir / f"{top}.vvp"
    cmd = [_exe("iverilog"), "-g2012", "-s", top, "-o", str(vvp)]
    for k, v in (defines or {}).items():
        cmd.append(f"-D{k}={v}")
    cmd += [str(Path(s).resolve()) for s in sources]
    if gate_level:
        cmd += [str(m) for m in CELL_MODELS]
    log = outdir / "iverilog.log"
    rc = _run(cmd, outdir, timeout, log)
    if rc != 0:
        # the kit models print harmless "sorry: ... ifnone" lines: report a real error
        errs = [ln for ln in log.read_text(errors="replace").splitlines()
                if ("error" in ln.lower() or "syntax" in ln.lower()) and "sorry" not in ln]
        raise SlabError("iverilog: " + (errs[0].strip() if errs else f"exit {rc}"))
    return vvp


def run(vvp: Path, timeout: float = 60) -> str:
    """Run a compiled simulation in its own folder; return what it printed (capped)."""
    vvp = Path(vvp).resolve()
    out = vvp.with_suffix(".out")
    rc = _run([_exe("vvp"), "-n", str(vvp)], vvp.parent, timeout, out)
    with open(out, "rb") as fh:
        text = fh.read(MAX_OUTPUT).decode(errors="replace")
    if rc != 0:
        raise SlabError(f"vvp exit {rc}: {text.strip().splitlines()[-1] if text.strip() else ''}")
    return text
