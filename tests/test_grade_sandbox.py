"""Isolation of student code (slab.grade.sandbox): each escape is tried and shown blocked, with a
control that shows the same action works unconfined (so the test can fail)."""
import json
import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

from slab.errors import SlabError
from slab.grade import pycall, sandbox, screen
from slab.grade.common import Check, Result, run_checks
from slab.paths import BUILD, ROOT

pytestmark = pytest.mark.skipif(sandbox.backend() != "bwrap", reason="needs bubblewrap")

REFERENCE = ROOT / "cells" / "comparator" / "comparator.spice"     # a reference solution
HIDDEN_CASE = ROOT / "tests" / "cases" / "lab4_stuck" / "dwa.v"      # a staff case
GRADER = ROOT / "src" / "slab" / "grade" / "lab3.py"                 # the grader itself


@pytest.fixture
def pol(tmp_path):
    work = BUILD / "grade" / "test_sandbox" / tmp_path.name
    return sandbox.Policy(work=work, timeout=20, mem_mb=1024)


def py(code: str, pol, **kw):
    return sandbox.run([sys.executable, "-c", code], pol, **kw)


@pytest.mark.parametrize("path", [REFERENCE, HIDDEN_CASE, GRADER, ROOT / "README.md"])
def test_no_read_access_to_repository(path, pol):
    assert path.is_file() and path.read_text()                      # readable unconfined
    r = sandbox.run(["cat", str(path)], pol)
    assert r.rc != 0 and "No such file" in r.out, r.out
    r = sandbox.run(["ls", str(ROOT)], pol)
    assert "cells" not in r.out and "tests" not in r.out and "src" not in r.out


def test_tools_kit_and_work_folder_usable(pol):
    r = py("import numpy, klayout.db, os; open('w.txt','w').write('ok'); "
           "print(len(os.listdir(os.environ.get('PDK_ROOT', '/opt/pdk'))) > 0, os.getuid())",
           pol, cwd=pol.work)
    assert r.rc == 0, r.out
    assert r.out.split()[0] == "True" and int(r.out.split()[1]) == sandbox.sandbox_uid()
    assert (pol.work / "w.txt").read_text() == "ok"
    r = sandbox.run(["ngspice", "-v"], pol)
    assert r.rc == 0 and "ngspice" in r.out.lower()


def test_no_write_outside_work(pol):
    target = BUILD / "grade" / "test_sandbox_outside.txt"
    r = py(f"open({str(target)!r}, 'w').write('x')", pol)
    assert r.rc != 0 and not target.exists()
    r = py("open('/tmp/x', 'w').write('x'); print(open('/tmp/x').read())", pol)
    assert r.rc == 0 and r.out.strip() == "x"                       # a private /tmp is there
    assert not Path("/tmp/x").exists() or Path("/tmp/x").stat().st_mtime < time.time() - 5


def test_no_network(pol):
    code = ("import socket\n"
            "try:\n socket.create_connection(('1.1.1.1', 53), timeout=3); print('CONNECTED')\n"
            "except OSError as e: print('BLOCKED', e)\n"
            "print(sorted(n for _, n in socket.if_nameindex()))")
    r = py(code, pol)
    assert "BLOCKED" in r.out and "CONNECTED" not in r.out
    assert "['lo']" in r.out                                          # no interface but loopback


def test_time_limit_kills_everything(pol):
    t0 = time.time()
    r = sandbox.run(["sh", "-c", "sleep 300 & sleep 300 & sleep 300"], pol, timeout=2)
    assert r.timed_out and time.time() - t0 < 10
    time.sleep(0.3)
    assert not _procs(sandbox.sandbox_uid())


def test_fork_bomb_is_contained(pol):
    pol.nproc = 64
    t0 = time.time()
    r = py("import os\nwhile True:\n    try:\n        os.fork()\n    except OSError:\n        pass\n",
           pol, timeout=4)
    assert r.timed_out and time.time() - t0 < 15
    time.sleep(0.3)
    assert not _procs(sandbox.sandbox_uid())
    assert _count_my_procs() < 200                                   # the host did not fill up


def test_memory_limit(pol):
    r = py("x = bytearray(3 * 2**30); print('GOT')", pol)
    assert r.rc != 0 and "MemoryError" in r.out and "GOT" not in r.out
    pol.mem_mb = 4096
    r = py("x = bytearray(2**28); print('GOT')", pol)                # control: 256 MB is fine
    assert r.rc == 0 and "GOT" in r.out


def test_file_size_limit(pol):
    r = py("f = open('big', 'wb')\nwhile True: f.write(b'x' * 2**20)", pol, cwd=pol.work)
    assert r.rc != 0
    assert (pol.work / "big").stat().st_size <= pol.fsize_mb * 2 ** 20


def test_environment_is_clean(pol, monkeypatch):
    monkeypatch.setenv("SOME_TOKEN", "s3cret")
    r = py("import os; print(sorted(os.environ))", pol)
    assert "SOME_TOKEN" not in r.out and "s3cret" not in r.out


def test_student_python_cannot_import_reference(pol, tmp_path):
    d = tmp_path / "stud"
    d.mkdir()
    (d / "dem.py").write_text("def f():\n    import slab.dem.selectors\n    return 1\n"
                              "def g():\n    import slab.layout.rules\n    return 2\n")
    with pytest.raises(SlabError, match="No module named 'slab.dem'"):
        pycall.call(pol, d, "dem.py", "f")
    assert int(pycall.call(pol, d, "dem.py", "g")) == 2              # the student kit is there


# --- SPICE and Verilog screened before any tool sees them -------------------------------------

