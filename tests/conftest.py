"""Project-wide pytest set-up: kit environment, the `slow` long-form switch, a per-stage timing table."""
import os
import time
from collections import defaultdict

import pytest

from slab.paths import kit_env

os.environ.update({k: v for k, v in kit_env().items() if k in
                   ("PDK", "PDK_ROOT", "KLAYOUT_PATH", "OMP_WAIT_POLICY", "OMP_NUM_THREADS")})

_stage_seconds = defaultdict(float)
_stage_tests = defaultdict(int)


def pytest_addoption(parser):
    parser.addoption("--long", action="store_true", help="also run long forms (marked slow)")


def pytest_collection_modifyitems(config, items):
    if config.getoption("--long"):
        return
    skip = pytest.mark.skip(reason="long form: run with --long")
    for item in items:
        if "slow" in item.keywords:
            item.add_marker(skip)


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_protocol(item, nextitem):
    t = time.time()
    yield
    stage = item.nodeid.split("::")[0]
    _stage_seconds[stage] += time.time() - t
    _stage_tests[stage] += 1


def _stage_table(terminalreporter):
    if not _stage_seconds:
        return
    tr = terminalreporter
    tr.section("stage timings (CI budget 60 min on 2 cores)")
    total = 0.0
    for stage, s in sorted(_stage_seconds.items(), key=lambda kv: -kv[1]):
        tr.write_line(f"{s:8.1f} s  {_stage_tests[stage]:4d} tests  {stage}")
        total += s
    tr.write_line(f"{total:8.1f} s  total ({total / 60:.1f} min)")


def pytest_terminal_summary(terminalreporter):
    _signoff_log(terminalreporter)
    _stage_table(terminalreporter)


def _signoff_log(terminalreporter):
    import sys as _sys
    mod = _sys.modules.get("test_zz_signoff_matrix") or _sys.modules.get("tests.test_zz_signoff_matrix")
    if not mod or not getattr(mod, "CI_LOG", None):
        return
    tr = terminalreporter
    tr.section("sign-off matrix (spec check table, stage times)")
    for stage, s, text in mod.CI_LOG:
        tr.write_line(f"--- {stage}: {s:.1f} s")
        if stage == "slab spec check":
            for line in text.splitlines():
                tr.write_line(line)


# ---- reference runs shared by the per-cell tests and the sign-off matrix (each runs once per session)
_signoff_cache: dict = {}


class Stage:
    """One timed reference run: its outputs and its wall time, for the matrix's CI log."""

    def __init__(self, fn):
        t = time.time()
        self.value = fn()
        self.seconds = time.time() - t


def _once(key, fn):
    if key not in _signoff_cache:
        _signoff_cache[key] = Stage(fn)
    return _signoff_cache[key]


@pytest.fixture(scope="session")
def comparator_ref():
    """`slab lab 3 --ref` into its standard folder (build/lab3/ref): {corner: result dict}."""
    import json
    import subprocess
    import sys

    from slab.paths import BUILD

    def go():
        out = BUILD / "lab3" / "ref"
        p = subprocess.run([sys.executable, "-m", "slab.cli", "lab", "3", "--ref", "--out", str(out)],
                           capture_output=True, text=True, timeout=1800)
        assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
        return {json.loads(f.read_text())["corner"]: json.loads(f.read_text()) for f in out.glob("*.json")}
    return _once("comparator_ref", go)


@pytest.fixture(scope="session")
def comparator_post():
    """Comparator layout extracted, lab-3 benches at the CI corners plus the 30-run MC, written to
    build/comparator_pex/results: (per-corner, MC, result paths, extraction)."""
    from slab.signoff import comparator_pex
    from slab.spice import ci_corners
    return _once("comparator_post",
                 lambda: comparator_pex.run([c.name for c in ci_corners()], 30, rebuild=True))


def _cell_signoff(name):
    from slab.signoff import cell

    def go():
        gds, _ = cell.build_gds(name)
        return {"gds": gds, "drc": cell.run_drc(name, gds), "lvs": cell.run_lvs(name, gds)}
    return _once(f"signoff_{name}", go)


@pytest.fixture(scope="session")
def comparator_signoff():
    """Comparator GDS built once, kit DRC and LVS on it: {"gds", "drc", "lvs"}."""
    return _cell_signoff("comparator")


@pytest.fixture(scope="session")
def core_signoff():
    """sar4_core (DAC array + comparator) GDS built once, kit DRC and LVS on it."""
    return _cell_signoff("sar4_core")
