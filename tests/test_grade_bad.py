"""Bad-input corpus (tests/cases/bad/*): every malformed submission gives a clear failed check
with a short reason and score 0 for it; the grader exits 1 (not 2/3: no crash), keeps to its
limits, runs its other checks, and leaves no process of its sandbox behind."""
import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import pytest
import yaml

from slab.grade import sandbox

ROOT = Path(__file__).resolve().parents[1]
BAD = ROOT / "tests" / "cases" / "bad"
CASES = sorted(p.name for p in BAD.iterdir() if (p / "case.yaml").is_file())
WALL = {1: 90, 3: 150, 4: 120, 5: 150}

pytestmark = pytest.mark.skipif(sandbox.backend() == "none", reason="SLAB_SANDBOX=off")


def sandbox_procs(uid: int) -> list[str]:
    """Processes still running under a grader's throw-away uid."""
    left = []
    for st in Path("/proc").glob("[0-9]*/status"):
        try:
            text = st.read_text()
        except OSError:
            continue
        m = re.search(r"^Uid:\s+(\d+)", text, re.M)
        if m and int(m.group(1)) == uid:
            left.append(st.parent.name + " " + text.splitlines()[0])
    return left


def test_corpus_size():
    assert len(CASES) >= 20, CASES


@pytest.mark.parametrize("case", CASES)
def test_bad_case(case, tmp_path):
    if sandbox.backend() == "unshare" and case in ("l1_reads_reference", "l1_fork_bomb"):
        pytest.skip("the unshare fallback neither narrows the file system nor (as root) caps processes")
    spec = yaml.safe_load((BAD / case / "case.yaml").read_text())
    lab, want, reason = spec["lab"], spec["check"], spec["reason"]
    out = tmp_path / "results.json"
    cmd = [sys.executable, "-m", "slab.cli", "grade", str(lab), str(BAD / case), "--out", str(out),
           *[str(a) for a in spec.get("args", [])]]
    t0 = time.time()
    p = subprocess.Popen(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                         env=dict(os.environ, TQDM_DISABLE="1"))
    so, _ = p.communicate(timeout=WALL[lab])
    wall = time.time() - t0
    uid = sandbox.UID_BASE + p.pid % sandbox.UID_SPAN
    assert p.returncode == 1, f"exit {p.returncode} (2/3 = the grader broke): {so[-2000:]}"
    print(so[-3000:])
    res = json.loads(out.read_text())
    by = {t["name"]: t for t in res["tests"]}
    assert want in by, f"no check {want!r}: {list(by)}"
    t = by[want]
    assert t["status"] == "failed" and t["score"] == 0, t
    assert re.search(reason, t["output"], re.I), f"reason {reason!r} not in {t['output']!r}"
    assert 0 < len(t["output"]) <= 400, t["output"]
    assert "Traceback" not in so
    # every other check still reported (run, or failed with a reason of its own)
    assert len(res["tests"]) >= 4 and all(x["output"] or x["status"] == "passed" for x in res["tests"])
    assert wall < WALL[lab]
    t1 = time.time()
    while sandbox_procs(uid) and time.time() - t1 < 5:    # SIGKILLed ones may take a moment to go
        time.sleep(0.2)
    assert sandbox_procs(uid) == [], "processes left behind"
