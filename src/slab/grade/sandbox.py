"""Run student code confined: time, memory, process and file-size limits, no network, a private
/tmp, and a file system that shows only the tools, the kit, the student's files and one private
work folder (no reference solutions, hidden cases or grader files).

Backend (`backend()`):
  bwrap    bubblewrap (Debian package `bubblewrap`). Started as root (as on the course machines and
           CI), bwrap builds new mount, pid, network, ipc and uts namespaces, then `setpriv` drops to
           a throw-away uid (one per grading process, so RLIMIT_NPROC caps that student's processes
           only; root is exempt from RLIMIT_NPROC, hence the uid), then `prlimit` sets the limits.
           Started as an ordinary user, bwrap makes a user namespace itself and the user's own uid
           carries the limits. A timeout kills bwrap; --die-with-parent and the pid namespace take
           every process the student started with it.
  unshare  fallback when bwrap is missing: util-linux `unshare` (network and pid namespaces) +
           prlimit, under the grader's own uid (a throw-away uid could not enter a home-installed
           Python). Time, memory and file-size limits and no network hold, a fork bomb stays in its
           pid namespace until the time limit; the file system is NOT narrowed, so reference and
           hidden files are readable and, run as root, the process limit does not bind. SLAB_SANDBOX=require
           makes the graders refuse to run without bwrap.
SLAB_SANDBOX=off runs tools unconfined (staff debugging only); SLAB_SANDBOX=unshare forces the
fallback.

`confine(policy)` routes every tool launch of the lab flows (ngspice, Icarus, Yosys, the layout
script) through the sandbox while a grader runs; `run(...)` runs one command.
"""
from __future__ import annotations

import contextlib
import importlib
import os
import shutil
import signal
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from slab.errors import SlabError
from slab.paths import BUILD, KIT, PDK_ROOT, ROOT

UID_BASE = 200_000           # throw-away uids: UID_BASE + pid % UID_SPAN (no passwd entry needed)
UID_SPAN = 100_000
ENV_KEEP = ("PDK_ROOT", "PDK", "KLAYOUT_PATH", "OMP_WAIT_POLICY", "OMP_NUM_THREADS", "LANG", "LC_ALL",
            "SPICE_LIB_DIR", "SPICE_SCRIPTS", "SLAB_SANDBOX_PROBE")
# modules whose `subprocess` launches student-influenced tools
TOOL_MODULES = ("slab.spice.runner", "slab.logic.icarus", "slab.logic.yosys", "slab.labs.lab5",
                "slab.labs.lab6")
KIT_STAGE = BUILD / "grade" / "kit"     # the part of slab a student's script may import


@dataclass
class Policy:
    work: Path                          # private, writable (the student's build folder)
    read: list[Path] = field(default_factory=list)   # extra read-only paths (student folder, ...)
    timeout: float = 120.0              # wall seconds per command (callers may pass their own)
    mem_mb: int = 4096                  # address space per process
    nproc: int = 256                    # processes+threads of the sandbox uid
    fsize_mb: int = 180                 # largest file a process may write (stdout logs too; under
                                        # slab.logic.icarus MAX_FILE, which only lowers it)
    cpu_s: int | None = None            # CPU seconds per process (default 4 x timeout + 30)
    python_kit: bool = False            # put the student kit (slab.layout) on PYTHONPATH
    staff_kit: bool = False             # also slab.dem (staff cases built on the reference only)


def mode() -> str:
    return os.environ.get("SLAB_SANDBOX", "auto").lower()


def backend() -> str:
    """'bwrap', 'unshare' or 'none' (SLAB_SANDBOX=off)."""
    m = mode()
    if m == "off":
        return "none"
    if m == "unshare" and shutil.which("unshare"):
        return "unshare"               # forced fallback (tests it on machines that have bwrap)
    if shutil.which("bwrap") and _bwrap_works():
        return "bwrap"
    if m == "require":
        raise SlabError("SLAB_SANDBOX=require but bwrap (Debian package bubblewrap) is missing or "
                        "cannot create namespaces here")
    if shutil.which("unshare") and shutil.which("prlimit"):
        return "unshare"
    raise SlabError("no sandbox: install bubblewrap (or util-linux unshare/prlimit)")


