"""One exception type for errors the user can fix; the CLI prints it as one line."""


class SlabError(Exception):
    """Bad input or a failed external step, with a message meant for the user."""
