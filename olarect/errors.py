"""The one error type of the tool: it stops a command with a one-line message and nothing half-written."""


class OlarectError(Exception):
    """A bad input or a failed step; the command prints the message on one line and exits 2."""
