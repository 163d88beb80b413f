"""The project's own rule deck (cells/dac_array/dac_array_rules.drc): guard ring, dummy ring and
common centroid, which the kit deck does not check. Run with KLayout in batch mode."""
from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from slab.errors import SlabError
from slab.paths import CELLS
from slab.signoff.tools import rdb_counts, run

DECK = CELLS / "dac_array" / "dac_array_rules.drc"
# Stated tolerances (um): a dummy neighbour must sit within NEIGHBOUR_UM of each core MIM edge;
# no part of the ring farther than CONTACT_GAP_UM from a contact; unit centroid within CC_TOL_UM
# of the array centre (the reference places halves exactly point-symmetric, so 0 is reached).
NEIGHBOUR_UM = 3.0
CONTACT_GAP_UM = 2.0
CC_TOL_UM = 0.05
RULES = ("RING.a", "RING.b", "RING.c", "DUMMY.a", "CC.a")


@dataclass
class RulesResult:
    errors: dict[str, int] = field(default_factory=dict)
    seconds: float = 0.0
    report: Path | None = None
    log: str = ""

    def summary(self) -> str:
        if not self.errors:
            return "0 violations"
        return ", ".join(f"{k}: {v}" for k, v in sorted(self.errors.items()))

    def failed(self, *rules: str) -> bool:
        return any(self.errors.get(r, 0) for r in rules)


def run_rules(gds: Path, run_dir: Path, deck: Path = DECK, timeout: float = 300) -> RulesResult:
    gds, run_dir = Path(gds).resolve(), Path(run_dir).resolve()
    if not gds.is_file():
        raise SlabError(f"no layout {gds}")
    run_dir.mkdir(parents=True, exist_ok=True)
    rep = run_dir / "rules.lyrdb"
    if rep.exists():
        rep.unlink()
    cmd = ["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"report={rep}",
           "-rd", f"neighbour={NEIGHBOUR_UM}", "-rd", f"contact_gap={CONTACT_GAP_UM}",
           "-rd", f"cc_tol={CC_TOL_UM}"]
    code, secs = run(cmd, run_dir, run_dir / "rules.log", timeout)
    if code != 0 or not rep.is_file():
        raise SlabError(f"project rule deck failed (log {run_dir / 'rules.log'})")
    log = (run_dir / "rules.log").read_text()
    notes = "; ".join(ln.strip() for ln in log.splitlines() if "CC.a B" in ln)
    return RulesResult(rdb_counts(rep), secs, rep, notes)