_BW_OK: dict = {}


def _bwrap_works() -> bool:
    if "ok" not in _BW_OK:
        try:
            p = subprocess.run(["bwrap", "--ro-bind", "/", "/", "--unshare-net", "--unshare-pid",
                                "--dev", "/dev", "--proc", "/proc"]
                               + ([] if os.geteuid() == 0 else ["--unshare-user"]) + ["true"],
                               capture_output=True, timeout=20)
            _BW_OK["ok"] = p.returncode == 0
        except (OSError, subprocess.TimeoutExpired):
            _BW_OK["ok"] = False
    return _BW_OK["ok"]


_UID = UID_BASE + os.getpid() % UID_SPAN   # fixed at import: forked workers of one grader share it


def sandbox_uid() -> int:
    return _UID


STAFF_KIT = BUILD / "grade" / "staffkit"


def stage_kit(staff: bool = False) -> Path:
    """Copy the modules a layout script may import (slab.layout, slab.errors, slab.paths) to
    build/grade/kit/; nothing else of the package (graders, references) is visible in the sandbox.
    staff=True (build/grade/staffkit/) adds slab.dem, the behavioural reference, for staff-written
    cases that reuse it (`--staff-kit`); never for students."""
    src = ROOT / "src" / "slab"
    stage = STAFF_KIT if staff else KIT_STAGE
    dst = stage / "slab"
    want = ["__init__.py", "errors.py", "paths.py", "layout/__init__.py", "layout/draw.py",
            "layout/rules.py"]
    if staff:
        want += [str(p.relative_to(src)) for p in sorted((src / "dem").glob("*.py"))]
    for rel in want:
        s, d = src / rel, dst / rel
        if not d.is_file() or d.stat().st_mtime < s.stat().st_mtime:
            d.parent.mkdir(parents=True, exist_ok=True)
            tmp = d.with_suffix(f".{os.getpid()}.tmp")
            shutil.copy(s, tmp)
            os.replace(tmp, d)
    for p in [stage, *stage.rglob("*")]:
        p.chmod(0o755 if p.is_dir() else 0o644)
    return stage


def _python_roots() -> list[Path]:
    """Interpreter and venv folders (read-only in the sandbox)."""
    roots = {Path(sys.prefix), Path(sys.base_prefix), Path(os.path.realpath(sys.executable)).parents[1]}
    return sorted(r for r in roots if r.is_dir())


def _own(path: Path, uid: int) -> None:
    """Hand the work folder to the sandbox uid (root only) so the student's tools can write there."""
    if os.geteuid() != 0:
        return
    for dirpath, dirnames, filenames in os.walk(path):
        for n in [dirpath] + [os.path.join(dirpath, f) for f in dirnames + filenames]:
            try:
                os.lchown(n, uid, uid)
            except OSError:
                pass


def _clean_env(env: dict | None, policy: Policy) -> dict:
    src = env if env is not None else os.environ
    out = {k: v for k, v in src.items() if k in ENV_KEEP or k.startswith("OMP_")}
    out.update(PATH=os.pathsep.join([str(Path(sys.executable).parent), "/usr/local/bin", "/usr/bin",
                                     "/bin"]),
               HOME="/tmp", TMPDIR="/tmp", PYTHONDONTWRITEBYTECODE="1", MPLCONFIGDIR="/tmp")
    if policy.python_kit:
        out["PYTHONPATH"] = str(STAFF_KIT if policy.staff_kit else KIT_STAGE)
    return out


def _limits(policy: Policy, timeout: float) -> list[str]:
    cpu = policy.cpu_s or int(4 * timeout + 30)
    return ["prlimit", f"--as={policy.mem_mb * 2 ** 20}", f"--nproc={policy.nproc}",
            f"--fsize={policy.fsize_mb * 2 ** 20}", f"--cpu={cpu}", "--core=0", "--"]


