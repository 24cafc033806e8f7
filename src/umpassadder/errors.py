"""The errors the CLI turns into one line on stderr and an exit code (``cli.main``):

UserError 2 (bad input), CheckFailed 1 (a check ran and failed, or could not decide),
ToolMissing 3 (an external tool, e.g. magic, ngspice or graphviz's dot, is not on PATH,
or a process-kit file is missing).  A missing tool is never a skip or a pass.
"""


class UserError(Exception):
    """Bad input from the user (unknown slice, style, corner, malformed file, ...)."""


class CheckFailed(Exception):
    """A verification step found an error, or could not run or decide (exit code 1)."""


class ToolMissing(Exception):
    """An external EDA tool is not on PATH (exit code 3)."""


def missing_tool_line(exc: ToolMissing) -> str:
    """The one line the CLI prints for a missing tool (tests fail with the same line)."""
    return f"umpassadder: missing tool: {exc}"
