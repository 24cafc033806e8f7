"""Errors a user can cause: the CLI prints them as one line and exits with code 2."""


class UserError(Exception):
    """Bad input from the user (unknown slice, style, corner, malformed file, ...)."""


class CheckFailed(Exception):
    """A verification step ran and found a fault (exit code 1)."""


class ToolMissing(Exception):
    """An external EDA tool is not on PATH (exit code 3)."""


def missing_tool_line(exc: ToolMissing) -> str:
    """The one line the CLI prints for a missing tool (tests fail with the same line)."""
    return f"umpassadder: missing tool: {exc}"
