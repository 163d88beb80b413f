"""`python -m slab.views`: regenerate the hand-over views (one-line errors, as the slab CLI)."""
import sys

import click

from slab.errors import SlabError
from slab.views.build import main

try:
    main(sys.argv[1:])
except (SlabError, click.ClickException) as e:
    msg = e.format_message() if isinstance(e, click.ClickException) else str(e)
    print(f"slab views: error: {msg}", file=sys.stderr)
    sys.exit(2)
