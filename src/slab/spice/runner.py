"""Render decks into build/, run `ngspice -b` side by side, parse measured values.

See the package docstring (slab.spice) for the API.
"""
from __future__ import annotations

import functools
import math
import os
import re
import signal
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
from tqdm import tqdm

from slab.errors import SlabError
from slab.paths import KIT, build_dir, kit_env

TEMPLATES = Path(__file__).parent / "templates"
MAX_JOBS = 2            # the machine is shared: never more than two ngspice at once by default
DEFAULT_TIMEOUT = 300.0
SAMPLE_MARK = "slab_sample"

# "name = value": .meas / control `meas` results and our own `echo "name = $&vec"` lines
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")
_MEAS_FAILED = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+([A-Za-z_]\w*)\b.*failed!", re.I)
_NAME_FAILED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*failed", re.I)
_SAMPLE = re.compile(rf"^\s*{SAMPLE_MARK}\s+(\d+)")
# lines that mean the run is not to be trusted (a failed meas alone is not one: it gives nan)
_ERRORS = re.compile(
    r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|singular matrix|"
    r"gmin stepping failed|source stepping failed|no such (vector|variable)|unknown (subckt|model)|"
    r"could not find|not found|unable to find|too few nodes|too many nodes", re.I)
_BENIGN = re.compile(r"^\s*error:\s*measure\b|^\s*error\b.*measure\b", re.I)


@dataclass
class Deck:
    """One ngspice run. `text` is the whole deck (netlist, `.control` block, `.end`)."""
    name: str                                   # folder name: build/<group>/<name>/
    text: str
    group: str = "spice"
    files: dict[str, str] = field(default_factory=dict)   # extra files written beside the deck
    timeout: float | None = None                # overrides run_decks' timeout

    @property
    def folder(self) -> Path:
        return build_dir(self.group, self.name)

    @property
    def path(self) -> Path:
        return self.folder / f"{self.name}.spice"


@functools.lru_cache(maxsize=1)
def env() -> jinja2.Environment:
    """Jinja2 environment over slab/spice/templates; other template folders via `render_file`."""
    e = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                           undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    from slab.spice.corners import corner_section, get_corner
    e.globals.update(corner_section=corner_section, get_corner=get_corner)
    return e


def render_file(path: str | Path, **ctx) -> str:
    """Render a deck template (any folder); `corner_section(...)` is available inside."""
    path = Path(path)
    loader = jinja2.ChoiceLoader([jinja2.FileSystemLoader(str(path.parent)), env().loader])
    e = env().overlay(loader=loader)
    try:
        return e.get_template(path.name).render(**ctx)
    except jinja2.TemplateNotFound:
        raise SlabError(f"deck template not found: {path}")
    except jinja2.UndefinedError as ex:
        raise SlabError(f"deck template {path}: {ex}")


def spiceinit_text(extra: list[str] | None = None) -> str:
    src = KIT / "libs.tech" / "ngspice" / ".spiceinit"
    try:
        kit = src.read_text()
    except OSError as e:
        raise SlabError(f"kit .spiceinit not readable ({e}); is PDK_ROOT set?")
    return env().get_template("spiceinit.j2").render(kit_spiceinit=kit, extra=extra or [])


def default_jobs() -> int:
    """Pool size: SLAB_JOBS if set, else min(2, cores)."""
    want = int(os.environ.get("SLAB_JOBS", MAX_JOBS))
    return max(1, min(want, os.cpu_count() or 1))


def write_deck(deck: Deck) -> Path:
    folder = deck.folder
    for old in folder.glob("*.log"):
        old.unlink()
    (folder / ".spiceinit").write_text(spiceinit_text())
    for name, text in deck.files.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    deck.path.write_text(deck.text)
    return deck.path


def parse_output(text: str) -> dict:
    """Measured values from an ngspice log.

    Top-level `name = value` lines -> {name: float}; failed meas -> nan. Lines after
    `slab_sample N` markers go into per-sample dicts under "_samples" (Monte Carlo).
    Repeated names keep the last value.
    """
    top: dict = {}
    samples: list[dict] = []
    cur = top
    for line in text.splitlines():
        m = _SAMPLE.match(line)
        if m:
            cur = {"_index": int(m.group(1))}
            samples.append(cur)
            continue
        m = _VALUE.match(line)
        if m:
            cur[m.group(1)] = float(m.group(2))
            continue
        m = _MEAS_FAILED.match(line) or _NAME_FAILED.match(line)
        if m:
            cur[m.group(1)] = math.nan
    if samples:
        top["_samples"] = samples
    return top


def find_errors(text: str) -> list[str]:
    return [ln.strip() for ln in text.splitlines()
            if _ERRORS.search(ln) and not _BENIGN.search(ln)]


def _tail(text: str, n: int = 6) -> str:
    lines = [ln.strip() for ln in text.splitlines() if ln.strip()]
    return " | ".join(lines[-n:])


def run_one(deck: Deck, timeout: float = DEFAULT_TIMEOUT) -> dict:
    """Write and run one deck; raise SlabError (deck path, log tail) on any ngspice error."""
    path = write_deck(deck)
    log = path.with_suffix(".log")
    timeout = deck.timeout or timeout
    t0 = time.time()
    with open(log, "w") as fh:
        # own session so a timeout kills ngspice and anything it started
        proc = subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, env=kit_env(),
                                stdout=fh, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                start_new_session=True)
        try:
            rc = proc.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            raise SlabError(f"ngspice timed out after {timeout:g} s on {path}")
    text = log.read_text(errors="replace")
    errs = find_errors(text)
    if rc != 0 or errs:
        first = errs[0] if errs else f"exit code {rc}"
        raise SlabError(f"ngspice failed on {path}: {first} (log {log}: ... {_tail(text)})")
    res = parse_output(text)
    res.update(_deck=str(path), _log=str(log), _seconds=round(time.time() - t0, 3))
    return res


def run_decks(decks: list[Deck], jobs: int | None = None, timeout: float = DEFAULT_TIMEOUT,
              check: bool = True, desc: str = "ngspice") -> list[dict]:
    """Run decks in a pool of `jobs` processes; results in the order of `decks`.

    check=True: the first failure raises SlabError (pending runs are cancelled).
    check=False: a failed deck gives {"_error": message, "_deck": path} in its place.
    """
    if not decks:
        return []
    names = [(d.group, d.name) for d in decks]
    if len(set(names)) != len(names):
        raise SlabError("run_decks: two decks share a build folder (group/name)")
    jobs = min(jobs or default_jobs(), len(decks))
    out: list[dict | None] = [None] * len(decks)
    # the bar shows only when the batch runs longer than 2 s
    with ThreadPoolExecutor(max_workers=jobs) as pool, \
            tqdm(total=len(decks), desc=desc, unit="run", delay=2.0, leave=False) as bar:
        futs = {pool.submit(run_one, d, timeout): i for i, d in enumerate(decks)}
        try:
            for f in as_completed(futs):
                i = futs[f]
                try:
                    out[i] = f.result()
                except SlabError as e:
                    if check:
                        raise
                    out[i] = {"_error": str(e), "_deck": str(decks[i].path)}
                bar.update(1)
        except BaseException:
            for f in futs:
                f.cancel()
            raise
    return out  # type: ignore[return-value]
