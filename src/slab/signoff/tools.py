"""Running kit tools: one place for the environment, timing and a clear error when a tool is missing."""
from __future__ import annotations

import os
import shutil
import subprocess
import time
from pathlib import Path

from slab.errors import SlabError
from slab.paths import KIT, kit_env

KLAYOUT_TECH = KIT / "libs.tech" / "klayout" / "tech"
MAGICRC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"


def python_exe() -> str:
    """The Python that has klayout for the kit's run_drc.py/run_lvs.py ($PYTHON_EXE)."""
    exe = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    if not shutil.which(exe):
        raise SlabError(f"PYTHON_EXE={exe} not found (the kit's DRC/LVS runner needs it)")
    return exe


def run(cmd: list[str], cwd: Path, log: Path, timeout: float) -> tuple[int, float]:
    """Run cmd with the kit environment, output to log; returns (exit code, seconds)."""
    if not shutil.which(cmd[0]):
        raise SlabError(f"{cmd[0]} not found on PATH")
    t = time.time()
    with open(log, "w") as f:
        try:
            p = subprocess.run(cmd, cwd=cwd, env=kit_env(), stdout=f, stderr=subprocess.STDOUT,
                               timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SlabError(f"{Path(cmd[0]).name} took longer than {timeout:.0f} s (log {log})")
    return p.returncode, time.time() - t


def rdb_counts(path: Path) -> dict[str, int]:
    """Marker count per category of a KLayout report database (.lyrdb)."""
    import klayout.rdb as rdb
    r = rdb.ReportDatabase()
    r.load(str(path))
    out: dict[str, int] = {}
    for it in r.each_item():
        name = r.category_by_id(it.category_id()).name()
        out[name] = out.get(name, 0) + 1
    return out
