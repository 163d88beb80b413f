"""Static screening of a student's Verilog before any tool reads it.

A DWA (or any synthesisable block) needs no file or shell access, so every system task outside a
short allow-list is refused, as are `include (reads any file) and compiler directives that change
what other files mean. Comments are stripped first; string literals are kept, so `$fopen` written
inside a string is refused too (harmless to refuse, simpler than parsing strings).
"""
from __future__ import annotations

import re
from pathlib import Path

from slab.errors import SlabError

ALLOWED_TASKS = {
    "$signed", "$unsigned", "$clog2", "$bits", "$size", "$high", "$low", "$left", "$right",
    "$countones", "$onehot", "$onehot0", "$isunknown", "$display", "$write", "$strobe", "$monitor",
    "$time", "$stime", "$realtime", "$error", "$warning", "$info",
}
ALLOWED_DIRECTIVES = {"define", "ifdef", "ifndef", "else", "elsif", "endif", "undef", "timescale",
                      "default_nettype", "resetall"}
REFUSED_DIRECTIVES = {"include", "line", "celldefine", "endcelldefine", "pragma", "begin_keywords"}
MAX_BYTES = 1_000_000


def strip_comments(text: str) -> str:
    text = re.sub(r"/\*.*?\*/", lambda m: "\n" * m.group(0).count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def problems(text: str) -> list[str]:
    """Every refused construct in the source, as '<what> (line N)'."""
    out = []
    body = strip_comments(text)
    for n, line in enumerate(body.splitlines(), 1):
        for m in re.finditer(r"\$[A-Za-z_][A-Za-z0-9_$]*", line):
            if m.group(0) not in ALLOWED_TASKS:
                out.append(f"{m.group(0)} (line {n})")
        for m in re.finditer(r"`([A-Za-z_][A-Za-z0-9_]*)", line):
            name = m.group(1)
            own_macro = name not in REFUSED_DIRECTIVES and re.search(rf"`define\s+{name}\b", body)
            if name not in ALLOWED_DIRECTIVES and not own_macro:
                out.append(f"`{name} (line {n})")
    return out


def screen(path: Path) -> str:
    """Read and screen a source file; SlabError naming the first refused constructs."""
    path = Path(path)
    if not path.is_file():
        raise SlabError(f"{path} not found")
    if path.stat().st_size > MAX_BYTES:
        raise SlabError(f"{path.name} is larger than {MAX_BYTES // 1000} kB")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise SlabError(f"{path.name} is not a text file (UTF-8)")
    bad = problems(text)
    if bad:
        more = f" and {len(bad) - 3} more" if len(bad) > 3 else ""
        raise SlabError(f"not allowed in {path.name} (no file, shell or include access): "
                        f"{', '.join(bad[:3])}{more}")
    return text
