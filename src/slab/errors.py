"""One exception type for errors the user can fix; the CLI prints it as one line."""


class SlabError(Exception):
    """Bad input or a failed external step, with a message meant for the user."""


def run_main(main, argv) -> None:
    """`python -m` entry of a module: exit with main's code; a SlabError becomes one line, exit 2."""
    import sys
    try:
        sys.exit(main(argv))
    except SlabError as e:
        print(f"slab: error: {e}", file=sys.stderr)
        sys.exit(2)
