"""Where things live: repository root, build tree, kit."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BUILD = Path(os.environ.get("SLAB_BUILD", ROOT / "build"))
SPEC_DIR = ROOT / "spec"
CELLS = ROOT / "cells"
RTL = ROOT / "rtl"
TESTS = ROOT / "tests"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2"


def build_dir(*parts: str) -> Path:
    """A folder under build/, created on demand."""
    p = BUILD.joinpath(*parts)
    p.mkdir(parents=True, exist_ok=True)
    return p


def kit_env() -> dict:
    """Environment every kit tool needs (PDK for the OSDI load, passive OpenMP for parallel ngspice)."""
    env = dict(os.environ)
    env.setdefault("PDK_ROOT", str(PDK_ROOT))
    env["PDK"] = "ihp-sg13g2"
    env["KLAYOUT_PATH"] = str(KIT / "libs.tech" / "klayout")
    env["OMP_WAIT_POLICY"] = "passive"
    env["OMP_NUM_THREADS"] = "1"
    return env