@pytest.mark.parametrize("line,why", [
    (".control\nshell cat /etc/passwd\n.endc", "control"),
    ("shell rm -rf /", "shell"),
    ("system('id')", "shell"),
    (".include /work/main/cells/comparator/comparator.spice", "outside"),
    (".lib ../../secret.lib tt", "outside"),
    (".exec cat x", "not allowed"),
])
def test_spice_escapes_screened(tmp_path, line, why):
    d = tmp_path / "s"
    d.mkdir()
    (d / "cell.spice").write_text(f".subckt cell a b\n{line}\n.ends\n")
    with pytest.raises(SlabError, match=why):
        screen.screen_spice(d / "cell.spice", d)


def test_spice_inside_includes_pass(tmp_path):
    d = tmp_path / "s"
    (d / "sub").mkdir(parents=True)
    (d / "sub" / "x.spice").write_text(".subckt x a\n.ends\n")
    (d / "cell.spice").write_text(".include sub/x.spice\n.subckt cell a b\nX1 a x\n.ends\n")
    assert screen.screen_spice(d / "cell.spice", d) == 6


@pytest.mark.parametrize("task", ["$system(\"id\")", "$fopen(\"/etc/passwd\")", "$readmemh(\"x\", m)",
                                  "$fwrite(f, \"x\")"])
def test_verilog_file_and_shell_tasks_screened(tmp_path, task):
    from slab.logic.vsafe import screen as vscreen
    f = tmp_path / "dwa.v"
    f.write_text(f"module dwa(input clk);\ninitial {task};\nendmodule\n")
    with pytest.raises(SlabError, match="not allowed"):
        vscreen(f)


def test_ngspice_confined_even_if_screen_missed(tmp_path):
    """Defence in depth: a deck that does run a shell command (as if screening had missed it)
    still cannot read the repository, because ngspice itself runs in the sandbox."""
    from slab.spice import Deck, run_decks
    group = f"grade/test_sandbox/{tmp_path.name}"
    import shutil
    shutil.rmtree(BUILD / group, ignore_errors=True)
    text = (f"* probe\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nshell cp {REFERENCE} leak.txt\n"
            f"shell id -u\necho probe = 1\n.endc\n.end\n")
    d = Deck("probe", text, group=group)
    pol = sandbox.Policy(work=BUILD / group, timeout=60)
    with sandbox.confine(pol) as shim:
        res = run_decks([d], check=False)[0]
    assert shim.launches and shim.launches[0][0] == "ngspice"
    folder = BUILD / group / "probe"
    assert res.get("probe") == 1.0, res
    log = (folder / "probe.log").read_text()
    assert f"\n{sandbox.sandbox_uid()}\n" in log                    # ran as the throw-away uid
    assert not (folder / "leak.txt").exists()                        # the reference was not there
    # control: unconfined, the same deck copies the reference
    res = run_decks([Deck("probe_open", text, group=group)], check=False)[0]
    assert ".subckt" in (BUILD / group / "probe_open" / "leak.txt").read_text().lower()


# --- hidden checks ----------------------------------------------------------------------------

def test_hidden_checks_keep_score_withhold_details(tmp_path, monkeypatch):
    monkeypatch.delenv("SLAB_HIDDEN", raising=False)
    checks = [Check("visible one", lambda: Result(True, "1.0 ns", "<= 2 ns")),
              Check("secret corner", lambda: Result(False, "3.3 ns", "<= 2 ns", "at the secret corner"), 2.0,
                    hidden=True),
              Check("pattern hidden", lambda: Result(True, "7 mV", "<= 9 mV"))]
    out = tmp_path / "results.json"
    staff = run_checks(checks, out, hidden=["pattern*"])
    pub = json.loads(out.read_text())
    by = {t["name"]: t for t in pub["tests"]}
    assert by["secret corner"]["score"] == 0 and by["secret corner"]["max_score"] == 2.0
    assert by["pattern hidden"]["score"] == 1.0
    for n in ("secret corner", "pattern hidden"):
        assert "3.3" not in json.dumps(by[n]) and "7 mV" not in json.dumps(by[n])
        assert by[n]["output"] == "hidden check: details are withheld" and by[n]["extra_data"] == {}
    assert by["visible one"]["output"] == "measured 1.0 ns; limit <= 2 ns"
    assert all(t["visibility"] == "visible" for t in pub["tests"])
    full = json.loads((tmp_path / "results.staff.json").read_text())
    assert "3.3 ns" in json.dumps(full) and staff["score"] == pub["score"] == 2.0


def test_hidden_option_on_the_cli(tmp_path):
    out = tmp_path / "r.json"
    p = subprocess.run([sys.executable, "-m", "slab.cli", "grade", "3",
                        str(ROOT / "tests" / "cases" / "lab3_wrong_pins"), "--out", str(out),
                        "--hidden", "subckt*"], cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert p.returncode == 1, p.stdout + p.stderr
    by = {t["name"]: t for t in json.loads(out.read_text())["tests"]}
    assert by["subckt and pins"]["output"] == "hidden check: details are withheld"
    assert by["subckt and pins"]["score"] == 0
    assert "pins" in json.loads((tmp_path / "r.staff.json").read_text())["tests"][2]["output"]


# --- helpers ----------------------------------------------------------------------------------

def _procs(uid: int) -> list[str]:
    import re
    out = []
    for st in Path("/proc").glob("[0-9]*/status"):
        try:
            m = re.search(r"^Uid:\s+(\d+)", st.read_text(), re.M)
        except OSError:
            continue
        if m and int(m.group(1)) == uid:
            out.append(st.parent.name)
    return out


def _count_my_procs() -> int:
    return len(list(Path("/proc").glob("[0-9]*")))
