"""`python -m slab.datasheet [dac|sar4 ...]`: regenerate the datasheets under docs/."""
import sys

from slab.errors import SlabError
from slab.datasheet import generate

try:
    for p in generate(tuple(sys.argv[1:]) or ("dac", "sar4")):
        print(f"wrote {p}")
except SlabError as e:
    print(f"slab datasheet: error: {e}", file=sys.stderr)
    sys.exit(2)
