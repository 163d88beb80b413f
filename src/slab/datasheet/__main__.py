"""`python -m slab.datasheet [--check] [dac|sar4 ...]`: regenerate the datasheets under docs/.

With --check, every number in the regenerated sheets must trace to a bench result (exit 1 if not).
"""
import sys

from slab.errors import SlabError
from slab.datasheet import check, generate

args = [a for a in sys.argv[1:] if a != "--check"]
try:
    bad = 0
    for p in generate(tuple(args) or ("dac", "sar4")):
        print(f"wrote {p}")
        if "--check" in sys.argv:
            for problem in check(p):
                print(f"  untraced: {problem}")
                bad += 1
    sys.exit(1 if bad else 0)
except SlabError as e:
    print(f"slab datasheet: error: {e}", file=sys.stderr)
    sys.exit(2)
