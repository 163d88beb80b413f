"""Monte Carlo: many samples in one ngspice process per batch (setseed, dowhile, reset).

`run_mc(name, circuit, body, n, seed=1, batch=15)` -> list of per-sample dicts (index order).
`circuit` is the netlist with a `_mismatch` corner section (e.g. corner_section("mc_tt_27_3v3"));
`body` is the control text run for each sample after `reset` (analyses, `meas`, `echo`).
Batch b of the run uses seed `seed + 1000*b` and covers samples [b*batch, (b+1)*batch), so the
results depend only on (n, seed, batch), not on the pool size: bit-identical run to run.
"""
from __future__ import annotations

from slab.errors import SlabError
from slab.spice.runner import DEFAULT_TIMEOUT, SAMPLE_MARK, Deck, run_decks

DEFAULT_BATCH = 15
SEED_STRIDE = 1000


def mc_control(body: str, start: int, stop: int, seed: int) -> str:
    """Control block drawing samples start..stop-1 (loop counter in a `set` variable, which
    survives the plot changes made by each analysis)."""
    return "\n".join([
        ".control",
        f"setseed {seed}",
        f"set mc_k = {start}",
        f"dowhile $mc_k < {stop}",
        "  reset",
        f'  echo "{SAMPLE_MARK} $mc_k"',
        *("  " + ln for ln in body.strip().splitlines()),
        "  let mc_next = $mc_k + 1",
        '  set mc_k = "$&mc_next"',
        "end",
        ".endc",
        ".end",
        "",
    ])


def mc_decks(name: str, circuit: str, body: str, n: int, seed: int = 1,
             batch: int = DEFAULT_BATCH, group: str = "spice", files: dict | None = None) -> list[Deck]:
    if n < 1 or batch < 1:
        raise SlabError(f"Monte Carlo needs n >= 1 and batch >= 1 (got n={n}, batch={batch})")
    circuit = circuit.rstrip()
    if circuit.lower().endswith(".end"):
        circuit = circuit[:-4].rstrip()
    decks = []
    for b, start in enumerate(range(0, n, batch)):
        stop = min(n, start + batch)
        text = circuit + "\n\n" + mc_control(body, start, stop, seed + SEED_STRIDE * b)
        decks.append(Deck(name=f"{name}_mc{b:03d}", text=text, group=group, files=dict(files or {})))
    return decks


def run_mc(name: str, circuit: str, body: str, n: int, seed: int = 1, batch: int = DEFAULT_BATCH,
           group: str = "spice", files: dict | None = None, jobs: int | None = None,
           timeout: float = DEFAULT_TIMEOUT) -> list[dict]:
    """Run n samples; return one dict per sample (measured names -> float, plus "_index")."""
    decks = mc_decks(name, circuit, body, n, seed, batch, group, files)
    res = run_decks(decks, jobs=jobs, timeout=timeout, desc=f"MC {name}")
    samples = [s for r in res for s in r.get("_samples", [])]
    if len(samples) != n:
        raise SlabError(f"Monte Carlo {name}: {len(samples)} of {n} samples reported "
                        f"(see {res[0]['_log']})")
    return sorted(samples, key=lambda s: s["_index"])
