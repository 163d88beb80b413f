"""Kit DRC sign-off: the full KLayout deck (main plus extra rules), density off (not a full tile)."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from slab.errors import SlabError
from slab.signoff.tools import KLAYOUT_TECH, python_exe, rdb_counts, run


@dataclass
class DrcResult:
    errors: dict[str, int] = field(default_factory=dict)
    seconds: float = 0.0
    report: Path | None = None

    @property
    def total(self) -> int:
        return sum(self.errors.values())

    def summary(self) -> str:
        if not self.errors:
            return "0 violations"
        return ", ".join(f"{k}: {v}" for k, v in sorted(self.errors.items()))


def run_drc(gds: Path, run_dir: Path, topcell: str = "dac_array", timeout: float = 600) -> DrcResult:
    """Kit DRC with extra rules on, density off, one process (--mp=1 is faster on small blocks)."""
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise SlabError(f"no layout {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)
    for old in run_dir.glob("*_full.lyrdb"):
        old.unlink()
    cmd = [python_exe(), str(KLAYOUT_TECH / "drc" / "run_drc.py"), f"--path={gds}",
           f"--run_dir={run_dir}", f"--topcell={topcell}", "--no_density", "--mp=1"]
    _, secs = run(cmd, run_dir, run_dir / "drc.log", timeout)
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    if not reports:
        raise SlabError(f"kit DRC wrote no report (log {run_dir / 'drc.log'})")
    return DrcResult(rdb_counts(reports[0]), secs, reports[0])
