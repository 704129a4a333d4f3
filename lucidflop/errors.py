"""The one error base of the kit: the command line prints it as one line and exits non-zero."""


class LucidflopError(Exception):
    """A failure the user must see: bad input, a missing tool or file, a failed run or measurement."""
