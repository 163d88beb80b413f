"""Static screening of student SPICE before ngspice sees it (labs 3 and 6; lab 4's Verilog is
screened by slab.logic.vsafe).

Refused: `.control`/`.endc` blocks, shell words (`shell`, `system`, `exec`, `sh`, `!`) anywhere a
command could start, simulator cards that run or write things (`.exec`, `.save`, `.write` ...: only
`.subckt .ends .param .include .inc .lib .endl .global .end .model`-free netlist cards pass) and
`.include`/`.lib` of a file outside the student's folder or the kit ($PDK_ROOT). Files larger than
MAX_BYTES or not text are refused too.
"""
from __future__ import annotations

import re
from pathlib import Path

from slab.errors import SlabError
from slab.paths import PDK_ROOT

CARDS = {".subckt", ".ends", ".param", ".include", ".inc", ".lib", ".endl", ".global", ".end"}
SHELL_WORDS = {"shell", "exec", "system", "sh", "bash", "python", "source"}
MAX_BYTES = 2_000_000


def logical_lines(text: str) -> list[tuple[int, str]]:
    """(line number, text) with `+` continuations joined, comments removed."""
    out: list[tuple[int, str]] = []
    for n, raw in enumerate(text.splitlines(), 1):
        line = re.split(r"\s[;$]|^[;$]", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + line.lstrip()[1:])
        else:
            out.append((n, line.strip()))
    return out


def read_text(path: Path) -> str:
    path = Path(path)
    if not path.is_file():
        raise SlabError(f"{path.name} not found")
    if path.stat().st_size > MAX_BYTES:
        raise SlabError(f"{path.name} is larger than {MAX_BYTES // 1000} kB")
    raw = path.read_bytes()
    if b"\0" in raw:
        raise SlabError(f"{path.name} is not a text file (NUL bytes)")
    try:
        return raw.decode()
    except UnicodeDecodeError:
        raise SlabError(f"{path.name} is not a text file (UTF-8)")


def screen_spice(path: Path, folder: Path, cards: set[str] = CARDS, seen: set | None = None) -> int:
    """Screen one SPICE file and what it includes; returns the number of logical lines.
    SlabError '<file>:<line>: <what>' on the first refused construct."""
    path, folder = Path(path), Path(folder).resolve()
    seen = seen if seen is not None else set()
    seen.add(path.resolve())
    count = 0
    for n, ln in logical_lines(read_text(path)):
        count += 1
        toks = ln.split()
        word = toks[0].lower()
        where = f"{path.name}:{n}"
        head = re.split(r"[^\w.!]", word, maxsplit=1)[0]     # 'system(...)' -> 'system'
        if head.lstrip(".") in SHELL_WORDS or word.startswith("!"):
            raise SlabError(f"{where}: shell command not allowed: '{ln[:60]}'")
        if word in (".control", ".endc"):
            raise SlabError(f"{where}: .control block not allowed in a design netlist")
        if word.startswith(".") and word not in cards:
            raise SlabError(f"{where}: '{word}' not allowed in a design netlist "
                            f"(allowed: {', '.join(sorted(cards))})")
        if word in (".include", ".inc", ".lib") and len(toks) > 1:
            arg = toks[1].strip("'\"")
            target = (path.parent / arg).resolve()
            inside = target.is_relative_to(folder)
            if not inside and not target.is_relative_to(PDK_ROOT.resolve()):
                raise SlabError(f"{where}: {word} of '{arg}' outside the student folder and the kit")
            if inside and target not in seen:
                if not target.is_file():
                    raise SlabError(f"{where}: {word} file '{arg}' not found")
                count += screen_spice(target, folder, cards, seen)
    return count
