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
