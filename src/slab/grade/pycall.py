"""Call a function of a student's Python file inside the sandbox, one process per call.

The grader pickles the arguments into the private work folder (trusted -> student); the student's
process answers with a .npz written with allow_pickle=False and read back the same way, so nothing
the student writes is ever unpickled by the grader. An error comes back as one line of text.
"""
from __future__ import annotations

import json
import pickle
import shutil
import uuid
from pathlib import Path

import numpy as np

from slab.errors import SlabError
from slab.grade import sandbox

RUNNER = r'''
import json, os, pickle, sys, traceback, importlib.util
import numpy as np
req = sys.argv[1]
MAIN = os.getpid()
with open(os.path.join(req, "req.pkl"), "rb") as fh:
    r = pickle.load(fh)
def fail(msg):
    if os.getpid() != MAIN:          # a forked child of the student's code: only the parent answers
        os._exit(1)
    with open(os.path.join(req, "error.txt"), "w") as fh:
        fh.write(msg[:500])
    sys.exit(3)
sys.path.insert(0, r["folder"])
try:
    spec = importlib.util.spec_from_file_location("student_" + r["module"].replace(".", "_"),
                                                  os.path.join(r["folder"], r["module"]))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
except BaseException as e:
    fail(f"{r['module']} does not import: {type(e).__name__}: {str(e)[:200]}")
if r["func"] == "__names__":
    names = [n for n in r["args"][0] if callable(getattr(mod, n, None))]
    with open(os.path.join(req, "names.json"), "w") as fh:
        json.dump(names, fh)
    sys.exit(0)
fn = getattr(mod, r["func"], None)
if not callable(fn):
    fail(f"{r['func']} missing from {r['module']}")
try:
    out = fn(*r["args"], **r["kwargs"])
except NotImplementedError:
    fail("not implemented")
except BaseException as e:
    tb = traceback.extract_tb(e.__traceback__)
    where = next((f"line {f.lineno}" for f in reversed(tb) if f.filename.endswith(r["module"])), "")
    fail(f"{r['func']} raised {type(e).__name__}: {str(e)[:200]}" + (f" ({r['module']} {where})" if where else ""))
items = list(out) if isinstance(out, tuple) else [out]
try:
    arrs = {f"out{i}": np.asarray(x) for i, x in enumerate(items)}
    if any(a.dtype == object for a in arrs.values()):
        raise TypeError("returned objects, not numbers")
    np.savez(os.path.join(req, "resp.npz"), tuple=np.array(isinstance(out, tuple)), **arrs)
except BaseException as e:
    fail(f"{r['func']} returned something that is not an array: {type(e).__name__}: {str(e)[:120]}")
'''

NOT_IMPLEMENTED = "not implemented"


def _runner() -> Path:
    d = sandbox.BUILD / "grade" / "runner"
    d.mkdir(parents=True, exist_ok=True)
    d.chmod(0o755)
    p = d / "slab_pycall.py"
    if not p.is_file() or p.read_text() != RUNNER:
        tmp = p.with_suffix(".tmp")
        tmp.write_text(RUNNER)
        tmp.replace(p)
        p.chmod(0o644)
    return p


def call(policy: sandbox.Policy, folder: Path, module: str, func: str, args=(), kwargs=None,
         timeout: float | None = None):
    """func(*args, **kwargs) from folder/module, confined; returns arrays (a tuple if it returned
    one). SlabError with a short reason on any failure (time limit, memory, exception, bad return)."""
    req = Path(policy.work).resolve() / "calls" / uuid.uuid4().hex[:12]
    try:
        return _call(req, policy, folder, module, func, args, kwargs, timeout)
    finally:
        shutil.rmtree(req, ignore_errors=True)


def _call(req: Path, policy: sandbox.Policy, folder: Path, module: str, func: str, args=(),
          kwargs=None, timeout: float | None = None):
    folder = Path(folder).resolve()
    timeout = timeout or policy.timeout
    req.mkdir(parents=True)
    with open(req / "req.pkl", "wb") as fh:
        pickle.dump({"folder": str(folder), "module": module, "func": func, "args": tuple(args),
                     "kwargs": kwargs or {}}, fh)
    runner = _runner()
    pol = sandbox.Policy(**{**policy.__dict__, "read": [*policy.read, folder, runner.parent],
                                         "python_kit": True})
    r = sandbox.run(["python", "-B", str(runner), str(req)], pol, cwd=req, timeout=timeout)
    err = req / "error.txt"
    if r.timed_out:
        raise SlabError(f"{func} ran longer than {timeout:g} s (time limit)")
    if err.is_file():
        msg = err.read_text(errors="replace").strip() or f"{func} failed without a message"
        if msg == NOT_IMPLEMENTED:
            raise NotImplementedError(func)
        raise SlabError(msg)
    if r.rc != 0:
        tail = r.out.strip().splitlines()[-1:] or [""]
        why = {-9: "killed (CPU or memory limit)", 137: "killed (CPU or memory limit)",
               -25: "output file too large", 153: "output file too large"}.get(r.rc, f"exit {r.rc}")
        if "MemoryError" in r.out:
            why = f"MemoryError (memory limit {policy.mem_mb} MB)"
        raise SlabError(f"{func}: {why}: {tail[0][:160]}")
    if func == "__names__":
        try:
            return json.loads((req / "names.json").read_text())
        except (OSError, ValueError):
            raise SlabError(f"{module}: no answer from the import probe")
    try:
        with np.load(req / "resp.npz", allow_pickle=False) as z:
            n = len([k for k in z.files if k.startswith("out")])
            outs = [z[f"out{i}"] for i in range(n)]
            is_tuple = bool(z["tuple"])
    except (OSError, ValueError, KeyError) as e:
        raise SlabError(f"{func}: unreadable answer ({type(e).__name__})")
    return tuple(outs) if is_tuple else outs[0]


def names(policy: sandbox.Policy, folder: Path, module: str, wanted, timeout: float = 60) -> list[str]:
    """Which of `wanted` the student's module defines (imports it once, confined)."""
    f = Path(folder) / module
    if not Path(folder).is_dir():
        raise SlabError(f"no such folder: {folder}")
    if not f.is_file():
        raise SlabError(f"{module} not found in {folder}")
    return call(policy, folder, module, "__names__", (list(wanted),), timeout=timeout)


def proxy(policy: sandbox.Policy, folder: Path, module: str, func: str, timeout: float | None = None):
    """A stand-in for the student's function that runs it confined on each call."""
    def f(*args, **kwargs):
        return call(policy, folder, module, func, args, kwargs, timeout)
    f.__name__ = func
    return f