def wrap(cmd: list[str], policy: Policy, cwd: Path | None = None, timeout: float | None = None) -> list[str]:
    """The command line that runs `cmd` confined by `policy` (cwd is kept)."""
    b = backend()
    if b == "none":
        return list(cmd)
    timeout = timeout or policy.timeout
    uid = sandbox_uid()
    root = os.geteuid() == 0
    drop = (["setpriv", f"--reuid={uid}", f"--regid={uid}", "--clear-groups", "--inh-caps=-all",
             "--bounding-set=-all", "--"] if root else [])
    inner = drop + _limits(policy, timeout) + [str(c) for c in cmd]
    work = Path(policy.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    _own(work, uid)
    if b == "unshare":   # same uid: the interpreter may live in a home only its owner can enter
        return ["unshare", "--net", "--pid", "--fork", "--kill-child", "--mount-proc"] + \
            _limits(policy, timeout) + [str(c) for c in cmd]
    a = ["bwrap", "--die-with-parent", "--unshare-net", "--unshare-pid", "--unshare-ipc",
         "--unshare-uts", "--unshare-cgroup-try", "--clearenv",
         "--dev", "/dev", "--proc", "/proc", "--perms", "1777", "--tmpfs", "/tmp"]
    if not root:
        a.append("--unshare-user")
    for d in ("usr", "etc", "opt"):
        if Path("/" + d).is_dir():
            a += ["--ro-bind", "/" + d, "/" + d]
    for link in ("bin", "lib", "lib64", "sbin"):
        p = Path("/" + link)
        if p.is_symlink():
            a += ["--symlink", os.readlink(p), "/" + link]
        elif p.is_dir():
            a += ["--ro-bind", str(p), str(p)]
    ro = [PDK_ROOT, *_python_roots(), *policy.read]
    if policy.python_kit:
        ro.append(stage_kit(policy.staff_kit))
    seen = set()
    for p in ro:
        p = Path(p).resolve()
        if p.exists() and p not in seen and not str(p).startswith(("/usr/", "/etc/", "/opt/")):
            seen.add(p)
            a += ["--ro-bind", str(p), str(p)]
    binds = [("--bind", work)]
    if cwd is not None:
        c = Path(cwd).resolve()
        if not (c.is_relative_to(work) or any(c.is_relative_to(r) for r in seen)):
            binds.append(("--ro-bind", c))
    dirs = []
    for _, p in [("", q) for q in seen] + binds:
        for par in reversed(p.parents):
            if str(par) != "/" and par not in dirs and not str(par).startswith(("/usr", "/etc", "/opt")):
                dirs.append(par)
    pre = [x for d in dirs for x in ("--perms", "0755", "--dir", str(d))]
    i = a.index("--tmpfs") + 2
    a[i:i] = pre       # parents first (0755: bwrap would make them 0700, untraversable after setpriv)
    for kind, p in binds:
        a += [kind, str(p), str(p)]
    if cwd is not None:
        a += ["--chdir", str(Path(cwd).resolve())]
    return a + ["--"] + inner


def _env_args(env: dict) -> list[str]:
    return [x for k, v in env.items() for x in ("--setenv", k, v)]


def confined_cmd(cmd, policy: Policy, cwd=None, env=None, timeout=None) -> list[str]:
    """wrap() with the clean environment set inside the sandbox."""
    w = wrap(cmd, policy, cwd, timeout)
    if backend() != "bwrap":
        return w
    i = w.index("--")
    return w[:i] + _env_args(_clean_env(env, policy)) + w[i:]


@dataclass
class Run:
    rc: int | None            # None: killed at the time limit
    out: str                  # the last `keep` bytes of stdout+stderr
    seconds: float
    timed_out: bool

    @property
    def ok(self) -> bool:
        return self.rc == 0


def run(cmd: list[str], policy: Policy, cwd: Path | None = None, timeout: float | None = None,
        env: dict | None = None, stdin: bytes | None = None, keep: int = 20_000) -> Run:
    """Run one command in the sandbox; output goes to a file (capped by the file-size limit) and
    only its tail is kept; at the time limit the whole sandbox is killed."""
    timeout = timeout or policy.timeout
    full = confined_cmd(cmd, policy, cwd, env, timeout)
    real_env = _clean_env(env, policy) if backend() != "bwrap" else {"PATH": os.environ.get("PATH", "")}
    t0 = time.time()
    with tempfile.TemporaryFile() as fh, tempfile.TemporaryFile() as fin:
        if stdin is not None:
            fin.write(stdin)
            fin.seek(0)
        p = subprocess.Popen(full, cwd=cwd, stdout=fh, stderr=subprocess.STDOUT,
                             stdin=fin if stdin is not None else subprocess.DEVNULL,
                             env=real_env, start_new_session=True)
        timed_out = False
        try:
            rc = p.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            timed_out, rc = True, None
            kill(p)
        size = fh.seek(0, 2)
        fh.seek(max(0, size - keep))
        out = fh.read().decode(errors="replace")
    return Run(rc, out, time.time() - t0, timed_out)


def kill(p: subprocess.Popen) -> None:
    """Kill a sandboxed process group (bwrap's pid namespace goes with it)."""
    with contextlib.suppress(ProcessLookupError, PermissionError):
        os.killpg(p.pid, signal.SIGKILL)
    with contextlib.suppress(ProcessLookupError):
        p.kill()
    p.wait()


# --- routing the lab flows' tool launches through the sandbox ----------------------------------

class _Shim:
    """Stands in for the `subprocess` module inside the tool runners while a grader runs."""

    def __init__(self, policy: Policy):
        self._policy = policy
        self.launches: list[list[str]] = []

    def __getattr__(self, name):
        return getattr(subprocess, name)

    def _cmd(self, args, kw):
        if isinstance(args, (str, bytes)):
            raise SlabError("sandbox: shell-string commands are not allowed in graded runs")
        args = [str(a) for a in args]
        self.launches.append(args)
        env = kw.pop("env", None)
        full = confined_cmd(args, self._policy, kw.get("cwd"), env, kw.get("timeout"))
        if backend() != "bwrap":
            kw["env"] = _clean_env(env, self._policy)
        return full

    def Popen(self, args, **kw):
        full = self._cmd(args, kw)
        kw.setdefault("start_new_session", True)
        return subprocess.Popen(full, **kw)

    def run(self, args, **kw):
        full = self._cmd(args, kw)
        timeout = kw.pop("timeout", None)
        capture = kw.pop("capture_output", False)
        text = kw.pop("text", False) or kw.pop("universal_newlines", False)
        check = kw.pop("check", False)
        # stdout into files (the child's file-size limit caps them), never an unbounded pipe
        with tempfile.TemporaryFile() as fo, tempfile.TemporaryFile() as fe:
            if capture:
                kw["stdout"], kw["stderr"] = fo, fe
            p = subprocess.Popen(full, start_new_session=True, **kw)
            try:
                rc = p.wait(timeout=timeout)
            except subprocess.TimeoutExpired:
                kill(p)
                raise subprocess.TimeoutExpired(args, timeout)
            outs = []
            for f in (fo, fe):
                size = f.seek(0, 2)
                f.seek(max(0, size - 1_000_000))
                b = f.read() if capture else None
                outs.append(b.decode(errors="replace") if (b is not None and text) else b)
        cp = subprocess.CompletedProcess(args, rc, outs[0], outs[1])
        if check:
            cp.check_returncode()
        return cp


@contextlib.contextmanager
def confine(policy: Policy, modules: tuple[str, ...] = TOOL_MODULES):
    """Within the block, the tool runners of the lab flows launch through the sandbox."""
    shim = _Shim(policy)
    if backend() == "none":
        yield shim
        return
    saved = []
    for name in modules:
        mod = importlib.import_module(name)
        if getattr(mod, "subprocess", None) is subprocess:
            saved.append(mod)
            mod.subprocess = shim
    try:
        yield shim
    finally:
        for mod in saved:
            mod.subprocess = subprocess


def student_policy(lab: int, folder: Path, **kw) -> Policy:
    """The usual policy: work = build/grade/sandbox/lab<N>/<folder name>, the folder read-only."""
    work = BUILD / f"lab{lab}" / "grade" / (Path(folder).resolve().name or "unnamed")
    return Policy(work=work, read=[Path(folder)], **kw)


def describe() -> str:
    b = backend()
    return {"bwrap": "bubblewrap namespaces + throw-away uid + rlimits",
            "unshare": "unshare (net, pid) + rlimits; file system NOT narrowed",
            "none": "no sandbox (SLAB_SANDBOX=off)"}[b]
